One comparator half with its drivers

* Supplies
vdd vdd 0 {vdd}
vrefsrc vrefpin 0 {vref}
rvref vrefpin vref 1k

* Bias stand-ins for vtoi: NBIAS unit at 10 uA, VB replica at 40 uA over 5 kOhm
inbias vdd nbias 10u
xmnb nbias nbias 0 0 sg13_lv_nmos w=2u l=1u
ivb vdd vb 40u
xmvb vb vb vbsrc 0 sg13_lv_nmos w=16u l=1u ng=4
rvb vbsrc 0 5k
cvb vb 0 10p

* RUN rises after the operating point, so the first preparation runs in the transient
vrun run 0 pwl(0 0 1n 0 1.1n {vdd})

* Phase drive, active from 25, 100 and 175 ns for 50 ns each
vphase phin 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd}
+ 175n {vdd} 175.1n 0 225n 0 225.1n {vdd})
xmphn ph phin 0 0 sg13_lv_nmos w=1u l=0.13u
xmphp ph phin vdd vdd sg13_lv_pmos w=2u l=0.13u

* Trim code 0, then 64, then 127, changed in the idle halves
vtrimhigh tophin 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
vtrimlow lowin 0 pwl(0 {vdd} 155n {vdd} 155.1n 0)
xmtopn trimtop tophin 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmtopp trimtop tophin vdd vdd sg13_lv_pmos w=1u l=0.13u
xmlown trimlow lowin 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmlowp trimlow lowin vdd vdd sg13_lv_pmos w=1u l=0.13u

* Half under test
xbuf vdd 0 trimlow trimlow trimlow trimlow trimlow trimlow trimtop
+ ntrim0 ntrim1 ntrim2 ntrim3 ntrim4 ntrim5 ntrim6 trimbuf
xdrv vdd 0 vref nbias ph run trimlow trimlow trimlow trimlow trimlow trimlow trimtop
+ ntrim0 ntrim1 ntrim2 ntrim3 ntrim4 ntrim5 ntrim6 ref refb th t0 t1 t2 t3 t4 t5 t6 dis arm trimdrv
xcomp vdd 0 ramp th t0 t1 t2 t3 t4 t5 t6 vb nbias ref refb arm trip fgcomp

* Ramp stand-in: 40 uA into 1.1 pF, held at zero by a bench switch while DIS is high
iramp vdd ramp 40u
xctiming ramp 0 cap_cmim w=27u l=27u
sdis ramp 0 dis 0 dischargeswitch
.model dischargeswitch sw vt={vdd/2} vh=0.05 ron=50 roff=1t

* Latch input stand-in
xmln tripb trip 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmlp tripb trip vdd vdd sg13_lv_pmos w=1u l=0.13u

.tran 20p 230n
.save v(ph) v(dis) v(arm) v(trip) v(ramp) v(vb) v(vref) v(xcomp.fg) v(th) v(t6) v(ref)

* Measure each half from PH rising at 25, 100 and 175 ns
.meas tran phrise0 when v(ph)={vdd/2} rise=1
.meas tran phrise64 when v(ph)={vdd/2} rise=2
.meas tran phrise127 when v(ph)={vdd/2} rise=3
.meas tran trip0 when v(trip)={vdd/2} rise=1 td=27n
.meas tran trip64 when v(trip)={vdd/2} rise=1 td=102n
.meas tran trip127 when v(trip)={vdd/2} rise=1 td=177n
.meas tran release0 when v(dis)={vdd/2} fall=1 td=20n
.meas tran release64 when v(dis)={vdd/2} fall=1 td=95n
.meas tran release127 when v(dis)={vdd/2} fall=1 td=170n
.meas tran cross0 when v(xcomp.fg)=v(vb) rise=1 td=28n
.meas tran cross64 when v(xcomp.fg)=v(vb) rise=1 td=103n
.meas tran cross127 when v(xcomp.fg)=v(vb) rise=1 td=178n

* Half-period from PH rising to TRIP rising
.meas tran thalf_code0_ns param='(trip0 - phrise0) * 1e9'
.meas tran thalf_code64_ns param='(trip64 - phrise64) * 1e9'
.meas tran thalf_code127_ns param='(trip127 - phrise127) * 1e9'

* Comparator delay from FG crossing VB to TRIP
.meas tran comp_delay_code0_ns param='(trip0 - cross0) * 1e9'
.meas tran comp_delay_code64_ns param='(trip64 - cross64) * 1e9'
.meas tran comp_delay_code127_ns param='(trip127 - cross127) * 1e9'

* Driver delay from PH rising to the ramp release
.meas tran release_delay_ns param='(release0 - phrise0) * 1e9'

* Threshold law: the ramp voltage at the crossing against (C_TH VREF - code C_U VREF) / C_R,
* with the 2 x 2 um units from the kit's 1.5 fF/um2 and 40 aF/um, 329 for C_TH and
* 233 for C_R. TH takes VREF as it was when the refresh opened and the trim inputs
* take it at the crossing, so VREF droop is left out of this check and reported on
* its own.
.param cunit='4 * 1.5f + 8 * 0.04f'
.param cthreshold='329 * cunit'
.param cramp='233 * cunit'
.meas tran ramp_at_cross0 find v(ramp) when v(xcomp.fg)=v(vb) rise=1 td=28n
.meas tran ramp_at_cross64 find v(ramp) when v(xcomp.fg)=v(vb) rise=1 td=103n
.meas tran ramp_at_cross127 find v(ramp) when v(xcomp.fg)=v(vb) rise=1 td=178n
.meas tran vref_open0 find v(vref) when v(ref)={vdd/2} fall=1
.meas tran vref_open64 find v(vref) when v(ref)={vdd/2} fall=2
.meas tran vref_open127 find v(vref) when v(ref)={vdd/2} fall=3
.meas tran vref_cross64 find v(vref) when v(xcomp.fg)=v(vb) rise=1 td=103n
.meas tran vref_cross127 find v(vref) when v(xcomp.fg)=v(vb) rise=1 td=178n
.meas tran law_error_code0_pct param='(ramp_at_cross0 * cramp / (vref_open0 * cthreshold) - 1) * 100'
.meas tran law_error_code64_pct
+ param='(ramp_at_cross64 * cramp / (vref_open64 * cthreshold - vref_cross64 * 64 * cunit) - 1) * 100'
.meas tran law_error_code127_pct
+ param='(ramp_at_cross127 * cramp / (vref_open127 * cthreshold - vref_cross127 * 127 * cunit) - 1) * 100'

* Refresh error as the refresh starts to open before code 64 and code 127
.meas tran fg_idle64 find v(xcomp.fg) when v(ref)={0.9*vdd} fall=2
.meas tran vb_idle64 find v(vb) when v(ref)={0.9*vdd} fall=2
.meas tran fg_idle127 find v(xcomp.fg) when v(ref)={0.9*vdd} fall=3
.meas tran vb_idle127 find v(vb) when v(ref)={0.9*vdd} fall=3
.meas tran refresh_error64_uv param='(fg_idle64 - vb_idle64) * 1e6'
.meas tran refresh_error127_uv param='(fg_idle127 - vb_idle127) * 1e6'

* VREF droop at the code-127 crossing and when the refresh opens for it
.meas tran vref_droop_cross_mv param='(vref - vref_cross127) * 1000'
.meas tran vref_droop_open_mv param='(vref - vref_open127) * 1000'

* Ramp peak, taken 0.5 ns after TRIP to stand for the latch and the turn-off of DIS
.meas tran ramp_at_trip0 find v(ramp) when v(trip)={vdd/2} rise=1 td=27n
.meas tran ramp_peak_v param='ramp_at_trip0 + 0.5n * (ramp_at_trip0 - ramp_at_cross0) / (trip0 - cross0)'
.end
