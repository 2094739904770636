linearity_precision: the static sweep at ten times tighter tolerances
.include static_sweep.spice

* ten times tighter than the linearity bench
* rshunt as in the clocked decks. Without it the operating point at code 0
* failed at tt on the 2 mA range, sample 4.
.option reltol=1e-7 abstol=1e-13 vntol=1e-9 klu rshunt=1e12
.end
