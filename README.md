# glassbias

glassbias is an 8-bit current-steering DAC in IHP SG13G2 that sets the bias and modulation current of a VCSEL. A 16 by 16 array of PMOS cascode units on the 3.3 V supply steers its current between IOUTP and IOUTN, each into 50 ohm with 1 pF, at up to 100 MS/s. Two range pins select 1 mA, 2 mA or 4 mA full scale in the bias mirror, so any current from 0.5 mA to 4 mA lies in the upper half of a range, and a five-bit trim of each range compares the array's current in an rppd resistor with the reference current IREF in a matched one. The 15 unary cells switch on in a centroid sequence that cancels linear and quadratic gradients, written once in `design/centroid.txt`, from which the RTL decoder, the array netlist, the drawn array and the static benches all take it. Three blocks are drawn, each by a klayout.db script of its own under `layout/` with a ring of dummies around its matched devices, and every row of the whole DAC simulates their extractions. The array (`layout/cell_array.py`, 112.3 um by 93.8 um) feeds every unit from a TopMetal1 mesh on VDDA and sizes its outputs, CAL bus and VDDA for 5 mA at the kit's current densities. bias_mirror (`layout/bias_mirror.py`, 130.3 um by 115.4 um) draws its NMOS units in one group, with the copy of IREF that feeds R_REF interleaved with the input diode on a common centroid. trim_comparator (`layout/trim_comparator.py`, 210.2 um by 188.6 um) draws R_FS's 4 units and R_REF's 10 in one row on a common centroid with Kelvin taps at their heads, and its input pair and PMOS mirror each on a common centroid, and runs the comparator's inputs and the nets of the reference path between grounded lines. Their pictures are in `doc/`. switch_drivers and trim_dac are schematics.

```
            VDDD 1.2 V                                           VDDA 3.3 V
 D[7:0] --->+-----------+ 15 therm, 4 binary +----------------+ 39 gates +--------------+--> IOUTP
 CLK ------>| dac_logic |------------------->| switch_drivers |--------->| cell_array   |--> IOUTN
 RST_N ---->| (RTL)     |   CAL enable       | lv latch, hv   |          | 15 x 16 +    |
 CAL ------>|           |------------------->| shifter, drive |          | 8, 4, 2, 1   |
 TRIM_SET ->|           |                    +----------------+          +--------------+
 TRIM_LOAD->|           |--TRIM[4:0]--> trim_dac --> bias_mirror --VBP, VBC--^    | CAL bus
 TRIM <-----|           |<--CMP------------------------------- trim_comparator <--+
 TRIM_DONE<-+-----------+         IREF --> bias_mirror --IREF_COPY--> trim_comparator
 RANGE[1:0] -> dac_logic, bias_mirror, trim_dac, trim_comparator
```

| Port | Direction | Function |
|---|---|---|
| VDDA, VDDD, VSS | supply | 3.0 to 3.6 V analog, 1.08 to 1.32 V logic, ground |
| CLK, RST_N | input | sample clock up to 100 MHz (rising edge), asynchronous reset that also clears the driver latches |
| D[7:0] | input | offset-binary code, at the switches one clock after it is taken |
| RANGE[1:0] | input | full scale 2^RANGE mA (0 for 1 mA, 1 for 2 mA, 2 for 4 mA), and code 3 is reserved and acts as 2 |
| IREF | input | 100 uA sourced into the pin |
| CAL | input | while high the array feeds R_FS and the comparator is on |
| TRIM_SET[4:0], TRIM_LOAD | input | a trim code written into the selected range's register |
| TRIM[4:0], TRIM_DONE, CMP | output | selected trim code, search finished, comparator decision |
| IOUTP, IOUTN | output | complementary currents, 0.5 V to 1.8 V compliance |

## Results

`doc/datasheet.md` gives every row on each range at each corner, the logic's figures, the mismatch and crossing runs, the production trim procedure and the main plots. The table below gives the worst of each binding row over tt, ss_cold and ff_hot, the three ranges and the mismatch samples, from the whole `signoff run` of `make test` on commit 1e956a0 (a clean clone with an empty HOME). In every transistor row of the whole DAC the array, bias_mirror and trim_comparator are their extractions from the drawn layouts, while switch_drivers and trim_dac are schematics. SFDR and intermodulation come from the model with its parameters from the transistor run of the same corner and sample. The model's rows, power-up, power and compliance run on the 1 mA and 4 mA ranges, which bound the 2 mA range, and the 2 mA range's function row runs at tt. The gradient rows of the drawn blocks come from each block's own configuration, on its extraction with its neighbours as schematics.

| Row | Limit | Worst | Where |
|---|---|---|---|
| DNL | at most 0.6 LSB | 0.202 LSB | ss_cold, 1 mA, sample 4 |
| Endpoint INL | at most 1.0 LSB | 0.280 LSB | ss_cold, 1 mA, sample 4 |
| Full-scale error after the search | within 3% | 1.151% | tt, 1 mA, sample 1 |
| Settling to 0.5 LSB | at most 8 ns | 2.81 ns | ss_cold, 1 mA |
| Compliance droop, 4 mA | at most 1 LSB | 0.168 LSB | ss_cold |
| Power less output current | at most 2 mW | 1.029 mW | tt, 4 mA |
| SFDR, model | at least 52 dBc | 61.1 dBc | ff_hot, 1 mA, sample 1 |
| Two-tone intermodulation, model | at least 52 dBc | 63.1 dBc | ss_cold, 1 mA, sample 2 |
| Model INL against the transistors | within 0.2 LSB | 0.00004 LSB | ss_cold, 4 mA, sample 1 |
| Model against the major carry, settled level | within 0.05 LSB | 0.028 LSB | tt, 1 mA, sample 1 |
| Model against the major carry, glitch charge | within 30% or 0.01 pC | 0.84 of that | tt, 1 mA, sample 2 |
| Spread of the IREF copy into R_REF | at most 0.5% | 0.32% | ss_cold, 1 mA, sample 2 |
| CMP changes after its first with CAL held at the code nearest balance | 0 | 0 | each corner, 1 mA |
| DNL and INL under the threshold gradient | 0.6 and 1.0 LSB | 0.160 and 0.111 LSB | ss_cold, 1 mA (drawn array alone) |
| Copy against IREF under the threshold gradient | at most 0.5% | 0.035% | ff_hot, 1 mA (drawn bias_mirror alone) |
| Comparator trip under the threshold and resistor gradients | at most 0.25% | 0.117% | ss_cold, 1 mA (drawn trim_comparator alone) |

Every row of the three ranges is met in that run, and all four configurations ended SIGNOFF PASS with every planted fault caught, four in the whole DAC's configuration and one in each drawn block's. `signoff/pending` lists what stays open outside the sign-off with its reason, among it the CPU time of CI.

## Sign-off

The project's sign-off is `signoff`, a tested command that must be installed on the machine (it is not part of this repository). Its configuration of the whole DAC is `signoff/glassbias.toml` (kind models), which includes the locked limits of the specification in `signoff/glassbias.limits.toml`. Each drawn block has one of kind analog, `signoff/cell_array.toml`, `signoff/bias_mirror.toml` and `signoff/trim_comparator.toml`, which checks its DRC and LVS, extracts it and judges its gradient rows on the extraction, and each includes the block's locked limits in `signoff/BLOCK.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on the items listed in `signoff/pending`, each with its reason, and CI prints that list.

The tools are ngspice 45 with the d_cosim Icarus bridge, Icarus Verilog, Yosys, Magic, Netgen, OpenROAD with the kit's stock flow under `$FLOW_HOME`, KLayout's Python module, Python 3 with pytest and matplotlib, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Running it

On a fresh machine with those tools, this builds everything and runs the main job, the function bench of the whole clocked DAC at the typical corner, and prints its figures:

    make main

This runs the whole DAC's sign-off and, beside it on two cores, the Python tests, the project's own check of two layout rules and of the current density on the three drawn blocks (LU.b, wide-line spacing and the current of every path of a listed net, `make rules`) and the drawn blocks' sign-off runs one after another. It is the test command that CI runs:

    make test

`make test` took 37.5 minutes of wall time and 237.6 CPU-minutes on 8 cores in that clean clone, as `.ci/run` prints them, over the 30 minutes and 170 CPU-minutes the project allows its CI, so a 2-core machine needs at least 119 minutes. The same runs took 28.1 minutes and 173.4 CPU-minutes on commit 223e01b on a faster machine (`signoff/pending`). The planted faults took 4.5 of those minutes. The circuit faults are judged on the project's row function_typical_1ma and on function_2ma, the logic fault on logic_bench and the model fault on sfdr_typical, each the typical runs of a row, because a fault reruns its row alone after the sign-off. Each drawn block's layout fault is judged on its gradient row at tt.

These targets run outside CI and their results are recorded in `doc/design_review.rst`:

| Target | What it runs |
|---|---|
| `make mismatch` | the static sweep with 32 fixed-seed samples at ss_cold on the 1 mA range, with the mean, spread and worst of DNL and INL |
| `make crossings` | compliance, settling and trim at the four crossings of the specification's ranges (`benches/crossings.toml`) |
| `make static-check` | the static sweep against the clocked DAC's settled currents at tt on the 1 mA and 4 mA ranges |
| `make timing CORNER=ss_cold` | one run of each bench, with its CPU time |
| `make picture` | `doc/cell_array.png`, `doc/bias_mirror.png` and `doc/trim_comparator.png` from the drawn blocks |
| `make trim-steps` | full scale at every trim code at tt on each range |
| `make trim-rtl` | the production trim through d_cosim on the clocked whole DAC at tt, 1 mA, 2 mA and then 4 mA under one CAL pulse |
| `make wiring` | the VDDA drop at every unit from the drawn metal, and the static sweep with the array's wiring resistance against the capacitance-only one, tt, 4 mA |
| `make comparator-offset` | the comparator's input offset with 32 fixed-seed samples at ss_cold on each range |
| `make plots` | the datasheet's plots from the last sign-off run and make trim-steps |

The static sweep can be rerun at ten times tighter tolerances with `signoff sim signoff/glassbias.toml linearity -D precision=_precision --corner tt`.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top cell `glassbias` |
| `rtl/` | dac_logic in SystemVerilog, with the trim search, and its wrapper for ngspice |
| `model/` | the real-number SystemVerilog model of the analog blocks |
| `flow/` | the script and settings that take dac_logic through the kit's OpenROAD flow |
| `design/centroid.txt` | the unary placement and switching sequence |
| `glassbias/` | the centroid generator, stimulus, the measurement code (DNL, INL, code errors, settling, power, spectrum), the gradient reader of the drawn blocks, the layer map of the layout scripts, the rule check and the wiring model, the drawing primitives of the layout scripts, and the datasheet's plots |
| `layout/` | the klayout.db scripts of cell_array, bias_mirror and trim_comparator, and the project's own check of LU.b, wide-line spacing and current density |
| `benches/` | the ngspice decks, the trim, balance and gradient benches, and the configurations of the checks outside CI |
| `tests/` | the Python tests, their inputs and the generator of the rule layouts in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table and the design notes |
