## Trim search

The trim search (`rtl/trimsearch.sv`) finds the trim code on the tester. It counts CLK
cycles over a window of the tester clock, compares the count with a target, and sets the
7-bit code by successive approximation from the MSB. Its rule is that of the production
trim (`trim::search` in `scripts/trim.tcl`), with counts in place of frequencies.

The ports and parameters are given in the README's section on the trim search.

### How a search runs

A search tries bits 6 down to 0. For each trial it sets the bit on trim, waits SETTLE
cycles, counts CLK over window cycles, and keeps the bit when the count is at or below the
target, since a higher code gives a higher frequency. When the kept code counts below the
target and is not 127, the next code up is counted as well, and the nearer of the two is
kept (a tie keeps the lower). When no bit is kept, code 0 is counted before that step. A
search therefore takes 7 to 9 windows of window + SETTLE + 1 tester cycles each, and done
is asserted with the chosen code on trim.

You set the target to the target frequency times window times the tester clock period,
rounded. One count is a share of 1/target of the frequency, so the window must be long
enough that one count is at most half of the smallest step of the code law (0.27 to 0.29%
at code 0 on the cards of the run below). That takes a target of about 740 counts, a window of 37 us
at 20 MHz. SETTLE must exceed the three tester cycles by which the synchronised count
lags CLK, plus the time the oscillator takes to follow a new code. WIDTH must hold the
count at code 127.

### Clock domains

CLK is counted in its own domain by a free-running Gray counter, which is sampled through
two flip-flops on the tester clock and decoded there, so a count is the difference of two
samples one window apart. This works whether the tester clock is slower or faster than
CLK. The counter's reset is released on CLK through two flip-flops, so the counter stays
at zero while CLK is stopped (EN low). The Gray bus into the first sampling stage needs a
max-delay constraint of 30 ns in the flow, below the shortest CLK period of 33.6 ns, and
must not be cut as a false path.

### Benches

| Command | What it does | Figures |
|---|---|---|
| `tclsh benches/trimsearch.tcl` | runs the search in Icarus through d_cosim in ngspice around the compiled Verilog-A model, with the model card of each corner, four targets a corner | `failures`, the cases that end more than one code from the best or never assert done; `cases`; `nearest_codes`; `time_points` |
| `tclsh benches/trimreset.tcl` | asserts reset with every input unknown, with the tester clock stopped, in the middle of a search and after done, and counts every unknown output bit | `unknown_outputs`; `reset_value_errors`; `checks` |
| `tclsh benches/trimclock.tcl` | runs the testbench around a clock model in SystemVerilog, whose period is linear in the code, over six parameter sets and tester clocks from 1 to 80 MHz, with targets on a code, between two codes and beyond both ends | `failures`; `cases`; `nearest_codes` |
| `tclsh benches/trimsynth.tcl` | synthesises the search in Yosys (read_slang, synth, check) and fails on any latch | `cells`; `flip_flops`; `latches` |

The sign-off runs the first two, as the benches trimsearch and trimreset, once each with no
corner. `make logic` runs all four. Each works in `$SIGNOFF_DIR`, or in `build/logic/` when
it is run alone, and exits non-zero when a compilation or simulation fails or a figure is
missing. The benches need Icarus 13 or newer on PATH and refuse an older one. The clock
model bench takes about 4 s, and it reaches the search's special paths (code 0, code 127,
targets beyond both ends, a tester clock faster than CLK) that the d_cosim bench leaves out.

### The bench around the model

`benches/trimsearch.tcl` reads `model/cards/typical.lib`, `slow_cold.lib` and
`fast_hot.lib`, or the same names in the folder that you give with `-cards DIR`, and fails
when any of them is missing. It compiles `model/andolin.va` with
OpenVAF, loads it with `pre_osdi`, and runs one ngspice transient for each case, with the
search compiled for that case's target and window (`benches/logic/trimcosim.sv`). The model
runs at 1.2 V and 27 C, the trim point, with the tester clock at 1 MHz and SETTLE at 4. EN
rises after the operating point, reset is released at 2.5 us and start is taken at 4 us.

At each corner the bench takes four targets: on the frequency of the code nearest 20 MHz,
midway between that code and the next, on code 2 and midway between codes 125 and 126.
The window of each case is sized from the card's smallest step as above, and the best code
is the one whose frequency on the model's law, computed from the card, lies nearest the
target in counts. The law agrees with the compiled model to 0.01% (`make model`), far
inside a step, so no sweep of the model is run. A case fails when done is never asserted
within nine windows or when the final code is more than one code from the best.

The wrapper passes done to ngspice one tester cycle late, and each run stops at that edge,
so trim has settled when the code is read and a search costs only the windows it takes.
The time step is capped at 10 ns, since the count needs only a time point in every half
period of CLK (16.8 ns at the fastest code). CLK carries no load, because a 20 fF load on
the model's 1 kOhm output cuts the time step at every edge. Two trial decks at typical, run
by hand on the same cards, showed both: the search for code 73 read the same seven counts
with a cap of 0.3 ns, at 28 times the time points, and 100 us with the load took 9 times
the time points of 100 us without it.

Figures of `signoff sim signoff/andolin.toml trimsearch --corner typical` on commit
16cf9d9, with the corner cards that the model bench fitted (`model/cards`). The model runs
at 1.2 V and 27 C, so 20 MHz lies at code 72 on the typical card, 120 on the slow_cold
card and 2 on the fast_hot card. At fast_hot the low target therefore moves to code 64.

| Corner | Target | Counts | Cycles | Final | Best |
|---|---|---|---|---|---|
| typical | on code 72 | 720 | 36 | 72 | 72 |
| typical | between 72 and 73 | 721 | 36 | 72 | 72 |
| typical | on code 2 | 724 | 45 | 2 | 2 |
| typical | between 125 and 126 | 737 | 30 | 125 | 125 |
| slow_cold | on code 120 | 720 | 36 | 120 | 120 |
| slow_cold | between 120 and 121 | 721 | 36 | 120 | 120 |
| slow_cold | on code 2 | 719 | 54 | 2 | 2 |
| slow_cold | between 125 and 126 | 716 | 35 | 126 | 125 |
| fast_hot | on code 2 | 741 | 37 | 2 | 2 |
| fast_hot | between 2 and 3 | 742 | 37 | 2 | 3 |
| fast_hot | on code 64 | 749 | 31 | 64 | 64 |
| fast_hot | between 125 and 126 | 729 | 24 | 126 | 126 |

That run gave failures = 0 and nearest_codes = 10 of 12 cases. The two others end one code
from the best, both on targets midway between two codes. It took 12 transients and 461471 time points in all,
with 2315091 Newton iterations and 20 s of wall time
on one core. The trimreset bench gave unknown_outputs = 0 and reset_value_errors = 0 over
8 checks (`signoff sim signoff/andolin.toml trimreset --corner typical` on an export of
commit eb48688).

### Planted fault

`tests/faults/trim_compare.patch` inverts the comparison of the count with the target, so a
trial bit is kept when the count is at or above the target. On an export of commit 16cf9d9
with the patch applied and the fitted cards, the trimsearch bench gave failures = 12 of 12 cases, each search
ending at code 0, 1 or 127, and the row trim_search_bench failed.
