comparator_offset: input offset of trim_comparator at its trip point, CAL high

* Supplies, reference and the bias that sets the comparator's currents
VA vdda 0 {vdd}
VD vddd 0 {vddd}
IREF 0 iref 100u
VCAL cal 0 {vddd}
* RANGE[1:0] gives 2^RANGE mA. Any range_ma but 1, 2 and 4 divides by zero
* here, so ngspice stops at parse time instead of running another range.
VRANGE0 range0 0 {range_ma == 2 ? vddd : range_ma == 1 || range_ma == 4 ? 0 : 1 / 0}
VRANGE1 range1 0 {range_ma == 4 ? vddd : 0}
XBIAS vdda vddd 0 iref range0 range1 vbp vbc vbnc iref_copy bias_mirror

* Full scale into the CAL bus, swept across the trip point
* 3% each side of the nominal covers 24 mV at the inputs, and a step of
* 0.01% of full scale resolves 0.08 mV.
VSCALE scale 0 1
BCAL vdda calbus I={range_ma * 1e-3} * v(scale)
XC vdda vddd 0 calbus range0 range1 cal iref vbnc iref_copy cmp trim_comparator
CCMP cmp 0 20f

* rshunt as in the clocked decks. Without it the operating point failed at
* ss_cold on the 2 mA range in one of 32 samples.
.option reltol=1e-6 abstol=1e-12 vntol=1e-8 klu rshunt=1e12

* The offset is the difference of the two inputs where CMP passes half VDDD,
* positive where the full-scale side must stand higher to trip.
.control
dc VSCALE 0.97 1.03 1e-4
let input_mv = (v(xc.fs_sense) - v(xc.ref_top)) * 1000
meas dc offset_mv find input_mv when v(cmp)={vddd / 2} rise=1
let offset_abs = abs(offset_mv)
echo offset_abs_mv = $&offset_abs
.endc
.end
