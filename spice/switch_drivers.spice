* switch_drivers

* Edge-triggered latch on VDDD, cleared to 0 by rst_n low
* q follows d at clkp rising
.subckt switch_latch vddd vss d clkp clkn rst_n q qn
* master pass gate, open while clock low, light load on the 2 kohm input
XMTAN d clkn ma vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTAP d clkp ma vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* master NAND with rst_n, small
XMMN1 mb ma mid_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMN2 mid_m rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMP1 mb ma vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMP2 mb rst_n vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* master keeper, clocked inverter, weak
XMKP1 keep_mp mb vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKP2 ma clkn keep_mp vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKN2 ma clkp keep_mn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKN1 keep_mn mb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slave pass gate, open while clock high, wide for clock to q
XMTBN mb clkp sa vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTBP mb clkn sa vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* slave output, drives a 6u hv gate
XMQN q sa vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMQP q sa vddd vddd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* slave keeper, clocked NAND with rst_n, weak
XMSP1 keep_sp q vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSP2 keep_sp rst_n vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSP3 sa clkp keep_sp vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN3 sa clkn keep_sn1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN1 keep_sn1 q keep_sn2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN2 keep_sn2 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* complement, drives a 6u hv gate
XMQBN qn q vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMQBP qn q vddd vddd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends switch_latch

* Level shifter to VDDA
* low_n falls when in is high, high_n falls when in is low
* vddd_absent pulls high_n low, so an unpowered VDDD reads as in low
.subckt switch_shifter vdda vss in in_n vddd_absent low_n high_n
* pull-downs, wide for 1.08 V gate drive at ss_cold
XMNL low_n in vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNH high_n in_n vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* cross-coupled loads, weak so the pull-downs win
XMPL low_n high_n vdda vdda sg13_hv_pmos w=0.4u l=0.45u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMPH high_n low_n vdda vdda sg13_hv_pmos w=0.4u l=0.45u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* rest state without VDDD, overpowers a load
XMNA high_n vddd_absent vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends switch_shifter

* Gate driver for one switch, non-inverting, forced high by off_n low
* The gate falls as soon as the shifter's pulled-down side falls, and rises
* only after the weak load has lifted the other side, so the falling gate
* leads and the crossing stays below 0.1 V.
.subckt switch_gate_driver vdda vss in off_n gate
* first stage, small load on the shifter
XM1P mid in vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1N mid in vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NAND with off_n, strong pull-down for 60 fF
* 3 kohm slows the fall, since the falling gate's overlap charge reaches the
* output before the switch conducts. It halves the reversed current at turn-on.
* Narrower pull-downs would do the same but hold the gate too weakly while VDDA ramps.
XRFALL gate fall vss rppd w=0.5u l=5.6u
XM2N1 fall mid stack vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2N2 stack off_n vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* pull-ups, 10 to 90 % rise about 0.3 ns at ss_cold
XM2P1 gate mid vdda vdda sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM2P2 gate off_n vdda vdda sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends switch_gate_driver

* One data channel, local clock inverter, latch, shifter and two gate drivers
.subckt switch_channel vdda vddd vss clk_line rst_n vddd_absent off_n d swp swn
* The shared line is the inverted clock, and the local inverter lags it, so
* the master's n-gate closes first for hold and the slave's p-gate opens first.
XMCN clkp clk_line vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCP clkp clk_line vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL vddd vss d clkp clk_line rst_n q qn switch_latch
XS vdda vss q qn vddd_absent on_p on_n switch_shifter
XDP vdda vss on_p off_n swp switch_gate_driver
XDN vdda vss on_n off_n swn switch_gate_driver
* estimated gate lines
XWP swp vss cparasitic c=20f
XWN swn vss cparasitic c=20f
.ends switch_channel

.subckt switch_drivers vdda vddd vss clk rst_n cal in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 swc

* Clock line buffer for 200 fF of line and 19 local inverters
XMCKN clk_line clk vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCKP clk_line clk vddd vddd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XWCK clk_line vss cparasitic c=200f

* VDDD presence detector
* The load's gate sits on VDDD, so it is strong with VDDD absent and draws
* well under a microampere with VDDD up. Two inverters give the weak node a
* small load and drive the 20 rest-state pull-downs.
XMDN vddd_low vddd vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDP vddd_low vddd vdda vdda sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* minimum, light load on vddd_low
XMD1N vddd_ok vddd_low vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD1P vddd_ok vddd_low vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* drives 20 gates of 1u
XMD2N vddd_absent vddd_ok vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2P vddd_absent vddd_ok vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWD vddd_absent vss cparasitic c=50f

* CAL path, static
* lv buffer, small
XMAN1 cal_n cal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAP1 cal_n cal vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAN2 cal_b cal_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAP2 cal_b cal_n vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cal_h_n low while cal high, cal_h high while cal high
XSA vdda vss cal_b cal_n vddd_absent cal_h_n cal_h switch_shifter
* off_n drives 38 driver NANDs
XMO1N off_n cal_h vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* fast rise releases the gates before swc rises
XMO1P off_n cal_h vdda vdda sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XWO off_n vss cparasitic c=100f
* swc follows the fast falling side of the shifter, so it falls before the
* output gates rise and rises after one of them falls.
XMW1N swc_pre cal_h_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW1P swc_pre cal_h_n vdda vdda sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* about 0.8 pF of CAL switch gates, fast fall and slow rise
XMW2N swc swc_pre vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMW2P swc swc_pre vdda vdda sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWC swc vss cparasitic c=100f

* Data channels, unary cells 0 to 14, then b1, b2, b4, b8
XCH0 vdda vddd vss clk_line rst_n vddd_absent off_n in0 swp0 swn0 switch_channel
XCH1 vdda vddd vss clk_line rst_n vddd_absent off_n in1 swp1 swn1 switch_channel
XCH2 vdda vddd vss clk_line rst_n vddd_absent off_n in2 swp2 swn2 switch_channel
XCH3 vdda vddd vss clk_line rst_n vddd_absent off_n in3 swp3 swn3 switch_channel
XCH4 vdda vddd vss clk_line rst_n vddd_absent off_n in4 swp4 swn4 switch_channel
XCH5 vdda vddd vss clk_line rst_n vddd_absent off_n in5 swp5 swn5 switch_channel
XCH6 vdda vddd vss clk_line rst_n vddd_absent off_n in6 swp6 swn6 switch_channel
XCH7 vdda vddd vss clk_line rst_n vddd_absent off_n in7 swp7 swn7 switch_channel
XCH8 vdda vddd vss clk_line rst_n vddd_absent off_n in8 swp8 swn8 switch_channel
XCH9 vdda vddd vss clk_line rst_n vddd_absent off_n in9 swp9 swn9 switch_channel
XCH10 vdda vddd vss clk_line rst_n vddd_absent off_n in10 swp10 swn10 switch_channel
XCH11 vdda vddd vss clk_line rst_n vddd_absent off_n in11 swp11 swn11 switch_channel
XCH12 vdda vddd vss clk_line rst_n vddd_absent off_n in12 swp12 swn12 switch_channel
XCH13 vdda vddd vss clk_line rst_n vddd_absent off_n in13 swp13 swn13 switch_channel
XCH14 vdda vddd vss clk_line rst_n vddd_absent off_n in14 swp14 swn14 switch_channel
XCH15 vdda vddd vss clk_line rst_n vddd_absent off_n in15 swp15 swn15 switch_channel
XCH16 vdda vddd vss clk_line rst_n vddd_absent off_n in16 swp16 swn16 switch_channel
XCH17 vdda vddd vss clk_line rst_n vddd_absent off_n in17 swp17 swn17 switch_channel
XCH18 vdda vddd vss clk_line rst_n vddd_absent off_n in18 swp18 swn18 switch_channel
.ends switch_drivers
