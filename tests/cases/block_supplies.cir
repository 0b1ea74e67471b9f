two block supplies for the power measure
vsupply_steady vdd_steady 0 1.2
vsupply_pulsed vdd_pulsed 0 1.2
rsteady vdd_steady 0 1k
ipulsed vdd_pulsed 0 pulse(0 2m 100p 50p 50p 200p 1n)
.control
set num_threads=1
tran 10p 4n
let supply_steady = -i(vsupply_steady)
let supply_pulsed = -i(vsupply_pulsed)
set wr_singlescale
wrdata block_supplies.txt supply_steady supply_pulsed i(vsupply_pulsed)
.endc
.end
