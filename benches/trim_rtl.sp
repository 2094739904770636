trim_rtl: the RTL full-scale search on the clocked whole DAC, both ranges under one CAL pulse
.include clocked_core.spice

* Code 0 at the pins
RD0 d0 0 100
RD1 d1 0 100
RD2 d2 0 100
RD3 d3 0 100
RD4 d4 0 100
RD5 d5 0 100
RD6 d6 0 100
RD7 d7 0 100

* CAL high from 30 ns, between the clock edges at 25 and 35 ns
* clocked_core ties CAL low through 100 ohm, so this driver of 10 ohm takes the pin to 91% of VDDD.
VCAL cal_source 0 PWL(0 0 30n 0 30.1n {vddd})
RCAL_DRIVE cal_source cal 10

* RANGE raised at 3300 ns, after the 1 mA search's TRIM_DONE at 3235 ns
* The run starts on 1 mA, where clocked_core holds RANGE low through 100 ohm,
* and this driver of 1 ohm takes the pin to 99% of VDDD.
VRANGE_STEP range_step 0 PWL(0 0 3300n 0 3300.1n {vddd})
RRANGE_DRIVE range_step range1 1

* Eased from the clocked benches' 3e-4, as in the function bench
.option method=gear reltol=1e-3 rshunt=1e12 klu

* Each search takes 5 bits of 640 ns. The 1 mA search starts on the edge at
* 35 ns and raises TRIM_DONE at 3235 ns, the 4 mA search starts on the edge at
* 3305 ns and raises it at 6505 ns. Each bit's trial code is read in its middle
* and CMP 30 ns before its decision edge.
* linearize puts the records on a 100 ps grid, so index 3550 is 355 ns.
.control
save v(vddd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim_done) v(cmp)
tran 100p 6530n 0 1n
linearize v(vddd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim_done) v(cmp)
let half = v(vddd)[0] / 2
let code = (v(trim0) gt half) + 2 * (v(trim1) gt half) + 4 * (v(trim2) gt half) + 8 * (v(trim3) gt half) + 16 * (v(trim4) gt half)
let decision = v(cmp) gt half
let done = v(trim_done) gt half

* 1 mA
let bit = 4
while bit ge 0
  let value = code[3550 + (4 - bit) * 6400]
  echo trial_code_1ma_bit$&bit = $&value
  let value = decision[6450 + (4 - bit) * 6400]
  echo cmp_1ma_bit$&bit = $&value
  let bit = bit - 1
end
let value = done[32500]
echo trim_done_1ma = $&value
let value = code[32500]
echo final_code_1ma = $&value

* 4 mA, 3270 ns later
let bit = 4
while bit ge 0
  let value = code[36250 + (4 - bit) * 6400]
  echo trial_code_4ma_bit$&bit = $&value
  let value = decision[39150 + (4 - bit) * 6400]
  echo cmp_4ma_bit$&bit = $&value
  let bit = bit - 1
end
let value = done[65200]
echo trim_done_4ma = $&value
let value = code[65200]
echo final_code_4ma = $&value
.endc
.end
