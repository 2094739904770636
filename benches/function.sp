function: a code sequence through every MSB transition at 100 MS/s
.include clocked_core.spice
.include $ROOT/build/benches/function_codes.spice

.option method=gear reltol=3e-4 rshunt=1e12

.control
tran 100p 465n 0 1n
wrdata function.dat i(vsensep) i(vsensen)
.endc
.end
