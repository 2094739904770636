trim_steps: full scale at IOUTP at each of the 32 trim codes, CAL low
.include static_core.spice
.include output_loads.spice
VCODE code 0 255

.option reltol=1e-6 abstol=1e-12 vntol=1e-8 klu
.control
foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam trim_code = $trim
  reset
  op
  let full_scale_ma = abs(i(vsensep)) * 1000
  echo full_scale_ma_trim$trim = $&full_scale_ma
end
.endc
.end
