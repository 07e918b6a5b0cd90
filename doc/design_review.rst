Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who read only the
specification, the locked limits, the plan and the kit's model files, and who worked
concrete cases through it by hand. Findings 1 to 23 were fixed in the plan, and no
limit was eased. Findings 11 to 15 come from the review of the revision after the
first cut, and findings 16 to 18 from the review of an auto-zeroed refresh, which
was dropped. The last column gives the state of the test or run that covers each
finding in this tree: *run* (it runs in ``make check``), *pending* (it runs and its
figure is on the pending list), or *not yet built*. Findings 19 to 23 come from the
review of the revision after the drawn comparator, and finding 24 from a review of
the whole circuit on the drawn comparator.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - 20 MHz placed at typical codes 50 to 70 leaves fast_hot above 20 MHz at code 0
       (N = 342, RC at 0.80 of typical), so the code range misses 20 MHz there.
     - blocks code_range_low, trimmed_frequency
     - 20 MHz at typical at code 73 within 3, and at least 4 codes from either end at
       slow_cold and fast_hot
     - coderange bench at every corner, printing the 20 MHz code; trim bench printing
       each sample's code
     - run; 20 MHz falls at code 71.9 at typical, 122.1 at slow_cold and 8.3 at
       fast_hot on the fitted law (coderange, CI run of the tree with the refresh switch's well at VB), and the trim chose codes 69
       to 77 at typical, 118 to 126 at slow_cold and 3 to 11 at fast_hot (trim bench,
       30 samples, CI run of the tree with the first guess for every operating point)
   * - 2
     - C_U of 4 um2 with C_R of 1 pF puts the code-0 threshold at 0.82 V, which drives
       the mirror into triode at slow_cold for codes below 77.
     - blocks trim_step
     - C_R about 230 C_U, C_TH about 325 C_U, CT about 4.5 pF, timing capacitor about
       1.1 pF, code-0 threshold under 0.57 V
     - headroom bench (slow_cold, code 0, ramp peak and each mirror device's
       VDS - VDSAT); coderange step at slow_cold
     - run, as ramp peak and slope droop; VDS - VDSAT of each mirror device is not printed
   * - 3
     - Input-referred comparator noise integrated to 10 GHz gives about 90 ps for any
       circuit, and FG had no DC point for .noise.
     - blocks period_jitter
     - comparator term as the first stage's output noise over that node's slope at the
       crossing, FG held at the pair's balance found by a DC sweep
     - jitter bench printing each term; estimator tests (kT/C, single pole, doubled pole)
     - run; period_jitter pending
   * - 4
     - The jitter budget was set at the typical slope. At slow_cold's 15.4 mV/ns,
       0.34 mV a crossing is 31 ps a period.
     - blocks period_jitter at slow_cold
     - 0.27 mV a crossing at slow_cold's slope, split 0.20, 0.10, 0.095 and 0.053 mV
     - jitter bench at slow_cold and fast_hot, each term in mV and ps
     - run; period_jitter pending
   * - 5
     - The gain stage trips at the inverter's switching point, not at FG = VB, which
       moves 2 to 6 mV at the ramp from 1.2 to 1.08 V.
     - blocks trimmed_frequency unless the gain is above about 150
     - gain stage made of a PMOS copy of the mirror load over an NMOS current source,
       own budget line of 0.2%
     - fgtrip bench at 1.08, 1.2 and 1.32 V by -40, 27 and 125 C, printing the trip
       shift in ps
     - run; comparator_trip_shift pending
   * - 6
     - A 10% rhigh share and rhigh's wider corner spread leave up to 0.9% of resistor
       residual at fast_hot, 125 C.
     - blocks trimmed_frequency
     - rhigh share of 7 to 8%, t_d small and biased from I, production trim aimed at the
       centring offset, resistor line 0.45%
     - resistor bench printing R(T)/R(27 C) at each corner; trim bench's 125 C column
     - run; the rhigh share is now about 11%, which takes out part of the whole
       oscillator's typical temperature slope (125 C still reads 0.5 to 1.4% low at
       1.2 V), and the trim aims at a centring offset of 0.36% measured in eight
       typical samples
   * - 7
     - Discharge switch leakage rises about 140 times to 125 C and drops the frequency
       up to 0.36% there.
     - costs margin
     - off leakage under 10 nA at 125 C with two NMOS in series, own budget line 0.1%
     - rampleak bench at fast_hot; trim bench's 125 C column
     - run
   * - 8
     - A step of 0.463% at code 127 plus 0.1 LSB of DNL fails trim_step from code 123.
     - blocks trim_step
     - N - 127 = 212 and DNL under 0.06 LSB from code 112 up (common-centroid array)
     - coderange at every corner, on the schematic and again on the extracted fgcomp
     - run on the schematic, largest step 0.40 to 0.44% at the three corners and 0.45
       to 0.48% in 10 mismatch samples of one half (coderange and fgstep, CI run of commit
       eba6aa6, which ran every step from 111 to 127); the coderange bench now runs the
       highest step of each kind, bit 0 and the carries into bits 1 to 6, and gave the
       same steps at slow_cold (Design notes, "CI too long for a two-core machine");
       the extracted comparator is signed off alone, and in the whole circuit its
       wiring makes the largest step 0.543% (pending)
   * - 9
     - The CI time left out the fault reruns and the model bench, and cycle counting on
       transistors needs about 140 us a run.
     - costs margin on the 30 minute aim
     - period by interpolated crossings over five periods from .ic starts; cycle counting
       on the model
     - one trim run timed with signoff sim; the whole sign-off timed in CI
     - run; the period over three periods from .ic starts in the trim and duty
       benches and five in coderange; cycle counting runs only on the model, in the
       trimsearch bench (12 searches, 0.4 core-minutes); the model bench runs five
       codes from .ic starts, about 3 to 4 core-minutes a corner (``signoff sim`` of
       model); the faults rerun fgstep at typical, vtoi_loop and trimsearch; the CI
       run of commit 1289789, before the model, the trim search and the faults,
       took 56 minutes and 418 core-minutes on 8 cores, against the 30 minute aim
       (pending, ci_time)
   * - 10
     - The NMOS pass devices to VREF have about 0.1 V of overdrive at slow_cold.
     - minor
     - wide pass devices
     - drvsettle bench at slow_cold, settling within the blanking delay
     - run
   * - 11
     - Start-up deadlock in the revised sequence. At READY half A only opens its
       discharge switch, but A was never prepared, so its ramp climbs to the mirror's
       limit and never trips.
     - blocks startup at every corner
     - on every EN rise, once READY is high, both halves prepare with both ramps held,
       and only then is half A released; .ic starts begin in that state
     - startup bench at every corner, also from EN after EN was low for one period
     - run; startup at typical, slow_cold and fast_hot after the first EN rise and again after EN was low for 50 ns (0.46 and 0.46 us at typical, 0.59 and 0.56 us at slow_cold, 0.37 and 0.38 us at fast_hot, `signoff sim` of the startup bench)
   * - 12
     - The refresh captures FG while the ramp may still be discharging. A ramp 2.6 mV
       above its held level at the refresh opening makes the clock 0.45% slow at 125 C.
     - blocks trimmed_frequency at fast_hot if the switch shrinks
     - the refresh opens only after the ramp has settled within 0.05 mV of its held level
     - timing bench printing the ramp at the refresh opening less the ramp at release,
       codes 0 and 127, at every corner
     - pending; the held ramp moves 0.12 to 0.48 mV between the refresh opening and
       the release against 0.05 mV (timing, CI run of the tree with the refresh switch's well at VB), while the held-ramp bench
       reads -0.01 to +0.03 mV at typical ahead of the sequence
   * - 13
     - A follower that settles the drivers' VREF within 0.2 mV after each step needs
       0.2 mA or more, and a starved copy drifts about 1% with temperature.
     - blocks supply_current or trimmed_frequency
     - the requirement is on drift: at a fixed code and corner, VREF at the drivers moves
       0.2 mV or less and VB 0.1 mV or less over supply and temperature, at the refresh
       opening and at the crossing
     - trim bench printing both drifts over its grid of supply and temperature
     - pending; with the threshold's charge metered from a precharge capacitor and an
       80 pF reservoir, VREF drifts 0.084 to 0.122 mV at typical and fast_hot but 0.23
       to 0.33 mV at slow_cold, and VB 0.014 to 0.063 mV at all three corners, within
       its 0.1 mV (trim bench, 30 samples, CI run of the tree with the first guess for
       every operating point); two attempts on record
   * - 14
     - With t_d of 1.3 ns and C_TH of 325 units, N - 127 is 210.6 at slow_cold, and with
       0.06 LSB of DNL the step into 127 is 0.503%. A step taken from two frequencies
       with 0.05% of numerical error each is known only to about 0.1 points.
     - blocks trim_step at slow_cold
     - t_d of 1.6 to 2.0 ns, C_TH of 329 units, steps measured with 0.005% or less of
       numerical error
     - coderange bench at every corner printing N - 127 from the fitted law and the
       numerical error of the top step
     - run; C_TH of 329 units gives N - 127 of 231 at typical, 227 at slow_cold and
       241 at fast_hot, the largest step is 0.44% or less, and the top step's
       numerical error is 0.0043% or less (coderange, CI run of the tree with the refresh switch's well at VB); t_d is 2.42 ns at
       typical, above 2.0 ns (pending)
   * - 15
     - The CI budget overruns on the plan's own figures, about 38 minutes on 8 cores and
       150 on 2, past the 120 minute stop.
     - breaks the 30 minute aim, and CI would not land on 2 cores
     - 20 s for a 360 ns transient, .ic lines on every slow node, about 170 core-minutes
     - .ci/run printing its wall time and CPU minutes; timing bench printing the time of
       one 360 ns transient
     - pending; the shared trim rail and the leaner logic cut the deck from 520 to 323
       MOS, but the 360 ns run takes 65.6 s alone (timing bench, typical) against
       20 s, and the CI run of commit 1289789 took 56 minutes and
       418 core-minutes on 8 cores, most of it in the trim bench (ci_time)
   * - 16
     - An auto-zeroed refresh taken from the first stage's output gives a loop gain of
       about +19 (positive feedback), and taken from the gain stage about 35 degrees of
       phase margin.
     - blocks every frequency row
     - the option is dropped, and FG stays refreshed from VB
     - none needed
     - closed by the choice; fgcomp refreshes FG from VB
   * - 17
     - In unity feedback the stored level sits off the gain stage's trip level by
       (VDD - VSG - VB)/(A + 1), 12 mV at FG from 1.08 to 1.32 V.
     - blocks trimmed_frequency and comparator_trip_shift
     - the option is dropped, and the gain stage keeps the PMOS copy of the mirror load
     - fgtrip bench over supply and temperature
     - run; the trip shift is 18 to 21 ps at the three corners (fgtrip)
   * - 18
     - The feedback loop's time constant of 4 to 5.3 ns leaves 1.2 to 2.2 mV of the last
       overshoot in the stored level within t_p, about 0.55% at 125 C.
     - blocks trimmed_frequency at 125 C, or supply_current
     - the option is dropped, and the dominant mismatch term is cut by device area
     - trim bench with 10 samples printing the chosen codes; an own run with mismatch in
       one block at a time
     - pending; the input pair is 32 um2 a side; with mismatch drawn in one block at a
       time (make mismatch-blocks, 10 samples a block at typical, code 64) the spread
       before trim is 0.66% from fgcomp and 0.39% from vtoi once its OTA pair grew,
       and the comparator's trip shift over temperature reaches 120 ps in 10
       mismatch samples (fgtrip, pending)
   * - 19
     - The noise law counted one input device. Both count, so the first stage's
       variance is 2 kT gamma (1 + alpha) / (gm1 tau1), and with gm1 tau1 of 1e-12 S s
       the comparator gives 0.092 mV at FG and about 31 ps of period jitter at
       slow_cold, with fast_hot about 18% worse again.
     - blocks period_jitter at slow_cold and fast_hot
     - gm1 tau1 of about 2e-12 S s at slow_cold and 18% more at fast_hot
     - comparator_noise row at every corner; jitter bench at every corner
     - not yet built; the band-limited comparator is not drawn yet, and
       comparator_noise stays at 0.161 mV at slow_cold (pending)
   * - 20
     - The supply lines add to 710 uA with the comparators at 400 uA, and a 2 mS pair
       at the present gm/I needs about 210 uA a tail, about 720 uA in all.
     - blocks supply_current
     - gm from the inversion level, comparators at 390 uA together, vtoi 220 uA, logic
       40 uA, VB replica scaled to the pair
     - supply bench at typical
     - not yet built; the present comparator keeps the supply at 436 uA (supply,
       typical)
   * - 21
     - t_d of 2.0 ns at typical cannot hold with tau1 near 1 ns on top of 0.73 ns of
       latch and discharge path and a second stage that needs a 30 mV swing: about
       2.2 ns on the schematic, about 3 ns with finding 19's doubling in tau1.
     - breaks crossing_to_release and the code-73 placement
     - tau1 about 0.8 ns at typical within the 2.0 ns; the part that does not track
       R * C cut to about 1.2 ns; tau1 from R's rppd and rhigh mix; C_TH lowered by
       tau1 / a if N - 127 rises well above 214
     - timing bench (crossing_to_release), trim bench (td_drift), coderange bench
       (code_range_margin)
     - not yet built; t_d is 2.42 ns at typical (pending)
   * - 22
     - Degenerating the ramp outputs to gm/I of 3 needs about 0.26 V across the source
       resistor, which drops the mirror's compliance to about 0.52 V at 1.08 V and
       slow_cold, under the 0.60 V ramp peak at code 0.
     - breaks the headroom budget and the code-0 points at slow_cold
     - today's degeneration kept; the ramp outputs take a filtered copy of the mirror
       gate (6 pF or more), bypassed until READY
     - ramp_noise row at every corner; headroom bench; vtoi_loop in both states of the
       bypass
     - not yet built; headroom runs at slow_cold
   * - 23
     - Fewer and shorter transients alone leave the trim bench near 230 core-minutes
       and CI near 390, about 195 minutes on 2 cores.
     - CI would not finish on a 2-core machine, so nothing lands
     - the whole-circuit transient itself about twice as cheap through fewer devices and
       edges in the logic; three to five periods from the periodic state; the ten
       locked samples kept
     - .ci/run printing each bench's core-minutes and the total; timing bench printing
       the 360 ns run's Newton iterations, time points and MOS count
     - pending; a trim transient is 2.2 times cheaper in MOS times Newton iterations
       (3.75 against 8.24 million, code 32, typical) and a trim sample about 2.7 times
       (40.0 million against about 107 million, then 36.0 million with its runs sized
       from measured periods), but the CI run of commit 1289789 took 56 minutes and
       418 core-minutes on 8 cores, 246 of them in the trim bench, and the CI time
       stays on the pending list (ci_time) after four attempts
   * - 24
     - Drawn comparator: 20 MHz above slow_cold's code range; model cards miss. Periods
       settle slowly after EN or a code change.
     - blocks trimmed_frequency, model_agreement
     - redrawn comparator; documents state the settling
     - coderange, trim, model benches, extracted comparator
     - not yet built
