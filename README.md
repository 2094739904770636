# glassbias

glassbias is an 8-bit current-steering DAC in IHP SG13G2 that sets the bias and modulation current of a VCSEL. A 16 by 16 array of PMOS cascode units on the 3.3 V supply steers its current between IOUTP and IOUTN, each into 50 ohm with 1 pF, at up to 100 MS/s. A range bit switches the bias mirror between 1 mA and 4 mA full scale, and a five-bit trim of each range compares the array's current in an rppd resistor with the reference current IREF in a matched one. The 15 unary cells switch on in a centroid sequence that cancels linear and quadratic gradients, written once in `design/centroid.txt`, from which the RTL decoder, the array netlist and the static benches all take it.

```
            VDDD 1.2 V                                           VDDA 3.3 V
 D[7:0] --->+-----------+ 15 therm, 4 binary +----------------+ 39 gates +--------------+--> IOUTP
 CLK ------>| dac_logic |------------------->| switch_drivers |--------->| cell_array   |--> IOUTN
 RST_N ---->| (RTL)     |   CAL enable       | lv latch, hv   |          | 15 x 16 +    |
 CAL ------>|           |------------------->| shifter, drive |          | 8, 4, 2, 1   |
 TRIM_SET ->|           |                    +----------------+          +--------------+
 TRIM_LOAD->|           |--TRIM[4:0]--> trim_dac --> bias_mirror --VBP, VBC--^    | CAL bus
 TRIM <-----|           |<--CMP------------------------------- trim_comparator <--+
 TRIM_DONE<-+-----------+                IREF --> bias_mirror, trim_comparator
 RANGE ----> dac_logic, bias_mirror, trim_dac, trim_comparator
```

| Port | Direction | Function |
|---|---|---|
| VDDA, VDDD, VSS | supply | 3.0 to 3.6 V analog, 1.08 to 1.32 V logic, ground |
| CLK, RST_N | input | sample clock up to 100 MHz (rising edge), asynchronous reset that also clears the driver latches |
| D[7:0] | input | offset-binary code, at the switches one clock after it is taken |
| RANGE | input | 0 for 1 mA, 1 for 4 mA full scale |
| IREF | input | 100 uA sourced into the pin |
| CAL | input | while high the array feeds R_FS and the comparator is on |
| TRIM_SET[4:0], TRIM_LOAD | input | a trim code written into the selected range's register |
| TRIM[4:0], TRIM_DONE, CMP | output | selected trim code, search finished, comparator decision |
| IOUTP, IOUTN | output | complementary currents, 0.5 V to 1.8 V compliance |

## Results

Every figure below comes from the schematic, in the whole `signoff run` that CI made on 2026-12-23 on commit 4798cb1, at the corners tt, ss_cold and ff_hot on both ranges unless the row says otherwise. Rows with mismatch took four samples (linearity), three (trim) or two (unit spread) with the kit's fixed seeds.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| DNL | at most 0.6 LSB | 0.238 LSB | ss_cold, 1 mA, sample 4 | met (also the 0.3 LSB stretch goal) |
| Endpoint INL | at most 1.0 LSB | 0.411 LSB | ss_cold, 1 mA, sample 4 | met |
| Monotonic | every step rises | yes | all 24 sweeps | met |
| Settling to 0.5 LSB | at most 8 ns | 2.56 ns | ss_cold, 1 mA | met |
| Compliance droop, 0.5 V to 1.8 V | at most 1 LSB | 0.147 LSB | ss_cold, 4 mA | met |
| Code errors at 100 MS/s, typical and every corner | 0 | 0 | worst sample 0.089 LSB off its code, ff_hot, 1 mA | met |
| IOUTP at power-up, VDDD late, RST_N low | at most 1 LSB | 0.191 LSB | ss_cold, 1 mA | met (own row) |
| Unit current spread | at most 2.5% | 2.11% | ss_cold, 1 mA, sample 2 | met (own row) |
| Full-scale error before trim | reported | 2.77% (largest magnitude) | tt, 1 mA, sample 3 | no figure at ss_cold, see below |
| Full-scale error after trim | within 3% | | | open, the search is not built |
| Power less output current | at most 2 mW | 0.54 mW analog and 0.07 mW latches, tt | | open, needs the routed logic's power |
| SFDR, model agreement, logic bench, reset and slack | | | | open, not built |

The trim bench's operating point fails at ss_cold for 5 of its 6 mismatch samples, so the untrimmed error has no figure there; this stands in `signoff/pending`. The CPU time of each bench is in `doc/design_review.rst`.

## Sign-off

The project's sign-off is `signoff`, a tested command that must be installed on the machine (it is not part of this repository). Its configuration is `signoff/glassbias.toml`, which includes the locked limits of the specification in `signoff/glassbias.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on the items listed in `signoff/pending`, each with its reason, and CI prints that list.

The tools are ngspice 45 with the d_cosim Icarus bridge, Icarus Verilog, Yosys, Python 3 with pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Running it

On a fresh machine with those tools, this builds everything and runs the main job, the function bench of the whole clocked DAC at the typical corner, and prints its figures:

    make main

This runs the Python tests and then the whole sign-off, which is the test command that CI runs:

    make test

`make test` took 26 minutes on 8 cores (159 CPU-minutes) in CI on 2026-12-23 on commit 4798cb1. The static sweep can be rerun at ten times tighter tolerances with `signoff sim signoff/glassbias.toml linearity -D precision=_precision --corner tt`.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top cell `glassbias` |
| `rtl/` | dac_logic in SystemVerilog and its wrapper for ngspice |
| `design/centroid.txt` | the unary placement and switching sequence |
| `glassbias/` | the centroid generator, stimulus, and the measurement code (DNL, INL, code errors, settling, power) |
| `benches/` | the ngspice decks and the trim bench |
| `tests/` | the Python tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review table and the design notes |
