* Phase sequencer, threshold and trim drivers
.subckt trimdrv VDD VSS VREF NBIAS PH RUN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ NTRIM0 NTRIM1 NTRIM2 NTRIM3 NTRIM4 NTRIM5 NTRIM6 REF REFB TH T0 T1 T2 T3 T4 T5 T6 DIS ARM

* Logic gates use minimum length and 0.5 to 2 um widths unless noted.

* Hold the ramp while idle
* The release is the only action of the active half, so DIS is one inverter from PH.
xmdisn DIS PH VSS VSS sg13_lv_nmos w=1u l=0.13u
xmdisp DIS PH VDD VDD sg13_lv_pmos w=2u l=0.13u

* Preparation delay
* An NBIAS unit of 10 uA discharges about 125 fF from VDD to the NAND's threshold,
* so t_p tracks R and the ramp current. The timer is held precharged while the half
* is active or RUN is low.
xmtmpa tm DIS VDD VDD sg13_lv_pmos w=1u l=0.13u
xmtmpb tm RUN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmtmna tm DIS tm_a VSS sg13_lv_nmos w=1u l=0.13u
xmtmnb tm_a RUN tm_b VSS sg13_lv_nmos w=1u l=0.13u
xmtmnc tm_b NBIAS VSS VSS sg13_lv_nmos w=2u l=1u
xctm tm VSS cap_cmim w=9u l=9u

* Prepared request
* High while active, and in the idle half once the timer has run out. RUN low holds
* both DIS and tm high, so pr is low.
xmprna pr DIS pr_s VSS sg13_lv_nmos w=1u l=0.13u
xmprnb pr_s tm VSS VSS sg13_lv_nmos w=1u l=0.13u
xmprpa pr DIS VDD VDD sg13_lv_pmos w=1u l=0.13u
xmprpb pr tm VDD VDD sg13_lv_pmos w=1u l=0.13u

* Return TH and the rail to their idle levels, then close the refresh
* s1b is high only once the threshold pulldown and the rail's pass to VREF are
* off, so it drives both pass devices of the idle level directly. The refresh
* closes only once TH has its top-up, so that the gate is not kicked while it is
* held. The chain breaks before it makes in both directions, which is what keeps
* VREF from being shorted to VSS.
xms1na s1b pr VSS VSS sg13_lv_nmos w=1u l=0.13u
xms1nb s1b s2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xms1pa s1_s pr VDD VDD sg13_lv_pmos w=4u l=0.13u
xms1pb s1b s2 s1_s VDD sg13_lv_pmos w=4u l=0.13u
xmrefbna REFB s1b refb_s VSS sg13_lv_nmos w=2u l=0.13u
xmrefbnb refb_s topup VSS VSS sg13_lv_nmos w=2u l=0.13u
xmrefbpa REFB s1b VDD VDD sg13_lv_pmos w=2u l=0.13u
xmrefbpb REFB topup VDD VDD sg13_lv_pmos w=2u l=0.13u
xmrefn REF REFB VSS VSS sg13_lv_nmos w=1u l=0.13u
xmrefp REF REFB VDD VDD sg13_lv_pmos w=2u l=0.13u

* Drop the threshold input once the refresh is open
xms2na s2b pr s2_s VSS sg13_lv_nmos w=1u l=0.13u
xms2nb s2_s REFB VSS VSS sg13_lv_nmos w=1u l=0.13u
xms2pa s2b pr VDD VDD sg13_lv_pmos w=1u l=0.13u
xms2pb s2b REFB VDD VDD sg13_lv_pmos w=1u l=0.13u
xms2n s2 s2b VSS VSS sg13_lv_nmos w=1u l=0.13u
xms2p s2 s2b VDD VDD sg13_lv_pmos w=2u l=0.13u

* Delay the threshold's top-up by about 1.5 ns
* An NBIAS unit discharges about 25 fF, and the node is reset at once when s1b
* falls, so only the rising edge is slow.
xmdlp dl s1b VDD VDD sg13_lv_pmos w=1u l=0.13u
xmdlna dl s1b dl_s VSS sg13_lv_nmos w=1u l=0.13u
xmdlnb dl_s NBIAS VSS VSS sg13_lv_nmos w=2u l=1u
xcdl dl VSS cap_cmim w=4u l=4u
xmupn up dl VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmupp up dl VDD VDD sg13_lv_pmos w=1u l=0.13u
xmupbn upb up VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmupbp upb up VDD VDD sg13_lv_pmos w=1u l=0.13u
xmtopn topup upb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmtopp topup upb VDD VDD sg13_lv_pmos w=2u l=0.13u

* Share the precharge capacitor with TH until the top-up starts
* share is s1b and not up, so it opens before topup closes the path to VREF.
xms1n s1 s1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xms1p s1 s1b VDD VDD sg13_lv_pmos w=1u l=0.13u
xmshna share s1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmshnb share up VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmshpa share_s s1 VDD VDD sg13_lv_pmos w=2u l=0.13u
xmshpb share up share_s VDD sg13_lv_pmos w=2u l=0.13u
xmsh TH share precharge VSS sg13_lv_nmos w=16u l=0.13u ng=4

* Precharge capacitor for the threshold
* Most of the threshold's charge comes from here, and it is recharged from VREF
* through about 5.5 kOhm over the whole period, so VREF sees a near steady current
* instead of the full step at each toggle. Only the top-up is drawn as a step.
xrpre VREF precharge VSS rppd w=0.5u l=10.5u
xcpre1 precharge VSS cap_cmim w=58u l=58u
xcpre2 precharge VSS cap_cmim w=58u l=58u

* Threshold pass devices
* Two in series, so that s1b still turns the path off at once when the refresh
* opens, while topup holds it off until the share is over. Each is twice the
* width of the single pass it replaces, which had about 0.1 V of overdrive at
* slow_cold.
xmthu TH s1b th_s VSS sg13_lv_nmos w=32u l=0.13u ng=8
xmthv th_s topup VREF VSS sg13_lv_nmos w=32u l=0.13u ng=8
* Pulldown sized for 2 pF in well under 1 ns
xmthd TH s2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

* Raise the trim rail after the threshold has started down, and arm the comparator
* The same node arms the gain stage and flags the half as prepared to the latch.
* It falls with pr, so the gain stage is off before TH and the trims move back,
* which the NMOS is widened for, since it also drives the rail pass's gate.
xms3na s3b pr s3_s VSS sg13_lv_nmos w=1u l=0.13u
xms3nb s3_s s2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xms3pa s3b pr VDD VDD sg13_lv_pmos w=1u l=0.13u
xms3pb s3b s2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xms3n ARM s3b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xms3p ARM s3b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* Trim rail pass devices
* The pass is wide so that T6 settles within 3 ns of ARM at slow_cold.
xmrlu rail ARM VREF VSS sg13_lv_nmos w=64u l=0.13u ng=16
xmrld rail s1b VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

* Tie each trim input to the rail or to VSS
* Switch widths are 0.5 um per unit capacitor, so every bit settles with the
* same time constant behind the shared rail. The complements of the static code
* come from trimbuf, shared by both halves.
xmt0r T0 TRIM0 rail VSS sg13_lv_nmos w=0.5u l=0.13u
xmt0g T0 NTRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmt1r T1 TRIM1 rail VSS sg13_lv_nmos w=1u l=0.13u
xmt1g T1 NTRIM1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmt2r T2 TRIM2 rail VSS sg13_lv_nmos w=2u l=0.13u
xmt2g T2 NTRIM2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmt3r T3 TRIM3 rail VSS sg13_lv_nmos w=4u l=0.13u
xmt3g T3 NTRIM3 VSS VSS sg13_lv_nmos w=4u l=0.13u
xmt4r T4 TRIM4 rail VSS sg13_lv_nmos w=8u l=0.13u ng=2
xmt4g T4 NTRIM4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
xmt5r T5 TRIM5 rail VSS sg13_lv_nmos w=16u l=0.13u ng=4
xmt5g T5 NTRIM5 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xmt6r T6 TRIM6 rail VSS sg13_lv_nmos w=32u l=0.13u ng=8
xmt6g T6 NTRIM6 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8

* Estimated wire load of the rail
xwrail rail VSS cparasitic c=20f

* VREF reservoir
* The drivers draw their charge here, since VREF arrives through 1 kOhm with no
* capacitor outside. About 40 pF here, so 80 pF in the macro, which keeps the
* slope of its recovery small enough for the VREF drift row (Design notes,
* "Threshold charge metered from a precharge capacitor").
xcres1 VREF VSS cap_cmim w=58u l=58u
xcres2 VREF VSS cap_cmim w=58u l=58u
xcres3 VREF VSS cap_cmim w=58u l=58u
xcres4 VREF VSS cap_cmim w=58u l=58u
xcres5 VREF VSS cap_cmim w=58u l=58u
xcres6 VREF VSS cap_cmim w=58u l=58u
xcres7 VREF VSS cap_cmim w=58u l=58u
xcres8 VREF VSS cap_cmim w=58u l=58u

.ends trimdrv
