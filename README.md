# Andolin

Andolin is a 20 MHz trimmed relaxation oscillator for IHP SG13G2, built as a hard macro on
sg13_lv devices for a supply of 1.08 to 1.32 V and -40 to 125 C. A processor's PLL and
timers take their reference clock from it. Each of its two comparators has a
multiple-input floating gate that sums the timing ramp, a threshold input and a 7-bit
binary-weighted trim through cap_cmim capacitors, so the trim code moves the threshold with
no resistor ladder in the signal path.

## How it works

A V-to-I converter forces the reference VREF across a resistor and mirrors I = VREF/R
(40 uA) into two timing capacitors. While one ramps, the other is held at zero. Each ramp
is sensed by its floating-gate comparator, and the first to trip toggles the phase latch,
which swaps the two halves. CLK is the latch, buffered.

```
                 +------------------------------ VB, NBIAS ----------------------+
                 |                                                               |
 VREF --+--> +---+----+  IRA  +-------+  RAMPA  +---------+  TRIPA  +-------+    |
        |    |  vtoi  |------>| ramp  |-------->| fgcomp  |-------->|       |    |
 EN ----|--->|  OTA   |       +-------+         |    A    |         |       |    |
        |    |  R     |  IRB  +-------+  RAMPB  +---------+  TRIPB  | latch |--> CLK
        |    | mirror |------>| ramp  |-------->| fgcomp  |-------->|       |
        |    +--------+       +-------+         |    B    |         |       |
        |      READY -------------------------->+---------+-------->|       |
        |                                          ^ TH, T0..T6     +-------+
        |                             +---------+  |  REF, DIS, ARM    | PHA, PHB
        +---------------------------->| trimdrv |--+                   |
 TRIM[6:0] -------------------------->|  A, B   |<-------------------+
                                      +---------+
```

Each half prepares its floating gate while it is idle. At the toggle the half that goes
idle holds its ramp at zero, returns its threshold input to VREF and its trim inputs to
VSS, and refreshes its gate to VB. After a delay t_p, set by a current from I, the refresh
opens, the threshold input falls to VSS, each trim input whose bit is set rises to VREF
through a rail shared by the seven bits, and the gain stage is armed. The half that goes
active only releases its ramp, so the crossing-to-release delay t_d is the comparator,
the latch and the discharge switch's driver. The latch takes a trip only from the active
half, and only once the idle half is prepared. After EN rises, both halves prepare before
half A is released. The comparator trips when the gate returns to VB, at

    C_R * V_ramp = VREF * (C_TH - code * C_U)

so VREF cancels and a higher code gives a higher frequency.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | |
| VREF | input | 0.4 V reference, driven through 1 kOhm |
| EN | input | enable, active high; low resets the latch, refreshes both gates and stops the converter |
| TRIM0..TRIM6 | input | trim code, static CMOS levels, 64 is mid-scale |
| CLK | output | 20 MHz clock into 50 fF |

The cells are in `cells/`, one block a file: `vtoi`, `ramp`, `fgcomp`, `latch`, `trimdrv`,
`trimbuf` (the trim code's complements, shared by both halves) and the top cell `andolin`.
Each half's ARM also tells the latch that the half is prepared, and CLK is a buffer of
half B's phase.

## Results

| Row | Limit | typical | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| oscillation_typical, frequency at code 64 | 18 to 22 MHz | 19.65 MHz | | | met |
| oscillation, output swing | at least 90% | 102.7% | 105.4% | 101.8% | met |
| startup, first full-swing edge after EN | at most 1.5 us | 0.49 us | 0.64 us | 0.40 us | met |
| supply_current | at most 700 uA | 434 uA | | | met |
| vtoi_stability, phase margin | at least 45 deg | 57.4 deg | 59.6 deg | 55.6 deg | met |
| vtoi_startup, settling to 1% | at most 1.5 us | 0.22 us | 0.33 us | 0.25 us | met |
| duty_cycle, 10 samples | 47 to 53% | 49.66 to 50.85% | 49.72 to 50.82% | 49.57 to 50.95% | met on the schematic; the row asks for the extracted comparator |
| code_range_low, lowest frequency | at most 20 MHz | 15.98 MHz | 13.09 MHz | 19.54 MHz | met |
| code_range_high, highest frequency | at least 20 MHz | 24.75 MHz | 20.42 MHz | 29.80 MHz | met on the schematic; fails with the drawn comparator at slow_cold |
| trim_step, largest step | at most 0.5% | 0.43% | 0.44% | 0.40% | met |
| largest step, 10 mismatch samples of one half | at most 0.5% | 0.45 to 0.48% | | | met |
| code of 20 MHz on the fitted law | 73 within 3, 4 from either end | 71.8 | 122.1 | 8.1 | met |
| N - 127 on the fitted law | at least 214 | 231.4 | 227.0 | 242.0 | met |
| numerical error of the top step | at most 0.005% | 0.0002% | 0.0035% | 0.0030% | met |
| trimmed_frequency, 10 samples | at most 2% | 0.35 to 0.64% | 0.40 to 1.33% | 0.53 to 0.79% | met on the schematic; fails with the drawn comparator at slow_cold; the row asks for extracted transistors; the 1% stretch row is missed in slow_cold sample 9, where the trim runs out of codes |
| period_jitter, estimate | at most 25 ps | 47.5 ps | 51.1 ps | 46.7 ps | pending |
| crossing-to-release delay t_d | at most 2.0 ns | 2.42 ns | | | pending |
| preparation margin at code 127 | at least 3 ns | 7.5 ns | 8.0 ns | 5.6 ns | met |
| ramp settling at the refresh opening | at most 0.05 mV | 0.45 mV | 0.14 mV | 0.48 mV | pending |
| t_d drift after the temperature line, 10 samples | at most 75 ps | 158 to 175 ps | 112 to 134 ps | 165 to 186 ps | pending |
| VREF drift at the drivers, 10 samples | at most 0.2 mV | 0.083 to 0.100 mV | 0.18 to 0.27 mV | 0.094 to 0.105 mV | pending (slow_cold) |
| VB drift at the crossing, 10 samples | at most 0.1 mV | 0.011 to 0.055 mV | 0.023 to 0.069 mV | 0.019 to 0.055 mV | met |
| comparator trip shift over supply and temperature | at most 50 ps | 19.2 ps | 17.8 ps | 20.7 ps | met |
| the same, 10 mismatch samples | at most 50 ps | 17 to 120 ps | | | pending |
| comparator noise at FG, estimate | at most 0.065 mV | | 0.161 mV | | pending |
| fgleak, shift at the refresh switch's own leakage | at most 0.15% | | 0.0001% | 0.0023% | met |
| fgleak, 5 fC at each refresh opening | at most 0.15% | | 0.69% | 0.83% | pending |
| driver settling margin | at least 0 ns | 2.20 ns | 1.62 ns | 2.37 ns | met |
| latch_states, wrong phase states in the latch bench | none | 0 | 0 | 0 | met |
| resistor residual after the best line | at most 0.45% | 0.26% | 0.27% | 0.25% | met |
| fgcomp alone, extracted: trip shift | at most 50 ps | 19.2 ps | 17.8 ps | 20.7 ps | met, SIGNOFF PASS |
| fgcomp layout: the kit's KLayout DRC, netgen LVS, the own rule checks | clean | clean | | | met; Magic DRC is clean except for MIM.e, 3220 boxes, which Magic's full rules flag on every kit cap_cmim unit while the KLayout deck passes the same rule (signoff/pending, magic_mim_e) |
| model_agreement, model against the transistors at five codes | at most 1% | 0.161% | 0.188% | 0.324% | met on the model and the schematic (`signoff sim` of model, commits bf168b5 and eba8055); fails with the drawn comparator at every corner |
| model_trim_step, the model's largest step over 128 codes | at most 0.5% | 0.428% | 0.437% | 0.412% | met on the model (same runs) |
| trim_search_bench, searches more than one code from the best | none | 0 of 12, on the three corners' cards | | | met on the model (`signoff sim` of trimsearch, commit 16cf9d9) |
| trim_search_reset, unknown outputs after reset | none | 0 | | | met in Icarus (`signoff sim` of trimreset, export of commit eb48688) |
| trim_search_setup and trim_search_hold, worst slack over the flow's slow and fast corners with a 5% derate | at least 0 ns | 1.591 ns setup, 0.087 ns hold | | | met on the routed block (`signoff sim` of trimflow, commit 82636c8) |
| trim_search_routing, routing and DRC violations | none | 0, with 10 chip-level density markers counted apart | | | met on the routed block (same run) |

The rows of the model, the trim search and its flow come from the runs that they name.
Every other figure in this table comes from one run of `.ci/run` on a clean clone of commit
1289789, the tree whose code range runs the highest step of each kind and whose runs are
sized from the periods already measured (56 minutes and 418 core-minutes on 8 cores,
SIGNOFF OPEN). The figures that the change moved are these, before (the CI run of
commit eba6aa6, 76 minutes and 544 core-minutes) and after:

| Figure | Before | After | Why it moved |
|---|---|---|---|
| code of 20 MHz on the fitted law | 71.87, 122.09, 8.23 | 71.82, 122.08, 8.08 | the law is fitted through 14 codes instead of 26 |
| N - 127 on the fitted law | 231.18, 226.83, 241.72 | 231.38, 227.00, 242.03 | as for the code of 20 MHz |
| t_d drift, 10 samples | 158-179, 112-134, 165-187 ps | 158-175, 112-134, 165-186 ps | t_d is a mean over the toggles of each run, and the runs are shorter |
| VREF drift, 10 samples | 0.081-0.097, 0.18-0.27, 0.091-0.103 mV | 0.083-0.100, 0.18-0.27, 0.094-0.105 mV | as for t_d; 7 of the 10 slow_cold samples are over 0.2 mV against 8 |
| VB drift, 10 samples | 0.010-0.055, 0.024-0.069, 0.018-0.054 mV | 0.011-0.055, 0.023-0.069, 0.019-0.055 mV | as for t_d |

The steps that both runs measure, the largest step, the trimmed frequency, the duty
cycle and every other figure are the same as in that run to the last digit printed,
since the same codes and windows are measured from the same .ic starts.
The whole-circuit rows come from
the schematic. The comparator is drawn and signed off alone on its extracted netlist
(the last row), but the whole-circuit runs keep its schematic, since its drawn wiring
still makes the largest step 0.543% and its delay 2.69 ns (`signoff sim` of coderange
and fgdelay at typical on the extracted comparator; Design notes, "Extracted
RAMP far heavier than its estimate" and "Comparator twice as slow when extracted").
The jitter and noise figures are estimates from .noise, not transient noise
simulations.

The rows not met, and every part not built yet, are listed in `signoff/pending`, which CI
prints.

## Planted faults

Each fault is a patch in `tests/faults/` that the sign-off applies to a copy of the
project, and each must fail the row that its entry names.

| Fault | Slip | Row it fails | Figure under the fault |
|---|---|---|---|
| trim_bit6 | bit 6 of the trim array has the 32 units of bit 5 | trim_step_mismatch | the step into code 64 falls by 9.8 to 10.2% in all 10 samples |
| vtoi_miller | the converter's Miller capacitor is drawn 5 um square instead of 50 um | vtoi_stability | phase margin of -79, -89 and -61 deg |
| trim_compare | the trim search keeps a trial bit when the count is at or above the target | trim_search_bench | 12 of 12 searches fail, ending at code 0, 1 or 127 |
| layout_ties (fgcomp) | the substrate tie beside the comparator's input pair is left out | Magic's LU.b check in `make layout` | LU.b reported (faults check of fgcomp in the CI run of commit 00afea5) |

In the CI run of commit 23d1599 the faults check of andolin passed 3 of 3 and that of
fgcomp 1 of 1. The first two figures come from `signoff run signoff/andolin.toml --only faults -j 2` on
commit 58ac8e0, the third from `signoff sim` of trimsearch on a patched export of commit
16cf9d9. The model bench reads each bit's weight from the netlist, so under trim_bit6
the model's w6 falls to 32 units of a C_U that is itself a quarter smaller, and the model's
own code law shows the fault as well: on a patched export of commit eba8055, the model
bench at typical gave a largest model step of 9.66% into code 64 (model_trim_step missed),
while the model still agreed with the transistors within 0.35%.

## Where the time goes

`.ci/run` prints each bench's core-minutes (`.ci/cost.tcl`, from each simulation's
start and end), its wall time and its total CPU time. Before any change, on commit
1ffe9ea, each bench was timed alone at typical with `time` on this machine. The
later columns are CI runs on a clean clone, where eight simulations run at once and each
runs slower than alone: the timing deck's 360 ns run took 86.7 s in the run of commit
eba6aa6, 78.3 s in the run of commit 1289789 and 65.6 s alone (`signoff sim` of timing
at typical). Benches that the last change left alone, such as osc and fgleak, also
read 10 to 20% less in the later run, which is the spread of such runs on this machine.

| Bench | Runs in CI | Before, alone | CI, commit eba6aa6 | CI, commit 1289789 | CI, commit 23d1599 | What changed |
|---|---|---|---|---|---|---|
| trim | 30 samples | 19.3 a sample, about 580 | 306.6 | 246.1 | 236.2 | gear at reltol=1e-3; three periods, runs of 260 ns against 390; a neighbour only where the law leaves the code undecided; the leaner logic; then runs sized from the periods already measured |
| coderange | 3 corners | 42.4 a corner, about 127 | 116.3 | 68.3 | 61.0 | the leaner logic; one run at a time; then 14 codes instead of 26, the highest step of each kind |
| duty | 30 samples | 1.0 a sample, about 31 | 32.2 | 32.6 | 28.6 | gear at reltol=1e-3, three periods |
| startup | 3 corners | 6.1 a corner, about 18 | 16.1 | 16.3 | 14.6 | gear at reltol=1e-3 |
| osc | 3 corners | 3.4 a corner, about 10 | 10.8 | 9.6 | 8.5 | gear at reltol=1e-3 |
| supply | typical | 3.3 | 3.7 | 2.5 | 2.3 | gear at reltol=1e-3 |
| headroom | slow_cold | 3.2 | 2.9 | 2.0 | 2.1 | gear at reltol=1e-3 |
| fgleak | 2 corners | 5.7 a corner, about 11 | 16.1 | 13.0 | 13.2 | the leaner logic |
| timing | 3 corners | 3.5 a corner, about 10 | 11.9 | 10.4 | 11.3 | the leaner logic |
| fgstep | 10 samples | 6.5 | 8.8 | 7.1 | 7.0 | the leaner drivers |
| jitter | 3 corners | 1.4 a corner, about 4 | 4.4 | 5.2 | 4.5 | the leaner logic |
| model | 3 corners | | | | 14.8 | new: block runs, four short and five sized whole-circuit runs a corner |
| trimflow | once | | | | 6.9, wall time of the flow on two threads | new |
| trimsearch, trimreset | once each | | | | 0.3 | new: 12 searches through d_cosim around the model |
| the rest: fgtrip, fgcomp_delay, latch, drvsettle, vtoi_loop, vtoi_start, rampleak, resistor, and fgcomp's own two | | a few | 10.9 | 8.8 | 10.8 | |
| all simulations | | about 810 | 541 | 422 | 420 | |
| CPU time of the whole CI run, fault reruns included | | | 544 | 418 | 430 | |
| wall time of the whole CI run | | | 76 minutes (4563 s) | 56 minutes (3373 s) | 58 minutes (3469 s) | |

In the run of commit 23d1599, which adds the model, the trim search with its flow and the
three new faults, the faults check took 160 s and passed 3 of 3. Nothing else ran on the
machine during that run.

During the run of commit 1289789, two helper tasks on the same machine ran Icarus,
Yosys and ngspice jobs of a few seconds, one at a time, for part of the run.

Since seconds vary from machine to machine and with the load, the cost is judged by
count: devices times Newton iterations, from ngspice's `rusage`.

| Transient | MOS | Newton iterations | Time points | MOS x iterations | Seconds on this machine |
|---|---|---|---|---|---|
| timing deck, 360 ns at typical, commit 1ffe9ea | 379 | 21978 | 6583 | 8.33 million | 70.9 alone |
| the same deck now | 323 | 21661 | 6538 | 7.00 million | 65.6 alone, 78.3 in CI |
| trim run at code 32, typical: 390 ns, trapezoidal at reltol=1e-4, commit 1ffe9ea | 379 | 21753 | 6704 | 8.24 million | |
| the same trim run on commit eba6aa6: 260 ns, gear at reltol=1e-3 | 323 | 11597 | 3814 | 3.75 million | |
| a trim sample, typical sample 2, 11 transients, commit eba6aa6 | 323 | 123985 | | 40.0 million | 589 in CI |
| the same sample now, with its runs sized from measured periods | 323 | 111517 | | 36.0 million | 418 in CI |

A trim sample on commit 1ffe9ea ran about 13 transients like the one above, about 107
million MOS times iterations. The plan's aim of 20 s for the timing deck on one core is not
met, and neither is the aim of about 100 core-minutes and 15 minutes for CI: both stay in
`signoff/pending` (ci_time), with the four attempts in the design notes ("CI too long
for a two-core machine").

## Behavioural model

`model/andolin.va` is a Verilog-A model of the macro for OpenVAF, with the macro's ports. It
is in continuous phase form, in which an internal node integrates the frequency with `ddt`
and CLK is a steep tanh of the cosine of that phase, scaled to VDD and driven through
`r_out`. It
uses no event operator, since OpenVAF compiles those and gets them wrong. The frequency
follows the threshold law of the design,

    T/2 = C_eff * (VREF * (C_TH - W(code) * C_U) / C_R + V_OS) / I + t_d,    I = VREF / R

with R = r * (1 + tc1 * dT + tc2 * dT^2 + r_vdd * dV) and t_d a second-order polynomial in
dV and dT, both taken from 1.2 V and 27 C, plus a term linear in the code. V_OS is the
threshold's offset referred to the ramp, so the ramp's swing to the crossing is
VREF * (C_TH - W(code) * C_U) / C_R + V_OS. W(code) is the sum of the weights w0 to w6 of
the bits that are set, each bit's coupling in units of C_U, so W(code) is the code itself
when every bit has its binary count of units. The trim code and EN are read with a smooth
threshold at VDD/2, and EN low holds the phase.

| Parameter | Meaning | Default |
|---|---|---|
| c_r, c_th, c_u | floating-gate coupling from the ramp, the threshold input and one trim unit | 1.47256 pF, 2.07928 pF, 6.32 fF |
| c_eff | ramp capacitance, timing capacitor plus the array seen from RAMP, times the threshold's gain in a fitted card | 2.042 pF |
| v_os | threshold offset at the ramp | 0 |
| w0 to w6 | each trim bit's coupling in units of c_u | 1, 2, 4, 8, 16, 32, 64 |
| r, tc1, tc2 | R at 27 C and its temperature coefficients | 9965.46 Ohm, -109.6 ppm/K, 0.576 ppm/K2 |
| r_vdd | supply coefficient of VREF/I, per volt | 0 |
| t_d | crossing-to-release delay at 1.2 V and 27 C, at code 0 where t_d_code is given | 2.4167 ns |
| t_d_vdd, t_d_temp, t_d_vdd2, t_d_temp2, t_d_vdd_temp | terms of the t_d polynomial | 0, 2.6 ps/K, 0, 0, 0 |
| t_d_code | rise of t_d per code | 0 |
| logic_width | width of the smooth threshold on EN and TRIM | 20 mV |
| sharpness | gain of the tanh that shapes CLK | 40 |
| r_out | CLK output resistance | 1 kOhm |
| phase_scale, hold_time | scale of the phase node and time constant of its hold leak | 1e-9, 1 s |

The defaults are a first estimate, and the cards in `model/cards/` are the fitted sets to
use. The array defaults are the circuit's own 233, 329 and 1 units of the 2 x 2 um
cap_cmim. R and its coefficients come from the resistor bench at typical, read at -40, 27
and 125 C. C_eff gives the period slope of 0.1747 ns a code that the typical .ic starts
use, and t_d is the timing bench's figure at code 64, rising 2.6 ps/K (Design notes,
"Temperature slope from the delay").

The phase node's only DC path is the hold leak, so the operating point must be taken with
EN low. Start every deck with EN low and raise it with an edge. CLK is low at phase zero,
so the first rising edge comes a quarter period after EN rises. The model leaves out the
converter's start-up and READY, jitter and duty-cycle error, and it takes a change of TRIM
at once and leaves out the slow settling that follows it in the circuit.

### Corner cards

`model/cards/typical.lib`, `slow_cold.lib` and `fast_hot.lib` hold the model bench's fit at
each corner's process, as `.model` cards named andolin_typical, andolin_slow_cold and
andolin_fast_hot. Include one and place the model with it:

    .include model/cards/typical.lib
    n1 vdd 0 vref en t0 t1 t2 t3 t4 t5 t6 clk andolin_typical

Each card holds at its corner's supply and temperature and about them. The current's
terms are fitted over the whole range of 1.08 to 1.32 V and -40 to 125 C, but t_d only
from the corner's point and one step towards 1.2 V and 27 C in supply and in temperature,
so away from those points t_d is a straight-line extrapolation. The cards are generated
by `scripts/modelcards.tcl` (`make model-cards`), which copies each corner's card from a
sign-off run folder and writes the run and commit above it. `signoff sim` empties its
folder on every run, so run the script after each corner's run:

    signoff sim signoff/andolin.toml model --corner slow_cold
    make model-cards MODEL_CORNERS=slow_cold

For a whole `signoff run`, give `MODEL_RUN=build/signoff/andolin` and no corner.

### Fitting the parameters

`scripts/modelfit.tcl` fits the parameters from block results and writes them as a
`.model` card that a deck includes:

    tclsh scripts/modelfit.tcl -results blocks.txt -netlist cells/fgcomp.spice -name andolin_typical -out typical.lib

It reads C_R, C_TH and C_U from the comparator's floating gate through `scripts/fgic.tcl`,
with C_U the total of the seven trim inputs over 127 and each bit's weight its own
coupling over C_U, and prints the worst bit's weight error. R is fitted to VREF/I, t_d to its polynomial and the measured swing to
gain * (law + V_OS) by least squares, and each fit's worst residual is printed. The card's
C_eff is the ramp capacitance times that gain. The block results file holds one figure a
line, with `#` comments:

| Line | Contents |
|---|---|
| `vref VALUE` | VREF of the current runs, in V |
| `c_eff VALUE` | ramp capacitance, in F |
| `swing CODE LAW MEASURED` | the law's threshold swing at the run's VREF and the ramp's measured rise to the crossing, in V |
| `current VDD TEMP VALUE` | ramp current at that supply (V) and temperature (C), in A |
| `t_d VDD TEMP CODE VALUE` | crossing-to-release delay at that supply, temperature and code, in s |

Each term is fitted only when the grid fixes it, and the others are held at zero and
named in the output. A supply or temperature term needs one value more than its order
(two supplies for r_vdd or t_d_vdd, three temperatures for tc2 or t_d_temp2), the cross
term two supplies at each of two temperatures, t_d_code two codes, and V_OS swings at two
codes. A missing figure, a value that is no number, a repeated point, a current or swing
that is not positive, a code outside 0 to 127, or points that leave a term unfixed fail
with the file and line. So does a netlist whose gate has no capacitor from RAMP, TH or one
of T0 to T6.

### Model bench

`benches/model.tcl` (the sign-off bench model) fits a card at each corner and checks it
against the transistors. It runs at the corner's process and, apart from the current's
grid, at the corner's supply and temperature:

1. Four short whole-circuit runs from .ic starts, two periods each, give t_d by the timing
   bench's own measurement (`benches/lib/toggles.tcl`), the mean over four toggles. They
   run codes 0 and 127 at the corner's point and code 64 one step towards 1.2 V and 27 C,
   0.12 V in supply and 67 or 98 C in temperature (upwards from typical). The ramps
   released after the first period give the threshold swing, the ramp's rise from its held
   level to the gate's crossing of VB, against the law's swing at the filtered VREF of
   that moment.
2. A DC sweep of one converter output at each of 1.08, 1.2 and 1.32 V and -40, 27 and
   125 C, with the other output at the held level, gives the ramp current as the mean of
   1/I over code 64's swing, at the VREF that the running circuit gives the converter.
3. A transient of the converter, one ramp and one comparator gives the ramp capacitance.
   The comparator is refreshed with TH at VREF, TH falls and code 64's trims rise, and the
   ramp is released, so C_eff is the DC current times the time to code 64's swing over
   that swing.
4. The block results go through `scripts/modelfit.tcl` into `andolin_CORNER.lib` in the
   run folder, OpenVAF compiles the model there, and the model runs in its own plain
   ngspice deck at the corner's supply and temperature, first over all 128 codes, then at
   codes 0, 32, 96, 127 and the code nearest 20 MHz on its sweep.
5. The transistors run the same five codes from .ic starts, each sized from the model's
   period with 2% to spare, and the frequency is taken over three periods after the first
   (the start library's default; the code range bench takes five for its steps).

Every whole-circuit run uses gear at reltol=1e-3, which the trim bench found within 0.03%
of reltol=1e-4 on the period. The bench prints each code's error as `error_CODE_pct`, the
largest as `freq_error_max_pct` (the model_agreement row, at most 1%), the model's code
law from its sweep as `model_step_max_pct` (the model_trim_step row, at most 0.5%),
`model_inl_lsb`, `model_dnl_lsb`, `model_n_minus_127` and `model_code_20mhz`, and its cost
as `sim_transients`, `sim_dc_runs`, `sim_iterations`, `sim_timepoints` and `sim_seconds`.
It also prints the ramp bench's C_eff and how far the whole circuit's own ramps put it
from that (`c_eff_pf`, `c_eff_circuit_pct`). Any failed simulation or fit stops the bench
with an error.

The bench gave these figures in `signoff sim signoff/andolin.toml model --corner CORNER`,
one corner at a time, on commit bf168b5. The runs on commit f2353bc, which differ only in
where the model's decks run, and on commit eba8055, which gives each bit its own weight,
gave the same figures. The cards in `model/cards/` are the fits of the runs on commit
eba8055.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| error at code 0 | +0.107% | +0.010% | +0.324% |
| error at code 32 | +0.020% | -0.038% | +0.185% |
| error at the code of 20 MHz | -0.117% (72) | -0.141% (123) | +0.295% (7) |
| error at code 96 | -0.161% | -0.188% | -0.028% |
| error at code 127 | -0.117% | -0.068% | +0.093% |
| freq_error_max_pct (model_agreement, at most 1%) | 0.161% | 0.188% | 0.324% |
| model's largest step (model_trim_step, at most 0.5%) | 0.428% | 0.437% | 0.412% |
| model's nonlinearity, integral and differential | 0.0044, 0.0061 LSB | 0.0031, 0.0050 LSB | 0.0061, 0.0107 LSB |
| model's N - 127 | 233.0 | 227.9 | 243.9 |
| model's code of 20 MHz | 71.94 | 122.63 | 7.11 |
| ramp bench's C_eff, and the whole circuit's ramps against it | 2.0852 pF, +0.10% | 2.2847 pF, -0.06% | 1.8836 pF, +0.46% |
| threshold gain and V_OS | 0.98817, -1.64 mV | 0.98927, -2.31 mV | 0.98680, -2.86 mV |
| t_d at code 0, and its rise per code | 2.339 ns, 1.32 ps | 2.540 ns, 1.20 ps | 2.466 ns, 1.61 ps |
| transients (nine of the whole circuit, one of the ramp bench), DC runs | 10, 10 | 10, 10 | 10, 10 |
| Newton iterations, time points | 71613, 23114 | 77038, 25767 | 68176, 20698 |
| seconds of kit simulation (`sim_seconds`) | 227 | 193 | 169 |
| core-minutes of the run folder (`.ci/cost.tcl`) | 3.8 | 3.3 | 2.9 |

The errors are the model's frequency over the transistors' less one. The model's code law
comes from its own 128-code sweep at a 200 ps step, whose numerical floor moves the
largest step by about 0.002% (it falls into code 126 where the law puts it into 127).
The bench runs one simulation at a time on one core, and the nine whole-circuit
transients take nearly all of its 3 to 4 core-minutes a corner. The seconds vary by
about 20% with the machine's load (199, 241 and 186 s in the runs on commit f2353bc), so
the counts are the figures to compare.

The first cut fitted the threshold with one gain, the mean of the swing's ratio to the
law at codes 0 and 127, and missed by 0.236%, 0.191% and 0.554% (the same command on
commits c11f1b0 and c1a57f5), too fast at code 0 and too slow at code 127, since the
ratio falls with the code (0.98511 at code 0 and 0.98275 at code 127 at typical). A gain
and an offset, V_OS, took out that tilt. The ramp current's fall over the swing is no
cause here: at typical the DC current falls 0.02% from 0 to 0.4 V, and the mean of 1/I is
taken all the same. What is left is mostly the ramp capacitance at fast_hot, where the
whole circuit's own ramps, with the DC current at their filtered VREF, read 0.46% more
than the ramp bench. Three causes were looked at and ruled out: VREF at the converter
moves under 0.1% within a ramp, the current follows VREF within 0.002% (0.3625 against
0.3745 V), and a bench whose other output falls from 0.41 V to the held level at the
release, as the other ramp does, moved C_eff by -0.08%. The whole circuit's ramp at
typical runs about 0.2% ahead of the bench's over its first 0.1 V and 0.26% behind it at
0.4 V, so the current in the running circuit sags during the ramp for a reason not found
yet. The card keeps the ramp bench's C_eff, so that the model stays a prediction from the
blocks. The model's VREF is its pin's, while the circuit's converter and drivers run at
VREF less the sag that the drivers' charge draws through the outside 1 kOhm (0.345 to
0.374 V at typical), so V_OS takes about 8% less time in the model than in the circuit,
under 0.03% of the period. The errors also bow by about 0.15% at the middle codes, since the model's law is
linear in the code and the circuit's is not quite.

### Checking the model

`make model` compiles the model and runs it in plain ngspice, with no kit models, against
the law computed in Tcl from the same parameters. Give `benches/modelcheck.tcl` a card
with `-parameters` to check a fitted set. It runs codes 0, 64 and 127 at 1.2 V and 27 C
and code 64 at 1.08 V and 125 C and at 1.32 V and -40 C, each for 3 us, and measures 40
periods by interpolated crossings. It also runs code 64 with the model's own defaults, a
hold of EN from 1.0 to 1.5 us, and a sweep of all 128 codes. Every frequency must agree
with the law within 0.01%, CLK must not toggle during the hold, and the first edge after
it must come within 20 ps of the held phase. The check takes about 20 s on this machine.

With the default parameters it gave these model figures at 1.2 V and 27 C:

| Model figure | Value |
|---|---|
| worst error against the law, 3 us runs and hold | 0.00001% |
| worst error against the law, 128-code sweep at a 200 ps step | 0.0013% |
| first edge after the hold, from the held phase | 0.49 ps |
| code 0 and code 127 | 16.0511 and 24.9268 MHz |
| largest step | 0.4363% into code 127, against 0.4354% on the law |
| nonlinearity of the period law | 0.0035 LSB integral, 0.0045 LSB differential |
| N - 127 | 229.67 |
| code of 20 MHz | 70.42 |

These figures describe the model and its numerical floor, not the circuit. The model
bench above gives the model's agreement with the transistors. With the typical card
(`-parameters model/cards/typical.lib`, whose v_os and t_d_code are not zero) every check
passed as well, with a worst error of 0.0018% against the law over the 128-code sweep.

## Trim search

`rtl/trimsearch.sv` finds the trim code on a tester. It counts CLK over a window of the
tester clock, compares the count with a target and sets the code by successive
approximation from the MSB, then asserts done. Its sequence, clock domains, benches and
figures are described in `rtl/README-ports.md`, and its flow in the next section.

| Port | Direction | Width | Description |
|---|---|---|---|
| clock | input | 1 | tester clock, on whose rising edge start, target and window are sampled |
| reset | input | 1 | active high and asynchronous, clears trim, count and done to 0; release it on a falling edge of clock |
| start | input | 1 | a rising edge starts a search, taken only while no search runs |
| target | input | WIDTH | CLK cycles that the target frequency gives over one window, held during a search |
| window | input | WIDTH | length of one count in tester clock cycles, 1 or more, held during a search |
| oscillator | input | 1 | the macro's CLK |
| trim | output | 7 | code for TRIM6 to TRIM0, the code under test during a search and the chosen code once done is asserted |
| count | output | WIDTH | CLK cycles counted in the last window |
| done | output | 1 | asserted when the search ends, cleared by the next start or by reset |

| Parameter | Default | Description |
|---|---|---|
| WIDTH | 16 | width of target, window, count and the CLK counter |
| SETTLE | 16 | tester clock cycles between a new code and the start of its count |

## Trim search flow

The trim search (`rtl/trimsearch.sv`) goes through the stock OpenROAD flow for ihp-sg13g2
with the settings in `flow/config.mk` and the constraints in `flow/constraint.sdc`. You
run it with

    tclsh flow/run.tcl build/flow

which needs `$FLOW_HOME`, empties the folder, and runs synthesis, floorplan, placement,
clock tree, routing, finishing and the platform's KLayout DRC, printing each stage's wall
time. The flow's LVS target fails as installed and is not run. Synthesis reads the
SystemVerilog through read_slang. The flow repairs timing at the slow and fast corners
together, with a hold margin of 0.1 ns, builds each clock tree in clusters of 8 sinks to
keep within the Liberty fanout limit, routes on tracks of 0.48 by 0.42 um, and fills rows
with plain fill cells and the metal layers with the platform's density fill.

| Constraint | Value |
|---|---|
| clock (tester clock) | 9.5 ns, about 5% under the tester's 10 ns |
| oscillator (CLK) | 32 ns, about 5% under the shortest period of 33.6 ns (code 127, fast_hot) |
| clock uncertainty | 0.2 ns for setup, 0.05 ns for hold |
| start, target, window | input delay 0.1 to 2.0 ns from the rising tester clock |
| reset | input delay 0.1 to 2.0 ns from the falling tester clock |
| trim, count, done | output delay 0 to 2.0 ns, 10 fF |
| Gray bus into gray_meta | max-delay of 30 ns and min-delay of 0, clock latency ignored |
| reset into reset_meta and counter_reset | max-delay of 30 ns and min-delay of 0, clock latency ignored |

No path is declared false. The two clocks are unrelated, so both crossings are bounded by
a max-delay under one CLK period, and a min-delay of 0 takes the place of a hold check.

`tclsh benches/trimflow.tcl` runs the flow in its own folder under `$SIGNOFF_DIR` (or
`build/logic/trimflow/` alone), then times `6_final.odb` with the flow's extracted
`6_final.spef` in openroad, with one Liberty corner loaded at a time: slow (1.08 V,
125 C) and then fast (1.32 V, -40 C). Each session reads the committed SDC with
propagated clocks and a derate of 5% early and late on cells and nets. It fails on a
loaded net without parasitics, on anything that check_setup reports, and when the 30 ns
bound does not hold every bit of the Gray bus. The same extracted parasitics serve both
corners, since the platform has one set of extraction rules.

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup or recovery slack of both corners |
| hold_slack_ns | worst hold or removal slack of both corners |
| route_violations | router_violations plus drc_markers |
| router_violations | the detailed router's last count, which its report must list one by one |
| drc_markers | markers of the KLayout DRC, density rules aside |
| density_markers | markers of the global density and 800 um coverage rules |
| cells | placed cells, fill aside |
| flow_seconds | wall time of the flow |

The density rules (Activ, Metal1 to Metal5 and TopMetal density) are counted apart,
because they are judged at chip level after the chip's own fill, as in `signoff`'s own
DRC of a block. The flow has no Activ fill, and after its metal fill the global density
of Metal1 to Metal5 and the coverage of Metal1 to Metal3 are still flagged.

`signoff sim signoff/andolin.toml trimflow --corner typical` on commit 82636c8 gave these
figures. The flow took 319 s of wall time on two threads, 234 s of it in routing.

| Figure | Slow | Fast | Judged |
|---|---|---|---|
| setup_slack_ns | 1.591 | 2.162 | 1.591 |
| hold_slack_ns | 0.231 | 0.087 | 0.087 |
| Gray bus slack against 30 ns | 29.424 | 29.767 | |

| Figure | Value |
|---|---|
| route_violations | 0 |
| router_violations | 0 |
| drc_markers | 0 |
| density_markers | 10 |
| cells | 1683 |
| flow_seconds | 319 |

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, OpenVAF, Tcl 8.6 with tcltest, GNU make,
Magic, netgen, Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, a Python with the klayout module in `$PYTHON_EXE` (and matplotlib for the
datasheet's plots, outside CI), and the sign-off command
`signoff`. The project does not build `signoff`; it is a tool
that the project needs, and only a run whose last line is SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make sim` | runs the whole oscillator at typical, code 64, for 1.4 us from EN on one core, says what it runs and where its log is, and prints the frequency and swing; it takes 2 minutes 19 s (139 s of CPU) on this machine |
| `make check` | runs the script tests, draws and checks the comparator, then runs `signoff run` on every configuration in `signoff/` |
| `make layout` | draws fgcomp in Magic (`layout/fgcomp.tcl`), runs Magic DRC, the kit's KLayout deck, the own checks of rules LU.b and wide-metal spacing (`layout/rules.tcl`) and netgen LVS, and extracts it with capacitance, all under `build/layout/`; Magic DRC must be clean except for MIM.e, which Magic's full rules flag on every kit cap_cmim unit (`tests/mim.test` draws one unit and two, and `signoff/pending` lists it as magic_mim_e) |
| `make mismatch-blocks` | draws mismatch in one block at a time at typical and prints each block's frequency spread, outside CI |
| `make crossings` | runs every block's own benches at four crossed corners (`benches/crossings.toml`), outside CI |
| `make model` | compiles the Verilog-A model and checks it against its law in plain ngspice, outside CI (see Behavioural model) |
| `make model-cards` | copies the model bench's fitted card of each corner from a sign-off run into `model/cards/` |
| `make logic` | runs the trim search's clock-model bench, reset test, Yosys check and d_cosim bench around the model (`rtl/README-ports.md`) |
| `tclsh flow/run.tcl` | runs the trim search through the stock OpenROAD flow (see Trim search flow) |
| `python3 doc/plots/plots.py RUN LABEL` | draws the datasheet's plots from a sign-off run folder, with matplotlib |
| `make pending` | prints the open items |

`.ci/run` installs the system packages that the tests use and then runs `make check`.
It prints the open items, each bench's core-minutes, its wall time and the CPU time of
every process that it ran. The run named under Results is that of commit 1289789.

## Scripts

| Script | Purpose |
|---|---|
| `scripts/fgic.tcl` | computes each floating gate's voltage, VFG = (sum of Ck*Vk + Q0)/CT, from a netlist's capacitances, and writes the .ic lines |
| `scripts/modelfit.tcl` | fits the Verilog-A model's parameters from block results and the comparator's array, and writes them as a .model card |
| `benches/modelcheck.tcl` | runs the compiled model against its law at five points, through a hold of EN and over all 128 codes, and prints the model's code-law figures |
| `benches/model.tcl` | fits the model at a corner from block runs and short whole-circuit runs, and checks it against the transistors at five codes |
| `scripts/modelcards.tcl` | copies each corner's fitted card from a sign-off run folder into `model/cards/`, with the run above it |
| `scripts/trim.tcl` | the production trim search: two anchor codes give the linear period law, the code nearest the prediction is measured and kept when the law puts the target within 0.4 codes of it, otherwise its neighbour towards the target is measured and the nearer kept, and a binary search takes over when the prediction misses by more than two codes |
| `benches/trim.tcl` | runs the trim on the transistors and the trimmed frequency over supply and temperature |
| `benches/lib/jitter.tcl`, `benches/jitter.tcl` | the period jitter estimate from .noise, four terms |
| `benches/timing.tcl` | the crossing-to-release delay, the preparation margin before the shortest half period, the ramp's settling at the refresh opening and the time of one 360 ns transient, from .ic starts |
| `benches/lib/measure.tcl`, `benches/post.tcl` | period, duty cycle, start-up edge, code range and ramp droop from waveforms |
| `layout/mim_pair.tcl` | draws one kit cap_cmim unit, or two 2.2 um apart, and counts Magic's full-rule DRC errors by rule (`tests/mim.test`) |
| `doc/plots/plots.py` | draws the datasheet's plots (`doc/plots/*.png`, generated, each naming its run) from a sign-off run folder |
| `.ci/cost.tcl` | adds up the core-minutes of each bench from the start and end of every simulation in a sign-off run's folders |

The tests are in `tests/` (`tclsh tests/run.tcl`), with their inputs in `tests/cases/`.
The datasheet is `doc/datasheet.md`. The design review's findings and their tests are in `doc/design_review.rst`, and the
failures met on the way in `doc/design_notes.rst`.
