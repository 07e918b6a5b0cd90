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

* Phase drive, rising at 20 ns
vphase phin 0 pulse({vdd} 0 20n 100p 100p 30n 60n)
xmphn ph phin 0 0 sg13_lv_nmos w=1u l=0.13u
xmphp ph phin vdd vdd sg13_lv_pmos w=2u l=0.13u

* Code 127
vtrim trimin 0 0
xmtrn trim trimin 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmtrp trim trimin vdd vdd sg13_lv_pmos w=1u l=0.13u

* Driver under test with a comparator as its load
xdrv vdd 0 vref nbias ph trim trim trim trim trim trim trim
+ ref refb th t0 t1 t2 t3 t4 t5 t6 dis arm trimdrv
xcomp vdd 0 ramp th t0 t1 t2 t3 t4 t5 t6 vb nbias ref refb arm trip fgcomp

* Ramp held at zero, with the gates of a two-device discharge switch on DIS
vramp ramp 0 0
xmdis1 0 dis 0 0 sg13_lv_nmos w=4u l=0.13u
xmdis2 0 dis 0 0 sg13_lv_nmos w=4u l=0.13u

* Latch input stand-in
xmln tripb trip 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmlp tripb trip vdd vdd sg13_lv_pmos w=1u l=0.13u

.tran 10p 45n
.save v(ph) v(th) v(t6) v(vref) v(arm) v(dis) v(ref)

* Settling to 0.1% of VREF (0.4 mV). TH settles to VSS, and T6 is taken against the
* reservoir node VREF that it is switched to, since VREF itself recovers through
* the outside 1 kOhm far more slowly.
.meas tran phrise when v(ph)={vdd/2} rise=1
.meas tran thdone when v(th)=0.4m fall=last
.meas tran t6done when par('v(vref) - v(t6)')=0.4m fall=last
.meas tran armrise when v(arm)={vdd/2} rise=1
.meas tran th_settle_ns param='(thdone - phrise) * 1e9'
.meas tran t6_settle_ns param='(t6done - phrise) * 1e9'
.meas tran arm_delay_ns param='(armrise - phrise) * 1e9'
.meas tran drv_margin_ns param='arm_delay_ns - max(th_settle_ns, t6_settle_ns)'

* VREF droop when ARM rises
.meas tran vref_at_arm find v(vref) when v(arm)={vdd/2} rise=1
.meas tran vref_droop_arm_mv param='(vref - vref_at_arm) * 1000'
.end
