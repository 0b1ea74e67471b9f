supply and node case for the waveform reader
vsup vdd 0 1.2
rload vdd 0 1k
vin in 0 pulse(0 1.2 100p 50p 50p 400p 1n)
rsrc in mid 1k
cmid mid 0 0.1p
.control
set num_threads=1
tran 20p 1n
wrdata wrdata_load_pairs.txt v(mid) i(vsup)
set wr_vecnames
set wr_singlescale
wrdata wrdata_load_single.txt v(mid) i(vsup)
.endc
.end
