function: a code sequence through every MSB transition at 100 MS/s
.include clocked_core.spice
.include $ROOT/build/benches/function_codes.spice

* reltol 1e-3 costs a third less CPU than 3e-4 and moves the code error by under 0.001 LSB at tt
.option method=gear reltol=1e-3 rshunt=1e12 klu

* ngspice cuts trtol from 7 to 1 in a deck with XSPICE devices. xtrtol puts it back,
* which costs 40% less and moves the worst code error by at most 0.002 LSB.
* stop at the end of the last cycle, stop_ns in glassbias/stimulus.py
.control
set xtrtol=7
save i(vsensep) i(vsensen)
tran 100p 365n 0 1n
wrdata function.dat i(vsensep) i(vsensen)
.endc
.end
