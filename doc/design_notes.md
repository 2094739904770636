# Design notes

Each entry is a design failure met while building glassbias, with its cause and the fix.

## Array cascodes in triode on the 4 mA range
The first cascode bias took the VBC diode current from legs that scale with the range, like the master, into a PMOS diode of W/L 1/3. On the 4 mA range the diode's overdrive quadrupled its drop, VBC fell to 0.56 V at ss_cold and the array cascodes were left 0.12 V at 1.8 V out. The current still matched, but only because the sources were in saturation with 0.8 V to spare. The 4 mA leg of the VBC branch now adds 2 units to the 2 that are always on, so the diode current only doubles. At ss_cold the sources keep 0.45 V (1 mA) and 0.55 V (4 mA) and the cascodes 0.35 V at 1.8 V out, found by hand .op runs of bias_mirror with the array at both ranges and every corner.

## Input diode cascode near triode
The NMOS cascode gate VBNC sat at 1.46 V, so the cascode of the input diode, whose drain is the IREF pin at 0.7 V to 0.87 V, ran near triode. The input diode then saw 13 mV to 37 mV less drain voltage than every copy, and every copy of IREF ran 0.08% to 0.27% high, which the trim cannot tell from a real full-scale error because R_REF is fed by such a copy. The VBNC diode is now 5 um long instead of 8 um, which lowers VBNC by about 0.18 V.

## Icarus and the centroid include
The generated include first held the sequence as an unpacked array parameter. Icarus 13 refuses those, so the RTL did not build for ngspice. The include now holds one packed vector of 4-bit entries, and the decoder slices it.

## One analysis a run with the logic in d_cosim
Icarus, once run by d_cosim, can't be restarted, so a deck with a `.tran` line and a `run` in its control section fails on the second analysis. The clocked decks run a single `tran` from their control section and have no analysis line.

## Input bridges without a dead band
An adc_bridge with in_low below in_high passes X between them, and a clock passing 0, X, 1 gives the RTL two rising edges. Both thresholds are VDDD/2.

## A starved leg stalls the static sweep
The trim legs and the 4 mA range legs were first cut off by a series switch when idle. Their cascode nodes then had no operating point but leakage, and every code of the static sweep fell back to gmin stepping, at 350 Newton iterations a code. An idle leg now dumps its current into VDDA through a second switch, so every node keeps a current. The same sweep is also several times faster with the kit's mismatch model sections than with its plain ones, which matters only for runs without samples.

## The trim code starts at zero in every transient
The d_cosim outputs are low at the operating point and reach the reset trim code 16 only 0.3 ns into the run. The master current therefore starts 8% low and recovers with a time constant of about 25 ns, which first showed as code errors in the early cycles of the function bench and as a slow 1 mA tail in the settling bench (13.5 ns). Twelve idle cycles first hid the step, but its tail still left IOUTN 0.05 LSB off in the first cycles of the function bench. d_cosim has no setting for its initial outputs, so the RTL view now sends TRIM[4] inverted and an XSPICE inverter in spice/dac_logic.spice turns it back, and the operating point holds code 16. The clocked benches start their sequence after two idle cycles, and the worst code error of the function bench at tt is 0.001 LSB on the 1 mA range. The chip itself has no such step, because the trim registers are reset while the bias powers up.

## Time steps of the clocked benches
ngspice caps the time step at the print step, and with XSPICE devices present it forces trtol to 1. A clocked run with a 20 ps print step took about 30 CPU minutes for 685 ns. The clocked decks now give a 100 ps print step and a 1 ns largest step and use KLU. The function and power benches run at reltol 1e-3, which against 3e-4 moves their figures by under 0.001 LSB and 0.1 uW at tt and saves a third of their time. The settling bench keeps 3e-4, because its last crossing of the 0.5 LSB band moved by 0.1 ns at 1e-3 once the gate drivers had slower pull-downs.

## Power-up current through the drain junctions
The first power-up bench ramped VDDA in 50 ns and saw 12 uA on IOUTP, 3.2 LSB on the 1 mA range, while VDDA passed 1.3 V. The current scaled with the ramp rate, because it is the VDDA slope coupled through the n-well junctions of the output switches' drains, not current steered by a driver. The bench now ramps VDDA in 1 us, still fast for a supply, and IOUTP peaks at 0.18 LSB on the 1 mA range at tt.

## Operating point of the whole DAC at ss_cold with mismatch
The trim bench, the only clocked bench with mismatch samples, failed its operating point at ss_cold in 5 of 6 samples, and ngspice named the IREF node. A 1 Tohm or 1 Gohm shunt on every node did not mend it. With gmin and source stepping turned off, the direct Newton solution from zero gave NaN on every node already for bias_mirror and trim_dac together, with the mismatch model sections, and converged with the plain ones or for either block alone. The same netlist converged when flattened and failed inside the top cell, so the failure followed the solver's path and not a second state of the circuit. The likely cause is the first Newton steps on nodes that only a cascode or a latch holds, such as IREF behind the input cascode, but the device that first gave NaN was not found. KLU and the reset trim code at the operating point saved one sample in three, and a supply ramp inside ngspice's transient operating point carried into the transient and stalled the bias. The trim bench now finds its operating point with optran, which starts every node at zero with the sources on and runs 2 us, like a power-on. It converged in all six samples at ss_cold on both ranges, and the shunt is gone.

## Latch-up spacing in the drawn array
The first drawing of cell_array had its n-well ties only in the ring around the dummies, and the kit's deck found 156 places of p+ active in the middle of the array more than 20 um from a tie (LU.a). Every gap between two unit rows now holds a contacted n+ tie line at VDDA, with the p+ implant cut back 0.3 um around it, so every unit has the same tie beside it. The row pitch grew from 4.2 um to 4.4 um.

## A unit's internal node loses its label
The gradient bench finds each unit source in the extracted netlist by the label on the unit's internal node. The lone unit of b1, whose match to the schematic is unique, comes out under the schematic's name xr05c13_mid instead. The bench therefore takes a source with no label for the only unlabelled drawn unit of the cell that its cascode feeds, and stops when that leaves more than one choice.

## Rows that the sequence reorders
Unary cells drawn in rows by their physical index gave only 0.354 LSB of INL on the extracted array at tt under the locked gradient, because the centroid sequence then switches the rows in a scattered order that cancels much of the gradient. Rows drawn in the order the cells switch on give 1.36 LSB in a hand model of the gradient with a gm/Id of 7 per volt, and 1.11 to 1.39 LSB on the extracted array over the three corners, so the planted layout fault draws them that way.

## Reversed current when a switch turns on
At a full-scale step each switch that turns on couples the fall of its gate through its gate-drain overlap into its output before it conducts, because the switch that turns off holds the cell's drain until the falling gate is near the bottom of its swing. IOUTP first carried 0.73 mA the wrong way on the 1 mA range at tt and 0.99 mA on the 4 mA range, about 0.1 pC in each case. That charge is the overlap times the swing, and the swing has no room at its low end. With the static bench's gate low level at 0.4, 0.6 and 0.8 V, the compliance droop at ss_cold on the 4 mA range grows from 0.15 LSB to 0.31, 0.58 and 1.12 LSB, because the 12 um switch already drops 0.29 V there with its gate at 0 V. A gate low level of 0.5 V cut the charge by only 14% at tt, and narrower switches would drop more still. Each gate driver's pull-down now returns through 3 kohm of rppd, which slows the fall and brings the reversed peak to 0.44 mA at tt and 0.36 mA at ss_cold on both ranges. The charge stays near 0.09 pC, and settling grows to at most 2.77 ns.

## Narrow pull-downs lift IOUTP at power-up
The first slower fall came from pull-down transistors of 1.5 um instead of 4 um. IOUTP then peaked at 0.97 LSB at power-up at ss_cold on the 1 mA range, against the 1 LSB row and up from 0.19 LSB, because the narrow pull-downs hold the IOUTN gates low only weakly while VDDA ramps. The pull-downs are 4 um again, and a resistor in series slows the fall instead. At low VDDA the transistors still set the hold, and IOUTP peaks at 0.19 LSB.

## IREF copy for the trim
The copy of IREF that feeds R_REF in trim_comparator matched the input diode of bias_mirror with 0.64% and 0.80% sigma in two runs of 64 independent pairs at ss_cold, against 0.5% in the trim budget. The diode's gm/Id there is 9.5 per volt. Every NMOS bias unit is now 4 um by 4 um with a cascode of 4 um by 2 um, the same density and ratios, and the same two runs give 0.41% and 0.33%. A PMOS mirror four times larger moved the sigma by under 0.001%, so it keeps its size. The copy_sigma row runs such pairs at ss_cold.

Hand operating points of the bias with the array at 1.8 V out and trim code 31 then showed two cascodes out of saturation at ff_hot, both present before the resize. The diode-side PMOS cascode of the copy mirror was in triode (0.10 V across it), so the two mirror devices saw 84 mV apart. Its gate diode is now 5 um long instead of 10 um, which leaves both PMOS pairs at least 0.2 V in saturation at ss_cold and ff_hot. The input cascode of bias_mirror had 49 mV of margin at ff_hot, and 33 mV with the larger units. The VBNC diode is now 4 um long instead of 5 um, which leaves it 96 mV and every unit's bottom device 0.15 V at ss_cold.

## The static sweep at ss_cold falls back to gmin stepping (open)
With mismatch at ss_cold, the static sweep's Newton iterations fail at most codes and ngspice falls back to gmin stepping, 63 to 130 codes of 256 with the schematic array and up to 196 with the extracted one, against one code or none at ff_hot. A sweep then takes 5 to 14 minutes instead of under one, which passed the 10-minute limits of the linearity and gradient benches on a busy machine. A sweep with a larger iteration limit (itl2 of 300) was still running when the same sweep with the default limit had finished, and was stopped. The limits are now 30 minutes, and the cause is not found yet.

## Compliance at the slow and hot crossing (open)
make crossings found the 4 mA range drooping 1.43 LSB at trim code 31 and 1.06 LSB at code 16 between 0.5 V and 1.8 V out, with ss MOS, bcs resistors and capacitors, 95 C and VDDA 3.0 V. The slow and cold corner of the compliance row gives 0.20 LSB, and the fast and hot crossing at 3.0 V gives 0.67 LSB, so heat at the low supply takes the headroom of the array's cascodes or switches. Which device leaves saturation is not analysed yet, and the case stays listed until the bias is mended.
