Comparator delay, noise and current

* Supplies, the comparator on its own source
vdd vdd 0 {vdd}
vcomp vcomp 0 {vdd}
vrefsrc vrefpin 0 {vref}
rvref vrefpin vref 1k

* Bias and ramp current from the converter
xbias vdd 0 vref vdd ira irb vb nbias ready vtoi
vrampb irb 0 0.3

* Timing capacitor and discharge switch
* The ramp is held until 16 ns, then charged by the mirror output.
xramp vdd 0 ira dis ramp
* Stands for the loads on RAMP that this bench lacks, for 19 mV/ns at typical
xrampload ira 0 cap_cmim w=11.5u l=11.5u
vdis dis 0 pwl(0 {vdd} 16n {vdd} 16.05n 0)

* Refresh until 5 ns, then threshold down and bit 6 up for code 64
* FG then waits about 0.15 V below VB until the ramp is released.
vref_gate ref 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vref_gateb refb 0 pwl(0 0 5n 0 5.05n {vdd})
vth thsrc 0 pwl(0 {vref} 5.5n {vref} 5.7n 0)
rth thsrc th 500
vt6 t6src 0 pwl(0 0 5.5n 0 5.7n {vref})
rt6 t6src t6 500

* Arm at 6 ns, disarm at 56 ns with FG far above VB
varm arm 0 pwl(0 0 6n 0 6.05n {vdd} 56n {vdd} 56.05n 0)

xcomp vcomp 0 ira th 0 0 0 0 0 0 t6 vb nbias ref refb arm trip fgcomp

* Latch input
xlatchn tripb trip 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlatchp tripb trip vdd vdd sg13_lv_pmos w=1u l=0.13u

* Second comparator for the noise run, FG held by vfg at the balance
* It also loads VB and NBIAS as the other half does.
xnoise vdd 0 0 0 0 0 0 0 0 0 0 vb nbias 0 vdd vdd tripn fgcomp
vfg xnoise.fg 0 dc 0.5 ac 1

.control
* Find the balance, then the first stage's output noise there
dc vfg 0.2 0.9 0.5m
meas dc balance when v(xnoise.out)=v(xnoise.dio)
set balance = "$&balance"
alter vfg dc=$balance
noise v(xnoise.out) vfg dec 50 1k 10G
setplot noise2
set out_noise = "$&onoise_total"
save v(xcomp.fg) v(vb) v(trip) v(xcomp.out) v(ira) i(vcomp)

* Take the slopes at the crossing at the corner's own supply and temperature
tran 10p 66n 0 20p
meas tran cross when v(xcomp.fg)=v(vb) rise=1 td=16n
let before = cross - 50p
let after = cross + 50p
meas tran out_before find v(xcomp.out) at=$&before
meas tran out_after find v(xcomp.out) at=$&after
meas tran fg_before find v(xcomp.fg) at=$&before
meas tran fg_after find v(xcomp.fg) at=$&after
let before = cross - 0.5n
let after = cross + 0.5n
meas tran ramp_before find v(ira) at=$&before
meas tran ramp_after find v(ira) at=$&after
let out_slope = abs(out_after - out_before) / 100p
let fg_slope = (fg_after - fg_before) / 100p
let ramp_slope_mv_ns = (ramp_after - ramp_before) * 1e3
let fg_slope_mv_ns = fg_slope * 1e-6
let coupling = fg_slope_mv_ns / ramp_slope_mv_ns
let noise_out_mv = $out_noise * 1e3
let noise_ps = $out_noise / out_slope * 1e12
let noise_fg_mv = $out_noise / out_slope * fg_slope * 1e3
echo "fgcomp: estimate from .noise, 1 kHz to 10 GHz, over the slope of out"
echo "balance_v = $balance"
echo "ramp_slope_mv_ns = $&ramp_slope_mv_ns"
echo "fg_slope_mv_ns = $&fg_slope_mv_ns"
echo "coupling = $&coupling"
echo "noise_out_mv = $&noise_out_mv"
echo "noise_ps = $&noise_ps"
echo "noise_fg_mv = $&noise_fg_mv"

* Take the current with ARM low and armed, FG below VB
meas tran idle_current avg i(vcomp) from=2n to=5n
meas tran armed_current avg i(vcomp) from=10n to=16n
let pair_ua = -idle_current * 1e6
let current_ua = -armed_current * 1e6
echo "pair_ua = $&pair_ua"
echo "current_ua = $&current_ua"

* Run the grid of supply and temperature
set delay_list = ( )
set hold_list = ( )
foreach supply 1.08 1.2 1.32
  foreach temperature -40 27 125
    alterparam vdd = $supply
    reset
    option temp = $temperature
    tran 10p 66n 0 20p
    let half = $supply / 2
    meas tran cross when v(xcomp.fg)=v(vb) rise=1 td=16n
    meas tran tripped when v(trip)=half rise=1 td=16n
    let delay_ns = (tripped - cross) * 1e9

    * TRIP must stay low while FG waits armed, and after ARM falls
    meas tran early max v(trip) from=6n to=16n
    meas tran late max v(trip) from=57n to=66n
    let hold = max(early, late) / $supply
    echo "fgcomp: $supply V, $temperature C delay $&delay_ns ns"
    echo "fgcomp: $supply V, $temperature C TRIP held at $&hold of the supply"
    set delay_list = ( $delay_list $&delay_ns )
    set hold_list = ( $hold_list $&hold )
  end
end
compose delays values $delay_list
compose holds values $hold_list
compose temperatures values -40 27 125 -40 27 125 -40 27 125

* Take a straight line in temperature out of the delays
let mean_temperature = mean(temperatures)
let mean_delay = mean(delays)
let slope = mean((temperatures - mean_temperature) * (delays - mean_delay)) / mean((temperatures - mean_temperature) ^ 2)
let residual = delays - mean_delay - slope * (temperatures - mean_temperature)
let delay_mid_ns = delays[4]
let delay_max_ns = vecmax(delays)
let delay_min_ns = vecmin(delays)
let delay_tc_ps_k = slope * 1e3
let delay_spread_ps = (vecmax(residual) - vecmin(residual)) * 1e3
let hold_max = vecmax(holds)
echo "delay_mid_ns = $&delay_mid_ns"
echo "delay_min_ns = $&delay_min_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "delay_tc_ps_k = $&delay_tc_ps_k"
echo "delay_spread_ps = $&delay_spread_ps"
echo "hold_max = $&hold_max"
.endc
.end
