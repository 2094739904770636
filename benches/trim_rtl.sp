trim_rtl: the RTL full-scale search on the clocked whole DAC, the three ranges under one CAL pulse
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

* RANGE to 2 mA at 3300 ns and to 4 mA at 6590 ns, 65 ns after each TRIM_DONE
* The run starts on 1 mA, where clocked_core holds both RANGE pins low through
* 100 ohm, and these drivers of 1 ohm take a pin to 99% of VDDD. Both pins
* move together at 6590 ns.
VRANGE0_STEP range0_step 0 PWL(0 0 3300n 0 3300.1n {vddd} 6590n {vddd} 6590.1n 0)
RRANGE0_DRIVE range0_step range0 1
VRANGE1_STEP range1_step 0 PWL(0 0 6590n 0 6590.1n {vddd})
RRANGE1_DRIVE range1_step range1 1

* Eased from the clocked benches' 3e-4, as in the function bench
.option method=gear reltol=1e-3 rshunt=1e12 klu

* Each search takes 5 bits of 640 ns. The 1 mA search starts on the edge at
* 35 ns. dac_logic accepts a new range on the second edge after the pins move
* and starts its search on the third, at 3325 ns for 2 mA and 6615 ns for
* 4 mA. Each bit's trial code is read in its middle and CMP 30 ns before its
* decision edge, and TRIM_DONE and the final code 15 ns after the last edge.
* linearize puts the records on a 100 ps grid, so index 3550 is 355 ns.
.control
save v(vddd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim_done) v(cmp)
tran 100p 9840n 0 1n
linearize v(vddd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim_done) v(cmp)
let half = v(vddd)[0] / 2
let code = (v(trim0) gt half) + 2 * (v(trim1) gt half) + 4 * (v(trim2) gt half) + 8 * (v(trim3) gt half) + 16 * (v(trim4) gt half)
let decision = v(cmp) gt half
let done = v(trim_done) gt half

* Start edge of each range's search in ns
compose starts values 35 3325 6615
let index = 0
foreach name 1ma 2ma 4ma
  let start = starts[index]
  let bit = 4
  while bit ge 0
    let value = code[(start + 320) * 10 + (4 - bit) * 6400]
    echo trial_code_{$name}_bit$&bit = $&value
    let value = decision[(start + 610) * 10 + (4 - bit) * 6400]
    echo cmp_{$name}_bit$&bit = $&value
    let bit = bit - 1
  end
  let value = done[(start + 3215) * 10]
  echo trim_done_{$name} = $&value
  let value = code[(start + 3215) * 10]
  echo final_code_{$name} = $&value
  let index = index + 1
end
.endc
.end
