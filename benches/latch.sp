Phase latch toggling, reset and clock edges

vdd vdd 0 {vdd}
* supply the latch on its own
vdl vdl 0 {vdd}

* drive the inputs
* each source is the complement of its input, with 100 ps edges
ven en_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0)
vready ready_in 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 150.5n 0 150.6n {vdd} 165n {vdd} 165.1n 0)
vtripa tripa_in 0 pwl(0 {vdd} 37n {vdd} 37.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 52n 0 52.1n {vdd}
+ 87n {vdd} 87.1n 0 90n 0 90.1n {vdd} 137n {vdd} 137.1n 0 140n 0 140.1n {vdd} 190n {vdd} 190.1n 0 193n 0 193.1n {vdd})
vtripb tripb_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 22n 0 22.1n {vdd} 62n {vdd} 62.1n 0 65n 0 65.1n {vdd}
+ 112n {vdd} 112.1n 0 115n 0 115.1n {vdd} 215n {vdd} 215.1n 0 218n 0 218.1n {vdd})
xnen en en_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xpen en en_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnready ready ready_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xpready ready ready_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xntripa tripa tripa_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xptripa tripa tripa_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xntripb tripb tripb_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xptripb tripb tripb_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* place the latch
* Both halves count as prepared throughout, so the flag follows RUN and the
* phases toggle as they did before the PREP gating.
xlatch vdl 0 en ready tripa tripb vdl vdl pha phb clk run latch

* load the outputs
* 30 fF stands in for a trimdrv phase input, 50 fF is the CLK load
cpha pha 0 30f
cphb phb 0 30f
cclk clk 0 50f

.control
tran 5p 230n

* measure trip delays on the first toggles
let half = v(vdd)/2
let tripa_mid = v(tripa) - half
let tripb_mid = v(tripb) - half
let pha_mid = v(pha) - half
let phb_mid = v(phb) - half
let clk_mid = v(clk) - half
meas tran ta when tripa_mid=0 rise=1 from=30n
meas tran tb when tripb_mid=0 rise=1 from=55n
meas tran tphb when phb_mid=0 rise=1 from=30n
meas tran tpha when pha_mid=0 rise=1 from=55n
meas tran tclkr when clk_mid=0 rise=1 from=30n
meas tran tclkf when clk_mid=0 fall=1 from=55n
let trip_to_pha = tpha - tb
let trip_to_phb = tphb - ta
let trip_to_ph_ns = 1e9*max(trip_to_pha, trip_to_phb)
let tripa_to_clk_ns = 1e9*(tclkr - ta)
let tripb_to_clk_ns = 1e9*(tclkf - tb)
echo "trip_to_ph_ns = $&trip_to_ph_ns"
echo "tripa_to_clk_ns = $&tripa_to_clk_ns"
echo "tripb_to_clk_ns = $&tripb_to_clk_ns"

* measure clock edges, 10 to 90 percent
let clk_lo = v(clk) - 0.1*v(vdd)
let clk_hi = v(clk) - 0.9*v(vdd)
meas tran tr1 when clk_lo=0 rise=1 from=30n
meas tran tr2 when clk_hi=0 rise=1 from=30n
meas tran tf1 when clk_hi=0 fall=1 from=55n
meas tran tf2 when clk_lo=0 fall=1 from=55n
let clk_rise_ps = 1e12*(tr2 - tr1)
let clk_fall_ps = 1e12*(tf2 - tf1)
echo "clk_rise_ps = $&clk_rise_ps"
echo "clk_fall_ps = $&clk_fall_ps"

* measure latch current over one running period
meas tran idl avg i(vdl) from=62n to=112n
let latch_ua = -1e6*idl
echo "latch_ua = $&latch_ua"

* check phase states at fixed times
* The trips at 20 ns and 50 ns come while their own phase is low and must be
* ignored. EN falls at 150 ns with half B active, and half A must go first
* after the restart.
compose times values 3n 8n 16n 25n 45n 55n 70n 95n 120n 145n 155n 162n 170n 200n 225n
compose want_a values 0 0 1 1 0 0 1 0 1 0 0 0 1 0 1
compose want_b values 0 0 0 0 1 1 0 1 0 1 0 0 0 1 0
compose want_c values 0 0 0 0 1 1 0 1 0 1 0 0 0 1 0
let state_errors = 0
let k = 0
while k < length(times)
  let i = floor(mean(time lt times[k])*length(time))
  if (v(pha)[i] > half[i]) ne (want_a[k] > 0.5)
    let state_errors = state_errors + 1
  end
  if (v(phb)[i] > half[i]) ne (want_b[k] > 0.5)
    let state_errors = state_errors + 1
  end
  if (v(clk)[i] > half[i]) ne (want_c[k] > 0.5)
    let state_errors = state_errors + 1
  end
  let k = k + 1
end
echo "state_errors = $&state_errors"
.endc

.end
