trim_rtl: the RTL full-scale search on the clocked whole DAC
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

* Eased from the clocked benches' 3e-4, as in the function bench
.option method=gear reltol=1e-3 rshunt=1e12 klu

* The search starts on the edge at 35 ns and takes 5 bits of 640 ns, so TRIM_DONE rises at 3235 ns.
* Each bit's trial code is read in its middle and CMP 30 ns before its decision edge.
* linearize puts the records on a 100 ps grid, so index 3550 is 355 ns.
.control
save v(vddd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim_done) v(cmp)
tran 100p 3260n 0 1n
linearize v(vddd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim_done) v(cmp)
let half = v(vddd)[0] / 2
let code = (v(trim0) gt half) + 2 * (v(trim1) gt half) + 4 * (v(trim2) gt half) + 8 * (v(trim3) gt half) + 16 * (v(trim4) gt half)
let decision = v(cmp) gt half
let done = v(trim_done) gt half
let value = code[3550]
echo trial_code_bit4 = $&value
let value = decision[6450]
echo cmp_bit4 = $&value
let value = code[9950]
echo trial_code_bit3 = $&value
let value = decision[12850]
echo cmp_bit3 = $&value
let value = code[16350]
echo trial_code_bit2 = $&value
let value = decision[19250]
echo cmp_bit2 = $&value
let value = code[22750]
echo trial_code_bit1 = $&value
let value = decision[25650]
echo cmp_bit1 = $&value
let value = code[29150]
echo trial_code_bit0 = $&value
let value = decision[32050]
echo cmp_bit0 = $&value
let value = done[32500]
echo trim_done = $&value
let value = code[32500]
echo final_code = $&value
.endc
.end
