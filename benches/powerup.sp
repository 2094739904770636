powerup: VDDA first, VDDD late, RST_N low, code 255 at the pins

* VDDA up in 1 us, VDDD from 1.5 us to 2 us
* A faster VDDA ramp pushes its slope through the switches' drain junctions
* into IOUTP, 12 uA at 50 ns, which is not the steering this bench looks for.
VA vdda 0 PWL(0 0 1u {vdd})
VD vddd 0 PWL(0 0 1.5u 0 2u {vddd})
IREF 0 iref 100u
RREF iref 0 100meg

* Code 255 from the start, RST_N held low
* RST_N holds every register, so the clock is left low.
RCLK clk 0 50
RRST rst_n 0 100
VCODE code_source 0 {vddd}
RD0 code_source d0 100
RD1 code_source d1 100
RD2 code_source d2 100
RD3 code_source d3 100
RD4 code_source d4 100
RD5 code_source d5 100
RD6 code_source d6 100
RD7 code_source d7 100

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
CTRIM0 trim0 0 20f
CTRIM1 trim1 0 20f
CTRIM2 trim2 0 20f
CTRIM3 trim3 0 20f
CTRIM4 trim4 0 20f
CTRIM_DONE trim_done 0 20f
CCMP cmp 0 20f

.include $ROOT/spice/glassbias.spice

.option method=gear reltol=3e-4 rshunt=1e12 klu

* IOUTP in LSB of the range, a measuring node outside the DAC
BLSB ioutp_lsb 0 V={255/(range_ma*1e-3)}*abs(i(vsensep))
RLSB ioutp_lsb 0 1meg
.meas tran ioutp_peak_lsb max v(ioutp_lsb) from=0 to=2.5u

* trtol back to 7 from the 1 that ngspice sets for XSPICE, which moves the peak by 0.2%
.control
set xtrtol=7
save v(ioutp_lsb)
tran 1n 2.5u 0 5n
.endc
.end
