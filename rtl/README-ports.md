## Trim search

The trim search (`rtl/trimsearch.sv`) finds the trim code on the tester. It counts CLK
cycles over a window of the tester clock, compares the count with a target, and sets the
7-bit code by successive approximation from the MSB. Its rule is that of the production
trim (`trim::search` in `scripts/trim.tcl`), with counts in place of frequencies.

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

### How a search runs

A search tries bits 6 down to 0. For each trial it sets the bit on trim, waits SETTLE
cycles, counts CLK over window cycles, and keeps the bit when the count is at or below the
target, since a higher code gives a higher frequency. When the kept code counts below the
target and is not 127, the next code up is counted as well, and the nearer of the two is
kept (a tie keeps the lower). When no bit is kept, code 0 is counted before that step. A
search therefore takes 7 to 9 windows of window + SETTLE + 1 tester cycles each, and done
is asserted with the chosen code on trim.

You set the target to the target frequency times window times the tester clock period,
rounded. One count is a share of 1/target of the frequency, so a target of 1000 (a window
of 50 us at 20 MHz) reads the frequency to 0.1%, under half of the smallest step (about
0.28%, at code 0). WIDTH must hold the count at code 127.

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
| `tclsh benches/trimsearch.tcl` | runs the testbench around the clock model, whose period is linear in the code, over six parameter sets and tester clocks from 1 to 80 MHz, with targets on a code, between two codes and beyond both ends | `failures`, the cases that end more than one code from the best; `cases`; `nearest_codes` |
| `tclsh benches/trimreset.tcl` | asserts reset with every input unknown, with the tester clock stopped, in the middle of a search and after done, and counts every unknown output bit | `unknown_outputs`; `reset_value_errors`; `checks` |
| `tclsh benches/trimsynth.tcl` | synthesises the search in Yosys (read_slang, synth, check) and fails on any latch | `cells`; `flip_flops`; `latches` |
| `tclsh benches/trimcosim.tcl` | runs the compiled search in Icarus through d_cosim in ngspice, around a stand-in oscillator of behavioural sources, for 11 us | `done_us`; `final_code`; `clk_mhz`; `clk_error_pct` |

`make logic` runs all four. Each works in `$SIGNOFF_DIR`, or in `build/logic/` when it is
run alone, and exits non-zero when a compilation or simulation fails or a figure is
missing. The benches need Icarus 13 or newer on PATH and refuse an older one.

The d_cosim run couples the logic to ngspice and nothing more. Its stand-in oscillator
integrates the law's frequency into a phase, as the Verilog-A model will, and it stands
in for that model. With a window of 1 us the target is only 20 counts, so the run checks
that done is asserted, that the code lies among those within 1.5 counts of the target
(codes 51 to 92) and that CLK at that code is the law's frequency, but not that the code
is the best one. The input bridge has one threshold, because a level between two
thresholds is unknown and Icarus takes both 0 to X and X to 1 as rising edges, so every
CLK edge would count twice.
