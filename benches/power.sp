power: full-scale sine codes at 100 MS/s
.include clocked_core.spice
.include $ROOT/build/benches/power_codes.spice

.option method=gear reltol=3e-4 rshunt=1e12

.control
tran 100p 455n 0 1n
wrdata power.dat i(va) i(vd) i(vsensep) i(vsensen)
.endc
.end
