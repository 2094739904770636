* bias_mirror

* The IREF pin is also vbn, the gate line of every NMOS copy, because the
* input diode takes its gate from the top of its cascode.
.subckt bias_mirror vdda vddd vss iref range0 range1 vbp vbc vbnc iref_copy

* RANGE decode on VDDD, no clock
* range2 is RANGE_2 (2 mA or more), range1 itself is RANGE_4. The decode sits
* before the shifters, so the bias follows the pins from the operating point on.
* The gates sit at the rails, where their mismatch moves nothing.
XNORN0 range2_b range0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0
XNORN1 range2_b range1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0
XNORP0 nor_mid range0 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0
XNORP1 range2_b range1 nor_mid vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0
XNORIN range2 range2_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0
XNORIP range2 range2_b vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
XMRN range_b range1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRP range_b range1 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RANGE_4 shifter to VDDA, static
* wide inputs against long loads, so it flips at 1.08 V and -40 C
XMSN1 shift_b range1 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSN2 range_h range_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSP1 shift_b range_h vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSP2 range_h shift_b vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RANGE_2 shifter to VDDA, as the RANGE_4 one
XM2SN1 shift2_b range2 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
XM2SN2 range2_h range2_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
XM2SP1 shift2_b range2_h vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0
XM2SP2 range2_h shift2_b vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok=0

* Input diode, 51 units of 1.96 uA
* W/L 1 keeps the units near 0.2 V of overdrive. 4u by 4u puts the copy of
* IREF within 0.5% sigma at ss_cold (816 um^2 a side, gm/Id near 9 per volt).
* Every NMOS bias unit and its W 4u L 2u cascode share this geometry, in
* trim_comparator too, so that their ratios hold.
XMN0 input_tail iref vss vss sg13_hv_nmos w=4u l=4u m=51 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN0C iref vbnc input_tail vss sg13_hv_nmos w=4u l=2u m=51 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* IREF copy into R_REF, 51 units as the input diode
* It sits here, beside the input diode, so that the two can share one centroid.
* trim_comparator's CAL switch is its only load, so with CAL low the drain
* falls and the copy carries nothing.
XNC copy_low iref vss vss sg13_hv_nmos w=4u l=4u m=51 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNCC iref_copy vbnc copy_low vss sg13_hv_nmos w=4u l=2u m=51 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS cascode bias vbnc
* an uncascoded copy feeds a PMOS mirror into a weak diode
* The diode XMB4 at L 4u leaves the input cascode 0.1 V in saturation at ff_hot and the units
* 0.15 V at ss_cold, so the input diode sees the copies' Vds
* Four units, not two, because the IREF copy's cascode lifts
* vbnc by about 0.13 V as CAL turns it on. At two units vbnc came back with a
* 270 ns time constant, too slow for the first bit of the search. XMB4 at W 2u
* sits 6 mV lower than at 1u at tt.
XMB1 bias_p iref vss vss sg13_hv_nmos w=4u l=4u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2 bias_p bias_p vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB3 vbnc bias_p vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB4 vbnc vbnc vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Master, four array units
XMM1S master_mid1 vbp vdda vdda sg13_hv_pmos w=2.7u l=0.9u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XMM1C vbp vbc master_mid1 vdda sg13_hv_pmos w=2.7u l=0.5u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XMM2S master_mid2 vbp vdda vdda sg13_hv_pmos w=2.7u l=0.9u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XMM2C vbp vbc master_mid2 vdda sg13_hv_pmos w=2.7u l=0.5u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XMM3S master_mid3 vbp vdda vdda sg13_hv_pmos w=2.7u l=0.9u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XMM3C vbp vbc master_mid3 vdda sg13_hv_pmos w=2.7u l=0.5u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XMM4S master_mid4 vbp vdda vdda sg13_hv_pmos w=2.7u l=0.9u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XMM4C vbp vbc master_mid4 vdda sg13_hv_pmos w=2.7u l=0.5u as=0.918p ad=0.918p ps=6.08u pd=6.08u

* Master legs, 8 units always, 8 more on RANGE_2 and 16 more on RANGE_4
* 8, 16 and 32 units of 1.96 uA into the master's four array units give
* 3.92, 7.84 and 15.7 uA a unit, so 255 units make 1, 2 and 4 mA.
XML1 leg_low iref vss vss sg13_hv_nmos w=4u l=4u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML1C vbp vbnc leg_low vss sg13_hv_nmos w=4u l=2u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML2 leg_high iref vss vss sg13_hv_nmos w=4u l=4u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML2C leg_high_drain vbnc leg_high vss sg13_hv_nmos w=4u l=2u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML2S vbp range_h leg_high_drain vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* idle below 4 mA, dumped into VDDA so its cascode stays biased
XML2D vdda shift_b leg_high_drain vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML3 leg_middle iref vss vss sg13_hv_nmos w=4u l=4u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML3C leg_middle_drain vbnc leg_middle vss sg13_hv_nmos w=4u l=2u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML3S vbp range2_h leg_middle_drain vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML3D vdda shift2_b leg_middle_drain vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Cascode gate vbc, 2 units and 1 more on RANGE_2
* One more unit rather than three on the 4 mA range splits the headroom at
* 1.8 V out between the array's sources and cascodes. Slow and hot at 3.0 V
* with bcs passives, 2 more units starved the sources (1.43 LSB droop at
* trim code 31) and none starved the cascodes (1.43 LSB too).
* The extra unit joins from 2 mA up. On 2 mA it takes the droop at code 31
* from 0.053 to 0.024 LSB at ss_cold and from 0.069 to 0.047 LSB slow and hot.
XMC1 vbc_low iref vss vss sg13_hv_nmos w=4u l=4u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC1C vbc vbnc vbc_low vss sg13_hv_nmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 vbc_high iref vss vss sg13_hv_nmos w=4u l=4u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2C vbc_high_drain vbnc vbc_high vss sg13_hv_nmos w=4u l=2u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2S vbc range2_h vbc_high_drain vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2D vdda shift2_b vbc_high_drain vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* weak diode, W/L 1/3
XMCD vbc vbc vdda vdda sg13_hv_pmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Rest state without VDDD
* The block has its own detector, as switch_drivers does. The load's gate sits
* on VDDD, so it is strong with VDDD absent and draws well under a microampere
* with VDDD up. Its output drives the rest pull-downs directly, since they are
* few and small. mm_ok=0 leaves the kit's mismatch draws of every other
* device in the netlist as they were, and these devices sit at the rails,
* where their own mismatch moves nothing.
XDETECTN vddd_low vddd vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
XDETECTP vddd_low vddd vdda vdda sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u mm_ok=0
* 1 mA range, so the VCSEL never sees the 4 mA full scale before the logic is powered
* W/L 2.2 at the gate drive of VDDA overpowers a 0.5u/2u shifter load.
XRESTrange range_h vddd_low vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
XRESTrange2 range2_h vddd_low vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0
.ends bias_mirror
