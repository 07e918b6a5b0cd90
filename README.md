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

In the idle half each floating gate is refreshed to VB while its threshold input sits at
VREF and its trim inputs at VSS. At the start of the active half the refresh opens, the
threshold input falls to VSS, each trim input whose bit is set rises to VREF, and the ramp
is released. The comparator trips when the gate returns to VB, at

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

The cells are in `cells/`, one block a file: `vtoi`, `ramp`, `fgcomp`, `latch`, `trimdrv`
and the top cell `andolin`.

## Results

Every figure below comes from the schematic (no block is drawn yet) and names the run
that made it. `signoff sim` runs are single benches at one corner; the CI run is the whole
`make check` on a clean clone.

RESULTS_TABLE

The rows not met, and every part not built yet, are listed in `signoff/pending`, which CI
prints.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Tcl 8.6 with tcltest, GNU make
and the sign-off command `signoff`. The project does not build `signoff`; it is a tool
that the project needs, and only a run whose last line is SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make sim` | runs the whole oscillator at typical, code 64, and prints its frequency |
| `make check` | runs the script tests, then `signoff run` on every configuration in `signoff/` |
| `make pending` | prints the open items |

`.ci/run` installs the system packages that the tests use and then runs `make check`.
CI_TIME

## Scripts

| Script | Purpose |
|---|---|
| `scripts/fgic.tcl` | computes each floating gate's voltage, VFG = (sum of Ck*Vk + Q0)/CT, from a netlist's capacitances, and writes the .ic lines |
| `scripts/trim.tcl` | the production trim search, a binary search of the 7-bit code on measured frequency |
| `scripts/trim_bench.tcl` | runs the trim on the transistors and the trimmed frequency over supply and temperature |
| `scripts/jitter.tcl`, `scripts/jitter_bench.tcl` | the period jitter estimate from .noise, four terms |
| `scripts/measure.tcl`, `scripts/post.tcl` | period, duty cycle, start-up edge, code range and ramp droop from waveforms |

The tests are in `tests/` (`tclsh tests/run.tcl`), with their inputs in `tests/cases/`.
The design review's findings and their tests are in `doc/design_review.rst`, and the
failures met on the way in `doc/design_notes.rst`.
