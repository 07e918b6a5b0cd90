# Andolin datasheet

Andolin is a 20 MHz relaxation oscillator for IHP SG13G2, delivered as a hard macro on
sg13_lv devices. You supply it from 1.08 to 1.32 V, and it runs from -40 to 125 C. It gives
a PLL or a timer a reference clock that you trim once, at 1.2 V and 27 C, with a 7-bit
code. Each of its two comparators has a multiple-input floating gate that sums the timing
ramp, a threshold input and the seven binary-weighted trim inputs through cap_cmim
capacitors, so the code moves the threshold with no resistor ladder in the signal path.

## Block diagram

```
 VREF ---> +--------+  IRA  +------+ RAMPA +----------+ TRIPA +-------+
           |  vtoi  |------>| ramp |------>| fgcomp A |------>|       |
 EN -----> | OTA, R |       +------+       +----------+       |       |
           | mirror |  IRB  +------+ RAMPB +----------+ TRIPB | latch |---> CLK
           |        |------>| ramp |------>| fgcomp B |------>|       |
           +--------+       +------+       +----------+       +-------+
              | VB, NBIAS, READY                 ^ TH, T0..T6     | PHA, PHB
              |                           +-------------+        |
 TRIM[6:0] ---+-------------------------->| trimdrv A,B |<-------+
                                          +-------------+
```

A V-to-I converter forces VREF across an rppd resistor R and mirrors I = VREF/R, about
40 uA, into two timing capacitors. One ramp rises while the other is held at zero. Each
ramp drives the floating gate of its comparator, and the first comparator to trip toggles
the phase latch, which swaps the halves. The idle half refreshes its gate to the bias VB
and sets its trim inputs for the next half period. The comparator trips when

    C_R * V_ramp = VREF * (C_TH - code * C_U)

so VREF cancels from the period, and a higher code gives a higher frequency. Half a period
is the ramp time plus the delay t_d from the crossing to the other ramp's release.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | |
| VREF | input | 0.4 V reference, driven through 1 kOhm |
| EN | input | enable, active high; low stops the converter, resets the latch and refreshes both gates |
| TRIM0 to TRIM6 | input | trim code, static CMOS levels; TRIM6 is the MSB |
| CLK | output | clock, full swing, rated into 50 fF |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| VREF | | 0.4 | | V |
| CLK load | | 50 | | fF |

## Electrical characteristics

Each figure gives its run and its view. "Schematic" is the transistor schematic of every
block, simulated with the kit's models; its devices carry no junction areas yet, and the
drawn comparator is 1.6 times slower than its schematic. "Model" is the Verilog-A model. The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V,
-40 C, worst-case resistors and capacitors) and fast_hot (ff, 1.32 V, 125 C, best-case).
Min and max are over the three corners, and over 10 mismatch samples a corner where the
row says so. Unless it says otherwise, a figure comes from the CI run of commit 00afea5 on
the schematic, and the CI run of commit 23d1599 gave every one of them again to the last
digit printed. The plots come from the run of commit 00afea5.

| Parameter | Conditions | Min | Typ | Max | Unit | View |
|---|---|---|---|---|---|---|
| Frequency error after trim | 1.08 to 1.32 V, -40 to 125 C, trimmed at 1.2 V and 27 C, 10 samples a corner | 0.35 | 0.55 | 1.33 | % | schematic |
| Frequency at code 64 | typical | | 19.65 | | MHz | schematic |
| Frequency at code 0 | untrimmed | 13.10 | 15.98 | 19.54 | MHz | schematic |
| Frequency at code 127 | untrimmed | 20.42 | 24.75 | 29.80 | MHz | schematic |
| Code of 20 MHz | on the period law fitted through 14 codes | 8.1 | 71.8 | 122.1 | | schematic |
| Largest step between adjacent codes | 14 codes a corner, the highest step of each kind | 0.40 | 0.43 | 0.44 | % | schematic |
| Largest step on one half | 10 samples at typical | 0.45 | 0.46 | 0.48 | % | schematic |
| Period jitter, rms | estimate from .noise | 46.7 | 47.5 | 51.1 | ps | schematic |
| First full-swing edge after EN | reset included | 0.40 | 0.49 | 0.64 | us | schematic |
| Duty cycle | 10 samples a corner | 49.57 | 50.15 | 50.95 | % | schematic |
| Supply current | typical, running | | 434 | | uA | schematic |
| Output swing | share of VDD, code 64 | 101.8 | 102.7 | 105.4 | % | schematic |
| Crossing-to-release delay t_d | code 64 | | 2.42 | | ns | schematic |
| Converter phase margin | | 55.6 | 57.4 | 59.6 | deg | schematic |
| Converter start-up to 1% | | 0.22 | 0.22 | 0.33 | us | schematic |

The jitter figure is an estimate from .noise of the comparator and the ramp current at the
threshold crossing, since ngspice has no periodic noise analysis and its devices are silent
in a transient. The specification asks for the trimmed frequency and the duty cycle on
extracted transistors. Those rows are met here on the schematic only, because the
whole circuit still runs the comparator's schematic (see Limitations).

The comparator is also drawn and signed off alone on its extracted netlist. Its trip point
moves 17.8 to 20.7 ps over supply and temperature (signoff run of fgcomp in the same CI
run, extracted).

![Trimmed frequency over temperature](plots/trimmed_frequency.png)

![Frequency against code](plots/frequency_code.png)

![Start-up from EN](plots/startup.png)

![The drawn comparator](../layout/fgcomp.png)

## Driving VREF and EN

Drive VREF from a 0.4 V reference through 1 kOhm, as every bench does. The converter
filters VREF with a time constant matched to that source, so that both ends of the
threshold-to-current ratio move together after EN rises. The macro takes
the period from the ratio of two capacitor charges that VREF sets alike, so VREF's own
value cancels, but its noise from 1 to 10 MHz reaches the ramp current and adds jitter.
The trim inputs go to VREF, never to VDD, so VREF must stay up whenever EN is high.

Raise EN with a clean edge once VDD and VREF are up. While EN is low the converter draws no
current, the latch is reset and both floating gates are refreshed to VB. After EN rises,
the converter starts, READY rises, both halves prepare, and half A is released. The first
full-swing CLK edge comes within 0.64 us at every corner. The frequency settles much later
than the first edge, so let it settle before you count for the trim. CLK is low while EN
is low.

Hold TRIM0 to TRIM6 static while the macro runs. A change of code acts at once on the
half that is running, and the period takes many periods to settle afterwards.

## Trimming

Trim each part once at 1.2 V and 27 C. The target is 20.084 MHz, 0.42% above 20 MHz, which
centres the typical part's drift over supply and temperature on 20 MHz.

The production trim (`scripts/trim.tcl`) measures code 32 and code 96 and takes the linear
period law T = a * (N - code) through them. It then measures the code nearest the law's
prediction and keeps it when the law puts the target within 0.4 codes of it, or else
measures its neighbour towards the target and keeps the nearer. A binary search takes over
when the prediction misses by more than two codes. Three or four measurements a part are
usual.

On a tester, the trim search (`rtl/trimsearch.sv`) does the same job in logic. It counts
CLK over a window of the tester clock, compares the count with a target and sets the code
by successive approximation from the MSB. You set the target to the target frequency times
the window length in seconds, and choose the window so that one count is at most half the
smallest step, about 740 counts (37 us at 20 MHz). A search takes 7 to 9 windows, and done
is asserted with the chosen code on trim.

The trim search's own figures, on the Verilog-A model's card of each corner at 1.2 V and
27 C, are in the trim search's notes (`rtl/README-ports.md`). In 12 searches over the three
cards, on codes and between codes, every search ended on the best code or one code from it
(`signoff sim` of trimsearch on commit 16cf9d9, model). Through the stock OpenROAD flow for
ihp-sg13g2, the search has 1683 placed cells, 1.591 ns of setup slack and 0.087 ns of hold
slack over the slow and fast corners with a 5% derate, and no routing or DRC violation,
the chip-level density rules aside (`signoff sim` of trimflow on commit 82636c8).

## Behavioural model

`model/andolin.va` is a Verilog-A model of the macro for OpenVAF, with the macro's pins. Its
half period follows the same law as the circuit,

    T/2 = C_eff * (VREF * (C_TH - W(code) * C_U) / C_R + V_OS) / I + t_d,    I = VREF / R(T, VDD)

where W(code) adds each set bit's own coupling in units of C_U, as drawn in the netlist.

Use it for long records and for the trim search's tests, where the transistors would take
hours. Include the card of your corner from `model/cards/` and place the model with it:

    .include model/cards/typical.lib
    n1 vdd 0 vref en t0 t1 t2 t3 t4 t5 t6 clk andolin_typical

Take the operating point with EN low and raise EN with an edge, because the model's phase
has no other DC path. The model leaves out the start-up, jitter and duty-cycle error, and
it takes a new code at once, without the slow settling that follows it in the circuit.

Each card is fitted by the model bench from block simulations at its corner: the ramp
current from the converter over supply and temperature, the capacitor ratios from the
comparator's netlist, the ramp capacitance from a converter, ramp and comparator run, and
t_d and the threshold's swing from short whole-circuit runs at codes 0 and 127 and at code
64 one step towards 1.2 V and 27 C. The model then agrees with whole-circuit transistor runs
on the comparator's schematic from .ic starts at five codes. Against the drawn comparator
its cards miss by far more than 1% at every corner.

| Model figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Largest frequency error against the transistors, codes 0, 32, 20 MHz, 96 and 127 | 0.161% | 0.188% | 0.324% |
| Largest step over 128 codes | 0.428% | 0.437% | 0.412% |
| Code of 20 MHz | 71.9 | 122.6 | 7.1 |

These come from `signoff sim` of the model bench on commit eba8055, one corner at a time,
and the CI run of commit 23d1599 gave the same figures.
The errors at codes 0 and 127 are not independent of the fit, since t_d and the threshold's
swing are measured on runs of those codes, while codes 32, 96 and the code of 20 MHz are.

## Limitations

The figures above meet the specification's rows except these, which stay open in the
project's list of open items with their best figures:

| Row | Limit | Best figure | State |
|---|---|---|---|
| Period jitter | 25 ps rms | 46.7 to 51.1 ps (estimate) | missed; the comparator's first stage integrates noise over a band near 1 GHz and the ramp current carries the converter's noise |
| Period jitter, stretch | 12 ps rms | 46.7 to 51.1 ps | missed |
| Trimmed frequency, stretch | 1% | 1.33% at slow_cold sample 9 | missed where the trim runs out of codes; the other 29 samples read 0.35 to 0.79% |
| Trimmed frequency and duty cycle on extracted transistors | as above | met on the schematic | missed with the drawn comparator: at slow_cold 20 MHz lies above its code range, so the trim fails there; the whole circuit still runs the comparator's schematic. The drawn comparator's wiring also makes its largest step 0.543% against 0.5% |
| Crossing-to-release delay (own row) | 2.0 ns | 2.42 ns at typical | missed |
| Comparator noise at FG (own row) | 0.065 mV | 0.161 mV at slow_cold | missed |

Further rows of the project's own on the drift of t_d, VREF and the held ramp, on charge
injection at the refresh switch and on the trip shift with mismatch are missed as well,
each with its figure in the project's list of open items. They bound terms of the trimmed
frequency, which itself is met on the comparator's schematic.
