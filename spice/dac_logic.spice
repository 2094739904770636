* dac_logic

* RTL view for ngspice. Icarus runs rtl/dac_logic.sv through d_cosim, and
* XSPICE bridges stand in for the standard cells at the pins. Build
* build/rtl/dac_logic.vvp from rtl/dac_logic_cosim.sv before a run.
* The deck defines .param vddd. A subckt default would hide it, so there is none.
* The bridges read and drive against ground, so vddd and vss must be the
* deck's supply and ground.

.subckt dac_logic vddd vss clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 range0 range1 cal cmp trim_set0
+ trim_set1 trim_set2 trim_set3 trim_set4 trim_load therm0 therm1 therm2 therm3 therm4
+ therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 lsb0 lsb1
+ lsb2 lsb3 cal_out trim0 trim1 trim2 trim3 trim4 trim_done

* Input bridges
* in_low equals in_high so no input ever passes through X. A clock through X
* gives the RTL two rising edges, which a counter in the search would count twice.
Ainputs [ clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 range1 range0 cal cmp trim_set4 trim_set3 trim_set2
+ trim_set1 trim_set0 trim_load
+ ] [ event_clk event_rst_n event_d7 event_d6 event_d5 event_d4 event_d3 event_d2 event_d1
+ event_d0 event_range1 event_range0 event_cal event_cmp event_trim_set4 event_trim_set3 event_trim_set2
+ event_trim_set1 event_trim_set0 event_trim_load
+ ] input_bridge
.model input_bridge adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=50p fall_delay=50p

* RTL
* Bracket order follows the vectors of dac_logic_cosim, MSB first.
* 200 ps here, 50 ps in and half the 100 ps edge out make CLK to pin about 300 ps.
Alogic [ event_clk event_rst_n event_d7 event_d6 event_d5 event_d4 event_d3 event_d2
+ event_d1 event_d0 event_range1 event_range0 event_cal event_cmp event_trim_set4 event_trim_set3
+ event_trim_set2 event_trim_set1 event_trim_set0 event_trim_load
+ ] [ event_therm14 event_therm13 event_therm12 event_therm11 event_therm10 event_therm9
+ event_therm8 event_therm7 event_therm6 event_therm5 event_therm4 event_therm3
+ event_therm2 event_therm1 event_therm0 event_lsb3 event_lsb2 event_lsb1 event_lsb0
+ event_cal_out event_trim4_n event_trim3 event_trim2 event_trim1 event_trim0
+ event_trim_done
+ ] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dac_logic.vvp"]
+ delay=200p

* TRIM[4] back to its true sense
* d_cosim outputs are 0 in the operating point, so the RTL sends TRIM[4]
* inverted and this gate restores it. The operating point then has the reset
* trim code 16 and no bias step follows at the start of a transient.
Atrim4 event_trim4_n event_trim4 trim4_inverter
.model trim4_inverter d_inverter rise_delay=1p fall_delay=1p

* Output bridges, 0 to 1
Aoutputs [ event_therm0 event_therm1 event_therm2 event_therm3 event_therm4 event_therm5
+ event_therm6 event_therm7 event_therm8 event_therm9 event_therm10 event_therm11
+ event_therm12 event_therm13 event_therm14 event_lsb0 event_lsb1 event_lsb2 event_lsb3
+ event_cal_out event_trim0 event_trim1 event_trim2 event_trim3 event_trim4
+ event_trim_done
+ ] [ level_therm0 level_therm1 level_therm2 level_therm3 level_therm4 level_therm5
+ level_therm6 level_therm7 level_therm8 level_therm9 level_therm10 level_therm11
+ level_therm12 level_therm13 level_therm14 level_lsb0 level_lsb1 level_lsb2 level_lsb3
+ level_cal_out level_trim0 level_trim1 level_trim2 level_trim3 level_trim4
+ level_trim_done
+ ] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5
+ t_rise=100p t_fall=100p

* Output levels on the VDDD node
* Each pin swings to the VDDD node as a cell's output stage does, so the pins
* fall with VDDD at power-up and no pin holds a level that VDDD does not give.
Btherm0 drive_therm0 0 V=v(vddd)*v(level_therm0)
Btherm1 drive_therm1 0 V=v(vddd)*v(level_therm1)
Btherm2 drive_therm2 0 V=v(vddd)*v(level_therm2)
Btherm3 drive_therm3 0 V=v(vddd)*v(level_therm3)
Btherm4 drive_therm4 0 V=v(vddd)*v(level_therm4)
Btherm5 drive_therm5 0 V=v(vddd)*v(level_therm5)
Btherm6 drive_therm6 0 V=v(vddd)*v(level_therm6)
Btherm7 drive_therm7 0 V=v(vddd)*v(level_therm7)
Btherm8 drive_therm8 0 V=v(vddd)*v(level_therm8)
Btherm9 drive_therm9 0 V=v(vddd)*v(level_therm9)
Btherm10 drive_therm10 0 V=v(vddd)*v(level_therm10)
Btherm11 drive_therm11 0 V=v(vddd)*v(level_therm11)
Btherm12 drive_therm12 0 V=v(vddd)*v(level_therm12)
Btherm13 drive_therm13 0 V=v(vddd)*v(level_therm13)
Btherm14 drive_therm14 0 V=v(vddd)*v(level_therm14)
Blsb0 drive_lsb0 0 V=v(vddd)*v(level_lsb0)
Blsb1 drive_lsb1 0 V=v(vddd)*v(level_lsb1)
Blsb2 drive_lsb2 0 V=v(vddd)*v(level_lsb2)
Blsb3 drive_lsb3 0 V=v(vddd)*v(level_lsb3)
Bcal_out drive_cal_out 0 V=v(vddd)*v(level_cal_out)
Btrim0 drive_trim0 0 V=v(vddd)*v(level_trim0)
Btrim1 drive_trim1 0 V=v(vddd)*v(level_trim1)
Btrim2 drive_trim2 0 V=v(vddd)*v(level_trim2)
Btrim3 drive_trim3 0 V=v(vddd)*v(level_trim3)
Btrim4 drive_trim4 0 V=v(vddd)*v(level_trim4)
Btrim_done drive_trim_done 0 V=v(vddd)*v(level_trim_done)

* Output resistance of a small standard cell
Rtherm0 drive_therm0 therm0 2k
Rtherm1 drive_therm1 therm1 2k
Rtherm2 drive_therm2 therm2 2k
Rtherm3 drive_therm3 therm3 2k
Rtherm4 drive_therm4 therm4 2k
Rtherm5 drive_therm5 therm5 2k
Rtherm6 drive_therm6 therm6 2k
Rtherm7 drive_therm7 therm7 2k
Rtherm8 drive_therm8 therm8 2k
Rtherm9 drive_therm9 therm9 2k
Rtherm10 drive_therm10 therm10 2k
Rtherm11 drive_therm11 therm11 2k
Rtherm12 drive_therm12 therm12 2k
Rtherm13 drive_therm13 therm13 2k
Rtherm14 drive_therm14 therm14 2k
Rlsb0 drive_lsb0 lsb0 2k
Rlsb1 drive_lsb1 lsb1 2k
Rlsb2 drive_lsb2 lsb2 2k
Rlsb3 drive_lsb3 lsb3 2k
Rcal_out drive_cal_out cal_out 2k
Rtrim0 drive_trim0 trim0 2k
Rtrim1 drive_trim1 trim1 2k
Rtrim2 drive_trim2 trim2 2k
Rtrim3 drive_trim3 trim3 2k
Rtrim4 drive_trim4 trim4 2k
Rtrim_done drive_trim_done trim_done 2k

.ends dac_logic
