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
| oscillation, output swing | at least 90% | 106% | 109% | 104% | met |
| startup, first full-swing edge after EN | at most 1.5 us | 0.49 us | 0.64 us | 0.40 us | met |
| supply_current | at most 700 uA | 436 uA | | | met |
| vtoi_stability, phase margin | at least 45 deg | 57.4 deg | 59.6 deg | 55.6 deg | met |
| vtoi_startup, settling to 1% | at most 1.5 us | 0.22 us | 0.33 us | 0.25 us | met |
| duty_cycle, 10 samples | 47 to 53% | 49.36 to 50.57% | 49.30 to 50.54% | 49.24 to 50.59% | met on the schematic; the row asks for the extracted comparator |
| code_range_low, lowest frequency | at most 20 MHz | 15.98 MHz | 13.09 MHz | 19.54 MHz | met |
| code_range_high, highest frequency | at least 20 MHz | 24.76 MHz | 20.42 MHz | 29.81 MHz | met |
| trim_step, largest step | at most 0.5% | 0.43% | 0.44% | 0.40% | met |
| largest step, 10 mismatch samples of one half | at most 0.5% | 0.45 to 0.47% | | | met |
| code of 20 MHz on the fitted law | 73 within 3, 4 from either end | 71.9 | 122.1 | 8.3 | met |
| N - 127 on the fitted law | at least 214 | 231 | 227 | 241 | met |
| numerical error of the top step | at most 0.005% | 0.00001% | 0.0034% | 0.0016% | met |
| trimmed_frequency, 10 samples | at most 2% | 0.44 to 0.92% | 0.33 to 0.80% | 0.55 to 0.84% | met on the schematic; the row asks for extracted transistors |
| period_jitter, estimate | at most 25 ps | 47.5 ps | 51.1 ps | 46.7 ps | pending |
| crossing-to-release delay t_d | at most 2.0 ns | 2.42 ns | | | pending |
| preparation margin at code 127 | at least 3 ns | 7.3 ns | 7.7 ns | 5.5 ns | met |
| ramp settling at the refresh opening | at most 0.05 mV | 0.44 mV | 0.13 mV | 0.48 mV | pending |
| t_d drift after the temperature line, 10 samples | at most 75 ps | 157 to 187 ps | 107 to 144 ps | 152 to 174 ps | pending |
| VREF drift at the drivers, 10 samples | at most 0.2 mV | 0.097 to 0.122 mV | 0.23 to 0.33 mV | 0.084 to 0.098 mV | pending (slow_cold) |
| VB drift at the crossing, 10 samples | at most 0.1 mV | 0.014 to 0.057 mV | 0.016 to 0.063 mV | 0.019 to 0.057 mV | met |
| comparator trip shift over supply and temperature | at most 50 ps | 19.2 ps | 17.8 ps | 20.7 ps | met |
| the same, 10 mismatch samples | at most 50 ps | 17 to 120 ps | | | pending |
| comparator noise at FG, estimate | at most 0.065 mV | | 0.161 mV | | pending |
| fgleak, shift at the refresh switch's own leakage | at most 0.15% | | 0.0001% | 0.0023% | met |
| fgleak, 5 fC at each refresh opening | at most 0.15% | | 0.69% | 0.83% | pending |
| driver settling margin | at least 0 ns | 2.31 ns | 1.80 ns | 2.44 ns | met |
| resistor residual after the best line | at most 0.45% | 0.26% | 0.27% | 0.25% | met |
| fgcomp alone, extracted: trip shift | at most 50 ps | 19.2 ps | 17.8 ps | 20.7 ps | met, SIGNOFF PASS |

Every figure in this table comes from one run of `.ci/run` on a clean clone of the
tree that added a first guess for every whole-circuit operating point (73 minutes and
546 core-minutes on 8 cores, SIGNOFF OPEN). The run before it, on the tree without
the guess, gave the same figures within 0.01 points where it gave any, but 6 of its 30
trim samples found no operating point at -40 C (Design notes, "No operating point at
-40 C in the trim grid").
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

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Tcl 8.6 with tcltest, GNU make,
Magic, netgen, a Python with the klayout module in `$PYTHON_EXE`, and the sign-off command
`signoff`. The project does not build `signoff`; it is a tool
that the project needs, and only a run whose last line is SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make sim` | runs the whole oscillator at typical, code 64, and prints its frequency |
| `make check` | runs the script tests, draws and checks the comparator, then runs `signoff run` on every configuration in `signoff/` |
| `make layout` | draws fgcomp in Magic (`layout/fgcomp.tcl`), runs Magic DRC, the kit's KLayout deck, the own checks of rules LU.b and wide-metal spacing (`layout/rules.tcl`) and netgen LVS, and extracts it with capacitance, all under `build/layout/`; Magic DRC must be clean but for MIM.e, which is listed below |
| `make mismatch-blocks` | draws mismatch in one block at a time at typical and prints each block's frequency spread, outside CI |
| `make crossings` | runs every block's own benches at four crossed corners (`benches/crossings.toml`), outside CI |
| `make pending` | prints the open items |

`.ci/run` installs the system packages that the tests use and then runs `make check`.
It prints its wall time and the CPU time of every process that it ran. The last run took
2734 s (46 minutes) on 8 cores and 352 core-minutes, against an aim of 30 minutes and
about 200 core-minutes. The trim bench, with 30 runs of about 12 transients each, takes
most of it.

## Scripts

| Script | Purpose |
|---|---|
| `scripts/fgic.tcl` | computes each floating gate's voltage, VFG = (sum of Ck*Vk + Q0)/CT, from a netlist's capacitances, and writes the .ic lines |
| `scripts/trim.tcl` | the production trim search: two anchor codes give the linear period law, the code nearest the prediction is measured and kept when the law puts the target within 0.4 codes of it, otherwise its neighbour towards the target is measured and the nearer kept, and a binary search takes over when the prediction misses by more than two codes |
| `benches/trim.tcl` | runs the trim on the transistors and the trimmed frequency over supply and temperature |
| `benches/lib/jitter.tcl`, `benches/jitter.tcl` | the period jitter estimate from .noise, four terms |
| `benches/timing.tcl` | the crossing-to-release delay, the preparation margin before the shortest half period, the ramp's settling at the refresh opening and the time of one 360 ns transient, from .ic starts |
| `benches/lib/measure.tcl`, `benches/post.tcl` | period, duty cycle, start-up edge, code range and ramp droop from waveforms |
| `layout/mim_pair.tcl` | draws one kit cap_cmim unit, or two 2.2 um apart, and counts Magic's full-rule DRC errors by rule (`tests/mim.test`) |
| `.ci/cost.tcl` | adds up the core-minutes of each bench from the start and end of every simulation in a sign-off run's folders |

The tests are in `tests/` (`tclsh tests/run.tcl`), with their inputs in `tests/cases/`.
The design review's findings and their tests are in `doc/design_review.rst`, and the
failures met on the way in `doc/design_notes.rst`.
