* Static sweep of all 256 codes, both outputs loaded
.include static_core.spice
.include output_loads.spice
VCODE code 0 0

.control
dc VCODE 0 255 1
wrdata linearity.dat i(vsensep) i(vsensen)
.endc
