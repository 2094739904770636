power: full-scale sine codes at 100 MS/s
.include clocked_core.spice
.include $ROOT/build/benches/power_codes.spice

* reltol 1e-3 costs a third less CPU than 3e-4 and moves the power by 0.1 uW at tt.
* trtol stays at the 1 that ngspice sets for XSPICE, because at 7 about 1 uW moved from VDDD to VDDA.
.option method=gear reltol=1e-3 rshunt=1e12 klu

* stop at the end of the last cycle, stop_ns in glassbias/stimulus.py
.control
save i(va) i(vd) i(vsensep) i(vsensen)
tran 100p 355n 0 1n
wrdata power.dat i(va) i(vd) i(vsensep) i(vsensen)
.endc
.end
