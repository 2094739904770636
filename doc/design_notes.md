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
The d_cosim outputs are low at the operating point and reach the reset trim code 16 only 0.3 ns into the run. The master current therefore starts 8% low and recovers with a time constant of about 25 ns, which first showed as code errors in the early cycles of the function bench and as a slow 1 mA tail in the settling bench (13.5 ns). The clocked benches now start their sequence after twelve idle cycles, and settling is 2.2 ns. The chip itself has no such step, because the trim registers are reset while the bias powers up.

## Time steps of the clocked benches
ngspice caps the time step at the print step, and with XSPICE devices present it forces trtol to 1. A clocked run with a 20 ps print step took about 30 CPU minutes for 685 ns. The clocked decks now give a 100 ps print step and a 1 ns largest step, at reltol 3e-4, which keeps the worst code error of the function bench near 0.05 LSB.

## Power-up current through the drain junctions
The first power-up bench ramped VDDA in 50 ns and saw 12 uA on IOUTP, 3.2 LSB on the 1 mA range, while VDDA passed 1.3 V. The current scaled with the ramp rate, because it is the VDDA slope coupled through the n-well junctions of the output switches' drains, not current steered by a driver. The bench now ramps VDDA in 1 us, still fast for a supply, and IOUTP peaks at 0.18 LSB on the 1 mA range at tt.

## Operating point of the whole DAC at ss_cold with mismatch (open)
The trim bench, the only clocked bench with mismatch samples, fails its operating point at ss_cold in 5 of 6 samples, and ngspice names the IREF node. At tt one sample in six failed the same way until every node got a 1 Tohm shunt. A 1 Gohm shunt does not mend ss_cold either. The static sweep with the same bias and array converges at ss_cold in every sample, so the cause lies with the drivers, the logic bridges or the comparator at the operating point, and it is not found yet.
