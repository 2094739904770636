settling: full-scale step up and down at 100 MS/s
.include clocked_core.spice
.include $ROOT/build/benches/settling_codes.spice

.option method=gear reltol=3e-4 rshunt=1e12

.control
tran 50p 255n 0 0.5n
wrdata settling.dat i(vsensep) i(vsensen)
.endc
.end
