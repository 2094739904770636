linearity_precision: the static sweep at ten times tighter tolerances
.include static_core.spice

* Both outputs into 50 ohm and 1 pF
VCODE code 0 0
VSENSEP ioutp loadp 0
RLOADP loadp 0 50
CLOADP loadp 0 1p
VSENSEN ioutn loadn 0
RLOADN loadn 0 50
CLOADN loadn 0 1p

* ten times tighter than the linearity bench
.option reltol=1e-7 abstol=1e-13 vntol=1e-9 klu

.control
dc VCODE 0 255 1
wrdata linearity.dat i(vsensep) i(vsensen)
.endc
.end
