// Ovaleye slicer pair stand-in device

`include "disciplines.vams"
`include "constants.vams"

// Linear transconductor above threshold, saturated for vds well above vdsat
module pair_device(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;

    (*type="instance"*) parameter real gm0 = 1m from (0:inf);
    (*type="instance"*) parameter real vth = 0.5;
    parameter real gamma = 1 from (0:inf);
    parameter real vdsat = 50m from (0:inf);

    (*units="S", desc="transconductance"*) real gm;
    (*units="A", desc="drain current"*) real ids;
    (*units="A^2/Hz", desc="drain thermal noise density"*) real sid;
    (*units="V", desc="gate overdrive"*) real vgt;

    analog begin
        vgt = V(g, s) - vth;
        if (vgt > 0) begin
            gm = gm0 * tanh(V(d, s) / vdsat);
            ids = gm * vgt;
        end else begin
            gm = 0;
            ids = 0;
        end
        sid = 4 * `P_K * $temperature * gamma * gm;
        I(d, s) <+ ids;
    end
endmodule
