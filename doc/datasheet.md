# glassbias datasheet

glassbias is an 8-bit current-steering DAC in IHP SG13G2 that sets the bias and modulation current of a VCSEL. It takes an offset-binary code at up to 100 MS/s and steers a full scale of 1 mA, 2 mA or 4 mA between two complementary outputs, each into 50 ohm with 1 pF. The ranges fall an octave apart, so any current from 0.5 mA to 4 mA lies in the upper half of one of them. A five-bit trim on each range sets full scale against a 100 uA reference current, and an on-chip successive-approximation search finds the trim code in 3.2 us.

The 15 MSB levels are unary cells of 16 units each and the 4 LSBs are binary cells of 8, 4, 2 and 1 units, all PMOS cascode units on the 3.3 V supply. The unary cells switch on in a centroid sequence that cancels linear and quadratic gradients across the 16 by 16 array. Each cell has three switches, to IOUTP, IOUTN and an internal CAL bus, and its drivers latch the code on the clock edge and shift it to the switch gates with a low crossing.

```
            VDDD 1.2 V                                           VDDA 3.3 V
 D[7:0] --->+-----------+ 15 therm, 4 binary +----------------+ 39 gates +--------------+--> IOUTP
 CLK ------>| dac_logic |------------------->| switch_drivers |--------->| cell_array   |--> IOUTN
 RST_N ---->|           |   CAL enable       | latch, shifter,|          | 15 x 16 +    |
 CAL ------>|           |------------------->| gate driver    |          | 8, 4, 2, 1   |
 TRIM_SET ->|           |                    +----------------+          +--------------+
 TRIM_LOAD->|           |--TRIM[4:0]--> trim_dac --> bias_mirror --VBP, VBC--^    | CAL bus
 TRIM <-----|           |<--CMP------------------------------- trim_comparator <--+
 TRIM_DONE<-+-----------+         IREF --> bias_mirror --IREF_COPY--> trim_comparator
 RANGE[1:0] -> dac_logic, bias_mirror, trim_dac, trim_comparator
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | | analog supply, 3.0 V to 3.6 V |
| VDDD | supply | | logic and latch supply, 1.08 V to 1.32 V |
| VSS | supply | | ground |
| CLK | input | VDDD | sample clock, rising edge, up to 100 MHz |
| RST_N | input | VDDD | asynchronous reset, active low, also clears the driver latches |
| D[7:0] | input | VDDD | offset-binary code, taken on the rising edge of CLK |
| RANGE[1:0] | input | VDDD | full scale 2^RANGE mA, 0 for 1 mA, 1 for 2 mA and 2 for 4 mA. Code 3 is reserved and acts as 2. The logic accepts a new code after two equal samples, and an accepted change while CAL is high starts a search on the new range |
| IREF | input | VDDA | 100 uA sourced into the pin |
| CAL | input | VDDD | a rising edge starts the trim search, and while high the array feeds the CAL bus and the comparator is on |
| TRIM_SET[4:0] | input | VDDD | trim code for TRIM_LOAD |
| TRIM_LOAD | input | VDDD | while high at a rising edge of CLK, writes TRIM_SET into the accepted range's register and stops a running search |
| TRIM[4:0] | output | VDDD | trim code in use, the search's trial code while it runs |
| TRIM_DONE | output | VDDD | the accepted range's search has completed |
| CMP | output | VDDD | comparator decision, high when full scale is above IREF times the range ratio |
| IOUTP, IOUTN | output | VDDA | complementary output currents, 0.5 V to 1.8 V |

## Registers

Every register clocks on the rising edge of CLK and clears on RST_N low.

| Register | Width | Reset | Written by |
|---|---|---|---|
| code | 8 | 0 | D, every cycle |
| accepted range | 2 | 1 mA | RANGE, once two samples in a row agree |
| trim of the 1 mA range | 5 | 16 | a completed search or TRIM_LOAD on the 1 mA range |
| trim of the 2 mA range | 5 | 16 | a completed search or TRIM_LOAD on the 2 mA range |
| trim of the 4 mA range | 5 | 16 | a completed search or TRIM_LOAD on the 4 mA range (RANGE 2 or 3) |
| search code | 5 | 16 | the search, one bit every 64 cycles |
| done flag of each range | 1 | 0 | set when that range's search completes, cleared when one starts |

The code reaches the switches one clock after it is taken, since the driver latches of switch_drivers take the decoded lines on the next rising edge. Trim code 16 gives the nominal full scale and each code moves it by 0.485% of that at tt, from -7.76% at code 0 to +7.27% at code 31 on the 1 mA and 2 mA ranges and +7.28% on the 4 mA range (make trim-steps on commit 64aa5af, nominal devices, extracted array).

## Operating conditions

| Condition | Minimum | Typical | Maximum |
|---|---|---|---|
| VDDA | 3.0 V | 3.3 V | 3.6 V |
| VDDD | 1.08 V | 1.2 V | 1.32 V |
| Junction temperature | -40 C | 27 C | 95 C |
| IREF | | 100 uA | |
| CLK frequency | | | 100 MHz |
| Output voltage, IOUTP and IOUTN | 0.5 V | | 1.8 V |
| Load, each output | | 50 ohm with 1 pF | |

The corners of the results below are tt (typical MOS, resistors and capacitors, 3.3 V, 1.2 V, 27 C), ss_cold (slow MOS, wcs passives, 3.0 V, 1.08 V, -40 C) and ff_hot (fast MOS, bcs passives, 3.6 V, 1.32 V, 95 C).

## Operation

After power-up, hold RST_N low until both supplies and IREF have settled. While VDDD is absent the switch shifters steer every cell to IOUTN, the trim shifters hold code 16, the range shifters hold the 1 mA range and the comparator stays off, and RST_N clears the driver latches to code 0, so IOUTP stays near zero. A RANGE code other than 0 at the pins when VDDD arrives moves the bias from 1 mA to its range at that moment, and IOUTN then passes full scale for about the bias's settling time. The analog blocks decode RANGE from the pins with no clock, so a change whose two bits arrive apart can pass code 0 or 3 for a moment, which dips full scale to 1 mA or holds it at 4 mA. The logic takes a RANGE code only once two samples in a row agree, so its trim register follows the pins two cycles later. A change of RANGE or of the trim code moves the bias of every cell, so codes taken just after it carry a full scale that is still settling. The search gives each trial code 64 cycles for this.

While CAL is high both outputs carry nothing and the array's current flows through the CAL bus into R_FS, 800 ohm on the 1 mA range, 400 ohm on the 2 mA range and 200 ohm on the 4 mA range. The comparator sets CMP high when that voltage is above IREF times the range ratio in a matched resistor, so CMP high means full scale is too high. With CAL held, CMP holds its decision. At a code within about a millivolt of balance the comparator input is still settling several hundred nanoseconds after CAL rises, and CMP may change once in that time, as at ff_hot, where it changes 881 ns after CAL with the input at +0.65 mV.

## Layout and supply

The array is drawn at 112.3 um by 93.8 um (picture in `doc/cell_array.png`). VDDA reaches the units through a TopMetal1 mesh, a 2 um strap over each row of units fed from 10 um bars on both sides and from bars at the top and bottom, with three via stacks from each unit's source up to its strap. The VDDA pin is the mesh's bottom bar. The level above must connect VDDA on TopMetal1 or TopMetal2 across that bar or the side bars, sized for 5 mA. The master of bias_mirror must take its VDDA from the same mesh, because the units' current follows their source-gate voltage against the master's, so a drop between the master and the array moves full scale by about 0.4% a millivolt.

bias_mirror is drawn at 130.3 um by 115.4 um (`doc/bias_mirror.png`). Its NMOS units of one geometry, the input diode, the copy of IREF that feeds R_REF, the master legs and the VBC and VBNC bias units, form one group of 11 by 13 units in a ring of dummy units. The copy is the input diode turned 180 degrees about the group's centre, so the two share their centroid. trim_comparator is drawn at 210.2 um by 188.6 um (`doc/trim_comparator.png`). R_FS's 4 units and R_REF's 10 lie in one row on a common centroid with a dummy unit at each end and Kelvin taps at the resistor heads, and the comparator's input pair and its PMOS mirror are each drawn on a common centroid. The comparator's inputs, the PMOS mirror into R_REF with its cascode gate, the IREF copy and the bias lines VBN and VBNC run as one group of tracks and buses between grounded lines, away from the comparator's second stage and inverters, whose rail-to-rail swing would otherwise reach R_REF. switch_drivers and trim_dac are not drawn yet.

IOUTP, IOUTN and the CAL bus are Metal2 lines 2.6 um wide, with pins as wide as the lines. Every path of these nets and of VDDA is sized for 5 mA, and each cell's own paths for its current at trim code 31 on the 4 mA range, at the maximum current densities of the kit's SG13G2 Process Specification (section 2.15, 11 years at 105 C). `make rules` holds the drawn GDS to them.

## Production trim

The trim compares the array's full scale, steered through the CAL bus into an rppd resistor, with IREF copied into a matched rppd resistor, at about 0.8 V on every range. Each range is trimmed on its own and keeps its code in its own register. RANGE must be stable for two cycles before CAL rises and before TRIM_LOAD, because the logic accepts a RANGE code after two equal samples. Code 3 is reserved.

1. Apply VDDA and VDDD within their ranges, IREF at 100 uA and CLK at 100 MHz, and release RST_N once IREF has settled.
2. Set RANGE to 0 for the 1 mA range, wait two cycles and raise CAL. The search starts on the rising edge, clears TRIM_DONE and tries one bit every 64 cycles, MSB first, keeping a bit where CMP is low. Both outputs carry nothing while CAL is high.
3. Hold CAL high until TRIM_DONE rises, about 320 cycles after the edge (3.2 us at 100 MHz). A CAL falling edge before then aborts the search and keeps the stored code.
4. Read TRIM[4:0] and store it as the 1 mA code. While CAL stays high the comparator stays on, so the tester may load codes with TRIM_SET and TRIM_LOAD and read CMP to check the decision at neighbouring codes.
5. Set RANGE to 1 with CAL still high. Once the logic accepts the new range it starts a search on it, or restarts one that runs, and TRIM_DONE stays low until that search completes. TRIM_DONE falls and TRIM shows the new range's stored code on the second rising CLK edge after RANGE changes, and the first trial code follows on the third. Wait for TRIM_DONE, read TRIM and store it as the 2 mA code.
6. Set RANGE to 2 and do the same for the 4 mA code. The registers of the other ranges keep their codes.
7. Drop CAL.

In the application, after every reset, select each range in turn, wait two cycles, put its stored code on TRIM_SET and raise TRIM_LOAD for one clock cycle with CAL low. The trim registers hold their codes until the next reset.

## Results

The figures below come from the whole `signoff run` of `make test` on commit 1e956a0, in a clean clone with an empty HOME. In every transistor row the array, bias_mirror and trim_comparator are simulated from their extractions from the drawn layouts, and switch_drivers and trim_dac from their schematics. Rows with mismatch use the kit's fixed seeds. Each cell gives the 1 mA, 2 mA and 4 mA ranges in turn, each the worst of the row's samples at that corner, and a dash marks a range that the row does not run. The model's rows, power-up, power and compliance run on the 1 mA and 4 mA ranges, whose cells, switching and spurs bound the 2 mA range, and the 2 mA range's function row runs at tt. SFDR, intermodulation, SNDR, THD and ENOB come from the model with its parameters from the transistor run of the same corner and sample.

| Row | Limit | tt | ss_cold | ff_hot | Samples |
|---|---|---|---|---|---|
| DNL (LSB) | at most 0.6 | 0.180 / 0.132 / 0.089 | 0.202 / 0.146 / 0.097 | 0.162 / 0.119 / 0.082 | 4 |
| Endpoint INL (LSB) | at most 1.0 | 0.248 / 0.177 / 0.114 | 0.280 / 0.199 / 0.125 | 0.221 / 0.158 / 0.105 | 4 |
| Monotonic | every step rises | yes / yes / yes | yes / yes / yes | yes / yes / yes | 4 |
| Full-scale error before trim (%) | reported | 1.85 / 1.34 / 1.11 | 2.09 / 1.50 / 1.24 | 1.70 / 1.23 / 0.97 | 3 |
| Full-scale error after the search (%) | within 3 | 1.151 / 1.037 / 1.106 | 0.817 / 1.128 / 0.784 | 0.991 / 0.917 / 0.967 | 3 |
| Settling of a full-scale step to 0.5 LSB (ns) | at most 8 | 2.41 / 2.14 / 1.70 | 2.81 / 2.50 / 2.14 | 2.23 / 1.96 / 1.67 | nominal |
| Glitch charge of a full-scale step (pC) | reported | 0.077 / 0.076 / 0.075 | 0.068 / 0.067 / 0.067 | 0.087 / 0.086 / 0.085 | nominal |
| Reversed peak of a full-scale step (mA) | reported | 0.31 / 0.31 / 0.33 | 0.26 / 0.26 / 0.29 | 0.37 / 0.37 / 0.37 | nominal |
| Overshoot of a full-scale step, worst of up and down (% of full scale) | reported | 44.6 / 36.5 / 26.1 | 44.0 / 34.6 / 23.9 | 44.4 / 37.6 / 27.9 | nominal |
| Code errors at 100 MS/s | 0 | 0 / 0 / 0 | 0 / - / 0 | 0 / - / 0 | nominal |
| IOUTP at power-up, VDDD late, RST_N low (LSB) | at most 1 | 0.304 / - / 0.076 | 0.265 / - / 0.066 | 0.269 / - / 0.067 | nominal |
| Compliance droop from 0.5 V to 1.8 V, trim codes 0, 16 and 31 (LSB) | at most 1 |  | - / - / 0.168 |  | nominal |
| Power less output current at 100 MS/s with a full-scale sine (mW) | at most 2 | 1.028 / - / 1.029 |  |  | nominal |
| SFDR, model, 127 cycles in 4096 points at 100 MS/s (dBc) | at least 52 | 61.8 / - / 68.6 | 63.5 / - / 69.2 | 61.1 / - / 68.4 | 2 |
| Two-tone intermodulation, model, 121 and 133 cycles in 4096 points (dBc) | at least 52 | 63.8 / - / 68.0 | 63.1 / - / 67.6 | 64.6 / - / 68.5 | 2 |
| SNDR, model (dB) | reported | 50.12 / - / 50.60 | 50.51 / - / 50.93 | 49.96 / - / 50.44 | 2 |
| THD, model (dB) | reported | -61.1 / - / -70.3 | -62.5 / - / -71.3 | -60.4 / - / -68.1 | 2 |
| ENOB, model (bits) | reported | 8.04 / - / 8.12 | 8.11 / - / 8.17 | 8.01 / - / 8.09 | 2 |
| Model maximum INL against the transistors (LSB) | at most 0.2 | under 0.0001 | under 0.0001 | under 0.0001 | 2 |
| Model against the transistors, settled level after the major carry (LSB) | at most 0.05 | 0.028 / - / 0.019 |  |  | 2 |
| Model against the transistors, glitch charge of the major carry, share of its allowance | at most 1 | 0.84 / - / 0.78 |  |  | 2 |
| Unit current spread, 1 mA (%) | at most 2.5 |  | 2.36 / - / - |  | 2 |
| Spread of the IREF copy into R_REF, 1 mA (%) | at most 0.5 |  | 0.32 / - / - |  | 2 |
| CMP changes after its first, CAL held at the code nearest balance, 400 ns to 1 us after CAL | 0 | 0 / - / - | 0 / - / - | 0 / - / - | nominal |
| CMP changes over the same window | reported | 0 / - / - | 0 / - / - | 1 / - / - | nominal |
| Comparator input, peak to peak over the same window (mV) | reported | 1.426 / - / - | 1.515 / - / - | 1.524 / - / - | nominal |

The DNL stretch row of 0.3 LSB and the SFDR stretch row of 58 dBc hold in every run. Power is 0.564 mW analog and 0.073 mW in the driver latches on the 4 mA range, and the routed logic adds 0.392 mW. The search's last trial leaves the comparator within 5.3 mV of balance in every run, and IOUTP carries at most 0.002 uA while CAL is high. An earlier run read 7.6 uA there once (ff_hot, 4 mA, sample 2), a scatter of the DC solution over the last points of a steer sweep whose cause was not found, and it did not come back.

Each drawn block is also signed off alone on its extraction, with its neighbours as schematics, under a stress gradient of the threshold (15 mV corner to corner at 30 degrees and 3 mV centre to corner) and, in trim_comparator, of the rppd units' length (2% and 0.5%), with no mismatch. The figures come from the same CI run.

| Block | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| cell_array | DNL and INL, 1 mA (LSB) | 0.6 and 1.0 | 0.143 and 0.099 | 0.160 and 0.111 | 0.129 and 0.089 |
| bias_mirror | copy of IREF against IREF, 1 mA (%) | at most 0.5 | 0.024 | 0.015 | 0.035 |
| trim_comparator | CAL bus current at the trip against 10 x 2^RANGE times the copy, 1 mA and 4 mA (%) | at most 0.25 | 0.109 / 0.069 | 0.117 / 0.077 | 0.091 / 0.051 |

### Logic

dac_logic was taken through the kit's stock OpenROAD flow in the same CI run, at 100 MHz with the slow and fast Liberty corners and a 5% derate.

| Figure | Value |
|---|---|
| Standard cells | 364 |
| Cell area | 5743 um^2 |
| Setup slack, slow and fast | 3.714 ns and 4.935 ns |
| Hold slack, slow and fast | 0.333 ns and 0.116 ns |
| Routing violations | 0 |
| Logic bench, failures in 4793 checks | 0 |
| Unknown outputs after reset | 0 |

`make trim-rtl` ran the production trim through d_cosim on the transistors at tt, the three ranges in turn under one CAL pulse, on the circuits of commit 1e956a0 with the array, bias_mirror and trim_comparator extracted. It ends on code 16 on the 1 mA range and on code 15 on the 2 mA and 4 mA ranges, where the trim bench with nominal devices ends on 15 on each range. On the 2 mA and 4 mA ranges CMP agrees with the trim bench at every bit. On the 1 mA range the first trial reads CMP low at code 16, whose input lies 0.28 mV above balance and is still settling when CMP is read 610 ns after CAL, and code 16 leaves full scale nearer IREF's than code 15 does.

### Mismatch and crossings

`make mismatch` ran the static sweep at ss_cold on the 1 mA range with 32 fixed-seed samples on commit 4393ed2, with the extracted array. Every sample is monotonic and meets the DNL and INL rows.

| Figure | Mean | Standard deviation | Worst |
|---|---|---|---|
| DNL (LSB) | 0.217 | 0.069 | 0.399 |
| INL (LSB) | 0.297 | 0.102 | 0.534 |

Four of the 32 samples are above the 0.3 LSB stretch goal for DNL.

The blocks were also run with nominal devices at the four crossings of the specification's ranges (`make crossings` on the circuits of commit e132516, schematic array). Every crossing meets the compliance and settling rows on each range. The largest droop is 0.434 LSB on the 4 mA range with ss MOS, bcs passives, 95 C and 3.0 V, and the longest settling 3.02 ns at the same crossing on the 1 mA range. The largest overshoot is 61% of full scale on the 1 mA range with ss MOS, -40 C and 3.6 V. Every trim run trims to within 0.47% of full scale, the trim runs on commit bb13f35. The design review gives each crossing.

The comparator's input offset over 32 fixed-seed samples at ss_cold (`make comparator-offset` on commit ea75a19, schematic) has a spread of 1.62 mV to 1.63 mV on the three ranges and a worst sample of 4.35 mV, on the 2 mA range, within the 5 mV that the trim's error budget allows.

`make wiring` simulated the static sweep at tt on the 4 mA range with the resistance of the array's drawn wiring, from signoff's rc extraction, on commit 36e7771. Against the capacitance-only extraction of the same sample, DNL moved by 0.0004 LSB, INL by 0.0004 LSB and full scale by 0.22%. A resistance calculation of the drawn metal puts every unit's source 0.53 mV to 0.69 mV below the VDDA pin at full scale.

## Model

`model/glassbias_model.sv` is a real-number SystemVerilog model of the analog blocks for Icarus Verilog and other SystemVerilog simulators. It takes dac_logic's outputs (the thermometer and binary lines, CAL, TRIM and RANGE) and gives the two output currents and CMP. Each of the 19 cells has its current and its switching delay from the clock edge, the output follows one pole with a glitch charge at every switch, and full scale moves with the trim code. A cell's current arrives when its IOUTP switch's gate falls past the level at which the switch conducts and leaves when it rises past the level at which it cuts off, both fitted on the full-scale step. Because the turning-on gate falls slowly, the binary cells leave IOUTP about 0.15 ns before the unary cell arrives at the major carry, and the model shows that dip. Its parameters come from a file of `name index value` lines that the model bench writes from one transistor run of a corner and sample. Without a file it takes nominal values.

The model bench checks the model against the transistors on the major carry from code 127 to 128 and back, a transient it is not fitted on, and runs the two-tone record of 121 and 133 cycles in 4096 points in the same Icarus run as the sine. The third-order products at 2f1 - f2 and 2f2 - f1 are taken against the weaker tone.

## Plots

`make plots` draws these from the sign-off run on commit 1e956a0 and from make trim-steps on commit 64aa5af (`glassbias/plots.py`).

DNL and INL against code at ss_cold on the 1 mA range, sample 4, the run with the worst INL (extracted array and reference blocks):

![DNL and INL](linearity.png)

Spectrum of the model's output at 100 MS/s with the coherent sine at ff_hot on the 1 mA range, sample 1, the run with the lowest SFDR:

![Spectrum](spectrum.png)

Full-scale steps up and down at tt on the 1 mA range, as magnitudes of the two output currents (extracted array and reference blocks):

![Full-scale steps](settling.png)

Full scale against trim code at tt on the three ranges, whose lines lie on one another:

![Trim steps](trim_steps.png)
