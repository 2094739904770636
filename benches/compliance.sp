compliance: full scale with IOUTP forced to 0.5 V and 1.8 V, at trim codes 0, 16 and 31
.include static_core.spice

VCODE code 0 255
VFORCE ioutp 0 0.5
VSENSEN ioutn loadn 0
RLOADN loadn 0 50
CLOADN loadn 0 1p

.option reltol=1e-6 abstol=1e-13 vntol=1e-8 klu

* The trim moves the array's current by -8% to +7.5% while VBC stays, so the
* cascodes' headroom at 1.8 V is least at code 31.
.control
let droop_worst = 0
foreach trim 0 16 31
  alterparam trim_code = $trim
  reset
  dc VFORCE 0.5 1.8 1.3
  let full_scale = abs(i(vforce))
  let droop = abs(full_scale[0] - full_scale[1]) / (full_scale[0] / 255)
  let full_scale_ma = full_scale[0] * 1000
  echo full_scale_ma_trim$trim = $&full_scale_ma
  echo droop_lsb_trim$trim = $&droop
  if droop > droop_worst
    let droop_worst = droop
  end
end
echo droop_lsb = $&droop_worst
.endc
.end
