Design notes
============

Each note records a failure met while the first cut was built, with its cause and
the fix. Figures name the bench that showed them.

Whole circuit
-------------

Ramp captured part of the threshold step
   The first whole-circuit run oscillated at 15.7 MHz at code 64 (osc, typical).
   RAMP is part of the floating gate's capacitor network, and the ramp was released
   0.5 to 1 ns after PH while TH took 1.3 to 2.6 ns to fall, so the ramp was pulled
   about 0.11 V below zero by a share of TH's step that depends on gate timing. The
   release is now held about 1 ns after the trim step starts, by an NBIAS unit
   discharging 20 fF in trimdrv, so TH has settled before the ramp is free.

Frequency low at mid-scale
   With the release fixed the frequency at code 64 was 16.9 MHz, because the
   crossing-to-release delay is about 4 ns rather than the planned 1.3 ns. The
   timing capacitor was reduced from 1.10 to 0.80 pF, which gave 19.3 MHz at code 64.

Frequency drifted for 600 ns after enable
   The period rose from 50.0 to 52.2 ns over about 600 ns after the first edge
   (osc, typical). The trim drivers draw about 25 uA on average from VREF, which
   sags through the 1 kOhm source with a 20 ns time constant, while the OTA saw VREF
   through a 94 ns low-pass. The low-pass was cut to 19 ns (5 kOhm), so that the
   threshold and the current follow VREF together, and in that run the frequency
   settled within about 250 ns. A slower settling still follows (Andolin datasheet,
   "Driving VREF and EN").

Simulation step limited by the print step
   ngspice takes the print step as its largest time step, so ``tran 50p`` cost 7
   minutes for 2.2 us. A print step of 1 ns stopped with "timestep too small" on
   VREF. The benches use 0.2 ns.

Time step too small at the comparator's trip
   At 1.32 V and 125 C, at fast_hot and at typical, whole-circuit runs from .ic
   lines stopped with "timestep too small" about once every 500 ns, with trapezoidal
   integration and with gear, with KLU and with the sparse solver. The log names
   node VREF, but that is only the first node that fails the last, ill-conditioned
   step of 2.5e-22 s. The four stops whose waveforms were saved up to the stop all
   fell at a comparator trip, with TRIP between 0.05 and 0.9 V, and eight more
   fell late in a half period while VREF recovered. In the one run saved with
   every node, the steps before the stop were full 0.2 ns steps, the last of them
   into the start of the comparator's output edge, which takes about 0.2 ns there.
   From that point no shorter step converged, also with 100 Newton iterations a
   step. The stops moved but did not end when every cap_cmim (with its 55 mOhm
   series resistor), every rppd and rhigh, or only the VREF reservoir, was replaced
   by an ideal part as a diagnostic, so neither the reservoir nor the kit's
   passives cause it. With the time step capped at 0.1 ns, the three decks that had
   stopped ran through 1 us, at 0.05 ns as well, and so did eight more 1 us runs
   (codes 16 to 127, two mismatch samples, 125 C and -40 C). These runs were plain
   ngspice runs of the decks that the benches write, outside signoff. In one 360 ns
   run each at code 64, run six at once on 8 cores, the cap cost 9% at typical and
   39% at slow_cold. The whole-circuit benches now cap the step at 0.1 ns and no
   longer run a deck again with other settings after a stop. Why ngspice cannot
   recover with a shorter step from that point is not found.

Whole-circuit runs too slow for CI
   One trim run of 16 transients took 14.5 minutes at reltol=1e-4, so the 30 runs
   of the trim bench alone needed more than the CI time. The trim and duty benches
   now run at reltol=1e-3, which leaves about 0.2% of numerical noise over five
   periods, and start VREF and its filtered copy 30 mV below VREF, near their
   running level, so that five periods after the first settle within 0.1%. The
   production trim now predicts the code from two anchor codes, so a trim run takes
   12 or 13 transients in place of 16. With the 0.1 ns step cap the whole CI run
   took 64 to 77 minutes on 8 cores and 488 to 594 core-minutes in two CI runs,
   against about 200, which is
   open.

CI too long for a two-core machine
   The last CI run took 546 core-minutes on 8 cores, and a machine may have two.
   Measured on this tree before any change, one bench at a time at typical with its
   CPU time from ``time`` (one sample where the bench has samples), the trim bench
   took 19.3 core-minutes a sample, coderange 42.4 a corner, duty 1.0 a sample,
   startup 6.1, osc 3.4, supply 3.3, headroom 3.2, fgleak 5.7, fgstep 6.5 for its
   ten samples and timing 3.5, about 810 core-minutes over CI's corners and
   samples on this machine, which runs the same deck about 1.5 times slower than
   the one that gave 546. Three attempts followed.

   First, the logic was cut to fewer devices doing the same job. The latch lost the
   clock merge and its three-stage buffer (CLK is now a two-stage buffer of PHB)
   and holds its flag in one complex gate, 66 to 54 MOS. Each trimdrv lost the
   ARM and PREP inverters, since ARM is the rail's own enable and doubles as the
   prepared flag, and the seven bit inverters now sit once in trimbuf for both
   halves, 90 to 68 MOS a half. The testbench's code drivers went from two
   inverters a bit to one. The timing bench's 360 ns deck at typical fell from 379
   to 323 MOS, but its Newton iterations only from 21978 to 21661 and its time
   points from 6583 to 6538, so MOS times iterations fell 16% (8.33 to 7.00
   million). t_d stayed at 2.42 ns and the latch and driver rows held (timing,
   latch, drvsettle, typical). The iterations sit in the edges of each toggle and
   in the 0.1 ns steps between them, not in the number of gates.

   Second, the step cap. At reltol=1e-3, 87% of the accepted points sit at the
   0.1 ns cap, at about 2.7 iterations each. With the cap at 0.5, 1 or 2 ns the
   same deck stopped with "timestep too small" at 86, 25 and 75 ns (trapezoidal)
   and at 156 ns with gear at 0.5 ns, each time as half A's preparation chain (pr,
   s1b, REF, s2) switched within one step. A stricter pivot ratio, more gmin or a
   damped trapezoid let single runs through, but one with looser abstol and vntol
   still stopped at 199 ns, and those that ran saved only 22% of the iterations,
   because the steps into the edges then fail and are cut. The cap stays at 0.1 ns.

   Third, tolerance, length and count. Trapezoidal integration at reltol=1e-3 reads
   the period 0.38% long against reltol=1e-4 (49.75 against 49.56 ns, typical,
   code 73), while gear at reltol=1e-3 reads 49.55 ns, within 0.03% of both
   trapezoidal and gear runs at 1e-4 and 3e-4. The trim and duty benches now run
   with gear at reltol=1e-3, and the trim bench's first sample of each corner
   reruns its trim point at 1e-4, which gave 0.0009%, 0.047% and 0.035% of
   numerical error at typical, slow_cold and fast_hot against the 0.1% that a
   twentieth of the 2% row allows (trim, `signoff sim`, two samples a corner). The
   note above claimed reltol=1e-3 for the trim bench, but the bench had run at the
   sign-off's 1e-4 since the start levels were reworked. Each whole-circuit run now
   measures three periods after the first, sized from the corner's period law, and
   the production trim measures a neighbour of the predicted code only when the law
   leaves the nearer code undecided. A trim transient of 260 ns takes 11597
   iterations over 3814 time points with 323 MOS, against 21753 and 6704 with 379
   MOS for the 390 ns transient before (code 32, typical), 2.2 times cheaper. The
   from-EN decks (osc, startup, supply, headroom) run with gear at reltol=1e-3,
   which moved the frequency at typical by 0.002%, the first edge by 0.07 ns and
   the swing by 0.8 points against 1e-4. The coderange, timing, fgleak and jitter
   benches stay at 1e-4, since the step's numerical error bar of 0.005% and the
   ramp settling bar of 0.05 mV need it.

   Three periods after the first read 0.08 to 0.12% below the period that the same
   run reaches after thirteen, and five periods 0.07 to 0.09% below (800 ns runs of
   the trim decks at their trim codes, typical, slow_cold and fast_hot, gear at
   reltol=1e-3), so the shorter window adds about 0.02% of bias. The slow part of
   the settling is common to the trim point and to every point of the grid, so it
   mostly cancels in the trimmed error.

   The grid's 1.2 V points at -40 and 125 C were to go once the frequency showed
   monotone in supply at each temperature. At -40 C it was not in two of six
   samples: 19.969, 19.970 and 19.962 MHz at 1.08, 1.2 and 1.32 V (typical sample
   1), and 20.001, 20.009 and 20.007 MHz (slow_cold sample 1), so the grid keeps all
   nine points. The full-grid CI run of commit 62bbb55, 30 samples,
   agrees: at -40 C the frequency peaks at 1.2 V in 8 of them (in typical sample 5,
   20.010, 20.041 and 20.040 MHz), and at 27 C in 2.

   That CI run took 74 minutes and 560 core-minutes on 8 cores and failed one row:
   the top step's numerical error read 0.0076% at slow_cold against 0.005%, and
   0.0045% at fast_hot, where five periods a run had given 0.0034% and 0.0016%. Its
   periods still wander by about 0.05% over the first six after the .ic start at
   slow_cold (49.163, 49.171, 49.177, 49.179, 49.175 and 49.170 ns at code 126), and
   the tenth of the tolerance moves that wander. The code-126 and code-127 decks of
   that run, rerun to 350 ns, give 0.0076% over three periods and 0.0035% over five,
   so the coderange bench measures five periods again, while the trim and duty
   benches, whose numerical errors sit far under their bars, keep three. The same run
   showed the coderange bench running four simulations at once under the sign-off's
   own workers, 10 to 12 processes on 8 cores: its code-126 run took 144 s against 65
   s for code 127, run alone, with the same Newton iterations. Each bench now runs one
   simulation at a time.

   A fourth attempt cut the count of transients and their length, and measured why
   the transient itself stays dear. The code range had run every code from 111 to
   127 and the carries into bits 3 to 6 at the bottom, 28 transients a corner. A step
   either adds bit 0 or carries into one of bits 1 to 6, its error from the array is
   the same wherever it falls since the gate's charge is linear in the trim inputs,
   and the law makes the step grow with the code, so the largest step of each kind is
   its highest: the bench now runs codes 0, 63, 64, 95, 96, 111, 112, 119, 120 and 123
   to 127, 16 transients a corner with the two reruns. At slow_cold it gave the same
   steps as the CI run of commit eba6aa6 to the last digit, the largest 0.44139% into
   code 124, with N - 127 at 227.00 against 226.83 from the larger set (coderange,
   `signoff sim`, slow_cold, 17.7 minutes beside one other simulation, against 38 to
   43 minutes a corner in the CI run of commit 9b940f9).
   Each run after the first of a trim sample, and each coderange code after the two
   ends, is now sized from the periods already measured (2% or 3% to spare, 1% in the
   code range) rather than from the corner's law with 0.4 periods and 10 ns: typical
   sample 2 of the trim bench took 111517 Newton iterations against 123985, 10% fewer,
   with the same trimmed code and frequencies (trim, `signoff sim`, typical, two
   samples). t_d, VREF and VB are means over the toggles of a run, so the shorter runs
   move td_drift from 171.4 and 169.3 to 170.4 and 166.3 ps and vb_drift from 0.0104
   and 0.0257 to 0.0107 and 0.0273 mV in those two samples.

   What else was tried and not kept, each on the timing deck of code 64 at typical run
   for 260 ns with gear at reltol=1e-3 unless named:

   - A step cap of 0.2 ns saves 7% of the iterations and 30% of the points and moves
     the frequency by 0.0005%, but at ff, 1.32 V and 125 C, code 127, gear stops with
     "timestep too small ... trouble with node vref" at 27.87 ns, as at 0.1 ns it does
     not. There half A's timer node crosses its NAND's threshold at about 80 mV/ns, so
     pr, s1b, s1_s, s2_s and s3_s are all part-way through their swing at once, in the
     loop from s1b through REFB and s2 back to s1b. itl4=30 gave the same failure at
     the same point with the same count of iterations, and itl4=2 or 30 left the
     typical deck unchanged to the iteration, so either no time point reaches the limit
     or this ngspice does not take itl4 from .option, which was not settled. The cause
     is the one that the kit notes give for the first cut's code range: the sixteen
     reservoir units on VREF tie it to about 3 mOhm of their series resistance, which
     the pass devices switch hard. As a diagnostic only, 10 Ohm between VREF and the
     reservoir, or ideal capacitors in place of the units, let the same deck run
     through at 0.2 ns, but with 15389 and 15243 iterations against 15278 at the 0.1 ns
     cap, so the larger cap saves nothing there, and the reservoir network stays as
     the VREF drift row has it.
   - reltol=2e-3 saves 21% of the iterations, but at the trim point (typical sample 2,
     code 76) it reads the frequency 0.142% high against reltol=1e-4, over the 0.1%
     that a twentieth of the trimmed_frequency row allows; at 1e-3 the same point reads
     0.026% high. Gear at reltol=1e-3 in the code range gives the top step 0.0065% away
     from gear at 1e-4 (codes 126 and 127, slow_cold), over the 0.005% bar, and gear
     at 1e-4 takes 23% more iterations than trapezoidal at 1e-4, which stays.
   - The same trim-point runs show that the figures of the drift rows carry more
     numerical error than a twentieth of their rows: between reltol=1e-3 and 1e-4, t_d
     moves by 17.5 ps (td_drift, 75 ps), VB's error by 30 uV (vb_drift, 0.1 mV) and
     VREF's error at the refresh opening by 12 uV (vref_drift, 0.2 mV). Those rows
     take differences between points of one grid run at one tolerance, so much of it
     cancels, but the bench's rerun at a tenth of the tolerance checks the frequency
     only. Not changed here.
   - Newton takes three iterations a time point even where nothing switches (about 77
     over the 25 points from 29 to 34 ns), against two for a ring of kit inverters.
     The comparator alone, with its ramp input driven, takes three as well, and so do
     its input pair and mirror with the gate driven by a source, which fall to 2.3 at
     reltol=1e-2. The whole circuit takes two only at reltol=1e-1 with vntol=1e-3 and
     abstol=1e-6, so the third iteration is the tolerance, not a device that forces
     it; reltol=1e-2, vntol=1e-4 or abstol=1e-6 alone left it at three.
   - Driving the code and EN through resistors from ideal sources instead of kit
     inverters cut 18 MOS but only 0.8% of the iterations, and moved the frequency by
     0.03%, since the switch gates kick the code pins each half period: the testbench
     keeps the inverters, a logic driver's edges and impedance.
   - Of the load time, one array's 689 cap_cmim units (each a 55 mOhm resistor and a
     capacitor) took about 40 us an iteration in a deck of that array with the refresh
     switch alone, so the two arrays take about 80 us against the 2.3 ms that an
     iteration of the timing deck loads, about 3%, and merging them would save little.

   So the transient stays where the circuit's edges put it: about 100 steps shorter
   than the cap in every half period, at about five iterations each, and three
   iterations at each capped point between them.

   The CI run of commit 1289789, with the shorter code range and the sized runs, took
   56 minutes (3373 s) and 418 core-minutes on 8 cores against 76 minutes and 544 for
   commit eba6aa6: the trim bench 246 core-minutes against 307, coderange 68 against
   116 (20 to 24 minutes a corner against 38 to 43), and the rest about as before. It
   is still about four times the aim, and on two cores it would take about 3.5 hours.

Timing capacitor for the extracted comparator
   With the comparator's extraction in the whole circuit a timing capacitor of
   19.35 um a side (0.56 pF against 1.06 pF) gives 19.58 MHz at code 64 (osc,
   typical). The whole-circuit benches still run the schematic with 26.5 um,
   because on the extraction the trim steps are uneven and the comparator is twice
   as slow (see Layout). Sizing it from the extracted capacitances alone gave 21.8 um
   and 18.42 MHz, since the comparator's own delay also grows when extracted. Of
   RAMP's extracted capacitance, the 0.27 pF of wiring load adds to the timing
   capacitor. The 105 fF to fg raises C_R by 7%, but TH's and the trim inputs'
   wiring to fg raise C_TH and C_U by about the same share, so the threshold at
   code 64 moves only 0.9%. At typical the code range is then 16.50 to 24.44 MHz,
   N - 127 is 264.7 and 20 MHz falls at code 68.7 (coderange, `signoff sim`), below
   the 70 to 76 that the typical row asks.

No operating point at slow_cold with the extracted comparator
   The coderange deck of code 15 at slow_cold stopped with "Transient op failed"
   after gmin and source stepping failed, while codes 0, 7, 8, 16 and 127 ran. The
   same deck converged with the comparator's schematic, and with the extraction
   when its MOS had the kit's default pre_layout=1 in place of signoff's 0, which
   only moves the overlap and charge lengths. The singular node that ngspice names
   is in half B's trim driver. It converges with the stricter pivot ratio that the
   note on the wide rail pass describes.

20 MHz at the ends of the code range
   The trim on the schematic chose codes 122 to 127 at slow_cold and 6 to 17 at
   fast_hot (CI run), against the plan's 4 codes from either end. The code range at
   slow_cold reaches only 20.09 MHz at code 127, and its largest step there is 0.57%.
   The long crossing-to-release delay (about 4 ns) adds to N and narrows the range,
   and the corner spread of t_d adds to it. This is open.

V-to-I converter
----------------

Systematic offset from unequal fingers
   Second-stage devices drawn as single wide fingers against four-finger mirror
   references gave 1.5 mV of systematic offset. Building them from the same finger
   width cut it to 0.03 to 0.4 mV.

Resistor share
   Each extra pair of rppd heads adds negative temperature coefficient, so splitting
   R into more bars pushes the best rhigh share down to about 6%. Two rppd bars and
   a 7.1% rhigh section give the least residual over the typ, wcs and bcs corners
   (resistor bench, 0.23% after the best straight line).

VB moved by the gain stage's arming
   VB at each crossing less VB at that half's refresh opening drifted 0.29 to
   0.83 mV over the supply and temperature grid, against 0.1 mV (trim bench, last CI
   run). The refresh charge is not the main cause. In the timing bench at typical,
   code 64, the refresh closing at the toggle pulls VB down by about 2.4 mV, while
   the idle half's arming, about 0.4 ns after its refresh opens, pulls it down by
   about 8 mV. The fall of TH moves the pair's tail by about 1 mV of that, and the
   rest is the channel charge of the gain stage's cascode xm14, whose gate is on VB
   (the fgcomp_delay stimulus at typical with the first cut's VB). The pair's own
   kickback at the crossing is spread over the ramp and shows no step. With 3.75 pF
   behind the replica's 6 kOhm, VB recovered with a time constant of about 25 ns,
   so it was still rising by 0.4 to 0.5 mV/ns at every opening and crossing, and the
   0.9 ns that t_p moves with supply put the opening on a different point of that
   slope. A stiffer source was weighed first, but by estimate a follower that
   recovers within t_p adds its own white noise over tens of MHz, which the
   comparator sees. About
   55 pF of NMOS gate capacitance, drawn under the MIMs of xcvb and xclp, makes each
   kick and the slope after it about 13 times smaller (0.19 and 0.6 mV, and 0.07
   mV/ns at the opening), and filters VREF's 5 mV of ripple at the OTA's input with
   a time constant of about 350 ns. VB's error at typical fell from -3.44 to
   -0.16 mV (timing bench, typical), and its drift over the grid to 0.062 to
   0.063 mV (trim bench, typical, 2 samples). The gate leakage, up to about 0.3 uA
   at fast_hot, only moves VB's DC level.

VB too slow after enable
   With VB's 59 pF charged by the replica's 40 uA alone, VB took about 4 us to
   settle after enable. The first periods then ran 4 to 19% long, and the supply
   bench at typical found five rising edges after 0.9 us against the six it needs.
   Until READY rises, VB is now tied to a copy of the replica at seven times its
   current, which holds its own level, so opening the switch leaves VB with the
   copy's mismatch only. Switching the copy's source and sink off on VB itself
   moved VB by 7 to 38 mV, because the two stopped at different instants. VB is
   now within 0.4 mV of its level 0.5 us after enable at typical, and within 2.1 mV
   after 1 us at slow_cold. A VB started a few mV off drifts through the whole
   360 ns run, which the trim bench reads as VB error, so the bias deck behind the
   .ic starts first ran for 8 us, several seconds for each of the few hundred bias
   levels of a CI run. It now solves the converter's operating point with EN high,
   which gave the same VB to seven digits at typical, slow_cold and fast_hot, and
   checks that READY is high there.

Ramp and discharge switch
-------------------------

Midpoint held low did not cut leakage
   With the midpoint of the two series switches held at VSS, the upper device still
   sees VGS = 0 and VDS = 0.6 V, so the stack leaks like one device, about 70 nA at
   fast_hot. The midpoint is now lifted to about VDD - VT by a weak follower while
   the switch is off, which gives the upper device a negative VGS and brings the
   leakage below 0.1 nA (rampleak, fast_hot).

Long channels leak more
   At fast_hot a 1 um channel leaked 7 times more than 0.13 um, so both switch
   devices use minimum length.

Slow discharge
   10 um and 20 um switches took 2.36 ns to discharge from 0.6 V at slow_cold.
   Widening them to 14 and 28 um and strengthening the gate buffer gave 1.66 ns.

Charge injection at the release
   The upper switch's channel charge started the ramp about 10 mV low. A half-width
   dummy switched the other way cut this to about -4.5 mV.

Phase latch
-----------

Clock merge did not interpolate
   Two inverters sharing the clock node do not switch halfway between their inputs,
   so the node follows whichever input switches second. The skew left is one
   inverter delay, 18 ps at typical, about 0.06% of duty cycle. The merge was later
   taken out for simulation cost, and CLK is a buffer of PHB, whose rise after an A
   trip is one gate quicker than its fall after a B trip (0.36 against 0.44 ns,
   latch bench at typical), about 0.15% of duty cycle.

Floating-gate comparator and drivers
------------------------------------

Refresh did not settle
   A refresh switch of 1 um and 4 um left FG 1.2 to 3.7 mV off VB at the end of the
   idle half, because TH still follows VREF's recovery through 1 kOhm. Widening it
   to 4 um and 16 um halved the error (fghalf). The rest needs a stiffer VREF.

VB disturbed by the refresh
   A 2 pF stand-in for VB's decoupling moved VB by 5 to 15 mV between the refresh
   opening and the crossing, which gave about 2.4% error against the threshold
   law. The stand-in now has 10 pF. The V-to-I converter's VB now has about 59 pF
   behind about 6 kOhm (V-to-I converter, "VB moved by the gain stage's arming").

Refresh switch far weaker than sized at slow_cold
   The refresh switch was sized for a time constant under 2 ns on the gate's 4.5 pF
   at slow_cold, but at VB's 0.577 V there, with 1.08 V of gate drive, its NMOS has
   194 kOhm and its PMOS 7.6 kOhm, so the pair has 7.4 kOhm and a time constant of
   about 33 ns (operating point of the two devices alone at 5 mV across them,
   slow_cold; 0.78 kOhm at typical and 0.30 kOhm at fast_hot). The refresh is
   closed for about 8.5 ns, so the gate keeps about 0.7 of its error from one period
   to the next, and a disturbance of the gate takes some ten periods to die out
   (whole-circuit runs of 0.8 us from .ic lines, slow_cold, codes 0 and 127). The
   oscillator still settles to one period, but its state carries over. Tying the
   PMOS's well to VB instead of VDD takes away its body effect and brings the pair
   to 1.81 kOhm (same operating point, 7.36 kOhm with the well at VDD). Fix: the
   PMOS now has a well of its own at VB, drawn beside the row's VDD well with its
   own tie (Magic DRC clean but for the listed MIM.e, KLayout DRC clean, LVS matched, layout build
   of the comparator). With it the step's numerical error at slow_cold fell from
   0.00695% to 0.00427% against 0.005% (coderange, signoff sim, slow_cold, the
   schematic, start levels unchanged).

Comparator slower than planned
   The comparator takes 1.8 to 2.6 ns from the crossing to TRIP, against about
   1.25 ns planned for the whole delay. The first-stage output must climb from the
   tail to the balance level, slowed by the gain stage's Miller capacitance. Smaller
   copies gained 0.8 ns but raised the trip shift to 1.4 to 4.8 mV. This is open.

Revised sequence
----------------

Start from .ic lines drifted 7% over 300 ns
   The .ic line on half B's gate pinned VB at 0.575 V through the closed refresh,
   while VB runs at about 0.548 V. The bias deck now runs at the running VREF, VB
   gets its own .ic line, VREF starts at its dip after a toggle, and the trims in
   the gate's charge use that level. Code 64 at typical then runs within 0.3% of
   its settled period from the first period (timing bench).

Ramp and gate read after the switch's kick
   Reading the idle ramp where REF crosses mid-supply took in the refresh switch's
   own gate charge. The timing bench reads both where REF leaves 90% of the supply.

T6 settled in 16.8 ns at slow_cold
   The first shared rail had a 16 um pass to VREF against up to 64 units of trim.
   It is now 64 um, and T6 settles in 2.3 ns (drvsettle, slow_cold).

Crossing-to-release delay above 2 ns
   With the new sequence the delay from the crossing to DIS is 2.55 ns, then 0.37 ns
   to the fitted start of the ramp (timing, typical, first comparator), so the
   comparator dominates. The resized comparator brought t_d to 2.57 ns at typical
   (timing bench, `signoff sim`). The first stage's gain-bandwidth sets the time:
   its output must move 100 to 150 mV past the balance at about 120 mV/ns. A smaller
   mirror load gained 0.8 ns in the first cut but moved the trip point, and a larger
   sink or a reversed pair were no faster. This row stays open after one attempt.

Idle ramp creeps after its discharge
   The held ramp sits about 2.5 mV up, the mirror current through the on switch,
   and creeps by about 0.03 mV/ns for many ns after a discharge, so the ramp at the
   refresh opening is 0.29 to 0.56 mV from the ramp at release against 0.05 mV
   (timing bench at the three corners). The tail is in the mirror or the ramp cell,
   not in the switch, and t_p can't absorb it within the preparation margin. This
   was the first attempt. The second, in the next note, found the tail outside the
   ramp and its mirror and left the row at 0.218 mV (typical) and 0.437 mV
   (slow_cold).

Idle ramp read inside the refresh's own kick
   A bench of the converter with both ramp cells and 1 pF stand-ins for the arrays
   (rampsettle) moves the held ramp by -0.4 uV at typical and -0.8 uV at slow_cold
   between the refresh opening and the release, so the mirror and the ramp cell
   make no tail of their own. The held ramp sits at the mirror current times the
   switch's 68 Ohm at typical and 80 Ohm at slow_cold, and a current through C_R
   moves it by the same impedance.

   In the whole circuit at code 127 and slow_cold, the ramp 1 ns before REF leaves
   90% of the supply is 0.039 to 0.064 mV above its level at the release (timing
   deck). The current through C_R gives about +0.06 mV of this, because FG is still
   being pulled toward VB while TH follows VREF's recovery (fg_refresh_error_mv is
   10.1 at slow_cold). The mirror current gives about -0.013 mV, because it follows
   VREF through the converter's 19 ns input filter. At typical the same figure is
   -0.01 to +0.03 mV.

   Most of the row comes from the read point. At typical the TH pass starts to open
   (s1b) up to 0.8 ns before REF leaves 90%, and the PMOS half of the refresh switch
   turns off (REFB) just before it. Their charge reaches the ramp through C_R and
   adds 0.07 to 0.20 mV at the read point at typical and about 0.28 mV at slow_cold
   (timing deck, codes 0, 64 and 127). The ramp follows these edges through the
   capacitive divider, so a lower hold impedance does not remove them.

   Three ramp-cell changes were tried on the timing deck at typical, and none was
   kept. Steering the mirror current to VSS with ideal switches while the ramp is
   held left code 0 at 0.15 to 0.24 mV. A switch twice as wide, with its buffer
   and dummy scaled, cut the tail ahead of the sequence to 0.013 mV but read up to
   0.29 mV at code 0 and added 0.13 ns to t_d. Four times as wide read 0.20 mV and
   added about 0.2 ns. The row needs the refresh to settle FG at slow_cold and a read point
   ahead of s1b, which lie in fgcomp, trimdrv and the timing bench. It stays open
   after two attempts.

Whole-circuit transient above 20 s
   The shared trim rail cut trimdrv from 178 to 71 MOS and the deck from 520 to
   324, but a 360 ns run still takes 33 to 44 s on one core (timing bench). Device
   evaluation is about 90% of the time, and the 0.1 ns step cap sets a floor of
   3600 time points against about 5000 taken. Gear was slower and reltol=1e-3 saved
   about 16%. This stays open.

   The timing deck of code 64 at typical, run alone in ngspice on one thread with
   ``rusage all``, took 39.7 s: 32.4 s of matrix load (device evaluation), 2.4 s of
   factoring and 1.0 s of solving, over 2774 equations, 6000 time points (908 of
   them rejected) and 19198 Newton iterations, about 3.2 a point. Each cap_cmim
   brings an internal node behind its 55 mOhm series resistor, which is half of
   the equations, but merging the array's units into one capacitor an input saved
   only 14%. Removing the 0.1 ns step cap saved about 8%. The cost is the MOS
   evaluation at each iteration (some 5 us a device, about 310 devices), and the
   half period is full of fast edges in the sequencer, drivers and latch, so the
   step stays near 60 ps on average. The 20 s aim needs fewer devices switching in
   every half period, or fewer of them at all, rather than simulator options.

No operating point with the wide rail pass
   With the trim rail's pass to VREF at 64 um, ngspice found no operating point at
   ss with EN low (gmin and source stepping both failed), so the osc, startup,
   supply and headroom decks stopped at slow_cold. The same deck converged at tt, and
   at ss with the pass at 16 um. Stepping the pass to 32 um, splitting 64 um into
   four devices, adding rshunt or lowering gmin did not help. The pass went back to
   16 um, and T6 settles 29 ns after the refresh opening at slow_cold (drvsettle).
   The latch bench then stopped the same way at ss, 1.32 V and -40 C in the crossing
   runs, with every node NaN, and dropping any one of its three load capacitors let
   it converge. So did the code-range deck of code 15 at slow_cold on the extracted
   comparator, the trim deck of code 126 at 1.32 V and -40 C, and the latch at ss
   with bcs passives. The operating point's first iterations accept a pivot too
   small for the off currents at ss and cold and end in NaN, and ngspice starts gmin
   and source stepping from that state, so both fail. Skipping the direct Newton
   iteration (noopiter) cured three of the five decks and a stricter pivot ratio
   (pivrel of 1e-2 against 1e-3) four, with the sparse solver; KLU, a lower pivot
   tolerance and gmin did not help. Both options together cure all five, and every
   configuration now sets them. The whole-circuit runs also dropped KLU, which was no
   faster (47.7 s with the sparse solver against 48.8 s for the timing deck of code
   64 at typical) and still failed the code-126 deck. The pass is 64 um again, and
   the driver margin is 1.54 ns at slow_cold, 2.29 ns at typical and 2.45 ns at
   fast_hot (drvsettle).

Temperature slope from the delay
   With the revised sequence the trimmed frequency at typical fell 1.7% from -40 to
   125 C at 1.2 V, and t_d rose 2.0 to 3.2 ps/K (trim bench, typical, first run).
   The rhigh share of R went from 7.2 to about 11%, so that R falls about 90 ppm/K
   (resistor bench) and the ramp current rises with temperature. At 1.2 V the ten
   typical samples then move -0.19 to +0.32% at -40 C and -0.49 to -1.39% at 125 C
   about the trim point (trim bench, typical, `signoff sim` before the last CI run),
   so only part of the slope is taken out. The resistor residual after its best line
   is 0.26% against 0.45%.

References
----------

Reservoir sampled at the toggle, not kept
   VREF at the drivers moves 1.10 to 1.81 mV over supply and temperature against
   0.2 mV (vref_drift, last CI run), since TH follows VREF until the refresh opens
   at t_p and the rail draws its charge at t_p, so both are read on a recovery
   timed by t_p, which moves about 0.9 ns with supply. The first attempt gave each
   trimdrv its own 10 pF reservoir behind a pass closed only while the half is
   active, shared it with TH at the toggle (k = 0.81 of the sample, with C_TH at
   372 units) and raised the rail from the isolated reservoir, so that VREF is
   drawn and sampled only at toggles. The drift did not fall (1.73 to 1.77 mV, trim
   bench, typical, 2 samples, read as TH over k at the opening). TH moved with
   supply because its hold let go 420 ps after the toggle at 1.08 V and 279 ps at
   1.32 V while the ramp's discharge moved FG, and the sample rose 1.4 mV from 1.08
   to 1.32 V because the pass's resistance adds to the 1 kOhm. The trimmed error
   fell to 0.62 to 0.76% at typical, but one code took 12% longer (0.196 against
   0.174 ns), because the trims sat at the depleted reservoir's level until the
   release, so N - 127 fell to 196.5 and the largest step rose to 0.549% at
   slow_cold (coderange), which breaks trim_step. Sharing 8 ns after the toggle, once
   FG sat on VB, moved VB by 93 mV instead. The circuit went back to one reservoir on
   VREF. A sample for the rail apart from the threshold's, and a TH share that ends
   at a fixed point of the ramp's discharge, are the next things to try.

Threshold charge metered from a precharge capacitor
   The reservoir is charged through the outside 1 kOhm by a nearly steady current
   and drawn in steps, so between steps VREF climbs at the mean drive current over
   the reservoir, about 1.7 mV/ns with 20 pF. A sample read a time t after a step
   moves by that slope times any change of t, whatever the step. The threshold's
   return at the toggle is the largest step (about 0.8 pC), and it is read at the
   refresh opening, which moved from 9.08 to 9.63 ns over supply and from 9.47 to
   9.11 ns from -40 to 125 C, so the opening error moved by 0.18 to 0.55 mV at code 73
   while the error at the crossing moved by 0.18 mV or less (scratch runs of the trim
   deck at five points, typical). Quadrupling the reservoir to 80 pF, alone, brought
   vref_drift to 0.27 to 0.36 mV (trim bench, typical, 2 samples), as the slope
   falls only with the capacitance.

   Each trimdrv now meters most of the threshold's charge from a 10 pF precharge
   capacitor, which is recharged from VREF through about 5.5 kOhm (rppd) over the
   whole period, so VREF sees a near steady current for it. At the toggle TH shares
   with the precharge capacitor for about 1.5 ns, set by an NBIAS unit discharging
   25 fF, and only then is connected to VREF for the top-up, so the step drawn from
   the reservoir falls to about a quarter. TH still follows VREF until the refresh
   opens, so the threshold law and t_d are as before. The refresh
   now closes only once the top-up has started. When it closed at the toggle, the
   top-up's step kicked the held gate and the refresh had not settled it by the
   opening, which moved the frequency at code 73 by 4% between 1.08 and 1.2 V
   (same runs). The threshold's pass is two 32 um devices in series, the
   first turned off by s1b at the opening as before, the second held off by the
   delayed signal until the share is over. The reservoir is 80 pF.

   vref_drift is now 0.110 to 0.116 mV and vb_drift 0.045 to 0.062 mV (trim bench,
   typical, 2 samples), with the trimmed error at 1.02%. N - 127 is 232.1 and the
   largest step 0.424% (coderange, typical), and the driver margin is 2.31 ns at
   typical and 1.80 ns at slow_cold (drvsettle). The frequency at a given code fell
   about 2.7% (19.57 against 20.11 MHz at code 73, 1.2 V and 27 C, scratch runs,
   typical), because the trims are no longer read near the top of a large VREF
   recovery. Code 64 runs at 19.20 MHz (osc, typical), the trim chose codes 80 and
   85 against 70 to 78 before, and 20 MHz falls at code 79.4 on the fitted law
   (coderange, typical), outside code_20mhz_typical. The timing capacitor must bring
   it back to code 73.

Comparator
----------

Resistor load between the mirror's sides
   An rppd load between out and dio, with or without a cap_cmim, was meant to make
   the delay track R * C. The mirror halves the resistor and doubles its noise, and
   the first-stage gain fell to about 2.6, so the gain stage's own mismatch gave
   230 to 450 ps of trip shift. The gain stage's sink is cascoded from VB instead,
   with no resistor.

Sink took more than its share
   The first cut's sink drew about 10% more than its share of the tail because of
   their different drain voltages, which gave 6 to 10 mV of offset at the trip. The
   cascode from VB holds the sink's drain at the tail's voltage, and the trip shift
   is now 18 to 21 ps at the three corners (fgtrip).

Glitch when the gain stage is armed
   With the cascode's drain left low while disarmed, charge sharing pulled STAGE
   down when ARM rose and TRIP glitched high. A small PMOS holds that node high
   while disarmed.

Noise at FG three times the target
   The estimate at slow_cold is 0.21 mV against 0.065 mV (fgcomp_delay bench). In
   that estimate 69% of the noise power at the first stage's output comes from VB,
   that is the converter's OTA, resistors and mirror behind the replica's 6 kOhm and
   3.75 pF. With an ideal VB the comparator alone gives about 0.12 mV, and by the
   gm-times-time estimate 0.065 mV at a 1 ns first stage needs about 1.8 mS, some
   145 uA in the pair, beyond the budget. The estimate refers VB to ground, although
   VB's slow noise is common to the refresh and the crossing 25 ns later. This row
   stays open after one attempt.

   Replacing VB at the noise comparator by an ideal source of the same level gives
   a lower share for VB than the one above. At slow_cold the first stage's output
   noise falls from 3.04 to 2.38 mV, so VB gave 39% of its power and the comparator
   alone gives about 0.16 mV. Most of VB's noise was white, from the converter's OTA,
   the mirror copy xm1v with its source resistor, and the reference branch, within
   the 7 MHz band of the replica's 6 kOhm and 3.75 pF. VB's gate capacitance narrows
   that band below 1 MHz, and the estimate falls to 0.162 mV, of which VB gives 7%,
   mostly the flicker noise of the OTA's input pair and of the mirror (fgcomp_delay
   bench, slow_cold). The mirror load xm4 and xm5 gives 52% of that power and the
   pair 41%, so the row now depends on the comparator alone.

Mismatch and crossings
----------------------

Spread before trim set by two offsets
   With mismatch drawn in one block at a time (``make mismatch-blocks``, 10 samples
   a block at typical, code 64), the frequency spread is 0.66% (one sigma) for
   fgcomp and 0.54% for vtoi, against 0.04% for trimdrv and 0.02% each for ramp and
   latch. Together they give about 0.85%, or some 2.6% and 6 codes at three sigma,
   which the code range must hold on top of the corners. In fgcomp the pair and its
   mirror load give about 1 mV at FG, while the array's ratios of some 300 units
   give a few hundredths of a percent. In vtoi the OTA's 10 x 1 um input pair gives
   about 2 mV against the 0.4 V of VREF. The trim takes both out at 1.2 V and 27 C,
   so they cost code range rather than trimmed error. The OTA's pair went from
   10 x 1 um to 40 x 2 um and its load from 2 x 2 um to 4 x 4 um, with the Miller
   capacitor from 40 to 50 um a side to hold the phase margin (55.6 to 59.6 degrees
   against 68.5 to 72.2, vtoi_loop) and start-up within 0.22 to 0.33 us. vtoi's
   spread fell to 0.39% (make mismatch-blocks, vtoi alone). The rest is the mirror
   and the resistors. The comparator's pair is bounded by the load it adds to FG
   and is not changed yet.

Trim out of codes in one slow_cold sample
   In the CI run of commit eba6aa6, slow_cold sample 9 trims to code
   127, which gives 19.90 MHz at 1.2 V and 27 C against the 20.08 MHz target, and its
   error over the grid is 1.33%: within the 2% row, over the 1% stretch row. The
   nominal law puts 20 MHz at code 122.1 at slow_cold and at 8.2 at fast_hot, and the
   ten slow_cold samples trimmed to codes 121 to 127, so the 4 codes kept from either
   end are less than the 6 codes that the spread before trim takes at three sigma
   (note above). The run before, whose samples were other circuits, read 0.80% at
   worst there. Not fixed here: the range is set by C_TH and the code law, which the
   comparator's redesign retunes, and the stretch row stays in signoff/pending.

Crossed corners
   Every block bench ran at four crossed corners (``make crossings``): ss with wcs
   passives at -40 C and 1.32 V, ff with bcs passives at 125 C and 1.08 V, ss with
   bcs passives at -40 C and 1.08 V, and ff with wcs passives at 125 C and 1.32 V.
   On the present circuit the trip shift (17.8 to 20.7 ps), the ramp switch
   leakage, the resistor residual (0.25 to 0.27%), the converter's phase margin
   (55.8 to 59.4 degrees), its start-up (0.21 to 0.28 us) and the driver margin
   (1.53 to 2.41 ns) held at all four. The comparator noise (0.14 to 0.24 mV) and
   the trip shift with mismatch (12 of 40 samples over 50 ps, up to 121 ps) missed
   there as at the listed corners. The latch bench found no operating point at ss
   and -40 C, at either supply, until both options of the note on the wide rail
   pass were set, and then held its states at all four.

Layout
------

Extracted RAMP far heavier than its estimate
   The first drawing carried 0.70 pF of wiring load on RAMP against the 20 fF
   estimate: 0.40 pF to VSS, 0.14 pF to TH and 0.15 pF to T0 and T6 (make layout,
   Magic's extraction). Run from its extracted netlist in the whole circuit, code 64
   at typical fell from 19.5 to 14.2 MHz (osc bench). Three parts of the drawing
   gave most of it. The shield strips were 0.7 and 1.25 um wide in 1 um gaps, so
   they reached under the edge of every plate, and a strip ran over every RAMP
   track. The RAMP tracks of the columns above and below the trim core ran beside
   the trim tracks for their whole length. RAMP's bus lay 0.36 um from T0's.

   The shield now covers only the gaps over TH and trim tracks, with strips of
   0.3 um centred in the TH gaps, and RAMP's tracks have none. RAMP's units fill the
   columns outside the trim core, and TH fills the core's columns, both still in
   point-symmetric pairs. RAMP's bus is 1.1 um from the next one. The load is now
   0.27 pF: 0.16 pF to VSS, 0.11 pF to TH and 10 fF to the trim inputs. Most of what
   remains is the plates' own, beside TH plates and over the substrate. RAMP's
   coupling to fg rose from 99 to 105 fF, and TH's wiring load fell from 0.84 to
   0.57 pF (same runs).

Narrow shield opened the trim tracks to fg
   With a 0.3 um strip in every gap, each trim input's wiring to fg rose by about
   0.35 fF, and T0's from 0.58 to 0.93 fF, 5% of its unit (make layout). In the
   trim core's columns fg crosses the gaps right above the trim tracks. Those gaps
   are now closed by a patch over the trim tracks that spans the gap between the
   plates, and T0 is back at 0.61 fF.

Trim tracks packed too closely
   Packing the trim tracks at 0.42 um, to keep them away from RAMP's tracks, raised
   the coupling between neighbouring trim inputs from 191 to 269 fF (T0 to T1, make
   layout). With RAMP out of the core's columns the tracks are back at 0.5 um, and a
   VSS track takes each empty RAMP boundary inside the core, since there T0 faced
   the T6 track of the next column through 25 fF.

Uneven trim steps on the extracted comparator
   With the extracted comparator in the whole circuit, the steps into codes with bit
   0 set and bit 1 clear read -0.10 to -0.16%, and the largest step was 0.90%, where
   the schematic gave 0.42% (coderange, typical). The static law is not the cause.
   Computed with scripts/fgic.tcl from the extracted couplings, every step into a
   code ending in 01 moves FG by 0.54 mV, as the other steps do. The cause is the
   charge that T0's wiring drew from VREF. T0's track ran up all 15 core columns,
   which gave T0 0.35 pF of wiring (193 fF of it to T1) against its 6.3 fF unit.
   With T0 set and T1 clear the rail charges all of it from the VREF reservoir, and
   with T1 also set the 193 fF moves at both ends and draws nothing. In the
   drvsettle deck run at codes 112 and 113 (typical, extracted comparator), VREF
   3 ns after ARM was 9.8 mV lower at code 113, and every set bit fell with it, so
   FG at the earliest release was 1.03 mV lower at code 113 than at code 112.

   Each trim track now runs only in the columns that hold units of its bit, up to
   its highest unit, and the tracks present in a column are spread across it. T0's
   wiring fell to 25.5 fF, T0 to T1 to 8.6 fF, and T6's from 454 to 290 fF (make
   layout). In the same deck the two codes are 0.8 mV apart on VREF, and FG rises by
   0.38 mV into code 113. The steps into 113, 117, 121 and 125 now read 0.315,
   0.331, 0.315 and 0.328% (coderange, typical, with the faster comparator below).
   The largest step is still 0.54% at code 64, with 0.53% at code 112, so the
   trim_step row misses on the extracted comparator. Both are carries in which
   several low bits clear, and the schematic reads 0.43 and 0.45% there in a run of
   the same day (coderange, typical). The low bits still carry more wiring for each unit
   (T0 25.5 fF, T3 13.2 fF, T6 4.5 fF) and draw more from VREF, and T6's wiring to
   fg alone makes the static step into code 64 1.2 mean steps.

Comparator twice as slow when extracted
   The delay from the ideal trip level to TRIP was 1.72 ns on the schematic and
   3.33 ns on the extracted comparator (fgdelay, typical). The channel tracks of the
   first stage's output (out) and of the mirror's gate (dio) ran from the mirror to
   the far end of a 54 um pair, 0.4 um from tail and from each other, so out carried
   28 fF and dio 34 fF of wiring. The pair now sits under the mirror, in four-finger
   cells, and is 35 um long. Every even-fingered device places its sources on the
   outer columns, so that the drains on out, dio and stage are shared. An empty
   track lies on each side of dio and of out. Supply sources tie to the rails on
   Metal1, since their via stacks sat 0.37 um from each drain stack and gave out,
   dio and stage most of their load to VDD. Out now carries 11.4 fF, dio 13.2 fF and
   stage 10.8 fF, and the delay is 2.69 ns (fgdelay, typical). With the wiring on
   the comparator's inner nodes removed from the extraction the delay is 2.04 ns,
   and out and stage each add about 0.4 ns of what remains. The trip shift over
   supply and temperature stays at 19.2 ps (fgtrip, typical). Moving armed and sink
   down beside the NMOS row cut stage to 9.5 fF but gave 2.72 ns, so it was not
   kept. The row stays open.

Magic flags MIM.e on every kit MIM unit
   Magic's full rules report 3220 MIM.e errors ("MiM cap spacing to unrelated
   metal6 < 0.6um") on fgcomp and nothing else, while the kit's KLayout deck, which
   checks the same rule (TopMetal1 space to MIM, 0.6 um), passes the array. Drawn
   alone from the kit's generator, one 2 x 2 um cap_cmim already gives 4 MIM.e
   boxes, the 0.2 um band between the MIM edge and its own contact, and two units
   2.2 um apart and unconnected give 8, four each, so the units do not interact.
   Magic's default style drc(fast) reports nothing on the single unit, since MIM.e
   exists only in the full style. The flagged metal is the unit's own, so the rule
   is misread rather than broken. layout/drc.tcl counts MIM.e apart and fails on
   any other Magic rule, tests/mim.test draws both cases from the generator and
   fails if the counts change or another rule appears, and the pending list keeps
   a 'tool:' row for it. The sign-off's own DRC of fgcomp runs the kit's KLayout
   deck and passes.

Behavioural model
-----------------

Threshold swing short of the law
   In the running circuit the ramp rises 1.5 to 2.3% less than the law's swing
   VREF * (C_TH - code * C_U) / C_R before the gate crosses VB, and the shortfall
   grows towards code 127 (0.98511 of the law at code 0 and 0.98275 at code 127 at
   typical, model bench). The first fit took one gain, the mean of the two, and the
   model missed by 0.236%, 0.191% and 0.554% at the three corners, too fast at code
   0 and too slow at code 127. The swing is now fitted as a gain and an offset
   (V_OS, -1.6 to -2.9 mV at the ramp), and the model misses by 0.161%, 0.188% and
   0.324% (`signoff sim` of model on commit bf168b5).

Ramp slower in the running circuit than in the ramp bench
   At fast_hot the whole circuit's ramps, taken with the converter's DC current at
   their filtered VREF, read a ramp capacitance 0.46% above the ramp bench's (0.10%
   at typical and -0.06% at slow_cold), which leaves the model 0.3% fast at code 0.
   VREF at the converter moves under 0.1% within a ramp, the DC current follows
   VREF within 0.002%, and a ramp bench whose other converter output falls from
   0.41 V to the held level at the release moved the figure by -0.08%, so none of
   these is the cause. The running ramp leads the bench's over its first 0.1 V and
   lags it at 0.4 V (typical), so its current sags during the ramp. The cause is
   not found yet, and the card keeps the ramp bench's figure.

Model blind to a single bit's count
   The first model took C_U as the seven trim inputs' total over 127 and the code
   as the binary number, so a bit drawn with the wrong count of units only scaled
   C_U and left the model's steps even. Each bit now has its own weight w0 to w6,
   its coupling from the netlist in units of C_U. With the circuit's array the
   weights are exactly 1 to 64 and every figure of the model bench is unchanged;
   with bit 6 at 32 units the model's largest step reads 9.66% into code 64
   (`signoff sim` of model at typical on a patched export of commit eba8055).
   OpenVAF takes ``units`` as a keyword, so the model's sum is named ``weight``.

Trim search
-----------

Search stopped seven codes from the best
   The first d_cosim run counted CLK over 100 tester cycles of 10 ns, a target of
   20 counts, so one count was 5% of the frequency against steps of 0.3 to 0.45%,
   and the search ended at code 80 against a best code of 73. The window is now
   sized by count, so that one count is at most half the card's smallest step
   (about 720 to 750 counts), and every search ends on the best code or one code
   from it (trimsearch bench, ``signoff sim`` on commit 16cf9d9).

CLK counted twice through the input bridge
   An input bridge with two thresholds leaves a level between them unknown, and
   Icarus takes both 0 to X and X to 1 as rising edges, so each CLK edge and each
   tester clock edge counted twice. The bridge has one threshold, at VDD/2.

Time step cut at every edge of a loaded CLK
   A 20 fF load on the model's 1 kOhm CLK output took 9 times the time points of
   the same 100 us without it, and a 0.3 ns step cap took 28 times the points for
   the same seven counts. The search bench leaves CLK unloaded and caps the step at
   10 ns, since the count needs one time point in every half period (16.8 ns at
   the fastest code).

Synthesis missed the clock period
   The platform's synthesis reads the clock period from the SDC with sed and found
   none in a period set from a Tcl variable, so the flow's configuration gives
   ABC_CLOCK_PERIOD_IN_PS itself.

Density rules flagged on the routed block
   The kit's KLayout deck flags 14 markers of the global density and coverage
   rules on the routed trim search, and 10 after the flow's metal fill, since the
   flow has no Activ fill. These rules are judged on the whole chip after its own
   fill, so the trimflow bench counts them apart (density_markers) and judges every
   other rule (trimflow, ``signoff sim`` on commit 82636c8).

Testbenches
-----------

Step bench read the references' memory
   The first half-circuit step bench changed the code in every period and read steps
   of 0.8 to 8% instead of about 0.4%. FG's level at each release moved by 1.2 to
   1.6 mV for one code against the 0.53 mV of the capacitor law, because VB's
   stand-in (10 pF behind some 6 kOhm) and the single reservoir on VREF carried the
   previous code's charge into the next period, and the ramp ran on to VDD in the
   long active half. The bench now holds each code for two periods and measures the
   second, stops the ramp current once TRIP rises, and takes VREF and VB from ideal
   sources, so that it shows the array and the comparator. Its 10 mismatch samples
   at typical gave largest steps of 0.43 to 0.48% (fgstep).

Duty run too short at slow_cold
   The duty bench ran 360 ns from its .ic lines and needs seven rising edges, which
   a period of 63 ns at slow_cold, and three of the typical mismatch samples, did
   not give, so those samples gave no value in CI. The duty bench now lengthens its
   run from the first period it sees, as the trim bench does (10 samples at
   slow_cold, 49.46 to 50.73%, from `signoff sim` of the duty bench).

Code range quarters started unsettled
   The code-range sweep of all 128 codes in one transient ran for over an hour at
   slow_cold, so the bench now steps each quarter of the range in a run of its own,
   four runs at once. With each later run starting one code early, code 95 read
   25.16 MHz at the end of one run and 25.30 MHz (0.54% apart) at the start of the
   next, since VREF was still settling from the .ic lines. Starting each run four
   codes early brought the three seams within 0.008% (coderange, fast_hot).

Steps after a carry read from one period
   Each code's frequency was one period in a window of 1.7 periods, taken right
   after the code changed. At fast_hot the step into code 96, where six bits flip,
   read 0.578% and the step into code 97 only 0.103%, while both should be near
   0.34%. The coderange bench now runs each code from its own .ic start, and the
   stepped sweep is gone.

Frequency depended on the length of the run
   The first per-code runs measured the last five periods, and a run that had been
   lengthened put its window later. Code 127 then read 0.56% away from code 126's
   run (coderange, typical, first cut), because the .ic start is still settling
   VREF's sag for the first few periods. Every frequency is now taken over the same
   five periods after the first, whatever the run's length. The same error had
   made the fgleak bench's 10 nA shift read 0.24% at fast_hot, and with the fixed
   window it reads 0.035%, a tenth of the 100 nA shift as it should.

Starts off the running state with the larger reservoir
   With the 80 pF reservoir and the precharge capacitors, code 127 at slow_cold
   drifted from 47.7 to 49.8 ns over ten periods from its .ic start, and the step
   bench's numerical error read 0.0078% (coderange, slow_cold). Three things were
   off (1.5 us runs from the .ic lines at all three corners). VREF's running level
   came from a period law of typical, so it started 13 mV low at slow_cold; VB,
   taken from the converter's operating point at that level, started 7 mV low and
   settles over some 15 periods. The precharge capacitors started up to 30 mV from
   their levels. And half A's gate started 5 to 8 mV above where a real refresh
   leaves it, the same at every corner, which the weak refresh at slow_cold, with
   its PMOS well then at VDD (Floating-gate comparator and drivers, "Refresh switch far weaker than sized at
   slow_cold") carries over ten periods. The start now takes each corner's charge
   and period law for VREF's sag, a steady-state law for the precharge levels, and
   half A's gate at the measured offset below the charge equation. Code 127 at
   slow_cold then stays within 0.45% of its settled period from the first period
   and code 0 within 0.05%, and typical and fast_hot within 0.2% (0.3 to 0.8 us runs
   from the .ic lines).

No operating point at -40 C in the trim grid
   The CI run of the tree with the refresh switch's well at VB gave no value for
   trimmed_frequency and the three drift rows, because six of the 88 trim decks at
   -40 C (typical sample 5 at 1.2 V and code 76, and slow_cold samples 2, 5, 6, 7
   and 9 at codes 121 to 125) found no operating point: dynamic gmin, true gmin,
   source stepping and the transient operating point all failed, and every node
   read NaN. Run again alone, the six decks failed the same way, and stepping
   their temperature from -40 to -39.88 C in 60 runs gave 18 failures scattered
   with no order, while the operating points that were found agreed within 10 mV.
   The solution is smooth and the path to it is not. The failing runs warn of
   voltages beyond the rppd model's vmax on the converter's resistors, and ngspice
   names a singular matrix at the node between two rppd sections of R in series
   (xr.bar and the inner node of xr.xbar2): Newton's first steps from all nodes at
   zero put large voltages across those sections, their conductance collapses and
   the node between them is left with none. A stronger pivot ratio, more gmin or
   source steps, a smaller gmin factor, node damping, and an rshunt of 1e10 to
   1e15 Ohm each cured some of the 18 runs and not others, and a .nodeset of the
   converter's nodes alone cured none (17 of the 60 still failed). A .nodeset of
   every node at the same sample's operating point at 27 C cured all 18. Every
   whole-circuit deck now starts its operating point from the operating point of
   the same circuit at 1.2 V, 27 C and code 64, read once a bench run
   (start::guess); the .nodeset steers only the first iterations, and the .ic
   lines still set the start. The trim bench at slow_cold with 7 samples then ran
   every deck, samples 2, 5, 6 and 7 among them, and the three samples that had run
   before gave their trimmed error within 0.002 points and their drifts within
   0.4 ps and 0.0003 mV of the CI run (`signoff sim` of trim at slow_cold).

Test case left out of the commit
   The first guess's reader was first tested on a hand-written raw file in
   tests/cases, which passed in the working tree and failed in the clean clone of
   CI, because the project ignores every .raw file so that no waveform is
   committed. The case is now a .txt file with the same text.

Measures that feed later measures
   A .meas result cannot be used inside a later ``.meas par()``, and a ``find
   par(...)`` line made the transient operating point fail through the B sources
   that ngspice adds for it. Those benches measure inside a .control block.

Temperature in a .control loop
   ``option temp`` set before ``reset`` was ignored, because reset restores the
   deck's own ``.temp``. It is set after ``reset``.

One-half step bench blind to a reversed step
   The planted fault that leaves bit 6 with the 32 units of bit 5 made the step
   into code 64 fall by 9.96%, yet the fgstep bench printed a largest step of
   0.403%, because it took the largest of the signed steps. A step that reverses
   is as large a change of frequency as one that rises. The bench now takes the
   largest of their sizes, which leaves every figure of the unpatched circuit as
   it was, since all its steps rise, and the fault then reads 9.96%
   (``signoff sim`` of fgstep at typical with no mismatch, on a copy with the
   fault's patch).
