Design review findings
======================

The plan of glassbias was reviewed before design work began, and a second reading of the plan later added two cases. This table keeps each failing case, its severity, what was done about it and the run that covers it. Figures come from the schematic runs named in the last column. The runs with mismatch use the kit's fixed seeds.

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
     - Open. The model bench is not built yet and will take its cell weights from the same netlist and seed as the sweep.
     - Model bench, model_agreement row (pending)
   * - 3
     - A clocked sweep of the whole DAC with standard-cell logic costs far more than the 30-minute CI aim.
     - major
     - The static rows come from an operating point at each code of the analog blocks, and the logic runs as RTL through d_cosim. Each bench's time limit is set from its runs.
     - CPU time of one run of every bench at tt, in the table below, and the CI time in the README
   * - 4
     - On the 1 mA range the joined sense taps put the idle R_FS units in parallel with the active one, so the comparator sees 0.2 V.
     - major
     - Each R_FS unit has a force switch and a Kelvin tap switch set by RANGE, with unit 1's always on.
     - Trim bench on both ranges. In the CI run on commit 4798cb1, CMP reads 0 at trim code 0 and 1 at code 31 on both ranges in all 13 mismatch samples whose operating point converged. The other 5, at ss_cold, stand open in the pending list.
   * - 5
     - One trim register for both ranges, no state in which a tester owns the code while CMP is valid, and stale bits after a RANGE change mid-search.
     - major
     - One trim register for each range, selected by RANGE and written by TRIM_LOAD, is built. The search, with its restart on RANGE and stop on TRIM_LOAD, is open.
     - Logic bench cases (pending), trim bench on both ranges
   * - 6
     - An MSB-first search stops on one side of the reference, so the residual is a full 0.5% step, and 5 mV of offset is 0.7% at ff_hot.
     - minor
     - Open until the search exists. The error budget takes a full step and 0.7%.
     - fs_error_trimmed row over mismatch samples (pending)
   * - 7
     - Slow and cold raise gm/Id, so a unit sized for 2.5% at typical is 3.0% at ss_cold on the 1 mA range.
     - minor
     - The unit is 2.7 um by 0.9 um (2.43 um^2), sized for 2.5% at ss_cold. The hand calculation is in the cell_array netlist.
     - unit_sigma row, linearity at ss_cold. unit_match at ss_cold on the 1 mA range gives 1.97% and 2.11% over 128 units in each of two samples, against 2.1% by hand. The worst linearity sample at ss_cold is 0.24 LSB DNL and 0.41 LSB INL (CI run on commit 4798cb1).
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
     - Not built yet. The rules are written where the search will go in dac_logic: CAL falling aborts it, trial codes stay apart from both registers until the search completes, TRIM_DONE clears at its start, and CAL must stay high until TRIM_DONE rises.
     - search and logic_bench (pending)
   * - 12
     - The power bench sums the supply currents of ngspice, where dac_logic is RTL and draws nothing, so the logic's share of the 2 mW is never counted.
     - major
     - power_mw is printed only with the routed logic's power from the OpenROAD flow added, and the bench gives no power_mw while that figure is missing. The analog share is printed as analog_power_mw.
     - power row (pending until the flow exists). At tt the analog blocks take 0.53 mW less the output current and the driver latches 0.07 mW from VDDD, on both ranges (CI run on commit 4798cb1).

CPU time at tt
--------------

One run of each bench at tt on the 1 mA range, all eight at once on 8 cores, made with ``make timing``. Linearity is the mean of its four mismatch samples, the others ran with the plain models. The trim figure is for a ladder of three codes, before the ladder was cut to two. Runs at ss_cold take two to three times as long (settling took 17 CPU-minutes there).

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU-minutes a run
   * - linearity
     - 2.3
   * - compliance
     - 0.1
   * - unit_match
     - under 0.1
   * - function
     - 7.1
   * - settling
     - 2.7
   * - power
     - 6.8
   * - powerup
     - 0.7
   * - trim
     - 5.2

The function and power benches cost about 9 s of CPU a clock cycle at tt, for the 1,550 PSP transistors of the analog blocks and drivers. The clocked benches are therefore kept short, the trim bench clocks only around its loads, and the whole search will be simulated on the model.
