linearity_precision: the static sweep at ten times tighter tolerances
.include static_sweep.spice

* ten times tighter than the linearity bench
.option reltol=1e-7 abstol=1e-13 vntol=1e-9 klu
.end
