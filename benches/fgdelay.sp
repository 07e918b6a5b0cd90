Comparator delay on the ramp, from the ideal trip level to TRIP

* Supplies
vdd vdd 0 {vdd}

* Bias stand-ins for vtoi: NBIAS unit at 10 uA, VB replica at 40 uA over 5 kOhm
inbias vdd nbias 10u
xmnb nbias nbias 0 0 sg13_lv_nmos w=2u l=1u
ivb vdd vb 40u
xmvb vb vb vbsrc 0 sg13_lv_nmos w=16u l=1u ng=4
rvb vbsrc 0 5k
cvb vb 0 10p

* Refresh until 30 ns, TH falls by 0.4 V at 35 ns, armed at 40 ns, ramp from 45 ns at 19 mV/ns
.param thstep = 0.4
.param slope = 19e6
.param ramp_start = 45n
vref ref 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
vrefb refb 0 pwl(0 0 30n 0 30.1n {vdd})
vth th 0 pwl(0 {thstep} 35n {thstep} 35.5n 0)
varm arm 0 pwl(0 0 40n 0 40.1n {vdd})
vramp ramp 0 pwl(0 0 {ramp_start} 0 {ramp_start + 60n} {60n * slope})

* Comparator with the trim code at zero
xcomp vdd 0 ramp th 0 0 0 0 0 0 0 vb nbias ref refb arm trip fgcomp

* Latch input stand-in
xmln tripb trip 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmlp tripb trip vdd vdd sg13_lv_pmos w=1u l=0.13u

.tran 20p 110n
.save v(trip) v(ramp) v(th) v(vb) v(xcomp.fg)

* The ramp undoes the TH step at thstep C_TH / C_R, 329 over 233 units
.meas tran trip_time when v(trip)={vdd/2} rise=1
.meas tran fg_low find v(xcomp.fg) at=44n
.meas tran vb_level find v(vb) at=44n
.meas tran fg_step_mv param='(vb_level - fg_low) * 1000'
.meas tran trip_delay_ns param='(trip_time - ramp_start - thstep * 329 / 233 / slope) * 1e9'
.end
