* Analog blocks of a static sweep, switch gates driven from the node code

* Supplies and reference
VA vdda 0 {vdd}
VD vddd 0 {vddd}
IREF 0 iref 100u
RREF iref 0 100meg

* RANGE and the trim code through a logic output's resistance
* trim_code 16 leaves the master where bias_mirror sets it
.param trim_code = 16
* RANGE[1:0] gives 2^RANGE mA. Any range_ma but 1, 2 and 4 divides by zero
* here, so ngspice stops at parse time instead of running another range.
VRANGE0 range0_source 0 {range_ma == 2 ? vddd : range_ma == 1 || range_ma == 4 ? 0 : 1 / 0}
RRANGE0 range0_source range0 2k
VRANGE1 range1_source 0 {range_ma == 4 ? vddd : 0}
RRANGE1 range1_source range1 2k
VTRIM0 trim0_source 0 {vddd * (floor(trim_code) - 2 * floor(trim_code / 2))}
RTRIM0 trim0_source trim0 2k
VTRIM1 trim1_source 0 {vddd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
RTRIM1 trim1_source trim1 2k
VTRIM2 trim2_source 0 {vddd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
RTRIM2 trim2_source trim2 2k
VTRIM3 trim3_source 0 {vddd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
RTRIM3 trim3_source trim3 2k
VTRIM4 trim4_source 0 {vddd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
RTRIM4 trim4_source trim4 2k
RCAL cal 0 2k

XBIAS vdda vddd 0 iref range0 range1 vbp vbc vbnc iref_copy bias_mirror
XTRIM vdda vddd 0 range0 range1 trim0 trim1 trim2 trim3 trim4 iref vbnc vbp trim_dac
XARRAY vdda 0 vbp vbc ioutp ioutn calbus swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 swc cell_array
XCOMPARATOR vdda vddd 0 calbus range0 range1 cal iref vbnc iref_copy cmp trim_comparator
CCMP cmp 0 5f

* CAL switches off
VSWC swc_source 0 {vdd}
RSWC swc_source swc 1k

.include $ROOT/build/spice/centroid.spice
