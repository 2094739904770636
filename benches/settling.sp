settling: full-scale step up and down at 100 MS/s
.include clocked_core.spice
.include $ROOT/build/benches/settling_codes.spice

* reltol stays at 3e-4, because at 1e-3 the last band crossing moved by 0.1 ns at ss_cold.
* trtol stays at the 1 that ngspice sets for XSPICE, because at 7 settling moved from 2.41 to 2.74 ns at tt.
.option method=gear reltol=3e-4 rshunt=1e12 klu

* stop at the end of the last cycle, stop_ns in glassbias/stimulus.py
.control
save i(vsensep) i(vsensen)
tran 50p 155n 0 0.5n
wrdata settling.dat i(vsensep) i(vsensen)
.endc
.end
