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
