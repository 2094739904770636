linearity: output current at each of the 256 codes
.include static_sweep.spice

* 0.01 LSB is 2 uV on 50 ohm at 1 mA
* rshunt as in the clocked decks. Without it the operating point at code 0
* failed at tt on the 2 mA range, sample 4.
.option reltol=1e-6 abstol=1e-12 vntol=1e-8 klu rshunt=1e12
.end
