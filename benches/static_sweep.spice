* Static sweep of all 256 codes, both outputs loaded
.include static_core.spice
.include output_loads.spice
VCODE code 0 0

* Quarter-code steps, over which the gates ramp, let each operating point
* start near the last. Whole steps at -40 C fell back to gmin stepping at most codes.
.control
dc VCODE 0 255 0.25
wrdata linearity.dat i(vsensep) i(vsensen)
.endc
