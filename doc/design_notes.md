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
The trim bench, the only clocked bench with mismatch samples, failed its operating point at ss_cold in 5 of 6 samples, and ngspice named the IREF node. A 1 Tohm or 1 Gohm shunt on every node did not mend it. With gmin and source stepping turned off, the direct Newton solution from zero gave NaN on every node already for bias_mirror and trim_dac together, with the mismatch model sections, and converged with the plain ones or for either block alone. The same netlist converged when flattened and failed inside the top cell, so the failure followed the solver's path and not a second state of the circuit. The likely cause is the first Newton steps on nodes that only a cascode or a latch holds, such as IREF behind the input cascode, but the device that first gave NaN was not found. KLU and the reset trim code at the operating point saved one sample in three, and a supply ramp inside ngspice's transient operating point carried into the transient and stalled the bias. The trim bench then found its operating point with optran, which starts every node at zero with the sources on and runs 2 us, like a power-on, and converged in all six samples at ss_cold on both ranges without the shunt. It has since become a static bench (see the trim search below).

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

## The static sweep at ss_cold fell back to gmin stepping
With mismatch at ss_cold, the static sweep's Newton iterations failed at most codes and ngspice fell back to gmin stepping, 63 to 130 codes of 256 with the schematic array and up to 196 with the extracted one. A sweep then took 5 to 14 minutes instead of under one. Tighter or looser tolerances, a larger iteration limit (itl2 of 400) and other gmin settings did not help, and the count of iterations followed the mismatch sample rather than any one device. At 27 C the same step converged in a few iterations, and at -40 C the step from code 0 to code 1, where only the 1-unit cell turns over, took 465 iterations. The switch gates of the sweep jumped by the whole VDDA from one code to the next, and Newton from the last code's solution did not survive it in the cold. The gates in build/spice/centroid.spice now ramp in proportion to the fraction between two whole codes, the sweep steps in quarter codes, and glassbias.linearity keeps the whole codes. At ss_cold on the 1 mA range a sweep with two samples then took 42 CPU-seconds a run instead of about 5.6 minutes, with DNL and INL equal to four decimals (0.2016 and 0.2121, 0.2721 and 0.4345 LSB). The gradient bench steps the same way.

## Compliance at the slow and hot crossing
make crossings found the 4 mA range drooping 1.43 LSB at trim code 31 between 0.5 V and 1.8 V out, with ss MOS, bcs resistors and capacitors, 95 C and VDDA 3.0 V. A hand operating point at 1.8 V out showed the unit cascode with 0.20 V across it, in triode, while the source kept 0.64 V, and the 12 um output switch dropped 0.36 V with its gate at 0 V, since its body sits at VDDA. Moving VBC could only trade the two devices' headroom, and one VBC diode unit more or fewer on the 4 mA range gave 1.43, 1.21 (one unit instead of two) and 1.43 LSB (none). The output switches are now twice as wide (24 um for a unary cell, down to 1.5 um for b1), with one added VBC unit on the 4 mA range, and the crossing droops 0.43 LSB (0.59 LSB with 18 um switches). The drawn switch column grew by 12 um, and its left edge then lay 20.35 um from the nearest n-well tie, so the tie lines between unit rows now run on under the buses to within 0.8 um of the drain stack. The glitch of the full-scale step grew from 0.056 to 0.088 pC and its reversed peak from 0.28 to 0.38 mA at tt, and settling at tt is 2.28 ns on the 1 mA range.

## Trim search from operating points
A trim bench that solves each trial code as its own operating point, like the search's states on the chip, failed at -40 C in some samples and codes with CAL high, because every op of ngspice starts from nothing and its gmin and source stepping then gave NaN. With optran as the fallback, a run passed 10 minutes. One DC sweep through every state instead, with the trim bits and CAL ramped between codes, failed where a level shifter flips, since a cross-coupled shifter has no operating point between its two states, and a transient staircase over all 64 states took over 6 CPU-minutes at tt. The bench now starts each trial code with CAL low, which converged everywhere, and a DC sweep of eight steps turns the cells onto the CAL bus, with the CAL pin stepped at the first. With all three switches of a cell half on at once, the cascode's middle node again had no operating point at -40 C, so the CAL switches close over the first half of the sweep and the output switches open over the second, as a driver would break after make. All 18 runs of the trim rows converge, at 1.3 to 1.8 CPU-minutes a run.

## Steer sweeps that stop short
In the CI run on commit 2bf93e8 the trim bench gave no figure at tt on the 1 mA range, sample 1. Rerun with signoff sim, five of that run's six steer sweeps stopped at a steer of 0.75, the step that half opens the output switches. Newton from the step before failed there, and gmin stepping, source stepping and the transient fallback, which each start over, failed as well. The same sweep converged with half the step. The bench now runs a sweep that stops short again with half the step, at most three more times, and reads CMP only from a sweep that reached its end. It clears the old plots before each sweep, so that a sweep which makes no plot cannot be read in place of the one before, and it fails unless every error line in the log belongs to a sweep that was run again. With the comparator bias and vbnc of the note on the first bit of the search, no sweep of the 18 runs of the trim rows stops short, and that sample now ends on code 13. With those devices placed earlier in their block, where they shifted the mismatch draws of the devices after them, two runs at tt had one and two sweeps run again, and one of these had stopped after its first point.

| Corner | Range | Final codes | fs_error_pct | CPU-seconds |
|---|---|---|---|---|
| tt | 1 mA | 13, 15, 12 | 0.048, 0.423, 0.370 | 105, 90, 98 |
| tt | 4 mA | 15, 15, 13 | 0.193, 0.452, 0.484 | 57, 45, 59 |
| ss_cold | 1 mA | 12, 15, 12 | 0.222, 0.335, 0.059 | 137, 143, 120 |
| ss_cold | 4 mA | 15, 15, 13 | 0.207, 0.427, 0.329 | 89, 108, 75 |
| ff_hot | 1 mA | 13, 15, 13 | 0.088, 0.430, 0.096 | 62, 58, 75 |
| ff_hot | 4 mA | 15, 15, 14 | 0.173, 0.459, 0.103 | 47, 45, 52 |

The figures are for samples 1 to 3 from signoff sim, and the CPU time is that of ngspice in each run.

## Trim at two crossings
At ss MOS, -40 C and VDDA 3.6 V on the 4 mA range the trim bench's first operating point, with CAL low at trim code 16, failed in gmin stepping, source stepping and the transient fallback. At ff MOS, 95 C and VDDA 3.0 V on the 1 mA range the run passed its 10-minute limit. With the comparator bias and vbnc of the note on the first bit of the search, both runs converge with no sweep run again. The same bench with the earlier bias_mirror and trim_comparator passed the 10-minute limit in both runs. All eight crossing runs of the trim bench, each from signoff sim on benches/crossings.toml, now give a figure.

| Crossing | Range | Final code | fs_error_pct | CPU-seconds |
|---|---|---|---|---|
| ss_cold_high_supply | 1 mA | 15 | 0.369 | 71 |
| ss_cold_high_supply | 4 mA | 15 | 0.365 | 109 |
| ff_hot_low_supply | 1 mA | 15 | 0.442 | 91 |
| ff_hot_low_supply | 4 mA | 15 | 0.427 | 37 |
| ss_hot_passives_bcs | 1 mA | 15 | 0.464 | 70 |
| ss_hot_passives_bcs | 4 mA | 16 | 0.016 | 49 |
| ff_cold_passives_wcs | 1 mA | 15 | 0.324 | 286 |
| ff_cold_passives_wcs | 4 mA | 15 | 0.326 | 51 |

At ff_cold_passives_wcs on the 1 mA range the first trial's sweep stopped at a steer of 0.5 and converged at half the step, and the failed attempt's fallbacks cost most of that run's time. The CPU time of the two runs at 4 mA on ss_cold_high_supply and 1 mA on ff_hot_low_supply is that of the whole signoff sim, the others are ngspice's.

## Hold delay at the logic's pins
In the routed dac_logic the flow's hold repair puts one or two delay cells (sg13g2_dlygate4sd3_1) on every tester input and on the lines to the driver latches, 48 of its 321 cells. The clock tree reaches the registers 0.16 ns to 0.42 ns after CLK at the pin, while a tester may change the inputs right at the edge and the driver latches of switch_drivers need their lines held 0.5 ns past it, since they take CLK from the pin through inverters of their own. We keep these budgets and the cells, whose power the power row counts with the rest of the routed logic.

## The first bit of the search reads an unsettled reference
The RTL search through d_cosim on the clocked whole DAC at tt ended on trim code 16 on both ranges, where the static trim bench ended on 15. Only the first trial differed, code 16, which lies within a few tenths of a millivolt of the reference at the comparator. A transient of CAL rising at code 16 on bias_mirror, trim_dac and trim_comparator, with the array as one source and cascode pair of 255 units switched onto the CAL bus, showed two slow tails in the comparator input. The tail and second-stage sources of the comparator took their gates from pgate, the gate of the copy mirror, and their drains, slewing for about 200 ns after CAL, pulled pgate through their overlap. R_REF therefore stood 0.2 mV high at the first decision. The copy's cascode, 408 um^2 on vbnc, also lifted vbnc by 0.13 V as it turned on, and the 3.9 uA diode that sets vbnc brought it back with a time constant of 270 ns, which moved the array's current through the master's cascodes.

The comparator's stages now take their bias from a diode of their own, fed by eight bias units that are on only while CAL is high, and four units instead of two set vbnc. The second change adds 7.8 uA of static current, and the power bench at tt on the 4 mA range now gives 0.957 mW, 0.559 mW of it analog. The table gives the comparator input 615 ns after CAL, the last read of CMP in the first bit, less its settled value. Both columns are nominal devices with the lumped array.

| Corner | Range | Before | After |
|---|---|---|---|
| tt | 1 mA | -0.216 mV | -0.002 mV |
| tt | 4 mA | -0.217 mV | +0.004 mV |
| ss_cold | 1 mA | -0.225 mV | 0.000 mV |
| ss_cold | 4 mA | -0.136 mV | +0.004 mV |
| ff_hot | 1 mA | -0.282 mV | -0.014 mV |
| ff_hot | 4 mA | -0.212 mV | +0.005 mV |

At 615 ns CMP already stands at its settled level in all six runs after the change. At ff_hot vbnc still returns with a time constant of about 165 ns, which leaves the larger figure on the 1 mA range. The comparator's static trip point at tt stays 0.07 mV above balance. After the change the RTL search of make trim-rtl ends on code 15 on both ranges, as the trim bench does at tt with nominal devices. The copy_sigma row gives 0.32% and 0.45% in its two samples at ss_cold, against 0.41% and 0.33% before, since the added devices move the later pairs' mismatch draws. With the new vbnc and the earlier comparator, sample 1 gives the same figure as before.

## IOUTP at power-up with the wider switches
Doubling the output switches for the slow and hot crossing raised the power-up peak on IOUTP to 1.087 LSB at ss_cold on the 1 mA range, against the 1 LSB row (CI run on commit 2bf93e8). A run of the power-up bench with its internal nodes saved showed that the VDDA ramp through the switches' n-well junctions gives a steady current under 1 uA. The peak was a reversed current of 4.3 uA at 420 ns, with VDDA at 1.26 V. Until the VDDD detector in switch_drivers raises vddd_absent, near 1.2 V of VDDA at ss_cold, off_n stays low, so both output switches of every cell are off and each cell's drain line rides up with VDDA to about 1.16 V. When the detector acts, the IOUTN gates fall within about 2 ns, and the drain lines discharge into IOUTN with a 0.28 mA spike and fall by 0.3 V. That fall reached IOUTP through the M1 of each drain row beside the M1 of the IOUTP row across the switch's gate, 1.25 fF a unary cell and 20 fF in all in the extraction. It grows with the switch's width, and the 12 um switch of b8 has 0.73 fF. With only these capacitors removed from the extracted netlist the peak was 0.384 LSB.

We tried these mends, each judged first by the power-up bench at ss_cold on the 1 mA range.

| Mend | Peak at ss_cold, 1 mA | Kept |
|---|---|---|
| n-well of the output switches on the drain line, 24 um switches | 5.02 LSB | no |
| the same with 12 um switches | 1.63 LSB | no |
| M1 shield over each output gate, tied to the gate | 0.474 LSB | no |
| the shield tied to VDDA | 0.431 LSB | no |
| the shield tied to VSS | 0.355 LSB | yes |

The n-well on the drain line was simulated, not drawn. Its runs used the extracted netlist with the switches' bulk moved to the drain line, and for 12 um also with their widths, junctions and drain-to-IOUTP capacitors halved. The junction of each cell's own n-well to the substrate was left out. It makes the peak worse, because the fall of the drain line then reaches IOUTP through the whole IOUTP junction. The shield tied to the gate carries the gate's swing into the output at every step, and at tt on the 1 mA range it tripled the glitch charge of the full-scale step to 0.270 pC, with a reversed peak of 1.04 mA. The shield at VDDA couples the supply's ramp through its 66 fF to IOUTP and raised the peak at tt to 0.471 LSB.

The drawn array now has an M1 line at VSS over the gate of every output switch, between the drain row's M1 and the output row's. The two lines of a cell are joined on M2 and taken on M3 to the substrate ring. They add 66 fF from each output to VSS. The switches, their widths and the schematic are unchanged, and switch_drivers still holds both output switches off until the detector acts. The runs below use the drawn array's extraction.

| Bench | Corner, range | Without the shield | With it |
|---|---|---|---|
| powerup | ss_cold, 1 mA | 1.087 LSB | 0.355 LSB |
| powerup | tt, 1 mA | 0.433 LSB | 0.415 LSB |
| powerup | ff_hot, 1 mA | 0.378 LSB | 0.351 LSB |
| powerup | ss_cold, 4 mA | 0.270 LSB | 0.089 LSB |
| powerup | tt, 4 mA | | 0.104 LSB |
| powerup | ff_hot, 4 mA | | 0.087 LSB |
| settling | tt, 1 mA | 2.283 ns | 2.364 ns |
| glitch charge of the full-scale step | tt, 1 mA | 0.088 pC | 0.077 pC |
| reversed peak of that step | tt, 1 mA | 0.38 mA | 0.31 mA |

Compliance and the static sweep are operating points, which the shield's capacitance does not move. At ss_cold on the 4 mA range the compliance droop stays 0.168 LSB over trim codes 0, 16 and 31, the slow and hot crossing of make crossings stays 0.434 LSB on the 4 mA range with the schematic array and with the drawn one, and two samples of the static sweep at ss_cold on the 1 mA range give the same DNL and INL as before to four decimals. The drawn array keeps zero DRC errors, its LVS match and the project's own rule check, and its gradient rows give at most 0.160 LSB of DNL and 0.111 LSB of INL.

## A full-scale step from the static gate sources
The model bench first stepped the array from the static sweep's gate sources, each falling gate ramped over 0.5 ns and each rising gate over 0.3 ns starting 0.25 ns later. A PMOS switch conducts only once its gate is a threshold below the cell's drain, near 0.4 V, so for about 0.2 ns both switches of every cell were off. The drains rose and then emptied into the side switching on, which peaked at 2.1 mA on the 1 mA range at tt. The charge missed at the side switching on came out at -0.04 pC against 0.21 pC at the side switching off, and the model turns that difference into distortion. The bench now steps a second cell_array from the transistors of switch_drivers, which also serves as their load, and the two charges are 0.052 pC and 0.046 pC at tt.

## Operating point of the model bench's transient
The first model bench brought the drivers' supplies up from zero over 0.5 ns at the start of its transient, with a largest step of 50 ps, and at ss_cold one of two samples did not finish within 10 minutes. Rerun alone on that sample's deck, the transient had not finished after 8 CPU-minutes, nor with the drivers powered in its operating point, while a largest step of 0.2 ns with the same supply ramp finished it in 36 CPU-seconds. The largest step therefore held it back, though why a smaller step stalls rather than only slows it was not found. We then held the drivers' supplies at zero for the DC sweeps only, by a DC value of zero under a transient waveform at full supply, so that the transient started from an operating point with the drivers powered. That ran every corner, range and sample once. After the bias units of bias_mirror grew, the same operating point failed at tt on the 4 mA range in one sample, with ngspice naming IREF and every node NaN, like the trim bench's failures at ss_cold. The transient now starts from the state of the DC sweeps, which always converged, and the drivers' supplies rise over 1 ns with reset low, with a largest step of 0.2 ns. All twelve runs of the model rows then finish, in 2.5 to 3.3 CPU-minutes except one at ff_hot on the 4 mA range, sample 2 (5.9 CPU-minutes), whose transient alone took about 230 s by ngspice's clock against 30 s to 80 s in the other runs. It keeps that cost with reltol 1e-3 and with a largest step of 0.5 ns (236 and 185 CPU-seconds), so its Newton steps, not the step control, take the time, and which node holds them back is not found.

## Comparator offset with a shared mismatch draw
The first run of make comparator-offset (32 samples at ss_cold, both ranges) gave the comparator 2.0 mV of input offset sigma and a worst sample of 5.7 mV, against the 5 mV of the trim budget and the 0.9 mV expected by hand. Running the 32 samples again with one device group enlarged at a time showed that the input pair set almost all of it. Each side of the pair was one instance with m=4, and copies made with m share one draw, so the simulated pair matched like a single finger. Each side is now four instances, and the same run gives 1.5 mV sigma and 3.87 mV at worst.

## Cheaper trim and static sweeps that were not
Two cuts of CI time were tried and dropped. A steer step of 1/16 in the trim bench, against 1/8, took 44% fewer Newton iterations at tt but 15% more at ss_cold with mismatch, with the same codes and full scale in six samples. Half-code steps in the static sweep gave DNL and INL equal to four decimals at ss_cold but took four to five times as long as quarter-code steps, since the sweep fell back to gmin stepping again.

## The rc extraction's singular node
The array's rc extraction was first reported to fail its operating point at tt on a singular node inside a unit (a PSP internal source node). It did not fail again, on the old array or on the one with the mesh, with four samples or nominal devices, on both ranges. Every static sweep, the capacitance-only ones too, first warns of a singular node (a unit's internal source node, a switch gate or IOUTP) and completes after gmin stepping. The node's unit is tied to its Metal1 source strip by eight contacts, so there is no split terminal, loop or floating piece. Magic's rc netlist does put resistors of up to 3e11 ohm on the dummies' vdda, which worsens the matrix's conditioning and may have tipped the earlier run.

## Two vdda labels in the rc extraction
Magic places a net's port at its label. With the mesh's pin on TopMetal1 and a second vdda label left on the Metal1 tie ring, the rc netlist fed the array from the ring's corner and showed 5.7 mV to 7.3 mV of drop. With the ring's label removed the drop is 0.54 mV to 0.70 mV, as the hand calculation of the drawn metal gives. Each supply net carries one label, on its pin.

## One via stack a unit
A uniform drop below the pin lowers full scale by about 0.4% a millivolt in simulation, where the bias master's VDDA is the ideal pin. With one via stack a unit down to its row's source track the units sat 0.9 mV to 1.1 mV below the pin, so each unit now has three.

## The model's transient on a second array
The model bench first stepped a second cell_array through switch_drivers, which draws its own mismatch, so its major-carry levels would differ from the model's weights by about the INL at code 127. Joining the drivers and the sweep's gate sources on one array through resistors switched by alter did not work either. A 1 Tohm to 1 Mohm link stopped the cold operating point at code 255 after gmin and source stepping, 1 mohm stopped the transient at 0.6 ps, and 10 ohm ran about 15 times slower. The transient now runs in a second deck with the same instances in the same order, which draws the same mismatch, and its levels agree with the sweep's to 0.03 LSB.

## Drivers powered from zero in the model's transient
With the drivers powered up from 0 V at the start of the model bench's transient, the array's level at code 0 sat 0.1 LSB above its static value on the 4 mA range for the whole run, at reltol 1e-5 as at 3e-4. The drivers now start powered with reset low, which gives the static value before the first step. After a large step the transistors still keep a tail of 0.05 to 0.1 LSB on the 4 mA range for tens of nanoseconds, so the carry levels are taken at least 20 ns after the last large step.

## The model's major carry
Held to the major carry from 127 to 128 and back, the model first passed 0.0005 pC against the step up on the 4 mA range where the transistors pass 0.014 pC, 1.4 to 1.6 times the allowance at tt. The model switched each cell at the midpoint of its two gates' crossings of half VDDA. The turning-on gate falls slowly through its 3 kohm pull-down and the switch takes the current only near 0.5 V, while the turning-off gate rises fast and cuts its switch's current near 0.3 V. So at the carry up the binary cells leave IOUTP about 0.15 ns before the unary cell arrives. The model bench now fits the two gate levels at which the switches take and drop their current from the full-scale step, and switches each cell where its IOUTP gate passes them.

## Trim of both ranges under one CAL
The search first started only on a CAL rising edge or on a RANGE edge during a search, so the datasheet's procedure left the 4 mA range untrimmed after the 1 mA range's TRIM_DONE. A RANGE edge while CAL is high now starts a search on the new range, running or not. TRIM_DONE is held low from that edge until the search takes over at the next clock, so an earlier done flag never shows on the new range.

## Operating point of the model's transient
With the drivers powered at the start, the model bench's transient deck once failed its operating point (timestep too small at the first time point, trouble at IREF) at tt on the 1 mA range, sample 2, in the copy with the planted early-clocked channel, so the fault's run gave no figure. The clocked decks already set rshunt to 1e12 ohm, and the transient deck now does too. The same deck then converged, and 3 pA a node is far below an LSB.

## The conduction levels and a channel on the other clock edge
The first fit of the switches' conduction levels searched every gate from 1 ns before the full-scale step's clock edge. In the copy with the planted early-clocked channel, that channel's gate had already passed by then, the fit stopped with no level and the fault's runs gave no figure. The fit now searches the same windows as the channel delays, from the data change on, and takes the median channel, so one channel on the other edge leaves the levels as they were. In that copy SFDR is 42.8 dBc at tt on the 1 mA range.

## Operating point of the 2 mA static sweep
With the 2 mA range built, the static sweep at tt on that range failed its operating point at code 0 in sample 4 (a singular node inside a unit, then gmin stepping, source stepping and the transient operating point all failed, trouble at IREF), so the run gave no figure. The sweep now sets rshunt to 1e12 ohm, as the clocked decks and the model's transient do. The same sample then converged, and samples 1 to 3 gave the same DNL and INL to four decimals with and without it.

## The trim bench's operating point at the fast crossings
With the 2 mA range built, four trim runs at the crossings (fast MOS at 95 C and 3.0 V, and fast MOS with wcs passives at -40 C and 3.6 V, on all three ranges between them) ran past their 30 minutes. The operating point of the second trial code failed dynamic gmin, true gmin and source stepping, and the transient fallback then ran on. The trim deck now sets rshunt to 1e12 ohm, as the static sweep and the clocked decks do, and the same deck of the 2 mA range ends in about a minute with code 15. Its full scale before trim moved from 2.00141 mA to 2.00145 mA. At fast MOS, 95 C and 3.0 V on the 1 mA range, which had trimmed to code 15 after two retried sweeps without it, the first trial's steer sweep now stops at steer 0.5625 in all four attempts with trouble at IREF, and that crossing is listed without a trimmed figure.

## The decision node at the trim deck's reltol
Along that stalled sweep IREF, VBNC and every bias device stayed put and saturated. The one node that failed Newton's test was the comparator's decision node, which moved by 3e-8 V an iteration against a tolerance of 1.1e-8 V, because at trial code 16 the comparator input ends about 0.3 mV from its trip and its second stage stays linear. The trim deck's reltol of 1e-6 set that tolerance. At reltol 1e-4 the crossing trims to code 15 and 0.438% (make crossings on commit bb13f35). The trim rows at tt, ss_cold and ff_hot on the three ranges with three samples each, 27 runs of signoff sim, gave the same final codes, the same five decisions and the same figures to every printed digit at 1e-6 and at 1e-4, with 44.6 and 45.2 ngspice CPU-minutes in all. The other eleven crossings also kept their codes and figures.

## Icarus and a task's output into an array element
vvp of Icarus 13 stopped with a segmentation fault before its first output when the logic bench passed an element of an automatic unpacked array as a task's output argument. The bench passes a scalar and copies it into the array.

## Cheaper benches for the third range
The 2 mA rows add about 32 CPU-minutes to CI, so three benches were made cheaper on unchanged circuits. The compliance deck now solves on KLU like the other static decks, 0.4 instead of 3.8 CPU-minutes at ss_cold with the same droop. The trim bench reads its final figures from the sweep of the last trial code it kept and full scale before trim from the first point of the middle code's sweep, so it solves five steer sweeps instead of an operating point and six, with the same figures in seven runs. The function bench sets ngspice's trtol back to 7 with xtrtol, since ngspice lowers it to 1 in any deck with XSPICE devices, which costs 40% less and raises the worst code error by at most 0.002 LSB. The same setting in the settling bench moved the settling time from 2.41 ns to 2.74 ns, and in the power and power-up benches it moved their figures in the third digit, so they keep trtol 1. One lead-in cycle in the settling bench instead of four moved the overshoot, and no solver setting of the trim bench was better at both tt and ss_cold.

## The model bench's RANGE of one bit
The model bench's testbench declared RANGE in the same `logic` list as CLK and RST_N, so it stayed one bit wide and the 4 mA code 2 reached the model as 0. The model then ran at 1 mA full scale on the 4 mA runs and its major-carry levels missed the transistors' by 96 LSB (carry_level row in the CI run of commit ec9a2fa). RANGE now has its own two-bit declaration, and the same runs agree within 0.020 LSB.

## Operating points of the copy and offset benches
The copy bench of 64 bias_mirror and trim_comparator pairs failed its operating point at ss_cold in sample 2 once the 2 mA range was built, after gmin and source stepping. Its deck now sets rshunt to 1e12 ohm as the other decks do. Sample 1 gives the same spread of 0.4259% with and without it. The comparator offset bench failed its operating point the same way at ss_cold on the 2 mA range in sample 18 of 32 (a singular node inside an R_FS resistor), and it sets rshunt too. Its 1 mA figures moved by at most 0.0002 mV.

## The drawn bias_mirror
LVS refuses an ideal element, so the estimated wire loads on IREF and VBNC left the schematic once the block was drawn, and its extraction now carries the wiring. The VBNC bias units XMB1 have no cascode in the schematic, but each drawn unit keeps the unit geometry's cascode gate so that it matches the others. With that gate on VBNC, LVS counted 30 devices against 29, because it drops only a dummy whose terminals all sit on one net, so the extra gate is tied to bias_p with its source and drain. The first DRC run found the side ties' contacts merged with the row ties' into contact bars, a 0.3 um drain column under Metal1's minimum area, two via2 on VDDD's 0.2 um line and a one-row Metal4 bus under its minimum area. Side ties take contacts only between the rows, short columns are at least 0.42 um long, VDDD uses one via there and buses are at least 0.72 um long.

A checkerboard of the input diode and the copy with every other kind point-symmetric cannot give the two 51-unit sets equal counts and centroids on an 11 by 13 grid, since the grid's parity leaves one unit over. The copy is now the input diode turned 180 degrees about the centre, so the two share centroid and second moments, and two swaps next to the centre column zero the centroid.

The first gradient bench of the block applied the gradient in both of its operating points, so the figures with and without it were both 0.0242% at tt. The stressed netlist holds the gradient's source on the line after its device, and the bench now scales those sources by a parameter that the second operating point sets to zero.

## The drawn trim_comparator
As in bias_mirror, LVS refuses the estimated wire loads, so they left the schematic. The first DRC run found the input pair's source strip 0.15 um past its row's pSD, where it formed an abutted n-well tie, Metal2 stubs that started at their via centres, resistor head contacts with no poly margin at the ends, 1.2 V gate pads 0.1 um from the rail and a VDDD via pad touching the next bus line. The pSD now starts 0.8 um left of the row, stubs start 0.145 um before their via, head contacts sit 0.07 um in, first gates sit 0.4 um from the strip and the supply buses leave room for their pads.

The first copy of the planted fault shorted fs_top2 to fs_top3, since both force lines into one 40 um switch were clamped to the same x when their heads lay beyond it. LVS and the rule check both found it, and each drain of a switch now takes its own half.

The first trip bench swept the CAL bus coarsely and then finely near the trip. On the faulty layout at tt on the 4 mA range the second sweep's first point stalled, ngspice fell back to a transient operating point for 2.5 minutes and left the copy's current 0.035% off. One fine sweep at reltol 1e-5 stalled the same way at the VDDD shifter's fold at the trip at ss_cold. The bench now runs one sweep over 3% either side in steps of 0.01% at reltol 1e-4, which reads the trip to 0.005%, and fails any run that needed the transient fallback. By hand at tt on the extraction, reltol from 1e-4 to 1e-7 gave the same trip to six digits.

## The copy bench on an extracted trim_comparator
The copy bench read the copy's current from the operating point of the grounded R_REF unit, by its device name, which does not survive extraction. It now reads the voltage at the top of R_REF against that of a chain of ten units of R_REF's geometry fed IREF from an ideal source, so R_REF's own mismatch stays in the figure.

## The logic flow under make -j
Under `make -j` the kit's flow inherited the outer make's job server and stopped with no rule to make 2_1_floorplan.sdc. The logic-flow recipe now runs the flow without MAKEFLAGS, MFLAGS and MAKELEVEL.

## The planted leg fault on the drawn bias_mirror
The planted fault that switches the master's 2 mA leg by RANGE_4 patched only the schematic. Once the whole DAC simulated bias_mirror from its extraction, function_2ma passed on the faulty copy (CI run of commit ba6b814). The patch now makes the same slip in the schematic and in the layout script, so DRC and LVS pass, and the fault's build draws the block again.

## The model bench's static deck on the extracted reference blocks
With bias_mirror and trim_comparator extracted, every operating point of the model bench's static deck at tt failed gmin and source stepping and fell back to a transient, in all four tt runs of the CI run of commit ba6b814. The deck now sets rshunt as the linearity deck does. At tt on the 1 mA range with two samples a run took 2.1 instead of 5.9 CPU-minutes, and every figure stayed the same to its printed digits except the transistors' INL, which moved from 0.1585 to 0.1584 LSB (signoff sim).

## CAL in the trim bench's sweeps
The trim bench raised CAL at the second point of each steer sweep, and each sweep went back to gmin stepping there. CAL is now high from the first point, and a sweep restarts twice instead of three times. Over the 27 runs of the trim rows at tt, ss_cold and ff_hot the codes, decisions and figures stayed the same to every printed digit, and ngspice took 34.4 instead of 45.2 CPU-minutes. The twelve trim runs of make crossings kept their figures as well, at 10.0 instead of 11.4 CPU-minutes.

## gmin stepping in the trim bench
Every steer sweep of the trim bench starts over in gmin stepping, since the first Newton step of any operating point meets a singular matrix at an internal node of a PSP device, and at ss_cold these restarts took most of a run. With gminfactor 100 in place of 10 the 27 runs of the trim rows kept their codes, decisions and figures to every printed digit, and ngspice took 29.2 instead of 34.4 CPU-minutes, 17.7 instead of 20.9 of them at ss_cold. The twelve trim runs of make crossings kept their figures, at 8.8 instead of 10.0 CPU-minutes. The copy bench's single operating point did not get faster with it.

## trtol in the power and power-up benches
The power and power-up benches kept the trtol of 1 that ngspice sets in a deck with XSPICE devices, because at 7 about 1 uW of the power moved from VDDD to VDDA. With the reference blocks extracted the CI run needed its CPU time back, and both benches now set xtrtol to 7 as the function bench does. At tt a power run took 183 instead of 298 seconds and a power-up run 36 instead of 58. Power moved from 1.0297 to 1.0292 mW on the 4 mA range and from 1.0274 to 1.0275 mW on the 1 mA range, and the power-up peak from 0.30388 to 0.30446 LSB on the 1 mA range and from 0.075945 to 0.07608 LSB on the 4 mA range (signoff sim, four runs side by side for each setting).

## CMP near balance on the drawn trim_comparator
With CAL held high at the trim code nearest balance, CMP on the drawn trim_comparator toggled about every 110 ns while the comparator input swung 77.5 mV (balance bench at tt), where the schematic comparator in the same deck made no transition. The channel tracks and bus lines were ordered by net name, so ref_top, the 8 kohm head of R_REF, ran at minimum pitch beside second_out, whose rail-to-rail swing kicked it through 34.1 fF. Shielding ref_top and fs_sense alone did not help, because ref_mid then stood beside second_out with 33.6 fF, and its charge reaches ref_top through the cascode. Every net of the reference side, the two inputs, the PMOS mirror with its cascode gate, the IREF copy, vbn and vbnc, now runs as one group of tracks and buses between grounded lines, and second_out couples 0.34 fF into ref_top and 0.22 fF into ref_mid. At the end of each channel the group left first_out beside second_out with 30 fF, so it stands where its first net stands by name, between the two. The project's current check holds vss on Metal2 and Metal3, which is the shields alone, to 0.05 mA.

Within a millivolt of balance the comparator's second stage stays linear while its input still settles after CAL, so a comparator that does not toggle can still decide once, late. The drawn block does so at ff_hot 881 ns after CAL, and the schematic comparator with drawn neighbours at ss_cold 579 ns after CAL. The balance row therefore bounds the transitions of CMP after its first. The production search through the logic at tt (make trim-rtl on the circuits of commit 1e956a0) reads the first trial 610 ns after CAL and ends on code 16 on the 1 mA range, where the trim bench's operating points give 15 (signoff/pending).

Magic lists the mended block's devices in another order, and the kit draws mismatch in netlist order, so every fixed-seed sample gives the comparator other offsets than before. The worst error after the search moved from 0.817% to 1.151% (tt, 1 mA, sample 1, where the search ends 5.3 mV below balance), while the figures before trim stayed the same to every printed digit (CI run of commit 1e956a0).
