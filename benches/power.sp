power: full-scale sine codes at 100 MS/s
.include clocked_core.spice
.include $ROOT/build/benches/power_codes.spice

* reltol 1e-3 costs a third less CPU than 3e-4 and moves the power by 0.1 uW at tt.
* ngspice cuts trtol from 7 to 1 in a deck with XSPICE devices. xtrtol puts it back,
* which costs a third less and moves about 1 uW from VDDD to VDDA and the sum by 0.5 uW at tt.
.option method=gear reltol=1e-3 rshunt=1e12 klu

* stop at the end of the last cycle, stop_ns in glassbias/stimulus.py
.control
set xtrtol=7
save i(va) i(vd) i(vsensep) i(vsensen)
tran 100p 355n 0 1n
wrdata power.dat i(va) i(vd) i(vsensep) i(vsensen)
.endc
.end
