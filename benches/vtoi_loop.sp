V-to-I converter loop gain

* Power the cell and drive VREF through 1 kOhm
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rvref vrefsrc vref 1k

* Hold EN high from a standard-cell inverter
vendrv enb 0 0
xdrv en enb vdrv 0 sg13g2_inv_1

* Load each output with a 2.1 pF ramp stand-in held near 0.3 V
vira ira_hold 0 0.3
rira ira_hold ira 1k
xcira ira 0 cap_cmim w=37u l=37u
virb irb_hold 0 0.3
rirb irb_hold irb 1k
xcirb irb 0 cap_cmim w=37u l=37u

xdut vdd 0 vref en ira irb vb nbias ready vtoi

* Probe the loop at the OTA output
* These two elements are measurement probes only. The loop gain T comes from
* Blackman's relation Zclosed = Zopen/(1 + T) at pg. An AC test current into pg
* gives Zclosed, and a 1 F capacitor that grounds the feedback node x for AC
* gives Zopen. Neither probe cuts a wire or moves the operating point.
iprobe 0 xdut.pg dc 0 ac 1
cbreak xdut.x 0 1e-18

.control
op

* Sweep the IRA hold voltage for the output compliance
let v_supply = v(vdd)
dc vira 0.2 $&v_supply 5m
meas dc ira_0v3 find i(vira) when v(ira)=0.3
meas dc ira_0v6 find i(vira) when v(ira)=0.6
let i_limit = 0.99*ira_0v3
meas dc output_compliance_v find v(ira) when i(vira)=$&i_limit fall=1
let ira_drop_pct = 100*(1 - ira_0v6/ira_0v3)
echo "ira_drop_0v6_pct = $&ira_drop_pct"

* Measure Zclosed, then Zopen
ac dec 50 1 10g
let z_closed = v(xdut.pg)
set closed_plot = $curplot
alter cbreak 1
ac dec 50 1 10g

* Find the unity-gain frequency and the phase there
let loop = v(xdut.pg)/{$closed_plot}.z_closed - 1
let loop_mag = mag(loop)
let loop_phase = 180*cph(loop)/pi
meas ac ugf_hz when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase when loop_mag=1 fall=1

let phase_margin_deg = 180 + phase_at_ugf
let ugf_mhz = ugf_hz/1e6
let loop_gain_db = 20*log10(loop_mag[0])
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
