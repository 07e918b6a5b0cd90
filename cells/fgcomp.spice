* Floating-gate comparator
.subckt fgcomp VDD VSS RAMP TH T0 T1 T2 T3 T4 T5 T6 VB NBIAS REF REFB ARM TRIP

* Input pair
xm1 dio fg tail VSS sg13_lv_nmos w=32u l=1u ng=8
xm2 out VB tail VSS sg13_lv_nmos w=32u l=1u ng=8

* Tail, ten NBIAS units
* At its 0.2 V drain the tail carries about nine units' worth, 90 uA at typical.
xm3 tail NBIAS VSS VSS sg13_lv_nmos w=20u l=1u ng=10

* Mirror load
* Short channels keep the gate load on dio and out small, which sets the delay.
* The load then gives about as much offset as the pair.
xm4 dio dio VDD VDD sg13_lv_pmos w=5u l=0.25u ng=10
xm5 out dio VDD VDD sg13_lv_pmos w=5u l=0.25u ng=10

* Gain stage
* xm6 is four tenths of the mirror load and the sink two NBIAS units, four
* tenths of half the tail. The sink is cascoded from VB near the pair's current
* density, so that its drain sits at the tail's voltage and it loses the same
* share of current as the tail.
xm6 stage out VDD VDD sg13_lv_pmos w=2u l=0.25u ng=4
xm14 armed VB sink VSS sg13_lv_nmos w=12u l=1u ng=3
xm7 sink NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2

* Gate the gain stage off while ARM is low
* xm15 holds the cascode drain high while disarmed. Left low, it pulls STAGE
* down by charge sharing when ARM rises and TRIP glitches high.
xm8 stage ARM armed VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm9 stage ARM VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xm15 armed ARM VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* Output inverter
* The narrow NMOS raises the threshold, so STAGE trips after a shorter fall.
xm10 TRIP stage VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xm11 TRIP stage VDD VDD sg13_lv_pmos w=2u l=0.13u

* Refresh switch
* A transmission gate, because VB leaves the NMOS little gate drive at 1.08 V
* Sized for a settling time constant under 2 ns on 4.5 pF at slow_cold, and kept at
* minimum length to limit charge injection
xm12 fg REF VB VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm13 fg REFB VB VDD sg13_lv_pmos w=16u l=0.13u ng=4

* Capacitor array
* Top plates go on FG so that the bottom-plate parasitics load the driven nodes.

* Ramp input C_R, about 233 C_U
xcr1 fg RAMP cap_cmim w=9u l=9u
xcr2 fg RAMP cap_cmim w=9u l=9u
xcr3 fg RAMP cap_cmim w=9u l=9u
xcr4 fg RAMP cap_cmim w=9u l=9u
xcr5 fg RAMP cap_cmim w=9u l=9u
xcr6 fg RAMP cap_cmim w=9u l=9u
xcr7 fg RAMP cap_cmim w=9u l=9u
xcr8 fg RAMP cap_cmim w=9u l=9u
xcr9 fg RAMP cap_cmim w=9u l=9u
xcr10 fg RAMP cap_cmim w=9u l=9u
xcr11 fg RAMP cap_cmim w=9u l=9u
xcr12 fg RAMP cap_cmim w=9u l=9u

* Threshold input C_TH, about 325 C_U
xcth1 fg TH cap_cmim w=9.2u l=9.2u
xcth2 fg TH cap_cmim w=9.2u l=9.2u
xcth3 fg TH cap_cmim w=9.2u l=9.2u
xcth4 fg TH cap_cmim w=9.2u l=9.2u
xcth5 fg TH cap_cmim w=9.2u l=9.2u
xcth6 fg TH cap_cmim w=9.2u l=9.2u
xcth7 fg TH cap_cmim w=9.2u l=9.2u
xcth8 fg TH cap_cmim w=9.2u l=9.2u
xcth9 fg TH cap_cmim w=9.2u l=9.2u
xcth10 fg TH cap_cmim w=9.2u l=9.2u
xcth11 fg TH cap_cmim w=9.2u l=9.2u
xcth12 fg TH cap_cmim w=9.2u l=9.2u
xcth13 fg TH cap_cmim w=9.2u l=9.2u
xcth14 fg TH cap_cmim w=9.2u l=9.2u
xcth15 fg TH cap_cmim w=9.2u l=9.2u
xcth16 fg TH cap_cmim w=9.2u l=9.2u

* Trim array, unit C_U of 2 x 2 um for 0.5% matching
* Bit 0
xcu0_1 fg T0 cap_cmim w=2u l=2u
* Bit 1
xcu1_1 fg T1 cap_cmim w=2u l=2u
xcu1_2 fg T1 cap_cmim w=2u l=2u
* Bit 2
xcu2_1 fg T2 cap_cmim w=2u l=2u
xcu2_2 fg T2 cap_cmim w=2u l=2u
xcu2_3 fg T2 cap_cmim w=2u l=2u
xcu2_4 fg T2 cap_cmim w=2u l=2u
* Bit 3
xcu3_1 fg T3 cap_cmim w=2u l=2u
xcu3_2 fg T3 cap_cmim w=2u l=2u
xcu3_3 fg T3 cap_cmim w=2u l=2u
xcu3_4 fg T3 cap_cmim w=2u l=2u
xcu3_5 fg T3 cap_cmim w=2u l=2u
xcu3_6 fg T3 cap_cmim w=2u l=2u
xcu3_7 fg T3 cap_cmim w=2u l=2u
xcu3_8 fg T3 cap_cmim w=2u l=2u
* Bit 4
xcu4_1 fg T4 cap_cmim w=2u l=2u
xcu4_2 fg T4 cap_cmim w=2u l=2u
xcu4_3 fg T4 cap_cmim w=2u l=2u
xcu4_4 fg T4 cap_cmim w=2u l=2u
xcu4_5 fg T4 cap_cmim w=2u l=2u
xcu4_6 fg T4 cap_cmim w=2u l=2u
xcu4_7 fg T4 cap_cmim w=2u l=2u
xcu4_8 fg T4 cap_cmim w=2u l=2u
xcu4_9 fg T4 cap_cmim w=2u l=2u
xcu4_10 fg T4 cap_cmim w=2u l=2u
xcu4_11 fg T4 cap_cmim w=2u l=2u
xcu4_12 fg T4 cap_cmim w=2u l=2u
xcu4_13 fg T4 cap_cmim w=2u l=2u
xcu4_14 fg T4 cap_cmim w=2u l=2u
xcu4_15 fg T4 cap_cmim w=2u l=2u
xcu4_16 fg T4 cap_cmim w=2u l=2u
* Bit 5
xcu5_1 fg T5 cap_cmim w=2u l=2u
xcu5_2 fg T5 cap_cmim w=2u l=2u
xcu5_3 fg T5 cap_cmim w=2u l=2u
xcu5_4 fg T5 cap_cmim w=2u l=2u
xcu5_5 fg T5 cap_cmim w=2u l=2u
xcu5_6 fg T5 cap_cmim w=2u l=2u
xcu5_7 fg T5 cap_cmim w=2u l=2u
xcu5_8 fg T5 cap_cmim w=2u l=2u
xcu5_9 fg T5 cap_cmim w=2u l=2u
xcu5_10 fg T5 cap_cmim w=2u l=2u
xcu5_11 fg T5 cap_cmim w=2u l=2u
xcu5_12 fg T5 cap_cmim w=2u l=2u
xcu5_13 fg T5 cap_cmim w=2u l=2u
xcu5_14 fg T5 cap_cmim w=2u l=2u
xcu5_15 fg T5 cap_cmim w=2u l=2u
xcu5_16 fg T5 cap_cmim w=2u l=2u
xcu5_17 fg T5 cap_cmim w=2u l=2u
xcu5_18 fg T5 cap_cmim w=2u l=2u
xcu5_19 fg T5 cap_cmim w=2u l=2u
xcu5_20 fg T5 cap_cmim w=2u l=2u
xcu5_21 fg T5 cap_cmim w=2u l=2u
xcu5_22 fg T5 cap_cmim w=2u l=2u
xcu5_23 fg T5 cap_cmim w=2u l=2u
xcu5_24 fg T5 cap_cmim w=2u l=2u
xcu5_25 fg T5 cap_cmim w=2u l=2u
xcu5_26 fg T5 cap_cmim w=2u l=2u
xcu5_27 fg T5 cap_cmim w=2u l=2u
xcu5_28 fg T5 cap_cmim w=2u l=2u
xcu5_29 fg T5 cap_cmim w=2u l=2u
xcu5_30 fg T5 cap_cmim w=2u l=2u
xcu5_31 fg T5 cap_cmim w=2u l=2u
xcu5_32 fg T5 cap_cmim w=2u l=2u
* Bit 6
xcu6_1 fg T6 cap_cmim w=2u l=2u
xcu6_2 fg T6 cap_cmim w=2u l=2u
xcu6_3 fg T6 cap_cmim w=2u l=2u
xcu6_4 fg T6 cap_cmim w=2u l=2u
xcu6_5 fg T6 cap_cmim w=2u l=2u
xcu6_6 fg T6 cap_cmim w=2u l=2u
xcu6_7 fg T6 cap_cmim w=2u l=2u
xcu6_8 fg T6 cap_cmim w=2u l=2u
xcu6_9 fg T6 cap_cmim w=2u l=2u
xcu6_10 fg T6 cap_cmim w=2u l=2u
xcu6_11 fg T6 cap_cmim w=2u l=2u
xcu6_12 fg T6 cap_cmim w=2u l=2u
xcu6_13 fg T6 cap_cmim w=2u l=2u
xcu6_14 fg T6 cap_cmim w=2u l=2u
xcu6_15 fg T6 cap_cmim w=2u l=2u
xcu6_16 fg T6 cap_cmim w=2u l=2u
xcu6_17 fg T6 cap_cmim w=2u l=2u
xcu6_18 fg T6 cap_cmim w=2u l=2u
xcu6_19 fg T6 cap_cmim w=2u l=2u
xcu6_20 fg T6 cap_cmim w=2u l=2u
xcu6_21 fg T6 cap_cmim w=2u l=2u
xcu6_22 fg T6 cap_cmim w=2u l=2u
xcu6_23 fg T6 cap_cmim w=2u l=2u
xcu6_24 fg T6 cap_cmim w=2u l=2u
xcu6_25 fg T6 cap_cmim w=2u l=2u
xcu6_26 fg T6 cap_cmim w=2u l=2u
xcu6_27 fg T6 cap_cmim w=2u l=2u
xcu6_28 fg T6 cap_cmim w=2u l=2u
xcu6_29 fg T6 cap_cmim w=2u l=2u
xcu6_30 fg T6 cap_cmim w=2u l=2u
xcu6_31 fg T6 cap_cmim w=2u l=2u
xcu6_32 fg T6 cap_cmim w=2u l=2u
xcu6_33 fg T6 cap_cmim w=2u l=2u
xcu6_34 fg T6 cap_cmim w=2u l=2u
xcu6_35 fg T6 cap_cmim w=2u l=2u
xcu6_36 fg T6 cap_cmim w=2u l=2u
xcu6_37 fg T6 cap_cmim w=2u l=2u
xcu6_38 fg T6 cap_cmim w=2u l=2u
xcu6_39 fg T6 cap_cmim w=2u l=2u
xcu6_40 fg T6 cap_cmim w=2u l=2u
xcu6_41 fg T6 cap_cmim w=2u l=2u
xcu6_42 fg T6 cap_cmim w=2u l=2u
xcu6_43 fg T6 cap_cmim w=2u l=2u
xcu6_44 fg T6 cap_cmim w=2u l=2u
xcu6_45 fg T6 cap_cmim w=2u l=2u
xcu6_46 fg T6 cap_cmim w=2u l=2u
xcu6_47 fg T6 cap_cmim w=2u l=2u
xcu6_48 fg T6 cap_cmim w=2u l=2u
xcu6_49 fg T6 cap_cmim w=2u l=2u
xcu6_50 fg T6 cap_cmim w=2u l=2u
xcu6_51 fg T6 cap_cmim w=2u l=2u
xcu6_52 fg T6 cap_cmim w=2u l=2u
xcu6_53 fg T6 cap_cmim w=2u l=2u
xcu6_54 fg T6 cap_cmim w=2u l=2u
xcu6_55 fg T6 cap_cmim w=2u l=2u
xcu6_56 fg T6 cap_cmim w=2u l=2u
xcu6_57 fg T6 cap_cmim w=2u l=2u
xcu6_58 fg T6 cap_cmim w=2u l=2u
xcu6_59 fg T6 cap_cmim w=2u l=2u
xcu6_60 fg T6 cap_cmim w=2u l=2u
xcu6_61 fg T6 cap_cmim w=2u l=2u
xcu6_62 fg T6 cap_cmim w=2u l=2u
xcu6_63 fg T6 cap_cmim w=2u l=2u
xcu6_64 fg T6 cap_cmim w=2u l=2u

* Estimated wire loads
xwfg fg VSS cparasitic c=20f
xwramp RAMP VSS cparasitic c=20f
xwth TH VSS cparasitic c=20f
xwt0 T0 VSS cparasitic c=5f
xwt1 T1 VSS cparasitic c=5f
xwt2 T2 VSS cparasitic c=5f
xwt3 T3 VSS cparasitic c=10f
xwt4 T4 VSS cparasitic c=10f
xwt5 T5 VSS cparasitic c=15f
xwt6 T6 VSS cparasitic c=20f

.ends fgcomp
