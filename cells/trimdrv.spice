* Phase sequencer, threshold and trim drivers
.subckt trimdrv VDD VSS VREF NBIAS PH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 REF REFB TH T0 T1 T2 T3 T4 T5 T6 DIS ARM

* Logic gates use minimum length and 0.5 to 2 um widths unless noted.

* Buffer the phase
xmphbn phb PH VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmphbp phb PH VDD VDD sg13_lv_pmos w=1u l=0.13u
xmphn ph phb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmphp ph phb VDD VDD sg13_lv_pmos w=1u l=0.13u

* Open the refresh first
* Each step rises after the one before it and falls after the one after it,
* so the active half opens in order and the idle half closes in reverse.
xms1na s1b ph VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xms1nb s1b s2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xms1pa s1_s ph VDD VDD sg13_lv_pmos w=2u l=0.13u
xms1pb s1b s2 s1_s VDD sg13_lv_pmos w=2u l=0.13u
xms1n s1 s1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xms1p s1 s1b VDD VDD sg13_lv_pmos w=1u l=0.13u
xmrefbn REFB s1b VSS VSS sg13_lv_nmos w=1u l=0.13u
xmrefbp REFB s1b VDD VDD sg13_lv_pmos w=2u l=0.13u
xmrefn REF s1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmrefp REF s1 VDD VDD sg13_lv_pmos w=2u l=0.13u

* Let the refresh switch turn off before TH moves
xmd1n s1c s1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmd1p s1c s1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmd2n s1d s1c VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmd2p s1d s1c VDD VDD sg13_lv_pmos w=1u l=0.13u

* Drop the threshold input
xms2na s2b ph s2_n VSS sg13_lv_nmos w=1u l=0.13u
xms2nb s2_n s1d VSS VSS sg13_lv_nmos w=1u l=0.13u
xms2nc s2b s3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xms2pa s2_p ph VDD VDD sg13_lv_pmos w=2u l=0.13u
xms2pb s2_p s1d VDD VDD sg13_lv_pmos w=2u l=0.13u
xms2pc s2b s3 s2_p VDD sg13_lv_pmos w=2u l=0.13u
xms2n s2 s2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xms2p s2 s2b VDD VDD sg13_lv_pmos w=1u l=0.13u

* Raise the trim inputs
xms3na s3b ph s3_n VSS sg13_lv_nmos w=1u l=0.13u
xms3nb s3_n s2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xms3nc s3b s4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xms3pa s3_p ph VDD VDD sg13_lv_pmos w=2u l=0.13u
xms3pb s3_p s2 VDD VDD sg13_lv_pmos w=2u l=0.13u
xms3pc s3b s4 s3_p VDD sg13_lv_pmos w=2u l=0.13u
xms3n s3 s3b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xms3p s3 s3b VDD VDD sg13_lv_pmos w=1u l=0.13u

* Hold the ramp until TH has settled
* RAMP couples to FG through C_R, so a ramp released while TH still falls takes a
* share of TH's step that depends on gate timing. An NBIAS unit discharging about
* 20 fF holds the release about 1 ns after the trim step starts.
xmrlp rel s3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmrls rel s3 rel_s VSS sg13_lv_nmos w=1u l=0.13u
xmrlc rel_s NBIAS VSS VSS sg13_lv_nmos w=2u l=1u
xcrel rel VSS cap_cmim w=3u l=3u
xmrl1n s3d rel VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmrl1p s3d rel VDD VDD sg13_lv_pmos w=1u l=0.13u

* Release the ramp
xmdisna DIS ph dis_s VSS sg13_lv_nmos w=2u l=0.13u
xmdisnb dis_s s3d VSS VSS sg13_lv_nmos w=2u l=0.13u
xmdispa DIS ph VDD VDD sg13_lv_pmos w=2u l=0.13u
xmdispb DIS s3d VDD VDD sg13_lv_pmos w=2u l=0.13u
xms4n s4 DIS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xms4p s4 DIS VDD VDD sg13_lv_pmos w=1u l=0.13u

* Blanking delay
* A 10 uA NBIAS unit discharges about 80 fF, so the delay tracks the ramp current.
xmblp blank s4 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmbls blank s4 blank_s VSS sg13_lv_nmos w=1u l=0.13u
xmblc blank_s NBIAS VSS VSS sg13_lv_nmos w=2u l=1u
xcblank blank VSS cap_cmim w=7u l=7u
xmbl1n blankb blank VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmbl1p blankb blank VDD VDD sg13_lv_pmos w=1u l=0.13u
xmbl2n blankc blankb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmbl2p blankc blankb VDD VDD sg13_lv_pmos w=1u l=0.13u

* Arm the comparator, dropping it as soon as PH falls
xmarmna ARM phb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmarmnb ARM blankc VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmarmpa arm_s phb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmarmpb ARM blankc arm_s VDD sg13_lv_pmos w=2u l=0.13u

* Threshold driver
* Cross-coupled NOR gates make the two gate drives break before make,
* so VREF is never shorted to VSS.
xmthuna th_up s2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmthunb th_up th_dn VSS VSS sg13_lv_nmos w=1u l=0.13u
xmthupa thu_s s2 VDD VDD sg13_lv_pmos w=4u l=0.13u
xmthupb th_up th_dn thu_s VDD sg13_lv_pmos w=4u l=0.13u
xmthdna th_dn s2b VSS VSS sg13_lv_nmos w=1u l=0.13u
xmthdnb th_dn th_up VSS VSS sg13_lv_nmos w=1u l=0.13u
xmthdpa thd_s s2b VDD VDD sg13_lv_pmos w=4u l=0.13u
xmthdpb th_dn th_up thd_s VDD sg13_lv_pmos w=4u l=0.13u
* Wide pass device, which has about 0.1 V of overdrive at slow_cold
xmthu TH th_up VREF VSS sg13_lv_nmos w=16u l=0.13u ng=4
* Pulldown sized for 2 pF in well under 1 ns
xmthd TH th_dn VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

* Trim bit 0
* Pass width scales with the 1 unit capacitors so every bit settles alike.
xmt0sna t0_setb s3 t0s_s VSS sg13_lv_nmos w=1u l=0.13u
xmt0snb t0s_s TRIM0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmt0spa t0_setb s3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt0spb t0_setb TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt0sn t0_set t0_setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt0sp t0_set t0_setb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt0una t0_up t0_setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt0unb t0_up t0_dn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt0upa t0u_s t0_setb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmt0upb t0_up t0_dn t0u_s VDD sg13_lv_pmos w=2u l=0.13u
xmt0dna t0_dn t0_set VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt0dnb t0_dn t0_up VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt0dpa t0d_s t0_set VDD VDD sg13_lv_pmos w=2u l=0.13u
xmt0dpb t0_dn t0_up t0d_s VDD sg13_lv_pmos w=2u l=0.13u
xmt0u T0 t0_up VREF VSS sg13_lv_nmos w=0.5u l=0.13u
xmt0d T0 t0_dn VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Trim bit 1
* Pass width scales with the 2 unit capacitors so every bit settles alike.
xmt1sna t1_setb s3 t1s_s VSS sg13_lv_nmos w=1u l=0.13u
xmt1snb t1s_s TRIM1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmt1spa t1_setb s3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt1spb t1_setb TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt1sn t1_set t1_setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt1sp t1_set t1_setb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt1una t1_up t1_setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt1unb t1_up t1_dn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt1upa t1u_s t1_setb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmt1upb t1_up t1_dn t1u_s VDD sg13_lv_pmos w=2u l=0.13u
xmt1dna t1_dn t1_set VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt1dnb t1_dn t1_up VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt1dpa t1d_s t1_set VDD VDD sg13_lv_pmos w=2u l=0.13u
xmt1dpb t1_dn t1_up t1d_s VDD sg13_lv_pmos w=2u l=0.13u
xmt1u T1 t1_up VREF VSS sg13_lv_nmos w=0.5u l=0.13u
xmt1d T1 t1_dn VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Trim bit 2
* Pass width scales with the 4 unit capacitors so every bit settles alike.
xmt2sna t2_setb s3 t2s_s VSS sg13_lv_nmos w=1u l=0.13u
xmt2snb t2s_s TRIM2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmt2spa t2_setb s3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt2spb t2_setb TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt2sn t2_set t2_setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt2sp t2_set t2_setb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt2una t2_up t2_setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt2unb t2_up t2_dn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt2upa t2u_s t2_setb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmt2upb t2_up t2_dn t2u_s VDD sg13_lv_pmos w=2u l=0.13u
xmt2dna t2_dn t2_set VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt2dnb t2_dn t2_up VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt2dpa t2d_s t2_set VDD VDD sg13_lv_pmos w=2u l=0.13u
xmt2dpb t2_dn t2_up t2d_s VDD sg13_lv_pmos w=2u l=0.13u
xmt2u T2 t2_up VREF VSS sg13_lv_nmos w=1u l=0.13u
xmt2d T2 t2_dn VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Trim bit 3
* Pass width scales with the 8 unit capacitors so every bit settles alike.
xmt3sna t3_setb s3 t3s_s VSS sg13_lv_nmos w=1u l=0.13u
xmt3snb t3s_s TRIM3 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmt3spa t3_setb s3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt3spb t3_setb TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt3sn t3_set t3_setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt3sp t3_set t3_setb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt3una t3_up t3_setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt3unb t3_up t3_dn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt3upa t3u_s t3_setb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmt3upb t3_up t3_dn t3u_s VDD sg13_lv_pmos w=2u l=0.13u
xmt3dna t3_dn t3_set VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt3dnb t3_dn t3_up VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt3dpa t3d_s t3_set VDD VDD sg13_lv_pmos w=2u l=0.13u
xmt3dpb t3_dn t3_up t3d_s VDD sg13_lv_pmos w=2u l=0.13u
xmt3u T3 t3_up VREF VSS sg13_lv_nmos w=2u l=0.13u
xmt3d T3 t3_dn VSS VSS sg13_lv_nmos w=1u l=0.13u

* Trim bit 4
* Pass width scales with the 16 unit capacitors so every bit settles alike.
xmt4sna t4_setb s3 t4s_s VSS sg13_lv_nmos w=1u l=0.13u
xmt4snb t4s_s TRIM4 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmt4spa t4_setb s3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt4spb t4_setb TRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt4sn t4_set t4_setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt4sp t4_set t4_setb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt4una t4_up t4_setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt4unb t4_up t4_dn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt4upa t4u_s t4_setb VDD VDD sg13_lv_pmos w=2u l=0.13u
xmt4upb t4_up t4_dn t4u_s VDD sg13_lv_pmos w=2u l=0.13u
xmt4dna t4_dn t4_set VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt4dnb t4_dn t4_up VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt4dpa t4d_s t4_set VDD VDD sg13_lv_pmos w=2u l=0.13u
xmt4dpb t4_dn t4_up t4d_s VDD sg13_lv_pmos w=2u l=0.13u
xmt4u T4 t4_up VREF VSS sg13_lv_nmos w=4u l=0.13u
xmt4d T4 t4_dn VSS VSS sg13_lv_nmos w=2u l=0.13u

* Trim bit 5
* Pass width scales with the 32 unit capacitors so every bit settles alike.
xmt5sna t5_setb s3 t5s_s VSS sg13_lv_nmos w=1u l=0.13u
xmt5snb t5s_s TRIM5 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmt5spa t5_setb s3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt5spb t5_setb TRIM5 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt5sn t5_set t5_setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt5sp t5_set t5_setb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt5una t5_up t5_setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt5unb t5_up t5_dn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt5upa t5u_s t5_setb VDD VDD sg13_lv_pmos w=4u l=0.13u
xmt5upb t5_up t5_dn t5u_s VDD sg13_lv_pmos w=4u l=0.13u
xmt5dna t5_dn t5_set VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt5dnb t5_dn t5_up VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt5dpa t5d_s t5_set VDD VDD sg13_lv_pmos w=4u l=0.13u
xmt5dpb t5_dn t5_up t5d_s VDD sg13_lv_pmos w=4u l=0.13u
xmt5u T5 t5_up VREF VSS sg13_lv_nmos w=8u l=0.13u ng=2
xmt5d T5 t5_dn VSS VSS sg13_lv_nmos w=4u l=0.13u

* Trim bit 6
* Pass width scales with the 64 unit capacitors so every bit settles alike.
xmt6sna t6_setb s3 t6s_s VSS sg13_lv_nmos w=1u l=0.13u
xmt6snb t6s_s TRIM6 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmt6spa t6_setb s3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt6spb t6_setb TRIM6 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt6sn t6_set t6_setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt6sp t6_set t6_setb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmt6una t6_up t6_setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt6unb t6_up t6_dn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt6upa t6u_s t6_setb VDD VDD sg13_lv_pmos w=4u l=0.13u
xmt6upb t6_up t6_dn t6u_s VDD sg13_lv_pmos w=4u l=0.13u
xmt6dna t6_dn t6_set VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt6dnb t6_dn t6_up VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt6dpa t6d_s t6_set VDD VDD sg13_lv_pmos w=4u l=0.13u
xmt6dpb t6_dn t6_up t6d_s VDD sg13_lv_pmos w=4u l=0.13u
xmt6u T6 t6_up VREF VSS sg13_lv_nmos w=16u l=0.13u ng=4
xmt6d T6 t6_dn VSS VSS sg13_lv_nmos w=8u l=0.13u

* VREF reservoir
* The drivers draw their charge here, since VREF arrives through 1 kOhm with no
* capacitor outside. About 10 pF here, so 20 pF in the macro.
xcres1 VREF VSS cap_cmim w=29u l=29u
xcres2 VREF VSS cap_cmim w=29u l=29u
xcres3 VREF VSS cap_cmim w=29u l=29u
xcres4 VREF VSS cap_cmim w=29u l=29u
xcres5 VREF VSS cap_cmim w=29u l=29u
xcres6 VREF VSS cap_cmim w=29u l=29u
xcres7 VREF VSS cap_cmim w=29u l=29u
xcres8 VREF VSS cap_cmim w=29u l=29u

.ends trimdrv
