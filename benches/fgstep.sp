Comparator half stepped across the upper carries of the trim code

* Supplies
* VREF is ideal and VB follows an ideal buffer, so that each code settles within two
* periods and the steps show the array and the comparator rather than the references.
vdd vdd 0 {vdd}
vref vref 0 {vref}

* Bias stand-ins for vtoi: NBIAS unit at 10 uA, VB replica at 40 uA over 5 kOhm
inbias vdd nbias 10u
xmnb nbias nbias 0 0 sg13_lv_nmos w=2u l=1u
ivb vdd vbreplica 40u
xmvb vbreplica vbreplica vbsource 0 sg13_lv_nmos w=28u l=1u ng=7
rvb vbsource 0 5k
bvb vb 0 v=v(vbreplica)

* Start the first preparation in the transient
vrun run 0 pwl(0 0 1n 0 1.1n {vdd})

* Active for 32 ns from 20 ns and every 52 ns after, each code twice
vphase ph 0 pwl(0 0 20n 0 20.1n {vdd} 52n {vdd} 52.1n 0 72n 0 72.1n {vdd} 104n {vdd}
+ 104.1n 0 124n 0 124.1n {vdd} 156n {vdd} 156.1n 0 176n 0 176.1n {vdd} 208n {vdd}
+ 208.1n 0 228n 0 228.1n {vdd} 260n {vdd} 260.1n 0 280n 0 280.1n {vdd} 312n {vdd}
+ 312.1n 0 332n 0 332.1n {vdd} 364n {vdd} 364.1n 0 384n 0 384.1n {vdd} 416n {vdd}
+ 416.1n 0 436n 0 436.1n {vdd} 468n {vdd} 468.1n 0 488n 0 488.1n {vdd} 520n {vdd}
+ 520.1n 0 540n 0 540.1n {vdd} 572n {vdd} 572.1n 0 592n 0 592.1n {vdd} 624n {vdd}
+ 624.1n 0)

* Trim bits, changed just after a toggle into idle
* Codes 31, 32, 63, 64, 126, 127
vtrim0 trim0 0 pwl(0 {vdd} 104.5n {vdd} 104.6n 0 208.5n 0 208.6n {vdd} 312.5n {vdd}
+ 312.6n 0 520.5n 0 520.6n {vdd})
vtrim1 trim1 0 pwl(0 {vdd} 104.5n {vdd} 104.6n 0 208.5n 0 208.6n {vdd} 312.5n {vdd}
+ 312.6n 0 416.5n 0 416.6n {vdd})
vtrim2 trim2 0 pwl(0 {vdd} 104.5n {vdd} 104.6n 0 208.5n 0 208.6n {vdd} 312.5n {vdd}
+ 312.6n 0 416.5n 0 416.6n {vdd})
vtrim3 trim3 0 pwl(0 {vdd} 104.5n {vdd} 104.6n 0 208.5n 0 208.6n {vdd} 312.5n {vdd}
+ 312.6n 0 416.5n 0 416.6n {vdd})
vtrim4 trim4 0 pwl(0 {vdd} 104.5n {vdd} 104.6n 0 208.5n 0 208.6n {vdd} 312.5n {vdd}
+ 312.6n 0 416.5n 0 416.6n {vdd})
vtrim5 trim5 0 pwl(0 0 104.5n 0 104.6n {vdd} 312.5n {vdd} 312.6n 0 416.5n 0
+ 416.6n {vdd})
vtrim6 trim6 0 pwl(0 0 312.5n 0 312.6n {vdd})

* Half under test
xbuf vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 ntrim0 ntrim1 ntrim2 ntrim3 ntrim4 ntrim5 ntrim6 trimbuf
xdrv vdd 0 vref nbias ph run trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ ntrim0 ntrim1 ntrim2 ntrim3 ntrim4 ntrim5 ntrim6 ref refb th t0 t1 t2 t3 t4 t5 t6 dis arm trimdrv
xcomp vdd 0 ramp th t0 t1 t2 t3 t4 t5 t6 vb nbias ref refb arm trip fgcomp

* Ramp stand-in: 40 uA into 1.06 pF, held at zero by a bench switch while DIS is high
* The current stops once TRIP rises, so that FG stays near VB until the toggle, as in
* the oscillator.
bramp vdd ramp i='40u * v(tripb) / {vdd}'
xctiming ramp 0 cap_cmim w=26.5u l=26.5u
sdis ramp 0 dis 0 dischargeswitch
.model dischargeswitch sw vt={vdd/2} vh=0.05 ron=50 roff=1t

* Latch input stand-in
xmln tripb trip 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmlp tripb trip vdd vdd sg13_lv_pmos w=1u l=0.13u

.tran 50p 644n
.save v(ph) v(dis) v(trip)

* Time from the release to the trip in the second period of each code
.meas tran release31 when v(dis)={vdd/2} fall=1 td=70n
.meas tran trip31 when v(trip)={vdd/2} rise=1 td=74n
.meas tran ramp31_ns param='(trip31 - release31) * 1e9'
.meas tran release32 when v(dis)={vdd/2} fall=1 td=174n
.meas tran trip32 when v(trip)={vdd/2} rise=1 td=178n
.meas tran ramp32_ns param='(trip32 - release32) * 1e9'
.meas tran release63 when v(dis)={vdd/2} fall=1 td=278n
.meas tran trip63 when v(trip)={vdd/2} rise=1 td=282n
.meas tran ramp63_ns param='(trip63 - release63) * 1e9'
.meas tran release64 when v(dis)={vdd/2} fall=1 td=382n
.meas tran trip64 when v(trip)={vdd/2} rise=1 td=386n
.meas tran ramp64_ns param='(trip64 - release64) * 1e9'
.meas tran release126 when v(dis)={vdd/2} fall=1 td=486n
.meas tran trip126 when v(trip)={vdd/2} rise=1 td=490n
.meas tran ramp126_ns param='(trip126 - release126) * 1e9'
.meas tran release127 when v(dis)={vdd/2} fall=1 td=590n
.meas tran trip127 when v(trip)={vdd/2} rise=1 td=594n
.meas tran ramp127_ns param='(trip127 - release127) * 1e9'

* Relative steps over the time at the higher code
* The latch's few hundred ps are left out of the half period, so each reads slightly high.
.meas tran step31_pct param='(ramp31_ns - ramp32_ns) / ramp32_ns * 100'
.meas tran step63_pct param='(ramp63_ns - ramp64_ns) / ramp64_ns * 100'
.meas tran step126_pct param='(ramp126_ns - ramp127_ns) / ramp127_ns * 100'
* A step that reverses counts by its size
.meas tran step_max_pct param='max(max(abs(step31_pct), abs(step63_pct)), abs(step126_pct))'
.end
