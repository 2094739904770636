* trim_comparator

.subckt trim_comparator vdda vddd vss calbus range0 range1 cal vbn vbnc iref_copy cmp

* CAL shifter to VDDA
* static, cal_b_h is high while CAL is low and holds the block off
XICN cal_b cal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XICP cal_b cal vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSCN1 cal_b_h cal vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSCN2 cal_h cal_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSCP1 cal_b_h cal_h vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSCP2 cal_h cal_b_h vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RANGE decode on VDDD, as in bias_mirror
XNORN0 range2_b range0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0
XNORN1 range2_b range1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0
XNORP0 nor_mid range0 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0
XNORP1 range2_b range1 nor_mid vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0
XNORIN range2 range2_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0
XNORIP range2 range2_b vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0

* RANGE_4 shifter to VDDA
XIRN range_b range1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIRP range_b range1 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSRN1 range_b_h range1 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSRN2 range_h range_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSRP1 range_b_h range_h vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSRP2 range_h range_b_h vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RANGE_2 shifter to VDDA
XSR2N1 range2_b_h range2 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
XSR2N2 range2_h range2_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
XSR2P1 range2_b_h range2_h vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0
XSR2P2 range2_h range2_b_h vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0

* R_FS, four 800 ohm units
* 1, 2 and 4 units in parallel give 800, 400 and 200 ohm, so 2^RANGE mA
* senses 0.8 V on every range. Unit 2 joins on RANGE_2, units 3 and 4 on RANGE_4.
* W 6u puts the rppd sheet mismatch of one unit near 0.15% sigma and its self
* heating at 1 mA under 0.02%.
* The force switches drop about 50 mV at 1 mA and sit outside the Kelvin taps.
* Unit 1 keeps both its switches, always on, to match the other three.
XFS1 fs_top1 vdda calbus vss sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRF1 fs_top1 vss vss rppd w=6u l=18.23u
XTS1 fs_sense vdda fs_top1 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFS2 fs_top2 range2_h calbus vss sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRF2 fs_top2 vss vss rppd w=6u l=18.23u
XTS2 fs_sense range2_h fs_top2 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFS3 fs_top3 range_h calbus vss sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRF3 fs_top3 vss vss rppd w=6u l=18.23u
XTS3 fs_sense range_h fs_top3 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFS4 fs_top4 range_h calbus vss sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRF4 fs_top4 vss vss rppd w=6u l=18.23u
XTS4 fs_sense range_h fs_top4 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* R_REF, ten units in series
XRR1 ref_top ref1 vss rppd w=6u l=18.23u
XRR2 ref1 ref2 vss rppd w=6u l=18.23u
XRR3 ref2 ref3 vss rppd w=6u l=18.23u
XRR4 ref3 ref4 vss rppd w=6u l=18.23u
XRR5 ref4 ref5 vss rppd w=6u l=18.23u
XRR6 ref5 ref6 vss rppd w=6u l=18.23u
XRR7 ref6 ref7 vss rppd w=6u l=18.23u
XRR8 ref7 ref8 vss rppd w=6u l=18.23u
XRR9 ref8 ref9 vss rppd w=6u l=18.23u
XRR10 ref9 vss vss rppd w=6u l=18.23u

* CAL switch of the IREF copy
* The copy itself sits in bias_mirror beside the input diode.
XNCS pgate cal_h iref_copy vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS mirror into R_REF
* 500 um^2 a side at gm/Id near 3.6 per volt adds under 0.05% to the copy's
* sigma, so it keeps its size.
XPA p_mid pgate vdda vdda sg13_hv_pmos w=20u l=5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPAC pgate pcas p_mid vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPB ref_mid pgate vdda vdda sg13_hv_pmos w=20u l=5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPBC ref_top pcas ref_mid vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPOFF1 pgate cal_h vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cascode gate pcas, two units
* The diode's L sets XPA's Vds, 0.58 V at ss_cold and 0.74 V at ff_hot. L 10u
* left XPAC in triode at ff_hot, so XPA and XPB saw 84 mV apart. L 5u keeps
* both PMOS pairs 0.2 V in saturation at either corner.
XNB cas_low vbn vss vss sg13_hv_nmos w=4u l=4u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNBC cas_drain vbnc cas_low vss sg13_hv_nmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNBS pcas cal_h cas_drain vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPCD pcas pcas vdda vdda sg13_hv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPOFF2 pcas cal_h vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Input stage, 80 uA tail
* Offset is set by the input pair (40 um^2 a side, 0.7 mV sigma) and the NMOS
* mirror (16 um^2, 1.75 mV sigma scaled by gm_n/gm_p near 0.3). XSN runs at
* the density of XLO, so the systematic part stays under 0.1 mV.
* Each side is four instances, not one with m=4, because copies made with m
* share one mismatch draw and gave 2.0 mV sigma at ss_cold against 1.5 mV with
* four (make comparator-offset, 32 samples).
XCT tail comparator_bias vdda vdda sg13_hv_pmos w=20u l=5u m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XIP1 first_minus fs_sense tail vdda sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XIP2 first_minus fs_sense tail vdda sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XIP3 first_minus fs_sense tail vdda sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XIP4 first_minus fs_sense tail vdda sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XIM1 first_out ref_top tail vdda sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XIM2 first_out ref_top tail vdda sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XIM3 first_out ref_top tail vdda sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XIM4 first_out ref_top tail vdda sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XLD first_minus first_minus vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLO first_out first_minus vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XOFF1 first_minus cal_b_h vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The shunt holds the first gain near 5, so first_out swings little and
* recovers within 100 ns. It carries nothing at balance and adds no offset.
XSHUNT first_out cal_h first_minus vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOFF2 first_out cal_b_h vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Second stage, 40 uA
* cal_h low pulls second_out up, so CMP rests at 0
XSN second_out first_out vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSP second_out comparator_bias vdda vdda sg13_hv_pmos w=20u l=5u m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XOFF3 second_out cal_h vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Inverters on VDDA
XV1N decision second_out vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XV1P decision second_out vdda vdda sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XV2N decision_b decision vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XV2P decision_b decision vdda vdda sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Shifter to VDDD
XDN1 low_a decision vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDN2 low_b decision_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDP1 low_a low_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDP2 low_b low_a vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XON cmp low_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOP cmp low_a vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Comparator bias, eight units
* These come last because the kit draws mismatch in netlist order, so the
* fixed-seed samples of the devices above keep their draws.
* The tail and second stage take their gates from this diode, not from pgate.
* Their drains slew for about 200 ns after CAL, and on pgate their overlap
* held the copy into R_REF 0.2 mV off at the first decision.
XNCB bias_low vbn vss vss sg13_hv_nmos w=4u l=4u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNCBC bias_drain vbnc bias_low vss sg13_hv_nmos w=4u l=2u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNCBS comparator_bias cal_h bias_drain vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 16u near the current density of XPA, so the tail stays near 80 uA
XPCB comparator_bias comparator_bias vdda vdda sg13_hv_pmos w=16u l=5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XPOFF4 comparator_bias cal_h vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Rest state without VDDD
* The block has its own detector, as switch_drivers does. The load's gate sits
* on VDDD, so it is strong with VDDD absent and draws well under a microampere
* with VDDD up. Its output drives the rest pull-downs directly, since they are
* few and small. mm_ok=0 leaves the kit's mismatch draws of every other
* device in the netlist as they were, and these devices sit at the rails,
* where their own mismatch moves nothing.
XDETECTN vddd_low vddd vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
XDETECTP vddd_low vddd vdda vdda sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u mm_ok=0
* 1 mA range and CAL low, so the comparator stays off and its IREF copy
* leaves vbnc alone
* W/L 2.2 at the gate drive of VDDA overpowers a 0.5u/2u shifter load.
XRESTrange range_h vddd_low vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
XRESTrange2 range2_h vddd_low vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
XRESTcal cal_h vddd_low vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
.ends trim_comparator
