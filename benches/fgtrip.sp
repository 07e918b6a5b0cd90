Comparator trip point over supply and temperature

* Supplies
vdd vdd 0 {vdd}
vrefsrc vrefpin 0 {vref}
rvref vrefpin vref 1k

* Bias stand-ins for vtoi: NBIAS unit at 10 uA, VB replica at 40 uA over 5 kOhm
inbias vdd nbias 10u
xmnb nbias nbias 0 0 sg13_lv_nmos w=2u l=1u
ivb vdd vb 40u
xmvb vb vb vbsrc 0 sg13_lv_nmos w=28u l=1u ng=7
rvb vbsrc 0 5k
cvb vb 0 2p

* Control drivers
vctl ctlin 0 0
xmcn ctlb ctlin 0 0 sg13_lv_nmos w=1u l=0.13u
xmcp ctlb ctlin vdd vdd sg13_lv_pmos w=2u l=0.13u
xmrn ref ctlb 0 0 sg13_lv_nmos w=1u l=0.13u
xmrp ref ctlb vdd vdd sg13_lv_pmos w=2u l=0.13u

* Comparator with the refresh open, armed, TH and trims in the active state
xcomp vdd 0 ramp 0 0 0 0 0 0 0 0 vb nbias ref ctlb ctlb trip fgcomp
vramp ramp 0 0

* FG is forced by vfg, its DC path, at an offset from VB
vfg xcomp.fg vb 0

* Latch input stand-in
xmln tripb trip 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmlp tripb trip vdd vdd sg13_lv_pmos w=1u l=0.13u

.control
* Reference point at 1.2 V and 27 C
* Set the temperature after reset, since reset restores the deck's own.
alterparam vdd = 1.2
reset
option temp = 27
dc vfg -10m 10m 20u
meas dc base when v(trip) = 0.6
set reference = "$&base"
set worst = 0
echo "fgtrip: 1.2 V, 27 C trips at $reference V from VB"

* Sweep the grid
foreach supply 1.08 1.2 1.32
  foreach temperature -40 27 125
    alterparam vdd = $supply
    reset
    option temp = $temperature
    dc vfg -10m 10m 20u
    let half = $supply / 2
    meas dc point when v(trip) = half
    let shift = abs(point - $reference)
    echo "fgtrip: $supply V, $temperature C trips at $&point V from VB"
    if shift > $worst
      set worst = "$&shift"
    end
  end
end

* Report at FG and as time at the ramp (19 mV/ns, C_R/CT = 0.33)
let trip_shift_mv = $worst * 1000
let trip_shift_ps = trip_shift_mv / (19 * 0.33) * 1000
echo "trip_shift_mv = $&trip_shift_mv"
echo "trip_shift_ps = $&trip_shift_ps"
.endc
.end
