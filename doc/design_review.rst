Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who read only the
specification, the locked limits, the plan and the kit's model files, and who worked
concrete cases through it by hand. Every finding below was fixed in the plan, and no
limit was eased. The last column gives the state of the test or run that covers each
finding in this tree: *run* (it runs in ``make check``), *pending* (it runs and its
figure is on the pending list), or *not yet built*.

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
     - run; 20 MHz falls at code 77 at typical, 126 at slow_cold and 17 at fast_hot, and
       the trim chose codes 122 to 127 at slow_cold and 6 to 17 at fast_hot, which miss
       the fix (pending)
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
     - run; the centring offset is not measured yet (trim target is 20 MHz)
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
     - run on the schematic; extracted not yet built
   * - 9
     - The CI time left out the fault reruns and the model bench, and cycle counting on
       transistors needs about 140 us a run.
     - costs margin on the 30 minute aim
     - period by interpolated crossings over five periods from .ic starts; cycle counting
       on the model
     - one trim run timed with signoff sim; the whole sign-off timed in CI
     - run; the last CI run took 64 minutes on 8 cores and 488 core-minutes, against
       the 30 minute aim (pending)
   * - 10
     - The NMOS pass devices to VREF have about 0.1 V of overdrive at slow_cold.
     - minor
     - wide pass devices
     - drvsettle bench at slow_cold, settling within the blanking delay
     - run
