compliance: full scale with IOUTP forced to 0.5 V and 1.8 V
.include static_core.spice

VCODE code 0 255
VFORCE ioutp 0 0.5
VSENSEN ioutn loadn 0
RLOADN loadn 0 50
CLOADN loadn 0 1p

.option reltol=1e-6 abstol=1e-13 vntol=1e-8

.control
dc VFORCE 0.5 1.8 1.3
let full_scale = abs(i(vforce))
let droop_lsb = abs(full_scale[0] - full_scale[1]) / (full_scale[0] / 255)
print full_scale[0] full_scale[1]
print droop_lsb
.endc
.end
