V-to-I converter start-up from enable

* Power the cell and drive VREF through 1 kOhm
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rvref vrefsrc vref 1k

* Raise EN at 1 us from a standard-cell inverter
vendrv enb 0 pulse({vdd} 0 1u 100p 100p 10u 20u)
xdrv en enb vdrv 0 sg13g2_inv_1

* Hold both ramp inputs near 0.3 V
vira ira 0 0.3
virb irb 0 0.3

xdut vdd 0 vref en ira irb vb nbias ready vtoi

.tran 0.2n 5u
.control
run

* Sample the idle state before enable
meas tran idd_idle avg i(vdd) from=0.5u to=0.95u
meas tran ira_idle avg i(vira) from=0.5u to=0.95u
meas tran nbias_off_v find v(nbias) at=0.95u
meas tran ready_off_v find v(ready) at=0.95u

* Sample the steady state
meas tran idd_run avg i(vdd) from=4u to=5u
meas tran ira_end avg i(vira) from=4.5u to=5u
meas tran irb_end avg i(virb) from=4.5u to=5u
meas tran vb_v find v(vb) at=5u
meas tran nbias_v find v(nbias) at=5u

* Time the enable and READY edges
meas tran t_en when v(en)={vdd/2} rise=1
meas tran t_ready when v(ready)={vdd/2} rise=1

* Find the last time either output is 1% or more off its final current
let out_a = abs(i(vira)/ira_end - 1) gt 0.01
let out_b = abs(i(virb)/irb_end - 1) gt 0.01
let t_out = vecmax((out_a + out_b gt 0)*time)

let settle_us = (t_out - t_en)*1e6
let ready_us = (t_ready - t_en)*1e6
let idd_vtoi_ua = -idd_run*1e6
let idd_off_na = -idd_idle*1e9
let ira_off_na = ira_idle*1e9
let ira_ua = ira_end*1e6
let irb_ua = irb_end*1e6
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "idd_vtoi_ua = $&idd_vtoi_ua"
echo "ira_ua = $&ira_ua"
echo "irb_ua = $&irb_ua"
echo "idd_off_na = $&idd_off_na"
echo "ira_off_na = $&ira_off_na"
.endc
.end
