Held ramp against the mirror
.include benches/fixture.spice

vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rvref vrefsrc vref 1k
ven enin 0 {vdd}
xen enin en vdd 0 driver

* converter and both ramps, with the halves swapped every 25.5 ns
xbias vdd 0 vref en rampa rampb vb nbias ready vtoi
vpa pa 0 pulse(0 {vdd} 25.5n 100p 100p 25.4n 51n)
vpb pb 0 pulse({vdd} 0 25.5n 100p 100p 25.4n 51n)
xda pa disa vdd 0 driver
xdb pb disb vdd 0 driver
xra vdd 0 rampa disa ramp
xrb vdd 0 rampb disb ramp

* comparator arrays seen from the ramps
* The stand-in for half A's gate rises 1 mV/ns from 235 to 245 ns, inside a
* hold, to read how far a current through C_R lifts the held ramp.
vfga fga 0 pwl(0 0.5 235n 0.5 245n 0.51)
cfga rampa fga 1p
cfgb rampb 0 1p

.control
save v(rampa) v(disa)
tran 0.1n 310n 0 0.05n

* held level and its drift from the refresh opening to the release
* The hold from 280.5 ns stands for every idle half: the opening comes 9 ns
* after the discharge and the release 25.5 ns after it.
meas tran hold avg v(rampa) from=296n to=305n
meas tran opening find v(rampa) at=289.5n
meas tran release find v(rampa) at=305.8n
let hold_mv = 1e3*hold
let mirror_tail_uv = 1e6*(opening - release)
echo "hold_mv = $&hold_mv"
echo "mirror_tail_uv = $&mirror_tail_uv"

* hold impedance seen by a current through C_R
meas tran pushed avg v(rampa) from=242n to=244n
meas tran quiet avg v(rampa) from=293n to=295n
let hold_ohm = (pushed - quiet)/(1p*1e6)
echo "hold_ohm = $&hold_ohm"
.endc

.end
