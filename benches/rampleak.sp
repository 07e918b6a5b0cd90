Ramp switch leakage, discharge and ramp start

vdd vdd 0 {vdd}

* drive DIS low for the leakage parts
vlow inlow 0 {vdd}
xnl dislow inlow 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xpl dislow inlow vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* drive DIS high at 0.6 ns and low again at 40.7 ns
vstep instep 0 pulse({vdd} 0 0.5n 100p 100p 40n 80n)
xns disstep instep 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xps disstep instep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* hold RAMP at the 0.6 V peak, switch open
xpeak vdd 0 peak dislow ramp
rpeak peak peaksrc 10
vpeak peaksrc 0 0.6

* hold RAMP at 0 V, switch open
xstart vdd 0 start dislow ramp
rstart start startsrc 10
vstart startsrc 0 0

* discharge from 0.6 V with the mirror current flowing
xdis vdd 0 ramp disstep ramp
iramp vdd ramp 40u
* 1 pF stands in for the comparator array seen from RAMP
cfg ramp 0 1p
.ic v(ramp)=0.6

.control
tran 10p 60n

* measure leakage once mid has settled
let leak = -1e9*i(vpeak)
let push = 1e9*i(vstart)
meas tran leak_na avg leak from=30n to=40n
meas tran inject_na avg push from=30n to=40n

* measure the held level and settling to within 1 mV of it
meas tran hold avg v(ramp) from=30n to=40n
let hold_mv = 1e3*hold
let offset = abs(v(ramp) - hold)
let dismid = v(disstep) - v(vdd)/2
meas tran tdis when dismid=0 rise=1
meas tran tsettle when offset=1m fall=last from=0 to=30n
let discharge_ns = 1e9*(tsettle - tdis)
echo "hold_mv = $&hold_mv"
echo "discharge_ns = $&discharge_ns"

* extrapolate the new ramp back to the DIS edge
meas tran topen when dismid=0 fall=1
meas tran early find v(ramp) at=48n
meas tran late find v(ramp) at=56n
let slope = (late - early)/8n
let start_step_mv = 1e3*(early - slope*(48n - topen) - hold)
echo "start_step_mv = $&start_step_mv"
.endc

.end
