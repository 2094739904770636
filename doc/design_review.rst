Design review findings
======================

The plan of glassbias was reviewed before design work began, a second reading of the plan later added two cases, and a review of the first cut's netlists, benches and waveforms added cases 13 to 18. The crossings and the CI time then added cases 19 to 21, the search and the drawn array's power-up cases 22 to 24, a review of the finished design cases 25 to 31, a review of the plan for the two-tone check and the third range cases 32 to 35, and a review of the plan for the drawn blocks, DISABLE and the overshoot cases 36 to 40, with case 41 from a review of the repairs and case 42 from a CAL transient of the drawn trim_comparator. This table keeps each failing case, its severity, what was done about it and the run that covers it. Figures come from the runs named in the last column, which say whether the array was simulated from its schematic or from its extraction. The runs with mismatch use the kit's fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - During CAL the 50 ohm load on IOUTP sits in parallel with R_FS, so every trial reads low and the search ends at code 31.
     - blocker
     - A third PMOS switch in every cell steers to an internal CAL bus into R_FS, and the switch drivers hold both output switches off while CAL is high.
     - Trim bench with both loads fitted. At tt both pins carry 0 uA while CAL is high, and CMP reads 0 at trim codes 0 and 16 and 1 at code 31 on both ranges (an earlier three-code ladder, plain models, run by hand through signoff sim).
   * - 2
     - Model weights from a separate block deck get other mismatch draws than the whole-DAC sweep, so the model's INL disagrees with the transistors.
     - major
     - The model bench holds the static sweep's instances first and in the same order, so one ngspice run gives each cell's current alone, the 256-code sweep and the full-scale step with the linearity bench's draws. It prints one unit's weight from the sweep and from the cell alone.
     - model_agreement row. In the CI run on commit d46d0ca the model's maximum INL is within 0.0003 LSB of the transistor sweep's in all 12 runs, the unit weight from the sweep equals the one from the cell alone in each run, and the transistor sweep gives the linearity bench's DNL and INL of the same sample to four decimals.
   * - 3
     - A clocked sweep of the whole DAC with standard-cell logic costs far more than the 30-minute CI aim.
     - major
     - The static rows come from an operating point at each code of the analog blocks, and the logic runs as RTL through d_cosim. Each bench's time limit is set from its runs.
     - CPU time of the runs of every bench at tt and ss_cold, in the table below, and the CI time in the README
   * - 4
     - On the 1 mA range the joined sense taps put the idle R_FS units in parallel with the active one, so the comparator sees 0.2 V.
     - major
     - Each R_FS unit has a force switch and a Kelvin tap switch set by RANGE, with unit 1's always on.
     - Trim bench on both ranges. In the CI run on commit da7eab3, CMP reads 0 at trim code 0 and 1 at code 31 on both ranges in all 18 mismatch samples at the three corners.
   * - 5
     - One trim register for both ranges, no state in which a tester owns the code while CMP is valid, and stale bits after a RANGE change mid-search.
     - major
     - One trim register for each range, selected by RANGE and written by TRIM_LOAD. A RANGE edge during the search restarts it on the new range, TRIM_LOAD stops it and the loaded code stands, and the comparator stays on while CAL is high after TRIM_DONE.
     - logic_bench row, with the cases range_change, load_during_search and tester_access. 0 failures in 4519 checks in the CI run on commit d46d0ca.
   * - 6
     - An MSB-first search stops on one side of the reference, so the residual is a full 0.5% step, and 5 mV of offset is 0.7% at ff_hot.
     - minor
     - The error budget takes a full step and 0.7%. The trim bench applies the search's rule to the comparator at every trial code.
     - fs_error_trimmed row over three samples at each corner and range. In the CI run on commit d46d0ca all 18 runs converge with no sweep run again, and the trimmed error is at most 0.484% (tt, 4 mA, sample 3) against 1.79% at most before trim.
   * - 7
     - Slow and cold raise gm/Id, so a unit sized for 2.5% at typical is 3.0% at ss_cold on the 1 mA range.
     - minor
     - The unit is 2.7 um by 0.9 um (2.43 um^2), sized for 2.5% at ss_cold. The hand calculation is in the cell_array netlist.
     - unit_sigma row, linearity at ss_cold. unit_match at ss_cold on the 1 mA range gives 1.99% and 2.10% over 128 units in each of two samples, against 2.1% by hand. With the extracted array, the worst sample of the CI run on commit da7eab3 is 0.260 LSB DNL and 0.474 LSB INL, and the 32 samples of make mismatch at ss_cold on the 1 mA range are in the section below.
   * - 8
     - RST_N reaches only dac_logic, so the driver latches start in any state and IOUTP can carry full scale at power-up.
     - minor
     - RST_N clears every driver latch, and a VDDD detector in switch_drivers pulls every shifter to the IOUTN state while VDDD is absent.
     - powerup_ioutp row. With VDDA ramped in 1 us and VDDD 0.5 us later, IOUTP peaks at 0.19 LSB on the 1 mA range at ss_cold and at most 0.05 LSB on the 4 mA range (CI run on commit 4798cb1).
   * - 9
     - A signed figure below a lone maximum passes by its sign.
     - minor
     - Every figure that a row bounds on one side is printed as a magnitude.
     - The rows themselves
   * - 10
     - 0.01 LSB at 1 mA is 2 uV on 50 ohm, below what default tolerances resolve.
     - minor
     - The static sweep runs at reltol 1e-6, abstol 1 pA and vntol 10 nV.
     - At tt, the eight samples of the sweep at reltol 1e-7 give DNL and INL equal to those at 1e-6 in all four decimals printed (signoff sim with -D precision=_precision).
   * - 11
     - A search cut short by CAL falling, or restarted by a RANGE edge, could leave a wrong code in a range's register with TRIM_DONE high.
     - major
     - CAL falling aborts the search, trial codes stay in the search's own register until it completes, and TRIM_DONE clears at its start. The datasheet's procedure keeps CAL high until TRIM_DONE rises.
     - logic_bench row, case cal_cut_short. 0 failures in 4519 checks in the CI run on commit d46d0ca.
   * - 12
     - The power bench sums the supply currents of ngspice, where dac_logic is RTL and draws nothing, so the logic's share of the 2 mW is never counted.
     - major
     - power_mw is printed only with the routed logic's power from the OpenROAD flow added, and the bench gives no power_mw while that figure is missing. The analog share is printed as analog_power_mw.
     - power row, with the routed logic's power from the OpenROAD flow at typical with the sine's switching activity. In the CI run on commit d46d0ca power_mw is 0.957 mW at tt on the 4 mA range, of which the routed logic takes 0.324 mW.
   * - 13
     - The trim bench's operating point failed at ss_cold in 5 of 6 samples, so the untrimmed error had no figure there and the trimmed row could not be judged.
     - major
     - The DC solution from zero gives NaN on every node at ss_cold with mismatch, whatever the node shunt, and the failure follows the solver's path rather than a second state of the circuit (design notes). The trim bench now finds its operating point with ngspice's optran, a 2 us power-on transient from zero with every source on, and the 1 Tohm shunt is gone.
     - Trim bench. Every one of its 18 samples converges at the three corners in the CI run on commit da7eab3, with the untrimmed error from -2.20% to 0.56%.
   * - 14
     - The static sweep drives the switch gates from B sources through 1 kohm, so switch_drivers never takes part in the linearity rows.
     - minor
     - Shown equal once. ``make static-check`` compares the static sweep with the clocked DAC's settled currents at every code of the function bench, both with nominal devices.
     - make static-check at tt, 2026-12-24, on the circuits of commit 55c3ef5 with the array as a schematic without wire loads: the worst difference is 0.040 LSB on the 1 mA range and 0.038 LSB on the 4 mA range, both on IOUTN at code 0 just after the step from 255, where the clocked output is still settling. Elsewhere it is at most 0.013 LSB.
   * - 15
     - The clocked benches cost 9.7 CPU-seconds a clock cycle on Sparse 1.3, 12 of their 46 cycles were idle lead-in, and CI took 25.8 of its 30 minutes before the layout was added.
     - major
     - The clocked decks use KLU. The RTL view sends TRIM[4] inverted and an XSPICE inverter turns it back, so the operating point already holds the reset trim code 16, and two idle cycles replace twelve. The function and power benches run at reltol 1e-3. With the circuit unchanged, the speed-up moved the settling time by at most 0.002 ns and the power-up peak by 0.0003 LSB at tt. The function bench's worst code error fell from 0.049 LSB to 0.001 LSB, because the old figure was the tail of the trim step that the lead-in hid.
     - signoff sim of each clocked bench at tt before and after, on a copy of commit 7d27386. CPU time of every bench in the table below.
   * - 16
     - The switch gates swing the full VDDA, so at the full-scale step IOUTP first carried about -0.75 mA on the 1 mA range through the switches' gate overlap.
     - minor
     - The settling bench prints the glitch charge and the peak reversed current of both full-scale steps. A higher low level on the switch gates costs the compliance row (droop 0.31, 0.58 and 1.12 LSB at 0.4, 0.6 and 0.8 V at ss_cold on the 4 mA range, against 0.15 LSB at 0 V), and narrower switches drop more voltage still, so neither was used. Each gate driver's pull-down now returns through 3 kohm of rppd, which slows the fall. The peak reversed current fell from 0.73 to 0.44 mA at tt and from 0.59 to 0.36 mA at ss_cold on the 1 mA range, and from 0.99 to 0.44 mA and 0.97 to 0.36 mA on the 4 mA range. The charge stays near 0.1 pC, and the settling time grew by at most 0.64 ns.
     - Settling bench at tt and ss_cold on both ranges before and after, schematic array, on a copy of commit 7d27386. In the CI run on commit da7eab3 the glitch is 0.056 pC and 0.28 mA at most, and settling 2.18 ns.
   * - 17
     - The copy of IREF in trim_comparator against the input diode of bias_mirror, 204 um^2 each, gave the copy's ratio about 0.83% sigma at ss_cold against 0.5% in the trim budget.
     - major
     - Every NMOS bias unit is now 4 um by 4 um with a 4 um by 2 um cascode, so every density and ratio stays and each device of the pair is 816 um^2. The vbnc diode and the pcas diode were shortened to keep every cascode in saturation at ss_cold and ff_hot. The copy_sigma row of the project holds the copy's spread at 0.5% at ss_cold, over 64 independent pairs a sample.
     - copy_sigma row. Two samples at ss_cold gave 0.80% and 0.64% before the change, and 0.41% and 0.33% in the CI run on commit da7eab3.
   * - 18
     - The compliance bench ran only at trim code 16, while the trim adds up to 7.5% of current that VBC does not follow.
     - minor
     - The compliance bench prints the droop at trim codes 0, 16 and 31 and the worst of the three.
     - compliance row. At ss_cold on the 4 mA range the droop is 0.106, 0.147 and 0.198 LSB at codes 0, 16 and 31 (CI run on commit da7eab3).
   * - 19
     - At ss MOS with bcs passives, 95 C and VDDA 3.0 V, the 4 mA range droops 1.43 LSB from 0.5 V to 1.8 V out at trim code 31. The unit cascode is in triode at 1.8 V out and the 12 um output switch drops 0.36 V, its body at VDDA.
     - major
     - Output switches twice as wide (24 um on a unary cell down to 1.5 um on b1) and one VBC diode unit instead of two added on the 4 mA range. The drawn array's row ties run on under the buses so the wider switch column keeps LU.a.
     - make crossings on 2026-12-24 on the circuits of commit 045d30e: 0.43 LSB at that crossing (table below). compliance row at ss_cold on the extracted array, 0.168 LSB.
   * - 20
     - The static sweeps at ss_cold fell back to gmin stepping at most codes, 5 to 14 minutes a sweep, and the trim bench's clocked transient took about 5 CPU-minutes a run, so CI took 35.8 minutes.
     - major
     - The static sweep's gates ramp between whole codes and the sweep steps in quarter codes, so Newton starts near each solution. The trim bench is static (row 21). Figures unchanged to four decimals on the sweep that was compared.
     - linearity at ss_cold, 1 mA, two samples, before and after on commit 045d30e: 5.6 and 0.7 CPU-minutes a run, DNL 0.2016 and 0.2121, INL 0.2721 and 0.4345 LSB both times. gradient at ss_cold, 0.9 CPU-minutes, 0.1599 and 0.1107 LSB as before.
   * - 21
     - The trim bench ran no search, so the trimmed full-scale row had no figure.
     - major
     - The trim bench applies the search's rule of dac_logic to CMP at each trial code, MSB first, each code solved from CAL low with a short DC sweep onto the CAL bus (design notes), and reads full scale with CAL low at the final code.
     - fs_error_trimmed row. At ss_cold and ff_hot with three samples on both ranges (signoff sim on commit 045d30e) the trimmed error is at most 0.46%, and all 12 runs converge.
   * - 22
     - With the output switches twice as wide, IOUTP peaked at 1.087 LSB at power-up at ss_cold on the 1 mA range. When the VDDD detector first lets the switches steer, each cell's drain line falls 0.3 V into IOUTN, and that fall reached IOUTP through 1.25 fF of M1 beside each unary switch.
     - major
     - A grounded M1 shield over each output switch's gate, between the drain row and the output row, in the drawn array. Four other mends were simulated and dropped (design notes).
     - powerup_ioutp row. In the CI run on commit d46d0ca IOUTP peaks at 0.415 LSB at most (tt, 1 mA) and 0.355 LSB at ss_cold, on the extracted array.
   * - 23
     - The RTL search through d_cosim at tt ended on trim code 16 on both ranges where the trim bench ends on 15, because the comparator's tail and second stage hung on the gate of the IREF copy and slewed it for 200 ns after CAL, and the copy's cascode kicked vbnc, whose weak diode took 270 ns to recover.
     - major
     - The comparator's tail and second stage take their gates from a diode of their own, on only while CAL is high, and the vbnc diode runs on four units instead of two. The comparator input 615 ns after CAL is within 0.014 mV of its settled value at the three corners on both ranges (a CAL transient with the array lumped).
     - The trim_rtl deck of make trim-rtl, run by signoff sim at tt on the circuits of commit 4393ed2, ends on code 15 on both ranges with the same CMP at every bit as the trim bench with nominal devices, which also ends on 15 on both.
   * - 24
     - The trim bench's steer sweep of one trial code stopped at steer 0.75 at tt, 1 mA, sample 1, where the output switches are half open, and the run gave no figure.
     - minor
     - A steer sweep that stops short is run again with half the step, at most three times, and CMP is read only from a sweep that reached its end.
     - fs_error_trimmed row. The same CI run, where none of the 18 runs needed a sweep run again.
   * - 25
     - IOUTP and IOUTN were Metal2 lines 0.3 um wide carrying up to 4.28 mA of DC on the 4 mA range at trim code 31, and VDDA reached the array through the 0.6 um Metal1 of its tie ring, about 7 times over the maximum current densities of the kit's SG13G2 Process Specification (section 2.15).
     - major
     - IOUTP, IOUTN and the CAL bus are 2.6 um Metal2 lines with pins as wide as the lines, and VDDA feeds the units from a TopMetal1 mesh whose pin is its bottom bar (row 26). Each cell's own paths already carried its 0.27 mA within the rules. The project's rule script checks every path of these nets and each cell's drain net against a table of currents, and names any path too narrow or short of cuts.
     - make rules in the CI run of commit d8cf2ef: 7680 paths and no fault on the drawn array. On the array before the change it names the three 0.3 um lines with their boxes and the vdda pin on Metal1. Its tests hold a drawn case with IOUTP at 0.3 um of Metal2, which fails, and a missing or unreadable GDS, which fails. DRC and LVS pass and the gradient rows hold in the same run.
   * - 26
     - VDDA entered the array at one corner and reached each row's 0.2 um Metal2 source track through the Metal1 ring, which put the unit sources 4.9 mV to 26.9 mV below the pin on the 4 mA range and pulled full scale 6% low, a drop that the capacitance-only extraction never showed.
     - major
     - A TopMetal1 strap over each row of units, fed from bars on both sides, with three via stacks from each unit's source to its strap. The datasheet asks for the master of bias_mirror to take its VDDA from the same mesh. signoff's rc extraction of the array ran this time, and the singular node reported before did not come back (design notes).
     - python3 -m glassbias.wiring drop on the drawn GDS of commit 36e7771: the unit sources sit 0.532 mV to 0.686 mV below the pin at full scale on the 4 mA range, a spread of 0.155 mV, and Magic's rc netlist of the same GDS gives 0.541 mV to 0.695 mV. make wiring on the same commit, tt, 4 mA, sample 1 of both runs: DNL 0.1190 and 0.1186 LSB, INL 0.1229 and 0.1233 LSB, full scale 4.0119 and 4.0029 mA (0.22% lower) without and with the wiring's resistance.
   * - 27
     - The datasheet's production trim raises RANGE after the 1 mA range's TRIM_DONE with CAL still high, but a search started only on a CAL edge or on a RANGE edge during a search, so the 4 mA range shipped at code 16.
     - major
     - A RANGE edge while CAL is high starts a search on the new range, or restarts one that runs, and TRIM_DONE stays low from that edge until the search takes over.
     - logic_bench row, case production_trim, both ranges trimmed under one CAL pulse in either order: 0 failures in 4565 checks in the CI run of commit d8cf2ef. make trim-rtl, the same sequence through d_cosim on the transistors at tt (circuits of commit 92bdce3, 40.8 CPU-minutes): code 15 on both ranges with the same CMP at every bit as the trim bench with nominal devices, which also ends on 15 on both.
   * - 28
     - The model's INL agreed with the transistors by construction, since its cell weights come from the same sweep, and its delays, pole and glitch were never held to a transient they were not fitted on.
     - minor
     - Two project rows hold the model to the major carry from 127 to 128 and back, run through switch_drivers on the same array and draw as the sweep: the settled levels within 0.05 LSB and the glitch charge within 30% or 0.01 pC. The first model missed the charge on the 4 mA range (1.38 to 1.58 of the allowance at tt, signoff sim on commit 30c05b0), because it switched each cell at half VDDA on its gates. It now switches each cell where its IOUTP gate passes the levels at which the switches take and drop their current, fitted on the full-scale step (design notes).
     - carry_level and carry_charge rows in the CI run of commit d8cf2ef: the settled levels within 0.036 LSB and the charge within 0.86 of its allowance, at tt on both ranges with two samples (0.63 to 0.79 on the 4 mA range). The two-tone imd3 row is met there at every corner.
   * - 29
     - The d_cosim bridges drove their high level from the vddd parameter, so TRIM[4] sat at 1.2 V while VDDD was 0, and on the chip the trim and range shifters had no defined state without VDDD.
     - minor
     - trim_dac, bias_mirror and trim_comparator each have a VDDD detector like that of switch_drivers, which holds the trim at code 16, the range at 1 mA and the comparator off while VDDD is absent. The RTL view's pins follow the VDDD node.
     - powerup_ioutp row. signoff sim at tt gave 0.41472 and 0.10364 LSB on the 1 mA and 4 mA ranges before (commit 50a3638) and 0.41465 and 0.10362 LSB after (commit 92bdce3), and at ss_cold 0.35467 and 0.088656 LSB before and 0.35547 and 0.099423 LSB after. The detectors draw about 0.5 uA each.
   * - 30
     - A full-scale step overshoots by 43% of full scale on the 1 mA range and 24% on the 4 mA range at tt, which a VCSEL sees as optical overshoot, and no bench printed it.
     - minor
     - The settling bench prints the overshoot of both full-scale steps, and the datasheet gives it at each corner with the glitch charge and reversed peak.
     - Settling bench in the CI run of commit d8cf2ef, and make crossings (table below).
   * - 31
     - CI took 161 CPU-minutes, about 81 minutes on a 2-core machine against 120, before the two-tone check and a third range.
     - minor
     - .ci/run prints its wall time and CPU-minutes. The model bench's transient runs on the sweep's own array in a second deck instead of a second array in the sweep's deck, which halves its cost, and the planted circuit fault is judged on one function run. A finer trim steer step and half-code static sweeps were tried and dropped (design notes).
     - CI run of commit d8cf2ef in a clean clone: 23.3 minutes of wall time and 129 CPU-minutes on 8 cores, against 25.8 minutes and 161 CPU-minutes on commit ff0c324. The model bench takes 1.6 to 2.0 CPU-minutes a run, against 2.5 to 3.9. Its figures moved by at most 0.06 dB of SFDR at tt with the single array, before the later change of its switching levels (row 28).
   * - 32
     - The production trim of three ranges under one CAL pulse needs a search to start on the change to 2 mA and again on the change to 4 mA, after the previous range's TRIM_DONE, or the procedure waits for a TRIM_DONE that never comes.
     - blocker
     - An accepted range change while CAL is high starts a search on the new range, whether a search runs or has completed, and TRIM_DONE stays low from the start until that search completes.
     - logic_bench row, case production_trim, the three ranges trimmed under one CAL pulse in three orders: 0 failures in 4787 checks in the CI run of commit de44160. make trim-rtl, the same sequence through d_cosim on the transistors at tt on commit 08a974d (62 CPU-minutes): code 15 on each range with the same CMP at every bit as the trim bench with nominal devices on the same circuits, which also ends on 15 on each.
   * - 33
     - A RANGE register in dac_logic would start every clocked bench's bias on the reset range, since d_cosim's outputs are low at the operating point and the register loads at the first clock after reset. At tt the 4 mA full scale would still be 1.8 LSB off at the settling bench's edge, and settling would read 35 ns against 8 ns.
     - major
     - bias_mirror, trim_dac and trim_comparator each decode RANGE[1:0] from the pins in lv gates before their shifters, with no clock, into RANGE_2 (2 mA or more) and RANGE_4. Both shifters rest at 1 mA while VDDD is absent. dac_logic keeps its own accepted copy for the trim registers and the search.
     - settling and settling_2ma rows at every corner in the CI run of commit de44160: at most 2.80 ns, 2.47 ns and 2.15 ns on the 1 mA, 2 mA and 4 mA ranges, all at ss_cold. function rows on the 1 mA and 4 mA ranges at every corner and function_2ma at tt: no code error. The planted fault that switches the master's 2 mA leg by RANGE_4 gives 68 code errors on function_2ma.
   * - 34
     - Every row on the 2 mA range would add about 63 CPU-minutes to a CI run of 161, against 170, and 37 minutes of wall time on 8 cores.
     - major
     - The 2 mA rows are the static, trim and settling rows at every corner and the function at tt, and the model's rows stay on the 1 mA and 4 mA ranges, whose cells, switching and spurs bound the 2 mA range. Three benches were made cheaper first on unchanged circuits (design notes), about 27 CPU-minutes a CI run: the compliance deck on KLU, the trim bench with five steer sweeps instead of an operating point and six, and the function bench at ngspice's trtol of 7.
     - CI run of commit de44160 in a clean clone, with the 2 mA rows: 21.4 minutes of wall time and 129.4 CPU-minutes on 8 cores, against 23.3 minutes and 129 CPU-minutes on commit d8cf2ef without them. Before and after each cut on commit c68486e (signoff sim, one thread a run): compliance 3.85 and 0.36 CPU-minutes at ss_cold with the same droop to every printed digit, trim 731 and 583 ngspice CPU-seconds over seven runs with the same figures, function 4.4 and 2.6 to 2.8 CPU-minutes with no code error and the worst code error 0.001 to 0.002 LSB higher.
   * - 35
     - A two-bit RANGE change sampled between its bits registers a passing code, which can start a search on the wrong range, and a controller that sets RANGE and raises TRIM_LOAD in the same cycle writes the previous range's register if the register choice lags the pins.
     - minor
     - dac_logic accepts a RANGE code only after two equal samples on consecutive edges and uses only that accepted range inside. Code 3 maps onto the 4 mA range before sampling, so a change between 2 and 3 is no change. The datasheet asks for RANGE to be stable two cycles before TRIM_LOAD or CAL.
     - logic_bench row in the CI run of commit de44160, cases range_skew (eight changes whose passing code lasts one cycle, among them 1 mA to 2 mA through a passing 4 mA code and 2 mA to 1 mA through code 3), load_after_range_change (eight pairs of ranges, and one load with CAL high) and range_code_3.
   * - 36
     - Channel skew. switch_drivers gives every channel the same driver, but a unary gate line drives 24 um of switch and b1's 1.5 um, and on the schematic their crossings of VDDA/2 lie 54 to 73 ps apart at tt, ss_cold and ff_hot. A 50 ps skew row on the drawn block would fail before anything is drawn.
     - major
     - Each channel's driver or gate load is to be sized to its switch, with the spread a row on the schematic at most 30 ps, before switch_drivers is drawn. Open until that mend.
     - None yet.
   * - 37
     - Overshoot. At ff_hot it is 0.44 mA on the 1 mA range and 1.10 mA on the 4 mA range, so at least 0.66 mA scales with the range and cannot be the gates' charge. A lower gate level costs the compliance row, and a slower gate fall widens the skew of row 36 to 140 to 150 ps.
     - major
     - The plan names both parts, the gate charge and the charge of the cells' drain lines, and aims the mend at the hand-over rate and equal channel delays together. The overshoot and reversed peak become rows of at most 20% of full scale at every corner and range on the settling runs. Open with the switch_drivers mend.
     - The settling bench prints both figures at every corner and range (datasheet). No row holds them yet.
   * - 38
     - CI cost. The plan's own bounds for four drawn blocks need about 58 CPU-minutes of the 49 left under 170, before a DISABLE deck and five planted faults that would rerun their rows at every corner.
     - major
     - Each gradient row costs at most 1 CPU-minute a corner, each block's planted fault is judged on its row at tt alone, and the drawn blocks' configurations run one after another on two cores beside the whole DAC's. The model, trim, power and power-up benches were made cheaper (design notes). A timed clean-clone run comes before landing.
     - Clean-clone runs of .ci/run with an empty HOME: 38.8 minutes and 220.2 CPU-minutes on commit ba6b814, where the model bench's static deck fell back to a transient operating point in every tt run and the leg fault was missed (design notes), then 28.1 minutes and 175.8 CPU-minutes on dd258ec, 29.6 and 181.4 on 1280e6a, and 28.1 and 173.4 on 223e01b, then 37.5 and 237.6 on 1e956a0 and 39.1 and 229.5 on a6e2405, with the same figures, on a slower machine, where commit 223e01b's power runs cost as much as 1e956a0's. That is over 30 minutes and 170 CPU-minutes, so the case stays open in signoff/pending. A gradient row takes well under a CPU-minute a corner, and each drawn block's whole configuration 1.5 to 3.5 minutes of wall time on two cores.
   * - 39
     - trim_dac's planned row, its steps with mismatch samples on a capacitance-only extraction at DC, cannot see a placement, so its planted layout fault could not be caught. The largest leg at one end of its group would move the step from code 15 to 16 by about 0.6% of I_M.
     - major
     - The row becomes gradient_trim_step, the MOS gradient over every trim unit with no mismatch. Open, since trim_dac is not drawn yet.
     - None yet.
   * - 40
     - While CAL is high the cells feed R_FS, so DISABLE cannot steer them to IOUTN then, as the plan said. IOUTP carries nothing either way.
     - minor
     - The plan's wording.
     - None needed.
   * - 41
     - At ff MOS, 95 C and 3.0 V on the 1 mA range the trim bench gave no figure. Along the stalled steer sweep IREF, VBNC and every bias device stay put and saturated, and only the comparator's decision node fails Newton's test, since at trial code 16 the comparator input ends about 0.3 mV from its trip and its second stage stays linear. The trim deck's reltol of 1e-6 provoked it.
     - minor
     - The trim deck runs at reltol 1e-4 (design notes).
     - make crossings on commit bb13f35: code 15 and 0.438% at that crossing, and the other eleven crossings as before. The trim rows at tt, ss_cold and ff_hot on the three ranges with three samples, 27 runs of signoff sim at reltol 1e-6 and 1e-4 on the circuits of commit bb13f35: the same codes, decisions and figures to every printed digit.
   * - 42
     - Near balance in CAL, CMP of the drawn trim_comparator toggled every 110 ns, as ref_top ran beside second_out with 34 fF.
     - minor
     - The reference nets run between grounded lines (design notes).
     - balance_reversals row, 0 at each corner, CI run of 1e956a0.

CPU time
--------

In the CI run of commit 1e956a0, with bias_mirror and trim_comparator extracted, the whole DAC's runs took these minutes, from the first to the last file of each run's folder and summed over the runs of a bench: trim 45.0 in 27 runs, linearity 42.2 in 36, model 40.0 in 12, settling 29.5 in 9, function 28.6 in 7, copy_match 15.6 in 2, power 8.1 in 2, powerup 5.1 in 6 and balance 3.7 in 3, with under half a minute each for compliance, logic_sim and unit_match (row 38). In the CI run of commit 223e01b, on a faster machine, the same benches took 33.4, 31.7, 31.7, 21.8, 20.3, 10.5, 7.2 and 3.7 minutes. On the machine of the later run the two power runs at tt took 531 CPU-seconds on commit 7e39570, whose circuits and benches are those of 223e01b, and 518 on 1e956a0, side by side (signoff sim), against 183 seconds a run on the earlier machine (design notes). The whole CI run on commit de44160, with the three ranges and the reference blocks as schematics, took 129.4 CPU-minutes (row 34), and the table below, from an earlier run, was not measured again. Since then the model bench takes 1.6 to 2.0 CPU-minutes a run, as it prints, and after the cuts of row 34 a run of compliance takes 0.4 CPU-minutes at ss_cold, of trim 1.2 to 1.4 at tt and 1.9 to 2.1 at ss_cold, and of function 2.6 at tt and 2.8 at ss_cold (signoff sim on commit c68486e, one thread a run). Each run is one ngspice thread. The table gives the mean minutes of a run in the CI run on commit d46d0ca, from the first to the last file of its folder, with the whole DAC's runs sharing 8 cores with the drawn array's run, so the figures are close to CPU time and a little above it. The sign-off runs took 144 such minutes in 19.4 minutes of wall time, and the three planted faults ran after them. Linearity is the extracted array with mismatch, copy_match and unit_match run at ss_cold alone, and power at tt alone. logic_sim and logic_flow take seconds, since the flow runs in the build, where it took 87 seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at tt
     - Minutes a run at tt
     - Runs at ss_cold
     - Minutes a run at ss_cold
     - Runs at ff_hot
     - Minutes a run at ff_hot
   * - linearity
     - 8
     - 0.8
     - 8
     - 0.7
     - 8
     - 0.6
   * - compliance
     -
     -
     - 1
     - 3.4
     -
     -
   * - unit_match
     -
     -
     - 2
     - under 0.1
     -
     -
   * - copy_match
     -
     -
     - 2
     - 2.2
     -
     -
   * - function
     - 2
     - 4.2
     - 2
     - 4.6
     - 2
     - 4.1
   * - settling
     - 2
     - 1.7
     - 2
     - 1.7
     - 2
     - 1.5
   * - power
     - 2
     - 4.0
     -
     -
     -
     -
   * - powerup
     - 2
     - 0.8
     - 2
     - 1.1
     - 2
     - 0.6
   * - trim
     - 6
     - 1.5 (longest 2.4)
     - 6
     - 2.1 (longest 2.6)
     - 6
     - 1.2
   * - model
     - 4
     - 3.2
     - 4
     - 3.1
     - 4
     - 3.9 (longest 6.2)

The planted model fault first ran the twelve runs of the sfdr row, and the faults took 20.5 minutes after the sign-off runs, so that CI run took 41.8 minutes. The fault is now judged on a project row, sfdr_typical, the sfdr row's figure and limit at its two typical runs on the 1 mA range. In the CI run on commit 288b05f the faults took 4.3 minutes, SFDR fell to 42.85 dBc under the fault, and CI took 26.4 minutes.

Mismatch and crossings
----------------------

``make mismatch`` ran the static sweep at ss_cold on the 1 mA range with 32 fixed-seed samples, on 2026-12-24 on commit 045d30e, with the extracted array. All 32 samples converged and met the DNL and INL rows, in about 23 CPU-minutes. A rerun on commit 4393ed2, with the grounded shields in the drawn array and the comparator's own bias diode, gave the same mean, spread and worst of both to four decimals. The first run of it, on commit da7eab3 before the wider switches and the quarter-code sweep, gave a mean DNL of 0.220 LSB and a mean INL of 0.308 LSB in 241 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Standard deviation
     - Worst
   * - DNL (LSB)
     - 0.217
     - 0.069
     - 0.399 (sample 11)
   * - INL (LSB)
     - 0.297
     - 0.102
     - 0.534 (sample 10)

Every sample is monotonic, and the worst INL keeps about half of the 1 LSB row. Four of the 32 samples are above the 0.3 LSB stretch goal for DNL.

``make crossings`` ran compliance, settling and the trim bench once with nominal devices on the three ranges at the four crossings of the specification's ranges, on 2026-12-25 on the circuits of commit e132516 (the 2 mA range), with the array as a schematic without wire loads (``benches/crossings.toml`` has no layout key). Settling came from the first run on commit ea75a19, whose circuits are the same, and compliance and the trim from reruns with the cheaper compliance deck and the trim deck with rshunt. Each cell gives the 1 mA, 2 mA and 4 mA ranges in turn.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Droop at 1.8 V, worst trim code (LSB)
     - Settling (ns)
     - Overshoot of the step up (% of full scale)
     - Trimmed full-scale error (%)
   * - ss, -40 C, VDDA 3.6 V, VDDD 1.32 V
     - 0.009, 0.010 and 0.051
     - 2.44, 2.12 and 1.78
     - 61.1, 47.2 and 30.9
     - 0.365, 0.387 and 0.363
   * - ff, 95 C, VDDA 3.0 V, VDDD 1.08 V
     - 0.023, 0.044 and 0.309
     - 2.49, 2.22 and 1.78
     - 52.5, 38.3 and 24.4
     - 0.438, 0.434 and 0.425
   * - ss MOS, bcs resistors and capacitors, 95 C, VDDA 3.0 V
     - 0.020, 0.047 and 0.434
     - 3.02, 2.69 and 2.32
     - 47.2, 31.6 and 19.1
     - 0.460, 0.463 and 0.018
   * - ff MOS, wcs resistors and capacitors, -40 C, VDDA 3.6 V
     - 0.014, 0.015 and 0.063
     - 2.17, 1.76 and 1.57
     - 57.3, 47.1 and 33.0
     - 0.319, 0.354 and 0.323

Every droop and settling time meets its row. The droop and settling figures of the 1 mA and 4 mA ranges equal those of the run on commit bd2898d to the digits shown, and the 2 mA range lies between them. Every trim run trims to within 0.47% of full scale. The trim column is a rerun of the trim bench alone on commit bb13f35, with the trim deck at reltol 1e-4, and it gives the earlier figures at the other eleven crossings. At ff, 95 C and 3.0 V on the 1 mA range the deck at reltol 1e-6 had stalled on the comparator's decision node and given no figure (row 41). The glitch at the crossings is at most 0.22 pC with a reversed peak of 0.95 mA (fast MOS with wcs passives, cold), and the overshoot of the step down is within 1.7 points of the step up's at every crossing.

``make comparator-offset`` ran the comparator alone with its bias mirror, CAL high, at ss_cold on each range with 32 fixed-seed samples on commit ea75a19, and took the input difference at which CMP trips. The trim budget allows 5 mV. The deck sets rshunt, since one sample on the 2 mA range failed its operating point without it, and the 1 mA figures moved by 0.0002 mV at most.

.. list-table::
   :header-rows: 1

   * - Range
     - Mean (mV)
     - Standard deviation (mV)
     - Worst (mV)
   * - 1 mA
     - -0.31
     - 1.63
     - 4.31 (sample 4)
   * - 2 mA
     - -0.30
     - 1.63
     - 4.35 (sample 4)
   * - 4 mA
     - -0.30
     - 1.62
     - 4.27 (sample 4)

The spread is 1.63 mV against 1.51 mV in the run on commit 6fd1178, with other fixed-seed draws, since the devices of the 2 mA range come before the comparator's in the netlist. The worst sample keeps 0.65 mV of the budget. The first run of it gave 2.03 mV of spread and 5.7 mV at worst, because each side of the input pair was one instance with m=4, which draws one mismatch value for all four fingers (design notes).
