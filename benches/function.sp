function: a code sequence through every MSB transition at 100 MS/s
.include clocked_core.spice
.include $ROOT/build/benches/function_codes.spice

.option method=gear reltol=1e-4

.control
tran 20p 685n
wrdata function.dat i(vsensep) i(vsensen)
.endc
.end
