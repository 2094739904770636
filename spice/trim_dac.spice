* trim_dac

.subckt trim_dac vdda vddd vss range0 range1 trim0 trim1 trim2 trim3 trim4 vbn vbnc vbp

* The binary legs pull t trim units out of vbp and the fixed leg feeds 16 units
* back through a cascoded PMOS mirror, so the master gains (t - 16) units and code
* 16 leaves it where bias_mirror sets it. A trim unit is 1/25 of a bias unit
* (0.5% of I_M), and every set doubles its units on RANGE_2 and again on
* RANGE_4, as the master does. A step of 1, 2 and 4 trim units against a
* master of 200, 400 and 800 stays 0.5% on every range.
* An idle set dumps its current into VDDA instead of being cut off. A starved
* cascode node has no operating point but leakage, and it stalled the static
* sweep's Newton iterations and would slow the bias after a trim step.

* trim0 shifter to VDDA
* static, sized like the RANGE shifter of bias_mirror
XItrim0N trim0_b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XItrim0P trim0_b trim0 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XStrim0N1 trim0_s trim0 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XStrim0N2 trim0_h trim0_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XStrim0P1 trim0_s trim0_h vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XStrim0P2 trim0_h trim0_s vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim1 shifter to VDDA
XItrim1N trim1_b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XItrim1P trim1_b trim1 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XStrim1N1 trim1_s trim1 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XStrim1N2 trim1_h trim1_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XStrim1P1 trim1_s trim1_h vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XStrim1P2 trim1_h trim1_s vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim2 shifter to VDDA
XItrim2N trim2_b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XItrim2P trim2_b trim2 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XStrim2N1 trim2_s trim2 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XStrim2N2 trim2_h trim2_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XStrim2P1 trim2_s trim2_h vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XStrim2P2 trim2_h trim2_s vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim3 shifter to VDDA
XItrim3N trim3_b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XItrim3P trim3_b trim3 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XStrim3N1 trim3_s trim3 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XStrim3N2 trim3_h trim3_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XStrim3P1 trim3_s trim3_h vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XStrim3P2 trim3_h trim3_s vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim4 shifter to VDDA
XItrim4N trim4_b trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XItrim4P trim4_b trim4 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XStrim4N1 trim4_s trim4 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XStrim4N2 trim4_h trim4_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XStrim4P1 trim4_s trim4_h vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XStrim4P2 trim4_h trim4_s vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RANGE decode on VDDD, as in bias_mirror
XNORN0 range2_b range0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0
XNORN1 range2_b range1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0
XNORP0 nor_mid range0 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0
XNORP1 range2_b range1 nor_mid vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0
XNORIN range2 range2_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0
XNORIP range2 range2_b vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0

* RANGE_4 shifter to VDDA
XIrangeN range_b range1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIrangeP range_b range1 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSrangeN1 range_s range1 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSrangeN2 range_h range_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSrangeP1 range_s range_h vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSrangeP2 range_h range_s vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RANGE_2 shifter to VDDA
XSrange2N1 range2_s range2 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
XSrange2N2 range2_h range2_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
XSrange2P1 range2_s range2_h vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0
XSrange2P2 range2_h range2_s vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0

* Leg 0, 1 unit, 1 more on RANGE_2 and 2 more on RANGE_4
* W/L 1/24 runs at the density of a bias unit, so the shared vbnc cascodes it.
* W 1u keeps the ratio to the bias unit within 10% over the corners (W 0.5u
* drifts 20%), which keeps every step within 0.5% +- 0.1% of I_M.
XT0A leg0_low vbn vss vss sg13_hv_nmos w=1u l=24u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT0AC leg0_drain vbnc leg0_low vss sg13_hv_nmos w=1u l=12u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT0B leg0_high vbn vss vss sg13_hv_nmos w=1u l=24u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT0BC leg0_high_drain vbnc leg0_high vss sg13_hv_nmos w=1u l=12u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT0R leg0_drain range_h leg0_high_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT0RD vdda range_s leg0_high_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT0M leg0_middle vbn vss vss sg13_hv_nmos w=1u l=24u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT0MC leg0_middle_drain vbnc leg0_middle vss sg13_hv_nmos w=1u l=12u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT0M2 leg0_drain range2_h leg0_middle_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT0M2D vdda range2_s leg0_middle_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT0S vbp trim0_h leg0_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT0D vdda trim0_s leg0_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Leg 1, 2 units, 2 more on RANGE_2 and 4 more on RANGE_4
XT1A leg1_low vbn vss vss sg13_hv_nmos w=1u l=24u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1AC leg1_drain vbnc leg1_low vss sg13_hv_nmos w=1u l=12u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1B leg1_high vbn vss vss sg13_hv_nmos w=1u l=24u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1BC leg1_high_drain vbnc leg1_high vss sg13_hv_nmos w=1u l=12u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1R leg1_drain range_h leg1_high_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1RD vdda range_s leg1_high_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1M leg1_middle vbn vss vss sg13_hv_nmos w=1u l=24u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1MC leg1_middle_drain vbnc leg1_middle vss sg13_hv_nmos w=1u l=12u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1M2 leg1_drain range2_h leg1_middle_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1M2D vdda range2_s leg1_middle_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1S vbp trim1_h leg1_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1D vdda trim1_s leg1_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Leg 2, 4 units, 4 more on RANGE_2 and 8 more on RANGE_4
XT2A leg2_low vbn vss vss sg13_hv_nmos w=1u l=24u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2AC leg2_drain vbnc leg2_low vss sg13_hv_nmos w=1u l=12u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2B leg2_high vbn vss vss sg13_hv_nmos w=1u l=24u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2BC leg2_high_drain vbnc leg2_high vss sg13_hv_nmos w=1u l=12u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2R leg2_drain range_h leg2_high_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2RD vdda range_s leg2_high_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2M leg2_middle vbn vss vss sg13_hv_nmos w=1u l=24u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2MC leg2_middle_drain vbnc leg2_middle vss sg13_hv_nmos w=1u l=12u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2M2 leg2_drain range2_h leg2_middle_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2M2D vdda range2_s leg2_middle_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2S vbp trim2_h leg2_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2D vdda trim2_s leg2_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Leg 3, 8 units, 8 more on RANGE_2 and 16 more on RANGE_4
XT3A leg3_low vbn vss vss sg13_hv_nmos w=1u l=24u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3AC leg3_drain vbnc leg3_low vss sg13_hv_nmos w=1u l=12u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3B leg3_high vbn vss vss sg13_hv_nmos w=1u l=24u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3BC leg3_high_drain vbnc leg3_high vss sg13_hv_nmos w=1u l=12u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3R leg3_drain range_h leg3_high_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3RD vdda range_s leg3_high_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3M leg3_middle vbn vss vss sg13_hv_nmos w=1u l=24u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3MC leg3_middle_drain vbnc leg3_middle vss sg13_hv_nmos w=1u l=12u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3M2 leg3_drain range2_h leg3_middle_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3M2D vdda range2_s leg3_middle_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3S vbp trim3_h leg3_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3D vdda trim3_s leg3_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Leg 4, 16 units, 16 more on RANGE_2 and 32 more on RANGE_4
XT4A leg4_low vbn vss vss sg13_hv_nmos w=1u l=24u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4AC leg4_drain vbnc leg4_low vss sg13_hv_nmos w=1u l=12u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4B leg4_high vbn vss vss sg13_hv_nmos w=1u l=24u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4BC leg4_high_drain vbnc leg4_high vss sg13_hv_nmos w=1u l=12u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4R leg4_drain range_h leg4_high_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4RD vdda range_s leg4_high_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4M leg4_middle vbn vss vss sg13_hv_nmos w=1u l=24u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4MC leg4_middle_drain vbnc leg4_middle vss sg13_hv_nmos w=1u l=12u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4M2 leg4_drain range2_h leg4_middle_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4M2D vdda range2_s leg4_middle_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4S vbp trim4_h leg4_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4D vdda trim4_s leg4_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Fixed leg, 16 units, 16 more on RANGE_2 and 32 more on RANGE_4
XFA fixed_low vbn vss vss sg13_hv_nmos w=1u l=24u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFAC fixed_gate vbnc fixed_low vss sg13_hv_nmos w=1u l=12u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFB fixed_high vbn vss vss sg13_hv_nmos w=1u l=24u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFBC fixed_high_drain vbnc fixed_high vss sg13_hv_nmos w=1u l=12u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFR fixed_gate range_h fixed_high_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFRD vdda range_s fixed_high_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFM fixed_middle vbn vss vss sg13_hv_nmos w=1u l=24u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFMC fixed_middle_drain vbnc fixed_middle vss sg13_hv_nmos w=1u l=12u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFM2 fixed_gate range2_h fixed_middle_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFM2D vdda range2_s fixed_middle_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS mirror of the fixed leg into vbp
* A separate cascode gate keeps the source drop near 0.4 V, because vbp sits
* only 0.8 V below VDDA on the 1 mA range at ff_hot.
* WL 36 um^2 holds the 8% copy to about 1% sigma, 0.1% of I_M at code 16.
XPA fixed_mid fixed_gate vdda vdda sg13_hv_pmos w=12u l=3u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPAC fixed_gate vcp fixed_mid vdda sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPB inject_mid fixed_gate vdda vdda sg13_hv_pmos w=12u l=3u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XPBC vbp vcp inject_mid vdda sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* Cascode gate vcp, 8 trim units
* range independent, as the cascodes run near weak inversion
XCN vcp_low vbn vss vss sg13_hv_nmos w=1u l=24u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNC vcp vbnc vcp_low vss sg13_hv_nmos w=1u l=12u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCD vcp vcp vdda vdda sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Estimated wire loads
XW1 fixed_gate vss cparasitic c=20f
XW2 vcp vss cparasitic c=20f

* Rest state without VDDD
* The block has its own detector, as switch_drivers does. The load's gate sits
* on VDDD, so it is strong with VDDD absent and draws well under a microampere
* with VDDD up. Its output drives the rest pull-downs directly, since they are
* few and small. mm_ok=0 leaves the kit's mismatch draws of every other
* device in the netlist as they were, and these devices sit at the rails,
* where their own mismatch moves nothing.
XDETECTN vddd_low vddd vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
XDETECTP vddd_low vddd vdda vdda sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u mm_ok=0
* Code 16 on the 1 mA range, the untrimmed nominal, so the VCSEL never sees
* the 4 mA full scale before the logic is powered
* W/L 2.2 at the gate drive of VDDA overpowers a 0.5u/2u shifter load.
XRESTtrim0 trim0_h vddd_low vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
XRESTtrim1 trim1_h vddd_low vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
XRESTtrim2 trim2_h vddd_low vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
XRESTtrim3 trim3_h vddd_low vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
* bit 4 rests high, pulled from its other side
XRESTtrim4 trim4_s vddd_low vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
XRESTrange range_h vddd_low vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
XRESTrange2 range2_h vddd_low vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
.ends trim_dac
