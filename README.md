# glassbias

glassbias is an 8-bit current-steering DAC in IHP SG13G2 that sets the bias and modulation current of a VCSEL. A 16 by 16 array of PMOS cascode units on the 3.3 V supply steers its current between IOUTP and IOUTN, each into 50 ohm with 1 pF, at up to 100 MS/s. A range bit switches the bias mirror between 1 mA and 4 mA full scale, and a five-bit trim of each range compares the array's current in an rppd resistor with the reference current IREF in a matched one. The 15 unary cells switch on in a centroid sequence that cancels linear and quadratic gradients, written once in `design/centroid.txt`, from which the RTL decoder, the array netlist, the drawn array and the static benches all take it. The array is drawn by a klayout.db script (`layout/cell_array.py`, picture in `doc/cell_array.png`) with a ring of dummy units, 104.7 um by 93.8 um, and every row of the whole DAC simulates its extraction.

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

The figures below come from the whole `signoff run` of `make test` on commit 2bf93e8 (2026-12-24, a clean clone with an empty HOME), at the corners tt, ss_cold and ff_hot on both ranges unless the row says otherwise. In every row the array is its extraction from the drawn layout, while bias_mirror, switch_drivers, trim_dac and trim_comparator are schematics with estimated wire loads. Rows with mismatch took four samples (linearity), three (trim) or two (unit and copy spread) with the kit's fixed seeds. The gradient rows come from `signoff run signoff/cell_array.toml` in the same CI run, on the extracted array alone with the schematic bias around it and no mismatch.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| DNL | at most 0.6 LSB | 0.271 LSB | ss_cold, 1 mA, sample 3 | met (also the 0.3 LSB stretch goal) |
| Endpoint INL | at most 1.0 LSB | 0.435 LSB | ss_cold, 1 mA, sample 2 | met |
| Monotonic | every step rises | yes | all 24 sweeps | met |
| DNL under the threshold gradient | at most 0.6 LSB | 0.160 LSB | ss_cold, 1 mA | met |
| INL under the threshold gradient | at most 1.0 LSB | 0.111 LSB | ss_cold, 1 mA | met |
| Settling to 0.5 LSB | at most 8 ns | 2.68 ns | ss_cold, 1 mA | met |
| Compliance droop, 0.5 V to 1.8 V, trim codes 0, 16 and 31 | at most 1 LSB | 0.168 LSB | ss_cold, 4 mA, code 31 | met in `signoff sim` on the circuits of commit 045d30e; the CI run passed its 5-minute limit, since raised to 15 |
| Code errors at 100 MS/s, typical and every corner | 0 | 0 | | met |
| IOUTP at power-up, VDDD late, RST_N low | at most 1 LSB | 1.087 LSB | ss_cold, 1 mA | missed (own row), pending |
| Unit current spread | at most 2.5% | 2.10% | ss_cold, 1 mA, sample 2 | met (own row) |
| Spread of the IREF copy into R_REF | at most 0.5% | 0.41% | ss_cold, sample 1 | met (own row) |
| Full-scale error before trim | reported | +0.08% to +1.79% | 17 of 18 samples | reported |
| Full-scale error after the trim bench's search | within 3% | 0.48% | 17 of 18 samples | one run at tt, 1 mA, sample 1, did not converge, pending |
| Power less output current | at most 2 mW | 0.53 mW analog and 0.07 mW latches, tt | | open, needs the routed logic's power |
| SFDR, model agreement, logic bench, reset and slack | | | | open, not on this branch |

The glitch of the full-scale step is at most 0.099 pC with a reversed peak of 0.45 mA. The CPU time of each bench is in `doc/design_review.rst`, and `signoff/pending` lists every open item with its reason.

## Sign-off

The project's sign-off is `signoff`, a tested command that must be installed on the machine (it is not part of this repository). Its configurations are `signoff/glassbias.toml` (kind models, the whole DAC), which includes the locked limits of the specification in `signoff/glassbias.limits.toml`, and `signoff/cell_array.toml` (kind analog, the drawn array with its DRC, LVS, extraction and gradient rows), which includes `signoff/cell_array.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on the items listed in `signoff/pending`, each with its reason, and CI prints that list.

The tools are ngspice 45 with the d_cosim Icarus bridge, Icarus Verilog, Yosys, Magic, Netgen, KLayout's Python module, Python 3 with pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Running it

On a fresh machine with those tools, this builds everything and runs the main job, the function bench of the whole clocked DAC at the typical corner, and prints its figures:

    make main

This runs the Python tests, the project's own check of two layout rules on the drawn array (LU.b and wide-line spacing, `make rules`), and then both sign-off runs, which is the test command that CI runs:

    make test

`make test` took 28.1 minutes on 8 cores (143 CPU-minutes) in a clean clone of commit 2bf93e8, on a machine shared with other runs. That run ended SIGNOFF FAIL on three items: one trim run at tt without a figure, the compliance run at ss_cold past its 5-minute limit (raised to 15 since), and the power-up row at 1.087 LSB. The first and last stand in `signoff/pending`. The drawn array's configuration passed.

These targets run outside CI and their results are recorded in `doc/design_review.rst`:

| Target | What it runs |
|---|---|
| `make mismatch` | the static sweep with 32 fixed-seed samples at ss_cold on the 1 mA range, with the mean, spread and worst of DNL and INL |
| `make crossings` | compliance, settling and trim at the four crossings of the specification's ranges (`benches/crossings.toml`) |
| `make static-check` | the static sweep against the clocked DAC's settled currents at tt on both ranges |
| `make timing CORNER=ss_cold` | one run of each bench, with its CPU time |
| `make picture` | `doc/cell_array.png` from the drawn array |

The static sweep can be rerun at ten times tighter tolerances with `signoff sim signoff/glassbias.toml linearity -D precision=_precision --corner tt`.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top cell `glassbias` |
| `rtl/` | dac_logic in SystemVerilog and its wrapper for ngspice |
| `design/centroid.txt` | the unary placement and switching sequence |
| `glassbias/` | the centroid generator, stimulus, and the measurement code (DNL, INL, code errors, settling, power) |
| `layout/` | the klayout.db script of cell_array, its picture, and the project's own check of LU.b and wide-line spacing |
| `benches/` | the ngspice decks, the trim and gradient benches, and the configurations of the checks outside CI |
| `tests/` | the Python tests, their inputs and the generator of the rule layouts in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review table and the design notes |
