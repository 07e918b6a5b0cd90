* Phase latch and clock buffer
.subckt latch VDD VSS EN READY TRIPA TRIPB PREPA PREPB PHA PHB CLK RUN

* combine EN and READY
* minimum NAND, logic only
XRP1 run_n EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRP2 run_n READY VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRN1 run_n EN run_x VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRN2 run_x READY VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* fans out to the latch and both sequencers
XRP3 RUN run_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XRN3 RUN run_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* flag both halves prepared
* Set once both PREP flags are high and cleared only while RUN is low. The
* phases are gated by the flag rather than by the PREP flags themselves, because
* the idle half drops its PREP at every toggle. One complex gate holds the flag
* through its own output: flag_n = !(RUN & (flag | PREPA & PREPB)).
XFNR flag_n RUN flag_x VSS sg13_lv_nmos w=1u l=0.13u ng=1
XFNF flag_x flag VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XFNA flag_x PREPA flag_y VSS sg13_lv_nmos w=1u l=0.13u ng=1
XFNB flag_y PREPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XFPR flag_n RUN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XFPF flag_n flag flag_z VDD sg13_lv_pmos w=1u l=0.13u ng=1
XFPA flag_z PREPA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XFPB flag_z PREPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XFIP flag flag_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XFIN flag flag_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* gate each trip with its own phase and the other half's PREP
* An A trip sets half B and a B trip sets half A, and only once the half that
* takes over is prepared. The set pulse ends when the phase falls, which is
* after the pair has already flipped, so a trip level that stays high cannot
* count twice. TRIP, the last to arrive, is at the top of the stack.
* series NMOS at 2 um so that the fall stays close to an inverter's
XSBP1 setb_n TRIPA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBP2 setb_n PHA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBP3 setb_n PREPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBN1 setb_n TRIPA setb_x VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSBN2 setb_x PHA setb_y VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSBN3 setb_y PREPB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSAP1 seta_n TRIPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSAP2 seta_n PHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSAP3 seta_n PREPA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSAN1 seta_n TRIPB seta_x VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSAN2 seta_x PHB seta_y VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSAN3 seta_y PREPA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* hold the phase in a NAND pair
* The A side has a third input on RUN, so a low RUN forces qa high and half
* A goes first. Its three series NMOS are 1.5 times as wide to match the
* fall time of the B side.
XQAP1 qa seta_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XQAP2 qa qb VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XQAP3 qa RUN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XQAN1 qa seta_n qa_x VSS sg13_lv_nmos w=2.25u l=0.13u ng=1
XQAN2 qa_x qb qa_y VSS sg13_lv_nmos w=2.25u l=0.13u ng=1
XQAN3 qa_y RUN VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1
* twice the minimum for the phase gate on each output
XQBP1 qb setb_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XQBP2 qb qa VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XQBN1 qb setb_n qb_x VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XQBN2 qb_x qa VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* gate the phases with the flag
* Both phases stay low, so both halves prepare, until the flag is set.
* NAND sized like the pair, inverter for the DIS inverter and wire
XPAP1 pha_n qa VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XPAP2 pha_n flag VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XPAN1 pha_n qa pha_x VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPAN2 pha_x flag VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPAP3 PHA pha_n VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XPAN3 PHA pha_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPBP1 phb_n qb VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XPBP2 phb_n flag VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XPBN1 phb_n qb phb_x VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPBN2 phb_x flag VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XPBP3 PHB phb_n VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XPBN3 PHB phb_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* buffer the clock from PHB
* CLK follows half B's phase, so it rises on an A trip and falls on a B trip. The
* rise is one gate earlier after its trip than the fall, about 40 ps of a 50 ns
* period. Taper of about 8 into 50 fF.
XB1P clk_n PHB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XB1N clk_n PHB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XB2P CLK clk_n VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
XB2N CLK clk_n VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
* estimated wire load of CLK
XCW CLK VSS cparasitic c=20f

.ends latch
