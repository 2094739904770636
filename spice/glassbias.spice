* glassbias
.include dac_logic.spice

.subckt glassbias vdda vddd vss clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 range0 range1 iref cal trim_set0 trim_set1 trim_set2 trim_set3 trim_set4 trim_load trim0 trim1 trim2 trim3 trim4 trim_done cmp ioutp ioutn

XLOGIC vddd vss clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 range0 range1 cal cmp trim_set0 trim_set1 trim_set2 trim_set3 trim_set4 trim_load
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 lsb0 lsb1 lsb2 lsb3
+ cal_on trim0 trim1 trim2 trim3 trim4 trim_done dac_logic

XDRIVERS vdda vddd vss clk rst_n cal_on
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 lsb0 lsb1 lsb2 lsb3
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 swc switch_drivers

* The IREF pin is the NMOS gate line vbn of every copy
XBIAS vdda vddd vss iref range0 range1 vbp vbc vbnc iref_copy bias_mirror
XTRIM vdda vddd vss range0 range1 trim0 trim1 trim2 trim3 trim4 iref vbnc vbp trim_dac

XARRAY vdda vss vbp vbc ioutp ioutn calbus
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 swc cell_array

XCOMPARATOR vdda vddd vss calbus range0 range1 cal_on iref vbnc iref_copy cmp trim_comparator
.ends glassbias
