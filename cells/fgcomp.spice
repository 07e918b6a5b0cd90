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
* Kept at minimum length to limit charge injection. At slow_cold the NMOS is off at
* VB, so the PMOS carries the refresh: its well sits at VB, in a well of its own, since
* with the well at VDD its body effect left it 7.6 kOhm, a time constant near 33 ns on
* 4.5 pF against 1.8 kOhm at VB (Design notes, "Refresh switch far weaker than sized at
* slow_cold").
xm12 fg REF VB VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm13 fg REFB VB VB sg13_lv_pmos w=16u l=0.13u ng=4

* Capacitor array
* Top plates go on FG so that the bottom-plate parasitics load the driven nodes.

* Ramp input C_R, 233 units
* Every capacitor on FG is the same 2 x 2 um unit, so that the ratios of the code
* law hold over the cap corners and the array draws as one common-centroid block.
xcr1 fg RAMP cap_cmim w=2u l=2u
xcr2 fg RAMP cap_cmim w=2u l=2u
xcr3 fg RAMP cap_cmim w=2u l=2u
xcr4 fg RAMP cap_cmim w=2u l=2u
xcr5 fg RAMP cap_cmim w=2u l=2u
xcr6 fg RAMP cap_cmim w=2u l=2u
xcr7 fg RAMP cap_cmim w=2u l=2u
xcr8 fg RAMP cap_cmim w=2u l=2u
xcr9 fg RAMP cap_cmim w=2u l=2u
xcr10 fg RAMP cap_cmim w=2u l=2u
xcr11 fg RAMP cap_cmim w=2u l=2u
xcr12 fg RAMP cap_cmim w=2u l=2u
xcr13 fg RAMP cap_cmim w=2u l=2u
xcr14 fg RAMP cap_cmim w=2u l=2u
xcr15 fg RAMP cap_cmim w=2u l=2u
xcr16 fg RAMP cap_cmim w=2u l=2u
xcr17 fg RAMP cap_cmim w=2u l=2u
xcr18 fg RAMP cap_cmim w=2u l=2u
xcr19 fg RAMP cap_cmim w=2u l=2u
xcr20 fg RAMP cap_cmim w=2u l=2u
xcr21 fg RAMP cap_cmim w=2u l=2u
xcr22 fg RAMP cap_cmim w=2u l=2u
xcr23 fg RAMP cap_cmim w=2u l=2u
xcr24 fg RAMP cap_cmim w=2u l=2u
xcr25 fg RAMP cap_cmim w=2u l=2u
xcr26 fg RAMP cap_cmim w=2u l=2u
xcr27 fg RAMP cap_cmim w=2u l=2u
xcr28 fg RAMP cap_cmim w=2u l=2u
xcr29 fg RAMP cap_cmim w=2u l=2u
xcr30 fg RAMP cap_cmim w=2u l=2u
xcr31 fg RAMP cap_cmim w=2u l=2u
xcr32 fg RAMP cap_cmim w=2u l=2u
xcr33 fg RAMP cap_cmim w=2u l=2u
xcr34 fg RAMP cap_cmim w=2u l=2u
xcr35 fg RAMP cap_cmim w=2u l=2u
xcr36 fg RAMP cap_cmim w=2u l=2u
xcr37 fg RAMP cap_cmim w=2u l=2u
xcr38 fg RAMP cap_cmim w=2u l=2u
xcr39 fg RAMP cap_cmim w=2u l=2u
xcr40 fg RAMP cap_cmim w=2u l=2u
xcr41 fg RAMP cap_cmim w=2u l=2u
xcr42 fg RAMP cap_cmim w=2u l=2u
xcr43 fg RAMP cap_cmim w=2u l=2u
xcr44 fg RAMP cap_cmim w=2u l=2u
xcr45 fg RAMP cap_cmim w=2u l=2u
xcr46 fg RAMP cap_cmim w=2u l=2u
xcr47 fg RAMP cap_cmim w=2u l=2u
xcr48 fg RAMP cap_cmim w=2u l=2u
xcr49 fg RAMP cap_cmim w=2u l=2u
xcr50 fg RAMP cap_cmim w=2u l=2u
xcr51 fg RAMP cap_cmim w=2u l=2u
xcr52 fg RAMP cap_cmim w=2u l=2u
xcr53 fg RAMP cap_cmim w=2u l=2u
xcr54 fg RAMP cap_cmim w=2u l=2u
xcr55 fg RAMP cap_cmim w=2u l=2u
xcr56 fg RAMP cap_cmim w=2u l=2u
xcr57 fg RAMP cap_cmim w=2u l=2u
xcr58 fg RAMP cap_cmim w=2u l=2u
xcr59 fg RAMP cap_cmim w=2u l=2u
xcr60 fg RAMP cap_cmim w=2u l=2u
xcr61 fg RAMP cap_cmim w=2u l=2u
xcr62 fg RAMP cap_cmim w=2u l=2u
xcr63 fg RAMP cap_cmim w=2u l=2u
xcr64 fg RAMP cap_cmim w=2u l=2u
xcr65 fg RAMP cap_cmim w=2u l=2u
xcr66 fg RAMP cap_cmim w=2u l=2u
xcr67 fg RAMP cap_cmim w=2u l=2u
xcr68 fg RAMP cap_cmim w=2u l=2u
xcr69 fg RAMP cap_cmim w=2u l=2u
xcr70 fg RAMP cap_cmim w=2u l=2u
xcr71 fg RAMP cap_cmim w=2u l=2u
xcr72 fg RAMP cap_cmim w=2u l=2u
xcr73 fg RAMP cap_cmim w=2u l=2u
xcr74 fg RAMP cap_cmim w=2u l=2u
xcr75 fg RAMP cap_cmim w=2u l=2u
xcr76 fg RAMP cap_cmim w=2u l=2u
xcr77 fg RAMP cap_cmim w=2u l=2u
xcr78 fg RAMP cap_cmim w=2u l=2u
xcr79 fg RAMP cap_cmim w=2u l=2u
xcr80 fg RAMP cap_cmim w=2u l=2u
xcr81 fg RAMP cap_cmim w=2u l=2u
xcr82 fg RAMP cap_cmim w=2u l=2u
xcr83 fg RAMP cap_cmim w=2u l=2u
xcr84 fg RAMP cap_cmim w=2u l=2u
xcr85 fg RAMP cap_cmim w=2u l=2u
xcr86 fg RAMP cap_cmim w=2u l=2u
xcr87 fg RAMP cap_cmim w=2u l=2u
xcr88 fg RAMP cap_cmim w=2u l=2u
xcr89 fg RAMP cap_cmim w=2u l=2u
xcr90 fg RAMP cap_cmim w=2u l=2u
xcr91 fg RAMP cap_cmim w=2u l=2u
xcr92 fg RAMP cap_cmim w=2u l=2u
xcr93 fg RAMP cap_cmim w=2u l=2u
xcr94 fg RAMP cap_cmim w=2u l=2u
xcr95 fg RAMP cap_cmim w=2u l=2u
xcr96 fg RAMP cap_cmim w=2u l=2u
xcr97 fg RAMP cap_cmim w=2u l=2u
xcr98 fg RAMP cap_cmim w=2u l=2u
xcr99 fg RAMP cap_cmim w=2u l=2u
xcr100 fg RAMP cap_cmim w=2u l=2u
xcr101 fg RAMP cap_cmim w=2u l=2u
xcr102 fg RAMP cap_cmim w=2u l=2u
xcr103 fg RAMP cap_cmim w=2u l=2u
xcr104 fg RAMP cap_cmim w=2u l=2u
xcr105 fg RAMP cap_cmim w=2u l=2u
xcr106 fg RAMP cap_cmim w=2u l=2u
xcr107 fg RAMP cap_cmim w=2u l=2u
xcr108 fg RAMP cap_cmim w=2u l=2u
xcr109 fg RAMP cap_cmim w=2u l=2u
xcr110 fg RAMP cap_cmim w=2u l=2u
xcr111 fg RAMP cap_cmim w=2u l=2u
xcr112 fg RAMP cap_cmim w=2u l=2u
xcr113 fg RAMP cap_cmim w=2u l=2u
xcr114 fg RAMP cap_cmim w=2u l=2u
xcr115 fg RAMP cap_cmim w=2u l=2u
xcr116 fg RAMP cap_cmim w=2u l=2u
xcr117 fg RAMP cap_cmim w=2u l=2u
xcr118 fg RAMP cap_cmim w=2u l=2u
xcr119 fg RAMP cap_cmim w=2u l=2u
xcr120 fg RAMP cap_cmim w=2u l=2u
xcr121 fg RAMP cap_cmim w=2u l=2u
xcr122 fg RAMP cap_cmim w=2u l=2u
xcr123 fg RAMP cap_cmim w=2u l=2u
xcr124 fg RAMP cap_cmim w=2u l=2u
xcr125 fg RAMP cap_cmim w=2u l=2u
xcr126 fg RAMP cap_cmim w=2u l=2u
xcr127 fg RAMP cap_cmim w=2u l=2u
xcr128 fg RAMP cap_cmim w=2u l=2u
xcr129 fg RAMP cap_cmim w=2u l=2u
xcr130 fg RAMP cap_cmim w=2u l=2u
xcr131 fg RAMP cap_cmim w=2u l=2u
xcr132 fg RAMP cap_cmim w=2u l=2u
xcr133 fg RAMP cap_cmim w=2u l=2u
xcr134 fg RAMP cap_cmim w=2u l=2u
xcr135 fg RAMP cap_cmim w=2u l=2u
xcr136 fg RAMP cap_cmim w=2u l=2u
xcr137 fg RAMP cap_cmim w=2u l=2u
xcr138 fg RAMP cap_cmim w=2u l=2u
xcr139 fg RAMP cap_cmim w=2u l=2u
xcr140 fg RAMP cap_cmim w=2u l=2u
xcr141 fg RAMP cap_cmim w=2u l=2u
xcr142 fg RAMP cap_cmim w=2u l=2u
xcr143 fg RAMP cap_cmim w=2u l=2u
xcr144 fg RAMP cap_cmim w=2u l=2u
xcr145 fg RAMP cap_cmim w=2u l=2u
xcr146 fg RAMP cap_cmim w=2u l=2u
xcr147 fg RAMP cap_cmim w=2u l=2u
xcr148 fg RAMP cap_cmim w=2u l=2u
xcr149 fg RAMP cap_cmim w=2u l=2u
xcr150 fg RAMP cap_cmim w=2u l=2u
xcr151 fg RAMP cap_cmim w=2u l=2u
xcr152 fg RAMP cap_cmim w=2u l=2u
xcr153 fg RAMP cap_cmim w=2u l=2u
xcr154 fg RAMP cap_cmim w=2u l=2u
xcr155 fg RAMP cap_cmim w=2u l=2u
xcr156 fg RAMP cap_cmim w=2u l=2u
xcr157 fg RAMP cap_cmim w=2u l=2u
xcr158 fg RAMP cap_cmim w=2u l=2u
xcr159 fg RAMP cap_cmim w=2u l=2u
xcr160 fg RAMP cap_cmim w=2u l=2u
xcr161 fg RAMP cap_cmim w=2u l=2u
xcr162 fg RAMP cap_cmim w=2u l=2u
xcr163 fg RAMP cap_cmim w=2u l=2u
xcr164 fg RAMP cap_cmim w=2u l=2u
xcr165 fg RAMP cap_cmim w=2u l=2u
xcr166 fg RAMP cap_cmim w=2u l=2u
xcr167 fg RAMP cap_cmim w=2u l=2u
xcr168 fg RAMP cap_cmim w=2u l=2u
xcr169 fg RAMP cap_cmim w=2u l=2u
xcr170 fg RAMP cap_cmim w=2u l=2u
xcr171 fg RAMP cap_cmim w=2u l=2u
xcr172 fg RAMP cap_cmim w=2u l=2u
xcr173 fg RAMP cap_cmim w=2u l=2u
xcr174 fg RAMP cap_cmim w=2u l=2u
xcr175 fg RAMP cap_cmim w=2u l=2u
xcr176 fg RAMP cap_cmim w=2u l=2u
xcr177 fg RAMP cap_cmim w=2u l=2u
xcr178 fg RAMP cap_cmim w=2u l=2u
xcr179 fg RAMP cap_cmim w=2u l=2u
xcr180 fg RAMP cap_cmim w=2u l=2u
xcr181 fg RAMP cap_cmim w=2u l=2u
xcr182 fg RAMP cap_cmim w=2u l=2u
xcr183 fg RAMP cap_cmim w=2u l=2u
xcr184 fg RAMP cap_cmim w=2u l=2u
xcr185 fg RAMP cap_cmim w=2u l=2u
xcr186 fg RAMP cap_cmim w=2u l=2u
xcr187 fg RAMP cap_cmim w=2u l=2u
xcr188 fg RAMP cap_cmim w=2u l=2u
xcr189 fg RAMP cap_cmim w=2u l=2u
xcr190 fg RAMP cap_cmim w=2u l=2u
xcr191 fg RAMP cap_cmim w=2u l=2u
xcr192 fg RAMP cap_cmim w=2u l=2u
xcr193 fg RAMP cap_cmim w=2u l=2u
xcr194 fg RAMP cap_cmim w=2u l=2u
xcr195 fg RAMP cap_cmim w=2u l=2u
xcr196 fg RAMP cap_cmim w=2u l=2u
xcr197 fg RAMP cap_cmim w=2u l=2u
xcr198 fg RAMP cap_cmim w=2u l=2u
xcr199 fg RAMP cap_cmim w=2u l=2u
xcr200 fg RAMP cap_cmim w=2u l=2u
xcr201 fg RAMP cap_cmim w=2u l=2u
xcr202 fg RAMP cap_cmim w=2u l=2u
xcr203 fg RAMP cap_cmim w=2u l=2u
xcr204 fg RAMP cap_cmim w=2u l=2u
xcr205 fg RAMP cap_cmim w=2u l=2u
xcr206 fg RAMP cap_cmim w=2u l=2u
xcr207 fg RAMP cap_cmim w=2u l=2u
xcr208 fg RAMP cap_cmim w=2u l=2u
xcr209 fg RAMP cap_cmim w=2u l=2u
xcr210 fg RAMP cap_cmim w=2u l=2u
xcr211 fg RAMP cap_cmim w=2u l=2u
xcr212 fg RAMP cap_cmim w=2u l=2u
xcr213 fg RAMP cap_cmim w=2u l=2u
xcr214 fg RAMP cap_cmim w=2u l=2u
xcr215 fg RAMP cap_cmim w=2u l=2u
xcr216 fg RAMP cap_cmim w=2u l=2u
xcr217 fg RAMP cap_cmim w=2u l=2u
xcr218 fg RAMP cap_cmim w=2u l=2u
xcr219 fg RAMP cap_cmim w=2u l=2u
xcr220 fg RAMP cap_cmim w=2u l=2u
xcr221 fg RAMP cap_cmim w=2u l=2u
xcr222 fg RAMP cap_cmim w=2u l=2u
xcr223 fg RAMP cap_cmim w=2u l=2u
xcr224 fg RAMP cap_cmim w=2u l=2u
xcr225 fg RAMP cap_cmim w=2u l=2u
xcr226 fg RAMP cap_cmim w=2u l=2u
xcr227 fg RAMP cap_cmim w=2u l=2u
xcr228 fg RAMP cap_cmim w=2u l=2u
xcr229 fg RAMP cap_cmim w=2u l=2u
xcr230 fg RAMP cap_cmim w=2u l=2u
xcr231 fg RAMP cap_cmim w=2u l=2u
xcr232 fg RAMP cap_cmim w=2u l=2u
xcr233 fg RAMP cap_cmim w=2u l=2u

* Threshold input C_TH, 329 units
* Sized with the shorter crossing-to-release delay for N - 127 of 214 or more
xcth1 fg TH cap_cmim w=2u l=2u
xcth2 fg TH cap_cmim w=2u l=2u
xcth3 fg TH cap_cmim w=2u l=2u
xcth4 fg TH cap_cmim w=2u l=2u
xcth5 fg TH cap_cmim w=2u l=2u
xcth6 fg TH cap_cmim w=2u l=2u
xcth7 fg TH cap_cmim w=2u l=2u
xcth8 fg TH cap_cmim w=2u l=2u
xcth9 fg TH cap_cmim w=2u l=2u
xcth10 fg TH cap_cmim w=2u l=2u
xcth11 fg TH cap_cmim w=2u l=2u
xcth12 fg TH cap_cmim w=2u l=2u
xcth13 fg TH cap_cmim w=2u l=2u
xcth14 fg TH cap_cmim w=2u l=2u
xcth15 fg TH cap_cmim w=2u l=2u
xcth16 fg TH cap_cmim w=2u l=2u
xcth17 fg TH cap_cmim w=2u l=2u
xcth18 fg TH cap_cmim w=2u l=2u
xcth19 fg TH cap_cmim w=2u l=2u
xcth20 fg TH cap_cmim w=2u l=2u
xcth21 fg TH cap_cmim w=2u l=2u
xcth22 fg TH cap_cmim w=2u l=2u
xcth23 fg TH cap_cmim w=2u l=2u
xcth24 fg TH cap_cmim w=2u l=2u
xcth25 fg TH cap_cmim w=2u l=2u
xcth26 fg TH cap_cmim w=2u l=2u
xcth27 fg TH cap_cmim w=2u l=2u
xcth28 fg TH cap_cmim w=2u l=2u
xcth29 fg TH cap_cmim w=2u l=2u
xcth30 fg TH cap_cmim w=2u l=2u
xcth31 fg TH cap_cmim w=2u l=2u
xcth32 fg TH cap_cmim w=2u l=2u
xcth33 fg TH cap_cmim w=2u l=2u
xcth34 fg TH cap_cmim w=2u l=2u
xcth35 fg TH cap_cmim w=2u l=2u
xcth36 fg TH cap_cmim w=2u l=2u
xcth37 fg TH cap_cmim w=2u l=2u
xcth38 fg TH cap_cmim w=2u l=2u
xcth39 fg TH cap_cmim w=2u l=2u
xcth40 fg TH cap_cmim w=2u l=2u
xcth41 fg TH cap_cmim w=2u l=2u
xcth42 fg TH cap_cmim w=2u l=2u
xcth43 fg TH cap_cmim w=2u l=2u
xcth44 fg TH cap_cmim w=2u l=2u
xcth45 fg TH cap_cmim w=2u l=2u
xcth46 fg TH cap_cmim w=2u l=2u
xcth47 fg TH cap_cmim w=2u l=2u
xcth48 fg TH cap_cmim w=2u l=2u
xcth49 fg TH cap_cmim w=2u l=2u
xcth50 fg TH cap_cmim w=2u l=2u
xcth51 fg TH cap_cmim w=2u l=2u
xcth52 fg TH cap_cmim w=2u l=2u
xcth53 fg TH cap_cmim w=2u l=2u
xcth54 fg TH cap_cmim w=2u l=2u
xcth55 fg TH cap_cmim w=2u l=2u
xcth56 fg TH cap_cmim w=2u l=2u
xcth57 fg TH cap_cmim w=2u l=2u
xcth58 fg TH cap_cmim w=2u l=2u
xcth59 fg TH cap_cmim w=2u l=2u
xcth60 fg TH cap_cmim w=2u l=2u
xcth61 fg TH cap_cmim w=2u l=2u
xcth62 fg TH cap_cmim w=2u l=2u
xcth63 fg TH cap_cmim w=2u l=2u
xcth64 fg TH cap_cmim w=2u l=2u
xcth65 fg TH cap_cmim w=2u l=2u
xcth66 fg TH cap_cmim w=2u l=2u
xcth67 fg TH cap_cmim w=2u l=2u
xcth68 fg TH cap_cmim w=2u l=2u
xcth69 fg TH cap_cmim w=2u l=2u
xcth70 fg TH cap_cmim w=2u l=2u
xcth71 fg TH cap_cmim w=2u l=2u
xcth72 fg TH cap_cmim w=2u l=2u
xcth73 fg TH cap_cmim w=2u l=2u
xcth74 fg TH cap_cmim w=2u l=2u
xcth75 fg TH cap_cmim w=2u l=2u
xcth76 fg TH cap_cmim w=2u l=2u
xcth77 fg TH cap_cmim w=2u l=2u
xcth78 fg TH cap_cmim w=2u l=2u
xcth79 fg TH cap_cmim w=2u l=2u
xcth80 fg TH cap_cmim w=2u l=2u
xcth81 fg TH cap_cmim w=2u l=2u
xcth82 fg TH cap_cmim w=2u l=2u
xcth83 fg TH cap_cmim w=2u l=2u
xcth84 fg TH cap_cmim w=2u l=2u
xcth85 fg TH cap_cmim w=2u l=2u
xcth86 fg TH cap_cmim w=2u l=2u
xcth87 fg TH cap_cmim w=2u l=2u
xcth88 fg TH cap_cmim w=2u l=2u
xcth89 fg TH cap_cmim w=2u l=2u
xcth90 fg TH cap_cmim w=2u l=2u
xcth91 fg TH cap_cmim w=2u l=2u
xcth92 fg TH cap_cmim w=2u l=2u
xcth93 fg TH cap_cmim w=2u l=2u
xcth94 fg TH cap_cmim w=2u l=2u
xcth95 fg TH cap_cmim w=2u l=2u
xcth96 fg TH cap_cmim w=2u l=2u
xcth97 fg TH cap_cmim w=2u l=2u
xcth98 fg TH cap_cmim w=2u l=2u
xcth99 fg TH cap_cmim w=2u l=2u
xcth100 fg TH cap_cmim w=2u l=2u
xcth101 fg TH cap_cmim w=2u l=2u
xcth102 fg TH cap_cmim w=2u l=2u
xcth103 fg TH cap_cmim w=2u l=2u
xcth104 fg TH cap_cmim w=2u l=2u
xcth105 fg TH cap_cmim w=2u l=2u
xcth106 fg TH cap_cmim w=2u l=2u
xcth107 fg TH cap_cmim w=2u l=2u
xcth108 fg TH cap_cmim w=2u l=2u
xcth109 fg TH cap_cmim w=2u l=2u
xcth110 fg TH cap_cmim w=2u l=2u
xcth111 fg TH cap_cmim w=2u l=2u
xcth112 fg TH cap_cmim w=2u l=2u
xcth113 fg TH cap_cmim w=2u l=2u
xcth114 fg TH cap_cmim w=2u l=2u
xcth115 fg TH cap_cmim w=2u l=2u
xcth116 fg TH cap_cmim w=2u l=2u
xcth117 fg TH cap_cmim w=2u l=2u
xcth118 fg TH cap_cmim w=2u l=2u
xcth119 fg TH cap_cmim w=2u l=2u
xcth120 fg TH cap_cmim w=2u l=2u
xcth121 fg TH cap_cmim w=2u l=2u
xcth122 fg TH cap_cmim w=2u l=2u
xcth123 fg TH cap_cmim w=2u l=2u
xcth124 fg TH cap_cmim w=2u l=2u
xcth125 fg TH cap_cmim w=2u l=2u
xcth126 fg TH cap_cmim w=2u l=2u
xcth127 fg TH cap_cmim w=2u l=2u
xcth128 fg TH cap_cmim w=2u l=2u
xcth129 fg TH cap_cmim w=2u l=2u
xcth130 fg TH cap_cmim w=2u l=2u
xcth131 fg TH cap_cmim w=2u l=2u
xcth132 fg TH cap_cmim w=2u l=2u
xcth133 fg TH cap_cmim w=2u l=2u
xcth134 fg TH cap_cmim w=2u l=2u
xcth135 fg TH cap_cmim w=2u l=2u
xcth136 fg TH cap_cmim w=2u l=2u
xcth137 fg TH cap_cmim w=2u l=2u
xcth138 fg TH cap_cmim w=2u l=2u
xcth139 fg TH cap_cmim w=2u l=2u
xcth140 fg TH cap_cmim w=2u l=2u
xcth141 fg TH cap_cmim w=2u l=2u
xcth142 fg TH cap_cmim w=2u l=2u
xcth143 fg TH cap_cmim w=2u l=2u
xcth144 fg TH cap_cmim w=2u l=2u
xcth145 fg TH cap_cmim w=2u l=2u
xcth146 fg TH cap_cmim w=2u l=2u
xcth147 fg TH cap_cmim w=2u l=2u
xcth148 fg TH cap_cmim w=2u l=2u
xcth149 fg TH cap_cmim w=2u l=2u
xcth150 fg TH cap_cmim w=2u l=2u
xcth151 fg TH cap_cmim w=2u l=2u
xcth152 fg TH cap_cmim w=2u l=2u
xcth153 fg TH cap_cmim w=2u l=2u
xcth154 fg TH cap_cmim w=2u l=2u
xcth155 fg TH cap_cmim w=2u l=2u
xcth156 fg TH cap_cmim w=2u l=2u
xcth157 fg TH cap_cmim w=2u l=2u
xcth158 fg TH cap_cmim w=2u l=2u
xcth159 fg TH cap_cmim w=2u l=2u
xcth160 fg TH cap_cmim w=2u l=2u
xcth161 fg TH cap_cmim w=2u l=2u
xcth162 fg TH cap_cmim w=2u l=2u
xcth163 fg TH cap_cmim w=2u l=2u
xcth164 fg TH cap_cmim w=2u l=2u
xcth165 fg TH cap_cmim w=2u l=2u
xcth166 fg TH cap_cmim w=2u l=2u
xcth167 fg TH cap_cmim w=2u l=2u
xcth168 fg TH cap_cmim w=2u l=2u
xcth169 fg TH cap_cmim w=2u l=2u
xcth170 fg TH cap_cmim w=2u l=2u
xcth171 fg TH cap_cmim w=2u l=2u
xcth172 fg TH cap_cmim w=2u l=2u
xcth173 fg TH cap_cmim w=2u l=2u
xcth174 fg TH cap_cmim w=2u l=2u
xcth175 fg TH cap_cmim w=2u l=2u
xcth176 fg TH cap_cmim w=2u l=2u
xcth177 fg TH cap_cmim w=2u l=2u
xcth178 fg TH cap_cmim w=2u l=2u
xcth179 fg TH cap_cmim w=2u l=2u
xcth180 fg TH cap_cmim w=2u l=2u
xcth181 fg TH cap_cmim w=2u l=2u
xcth182 fg TH cap_cmim w=2u l=2u
xcth183 fg TH cap_cmim w=2u l=2u
xcth184 fg TH cap_cmim w=2u l=2u
xcth185 fg TH cap_cmim w=2u l=2u
xcth186 fg TH cap_cmim w=2u l=2u
xcth187 fg TH cap_cmim w=2u l=2u
xcth188 fg TH cap_cmim w=2u l=2u
xcth189 fg TH cap_cmim w=2u l=2u
xcth190 fg TH cap_cmim w=2u l=2u
xcth191 fg TH cap_cmim w=2u l=2u
xcth192 fg TH cap_cmim w=2u l=2u
xcth193 fg TH cap_cmim w=2u l=2u
xcth194 fg TH cap_cmim w=2u l=2u
xcth195 fg TH cap_cmim w=2u l=2u
xcth196 fg TH cap_cmim w=2u l=2u
xcth197 fg TH cap_cmim w=2u l=2u
xcth198 fg TH cap_cmim w=2u l=2u
xcth199 fg TH cap_cmim w=2u l=2u
xcth200 fg TH cap_cmim w=2u l=2u
xcth201 fg TH cap_cmim w=2u l=2u
xcth202 fg TH cap_cmim w=2u l=2u
xcth203 fg TH cap_cmim w=2u l=2u
xcth204 fg TH cap_cmim w=2u l=2u
xcth205 fg TH cap_cmim w=2u l=2u
xcth206 fg TH cap_cmim w=2u l=2u
xcth207 fg TH cap_cmim w=2u l=2u
xcth208 fg TH cap_cmim w=2u l=2u
xcth209 fg TH cap_cmim w=2u l=2u
xcth210 fg TH cap_cmim w=2u l=2u
xcth211 fg TH cap_cmim w=2u l=2u
xcth212 fg TH cap_cmim w=2u l=2u
xcth213 fg TH cap_cmim w=2u l=2u
xcth214 fg TH cap_cmim w=2u l=2u
xcth215 fg TH cap_cmim w=2u l=2u
xcth216 fg TH cap_cmim w=2u l=2u
xcth217 fg TH cap_cmim w=2u l=2u
xcth218 fg TH cap_cmim w=2u l=2u
xcth219 fg TH cap_cmim w=2u l=2u
xcth220 fg TH cap_cmim w=2u l=2u
xcth221 fg TH cap_cmim w=2u l=2u
xcth222 fg TH cap_cmim w=2u l=2u
xcth223 fg TH cap_cmim w=2u l=2u
xcth224 fg TH cap_cmim w=2u l=2u
xcth225 fg TH cap_cmim w=2u l=2u
xcth226 fg TH cap_cmim w=2u l=2u
xcth227 fg TH cap_cmim w=2u l=2u
xcth228 fg TH cap_cmim w=2u l=2u
xcth229 fg TH cap_cmim w=2u l=2u
xcth230 fg TH cap_cmim w=2u l=2u
xcth231 fg TH cap_cmim w=2u l=2u
xcth232 fg TH cap_cmim w=2u l=2u
xcth233 fg TH cap_cmim w=2u l=2u
xcth234 fg TH cap_cmim w=2u l=2u
xcth235 fg TH cap_cmim w=2u l=2u
xcth236 fg TH cap_cmim w=2u l=2u
xcth237 fg TH cap_cmim w=2u l=2u
xcth238 fg TH cap_cmim w=2u l=2u
xcth239 fg TH cap_cmim w=2u l=2u
xcth240 fg TH cap_cmim w=2u l=2u
xcth241 fg TH cap_cmim w=2u l=2u
xcth242 fg TH cap_cmim w=2u l=2u
xcth243 fg TH cap_cmim w=2u l=2u
xcth244 fg TH cap_cmim w=2u l=2u
xcth245 fg TH cap_cmim w=2u l=2u
xcth246 fg TH cap_cmim w=2u l=2u
xcth247 fg TH cap_cmim w=2u l=2u
xcth248 fg TH cap_cmim w=2u l=2u
xcth249 fg TH cap_cmim w=2u l=2u
xcth250 fg TH cap_cmim w=2u l=2u
xcth251 fg TH cap_cmim w=2u l=2u
xcth252 fg TH cap_cmim w=2u l=2u
xcth253 fg TH cap_cmim w=2u l=2u
xcth254 fg TH cap_cmim w=2u l=2u
xcth255 fg TH cap_cmim w=2u l=2u
xcth256 fg TH cap_cmim w=2u l=2u
xcth257 fg TH cap_cmim w=2u l=2u
xcth258 fg TH cap_cmim w=2u l=2u
xcth259 fg TH cap_cmim w=2u l=2u
xcth260 fg TH cap_cmim w=2u l=2u
xcth261 fg TH cap_cmim w=2u l=2u
xcth262 fg TH cap_cmim w=2u l=2u
xcth263 fg TH cap_cmim w=2u l=2u
xcth264 fg TH cap_cmim w=2u l=2u
xcth265 fg TH cap_cmim w=2u l=2u
xcth266 fg TH cap_cmim w=2u l=2u
xcth267 fg TH cap_cmim w=2u l=2u
xcth268 fg TH cap_cmim w=2u l=2u
xcth269 fg TH cap_cmim w=2u l=2u
xcth270 fg TH cap_cmim w=2u l=2u
xcth271 fg TH cap_cmim w=2u l=2u
xcth272 fg TH cap_cmim w=2u l=2u
xcth273 fg TH cap_cmim w=2u l=2u
xcth274 fg TH cap_cmim w=2u l=2u
xcth275 fg TH cap_cmim w=2u l=2u
xcth276 fg TH cap_cmim w=2u l=2u
xcth277 fg TH cap_cmim w=2u l=2u
xcth278 fg TH cap_cmim w=2u l=2u
xcth279 fg TH cap_cmim w=2u l=2u
xcth280 fg TH cap_cmim w=2u l=2u
xcth281 fg TH cap_cmim w=2u l=2u
xcth282 fg TH cap_cmim w=2u l=2u
xcth283 fg TH cap_cmim w=2u l=2u
xcth284 fg TH cap_cmim w=2u l=2u
xcth285 fg TH cap_cmim w=2u l=2u
xcth286 fg TH cap_cmim w=2u l=2u
xcth287 fg TH cap_cmim w=2u l=2u
xcth288 fg TH cap_cmim w=2u l=2u
xcth289 fg TH cap_cmim w=2u l=2u
xcth290 fg TH cap_cmim w=2u l=2u
xcth291 fg TH cap_cmim w=2u l=2u
xcth292 fg TH cap_cmim w=2u l=2u
xcth293 fg TH cap_cmim w=2u l=2u
xcth294 fg TH cap_cmim w=2u l=2u
xcth295 fg TH cap_cmim w=2u l=2u
xcth296 fg TH cap_cmim w=2u l=2u
xcth297 fg TH cap_cmim w=2u l=2u
xcth298 fg TH cap_cmim w=2u l=2u
xcth299 fg TH cap_cmim w=2u l=2u
xcth300 fg TH cap_cmim w=2u l=2u
xcth301 fg TH cap_cmim w=2u l=2u
xcth302 fg TH cap_cmim w=2u l=2u
xcth303 fg TH cap_cmim w=2u l=2u
xcth304 fg TH cap_cmim w=2u l=2u
xcth305 fg TH cap_cmim w=2u l=2u
xcth306 fg TH cap_cmim w=2u l=2u
xcth307 fg TH cap_cmim w=2u l=2u
xcth308 fg TH cap_cmim w=2u l=2u
xcth309 fg TH cap_cmim w=2u l=2u
xcth310 fg TH cap_cmim w=2u l=2u
xcth311 fg TH cap_cmim w=2u l=2u
xcth312 fg TH cap_cmim w=2u l=2u
xcth313 fg TH cap_cmim w=2u l=2u
xcth314 fg TH cap_cmim w=2u l=2u
xcth315 fg TH cap_cmim w=2u l=2u
xcth316 fg TH cap_cmim w=2u l=2u
xcth317 fg TH cap_cmim w=2u l=2u
xcth318 fg TH cap_cmim w=2u l=2u
xcth319 fg TH cap_cmim w=2u l=2u
xcth320 fg TH cap_cmim w=2u l=2u
xcth321 fg TH cap_cmim w=2u l=2u
xcth322 fg TH cap_cmim w=2u l=2u
xcth323 fg TH cap_cmim w=2u l=2u
xcth324 fg TH cap_cmim w=2u l=2u
xcth325 fg TH cap_cmim w=2u l=2u
xcth326 fg TH cap_cmim w=2u l=2u
xcth327 fg TH cap_cmim w=2u l=2u
xcth328 fg TH cap_cmim w=2u l=2u
xcth329 fg TH cap_cmim w=2u l=2u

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


.ends fgcomp
