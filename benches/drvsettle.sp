Threshold and trim driver settling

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

* Half held idle, with RUN rising after the operating point to start one preparation
vphase phin 0 {vdd}
vrun run 0 pwl(0 0 1n 0 1.1n {vdd})
xmphn ph phin 0 0 sg13_lv_nmos w=1u l=0.13u
xmphp ph phin vdd vdd sg13_lv_pmos w=2u l=0.13u

* Code 127
vtrim trimin 0 0
xmtrn trim trimin 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmtrp trim trimin vdd vdd sg13_lv_pmos w=1u l=0.13u

* Driver under test with a comparator as its load
xbuf vdd 0 trim trim trim trim trim trim trim ntrim0 ntrim1 ntrim2 ntrim3 ntrim4 ntrim5 ntrim6 trimbuf
xdrv vdd 0 vref nbias ph run trim trim trim trim trim trim trim
+ ntrim0 ntrim1 ntrim2 ntrim3 ntrim4 ntrim5 ntrim6 ref refb th t0 t1 t2 t3 t4 t5 t6 dis arm trimdrv
xcomp vdd 0 ramp th t0 t1 t2 t3 t4 t5 t6 vb nbias ref refb arm trip fgcomp

* Ramp held at zero, with the gates of a two-device discharge switch on DIS
vramp ramp 0 0
xmdis1 0 dis 0 0 sg13_lv_nmos w=4u l=0.13u
xmdis2 0 dis 0 0 sg13_lv_nmos w=4u l=0.13u

* Latch input stand-in
xmln tripb trip 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmlp tripb trip vdd vdd sg13_lv_pmos w=1u l=0.13u

.tran 10p 45n
.save v(ph) v(run) v(th) v(t6) v(vref) v(arm) v(dis) v(ref)

* Settling to 0.1% of VREF (0.4 mV), timed from the refresh opening. TH settles to
* VSS, and T6 is taken against the reservoir node VREF that it is switched to,
* since VREF itself recovers through the outside 1 kOhm far more slowly. The
* earliest release comes 3 ns after ARM, the least preparation margin, so both
* must have settled by then.
.meas tran refopen when v(ref)={vdd/2} fall=1
.meas tran thdone when v(th)=0.4m fall=last
.meas tran t6done when par('v(vref) - v(t6)')=0.4m fall=last
.meas tran armrise when v(arm)={vdd/2} rise=1
.meas tran th_settle_ns param='(thdone - refopen) * 1e9'
.meas tran t6_settle_ns param='(t6done - refopen) * 1e9'
.meas tran arm_delay_ns param='(armrise - refopen) * 1e9'
.meas tran drv_margin_ns param='arm_delay_ns + 3 - max(th_settle_ns, t6_settle_ns)'

* VREF droop when ARM rises
.meas tran vref_at_arm find v(vref) when v(arm)={vdd/2} rise=1
.meas tran vref_droop_arm_mv param='(vref - vref_at_arm) * 1000'
.end
