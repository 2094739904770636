linearity: output current at each of the 256 codes
.include static_core.spice

* Both outputs into 50 ohm and 1 pF
VCODE code 0 0
VSENSEP ioutp loadp 0
RLOADP loadp 0 50
CLOADP loadp 0 1p
VSENSEN ioutn loadn 0
RLOADN loadn 0 50
CLOADN loadn 0 1p

* 0.01 LSB is 2 uV on 50 ohm at 1 mA
.option reltol=1e-6 abstol=1e-12 vntol=1e-8 klu

.control
dc VCODE 0 255 1
wrdata linearity.dat i(vsensep) i(vsensen)
.endc
.end
