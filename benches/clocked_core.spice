* Whole DAC with its logic, clocked at 100 MS/s

* Supplies and reference
VA vdda 0 {vdd}
VD vddd 0 {vddd}
IREF 0 iref 100u
RREF iref 0 100meg

* Clock, rising at 5 ns and every 10 ns after, through a driver's resistance
VCLK clk_source 0 PULSE(0 {vddd} 4.95n 100p 100p 4.9n 10n)
RCLK clk_source clk 50

* Reset released between edges
VRST rst_n_source 0 PWL(0 0 12n 0 12.1n {vddd})
RRST rst_n_source rst_n 100

* Static controls
* RANGE[1:0] gives 2^RANGE mA. Any range_ma but 1, 2 and 4 divides by zero
* here, so ngspice stops at parse time instead of running another range.
VRANGE0 range0_source 0 {range_ma == 2 ? vddd : range_ma == 1 || range_ma == 4 ? 0 : 1 / 0}
RRANGE0 range0_source range0 100
VRANGE1 range1_source 0 {range_ma == 4 ? vddd : 0}
RRANGE1 range1_source range1 100
RCAL cal 0 100
RTRIM_SET0 trim_set0 0 100
RTRIM_SET1 trim_set1 0 100
RTRIM_SET2 trim_set2 0 100
RTRIM_SET3 trim_set3 0 100
RTRIM_SET4 trim_set4 0 100
RTRIM_LOAD trim_load 0 100

XDAC vdda vddd 0 clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 range0 range1 iref cal trim_set0 trim_set1 trim_set2 trim_set3 trim_set4 trim_load
+ trim0 trim1 trim2 trim3 trim4 trim_done cmp ioutp ioutn glassbias

.include output_loads.spice

* Logic outputs into a pad's load
CTRIM0 trim0 0 20f
CTRIM1 trim1 0 20f
CTRIM2 trim2 0 20f
CTRIM3 trim3 0 20f
CTRIM4 trim4 0 20f
CTRIM_DONE trim_done 0 20f
CCMP cmp 0 20f

.include $ROOT/spice/glassbias.spice
