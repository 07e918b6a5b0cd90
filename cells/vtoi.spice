* V-to-I converter

* Reference resistor R, 10 kOhm at 27 C
* The rhigh section is about 11% of R at typ, more than the flattest R(T) needs.
* R then falls about 90 ppm/K, which takes out part of the rise of the
* crossing-to-release delay with temperature.
.subckt vtoi_rref TOP BOT SUB
xbar1 TOP bar SUB rppd w=1u l=17.05u
xbar2 bar split SUB rppd w=1u l=17.05u
xtc split BOT SUB rhigh w=2u l=1.39u
.ends vtoi_rref

.subckt vtoi VDD VSS VREF EN IRA IRB VB NBIAS READY

* Invert enable
xenp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xenn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Filter VREF for the OTA
* About 5 kOhm with 3.8 pF, a 19 ns time constant close to that of VREF's own
* reservoir behind 1 kOhm. Both ends of the threshold-to-current ratio then move
* together while the drivers' average load settles after enable.
xlp VREF vrefin VSS rppd w=0.5u l=9.5u
xclp vrefin VSS cap_cmim w=50u l=50u

* Force VREF across R
xrsr VDD sr VSS rppd w=1u l=12.5u
xm1r dr pg sr VDD sg13_lv_pmos w=40u l=1u ng=4
xmcr x pc dr VDD sg13_lv_pmos w=40u l=0.5u ng=4
xr x VSS VSS vtoi_rref

* Mirror I to the ramps
xrsa VDD sa VSS rppd w=1u l=12.5u
xm1a da pg sa VDD sg13_lv_pmos w=40u l=1u ng=4
xmca IRA pc da VDD sg13_lv_pmos w=40u l=0.5u ng=4
xrsb VDD sb VSS rppd w=1u l=12.5u
xm1b db pg sb VDD sg13_lv_pmos w=40u l=1u ng=4
xmcb IRB pc db VDD sg13_lv_pmos w=40u l=0.5u ng=4

* Set NBIAS from I/4
xrsn1 VDD sn1 VSS rppd w=1u l=12.5u
xrsn2 sn1 sn2 VSS rppd w=1u l=12.5u
xrsn3 sn2 sn3 VSS rppd w=1u l=12.5u
xrsn4 sn3 sn VSS rppd w=1u l=12.5u
xm1n NBIAS pg sn VDD sg13_lv_pmos w=10u l=1u
xnb NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=1u

* Copy the comparator input branch for VB
* Two copies of R in parallel put VREF/2 under the replica, as the tail does.
* xvb runs at the input device's current density, 40 uA in 28 um against about 45 uA in 32 um.
xrsv VDD sv VSS rppd w=1u l=12.5u
xm1v VB pg sv VDD sg13_lv_pmos w=40u l=1u ng=4
xvb VB VB vs VSS sg13_lv_nmos w=28u l=1u ng=7
xrv1 vs VSS VSS vtoi_rref
xrv2 vs VSS VSS vtoi_rref
xcvb VB VSS cap_cmim w=50u l=50u

* Hold VB on gate capacitance
* About 55 pF of NMOS in inversion, drawn under the MIMs of xcvb and xclp. The
* refresh charge and the cascode's kick at arming then move VB about 13 times
* less, and VB's noise band falls below 1 MHz. Gate leakage, up to about 0.3 uA
* at fast_hot, only moves VB's DC level.
xmcvb1 VSS VB VSS VSS sg13_lv_nmos w=500u l=5u ng=50
xmcvb2 VSS VB VSS VSS sg13_lv_nmos w=500u l=5u ng=50

* Charge VB quickly until READY
* Until READY rises, VB is tied to vbf, a copy of the replica at seven times its
* current, so that VB's 59 pF reaches its level within the READY delay. The copy
* holds its own level, so opening the switch leaves VB with the copy's mismatch
* only. Its source resistor is R/14, one section of each kind 14 times as wide.
xfpn pg rdb pgf VSS sg13_lv_nmos w=1u l=0.13u
xfpp pg READY pgf VDD sg13_lv_pmos w=1u l=0.13u
xfoff pgf rdl VDD VDD sg13_lv_pmos w=1u l=0.13u
xrsf VDD sf VSS rppd w=7u l=12.5u
xm1f vbf pgf sf VDD sg13_lv_pmos w=280u l=1u ng=28
xvbf vbf vbf vsf VSS sg13_lv_nmos w=196u l=1u ng=49
xrfa vsf rfa VSS rppd w=14u l=17.05u
xrfb rfa rfb VSS rppd w=14u l=17.05u
xrfc rfb VSS VSS rhigh w=28u l=1.39u

* Tie VB to the copy
* The copy's current is cut by a weak pull-up on its wide gate, which takes
* several ns, so this switch and the path from pg open before the copy's level
* falls. A copy that collapsed first would pull VB down.
xfsn vbf rdl VB VSS sg13_lv_nmos w=40u l=0.13u ng=8
xfsp vbf rdh VB VDD sg13_lv_pmos w=80u l=0.13u ng=16
xri3p rdl READY VDD VDD sg13_lv_pmos w=2u l=0.13u
xri3n rdl READY VSS VSS sg13_lv_nmos w=1u l=0.13u
xri4p rdh rdl VDD VDD sg13_lv_pmos w=4u l=0.13u
xri4n rdh rdl VSS VSS sg13_lv_nmos w=2u l=0.13u

* Bias the cascode gates
xrsc1 VDD sc1 VSS rppd w=1u l=12.5u
xrsc2 sc1 sc2 VSS rppd w=1u l=12.5u
xrsc3 sc2 sc3 VSS rppd w=1u l=12.5u
xrsc4 sc3 sc VSS rppd w=1u l=12.5u
xmpc pc pc sc VDD sg13_lv_pmos w=1u l=1u
xnpc pc NBIAS VSS VSS sg13_lv_nmos w=2u l=1u

* Bias the OTA from NBIAS
xmpt pt pt VDD VDD sg13_lv_pmos w=10u l=1u
xnpt pt NBIAS VSS VSS sg13_lv_nmos w=2u l=1u

* Compare x with VREF
* The pair and its load are large for matching, since the OTA's offset against
* 0.4 V sets most of I's spread before trim.
xmtail tail pt VDD VDD sg13_lv_pmos w=10u l=1u
xinp o1m vrefin tail tail sg13_lv_pmos w=40u l=2u ng=4
xinn o1 x tail tail sg13_lv_pmos w=40u l=2u ng=4
xld1 o1m o1m VSS VSS sg13_lv_nmos w=4u l=4u ng=2
xld2 o1 o1m VSS VSS sg13_lv_nmos w=4u l=4u ng=2

* Drive the mirror gates
* M6 and M7 use the finger widths of xld1 and xmpt, and M6 the load's length.
* The model shifts with finger width, and wider single fingers gave over 1 mV of
* systematic offset. The larger Miller capacitor keeps the margin with the input
* pair's gate on x.
xm6 pg o1 VSS VSS sg13_lv_nmos w=16u l=4u ng=8
xm7 pg pt VDD VDD sg13_lv_pmos w=20u l=1u ng=2
xrz o1 cz VSS rppd w=0.5u l=5u
xcc cz pg cap_cmim w=50u l=50u

* Start the loop from zero current
* With no current in the mirror, xsdn holds st low and xsk lifts o1, so the
* second stage pulls the mirror gates down. The copy xsup then lifts st.
xsdn st EN VSS VSS sg13_lv_nmos w=0.5u l=20u
xsup st pg VDD VDD sg13_lv_pmos w=4u l=1u
xsrs st EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsk o1 st VDD VDD sg13_lv_pmos w=1u l=0.5u

* Switch off while EN is low
xoffpg pg EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xoffpt pt EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xoffpc pc EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xoffnb NBIAS enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xoffo1 o1 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Delay READY
* A small copy of the tail current charges rc all the way to VDD, so the
* inverters draw no current once READY is high.
xrdp rc pt VDD VDD sg13_lv_pmos w=1u l=1u
xrdc rc VSS cap_cmim w=22u l=22u
xrdr rc enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xri1p rdb rc VDD VDD sg13_lv_pmos w=1u l=0.13u
xri1n rdb rc VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xri2p READY rdb VDD VDD sg13_lv_pmos w=1u l=0.13u
xri2n READY rdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Estimated wire loads
xwpg pg VSS cparasitic c=20f
xwpc pc VSS cparasitic c=10f
xwx x VSS cparasitic c=10f
xwo1 o1 VSS cparasitic c=5f
xwpt pt VSS cparasitic c=10f
xwnb NBIAS VSS cparasitic c=10f
xwvb VB VSS cparasitic c=10f
xwvbf vbf VSS cparasitic c=10f
xwpgf pgf VSS cparasitic c=10f
xwia IRA VSS cparasitic c=10f
xwib IRB VSS cparasitic c=10f

.ends vtoi
