# zantank datasheet

zantank is a 2.44 GHz LC VCO hard macro on SKY130 for the radio of a wireless
microcontroller. A complementary cross-coupled NMOS/PMOS pair, fed from a PMOS tail, drives a
tank made of an off-core 2.33 nH inductor, a pair of accumulation-mode MOS varactors and a
4-bit binary-weighted bank of switched MIM capacitors. A CML-to-CMOS buffer gives the radio
its LO, and a divide-by-4 (a CML latch, then a TSPC stage) gives DIV4 to the PLL and to the
trim counter. The band code is set once per part at production test by zt_trim, a
synthesisable search that counts DIV4 against the 32 MHz reference. The pair, tail,
varactors and bank are drawn as a common-centroid core; the rest of the macro is a
schematic with estimated wire loads.

Every figure below names where it comes from: the schematic, the extracted core (pair and
tank drawn, the rest schematic) or the real-number model, and the run that made it.
"CI" is `.ci/run` on a clean clone of commit fcca804: every configuration in signoff/ at
tt, ss, ff and ss_hot_rc_low, with the mismatch samples of the start-up and divider rows.
The crossings are those of doc/crossings.md, from one `make crossings` on commit 274ed43 with
the same core, tail and inductor.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | CMOS, high runs the oscillator, buffer and divider |
| IBIAS | current | 50 uA drawn out of the macro by the reference |
| VTUNE | input | 0.3 to 1.5 V from the PLL loop filter, negative gain |
| BAND[3:0] | input | band code from the trim register, code 0 is the highest band |
| LO_P, LO_N | output | CMOS LO to the radio, 20 fF load each |
| DIV4 | output | CMOS LO/4, at most 750 MHz |

zt_trim runs on the reference clock and is placed beside the macro.

| Port | Direction | Description |
| --- | --- | --- |
| CLK_REF | input | 32 MHz reference |
| RST_N | input | synchronous reset, low active |
| START | input | a rising edge starts a trim |
| DIV4 | input | from the macro |
| BAND[3:0] | output | the code under test, then the chosen code |
| DONE | output | asserted when the trim has ended |
| FAIL | output | asserted with DONE when no code covers the band |
| VTSEL[1:0] | output | 01 asks the PLL to hold VTUNE at 0.3 V, 10 at 1.5 V, 00 releases it |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
| --- | --- | --- | --- | --- |
| Supply | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| VTUNE in use | 0.3 | | 1.5 | V |
| Inductor (off core, across the tank) | | 2.33 nH, 7.00 ohm series at 27 C | | |
| Reference clock | | 32 | | MHz |

## Electrical characteristics

The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high), ff
(1.98 V, 85 C, resistors and capacitors low) and ss_hot_rc_low (ss at 1.62 V, 85 C, resistors
and capacitors low). The start-up rows also run at ss with 85 C, and at ff for the tail. A
crossing is a case of doc/crossings.md (commit 274ed43). "Extracted" is the drawn pair and
tank from Magic's extraction with the bias, buffer and divider as schematics. A blank min or
max has no figure of its own.

| Parameter | Conditions | Min | Typ | Max | Unit | From |
| --- | --- | --- | --- | --- | --- | --- |
| Supply current, EN high | code 0, VTUNE 0.3 V; core, buffer, divider and bias | 5.95 (crossing ss, -40 C, R and C low) | 7.15 (tt) | 8.23 (ff) | mA | extracted, CI and crossings |
| Supply current, EN high | code 15, VTUNE 1.5 V | 5.74 (ss) | 6.97 (tt) | 8.09 (ff) | mA | extracted, CI |
| Power-down current | EN low, IBIAS pin included | | | 5.33 (crossing ff, 85 C, R and C high); 5.32 at ff | uA | extracted, crossings and CI |
| Start-up time | EN to 90% of the final amplitude, code 15, VTUNE 1.5 V | 35.5 (ss, 85 C) | 24.3 (tt) | 66.8 (ss, -40 C) | ns | extracted, CI; tt from the datasheet run |
| Tail start-up | EN to 90% of the tail current, filter empty | 17.8 (ff, -40 C) | 24.5 (tt) | 89.1 (ss, -40 C) | ns | extracted, CI |
| Differential swing | peak, code 15, VTUNE 1.5 V | 0.715 (crossing ff, 85 C, 1.62 V); 0.790 at ss, 85 C | 0.867 (tt) | 0.963 (crossing ss, -40 C, 1.98 V) | V | extracted, CI and crossings |
| Small-signal loop gain | worst code and VTUNE, 30 mismatch samples | 2.18 (ss, 85 C) | | 2.49 (ss, -40 C) | V/V | extracted, CI |
| Trimmed code, top of its range | VTUNE 0.3 V, at the use condition | 2523.4 (ff) | 2545.4 (tt) | 2602.8 (ss) | MHz | extracted, CI |
| Trimmed code, bottom of its range | VTUNE 1.5 V, at the use condition | 2230.7 (ff) | 2272.5 (tt) | 2345.5 (ss) | MHz | extracted, CI |
| Code on the high guard, top of its range | moved by the corner's drift | 2517.3 (ff) | 2536.0 (tt) | 2590.9 (ss) | MHz | extracted, CI |
| Code on the low guard, bottom of its range | moved by the corner's drift | 2331.5 (ss_hot_rc_low) | 2348.0 (tt) | 2385.1 (ss) | MHz | extracted, CI |
| Phase noise | 1 MHz offset, tt, code 5, VTUNE 0.9 V (estimate) | | -119.2 | | dBc/Hz | extracted, CI and the datasheet run |
| Divide ratio LO/DIV4 | every corner, 3 mismatch samples at ff and ss_hot_rc_low, every crossing | 4.000 | 4.000 | 4.000 | | extracted, CI and crossings |
| Largest voltage across a core device | ff, 1.98 V, over a cycle | | | 1.561 (crossing ff, 85 C, R and C high); 1.559 at ff | V | extracted, CI and crossings |
| Model against transistors | every code at VTUNE 0.3, 0.9 and 1.5 V | | 0.245 (tt) | 0.281 (ss) | % | model and extracted, CI |
| Trim time | START to DONE | | 1995 | 1995 | reference cycles | model, CI |
| Count of the transistor DIV4, less LO/8 | 64-cycle window, tt and ss | | -0.31 | | counts | mixed-signal on extracted, CI |
| zt_trim slack | slow and fast sky130hd corners, 5% derate | 0.143 (setup, slow) | | | ns | routed logic, CI |

## Tuning

![Tuning curves](tuning.png)

The frequency falls as VTUNE rises, and code 0 is the highest band. A code spans far more
than a code step, so several codes cover the 2400 to 2484 MHz band at every corner and the
trim picks one of them. The curves come from the model at each corner, in the model bench
runs that `make datasheet` makes, on commit ec83fe7. At every code and at VTUNE 0.3, 0.9 and
1.5 V the model lies within 0.28% of transistor transients of the whole oscillator on the
extracted core (worst at ss, code 0, VTUNE 0.3 V: 2770.3 MHz against 2762.6 MHz).

| Corner | Code 0 at 0.3 V | Code 15 at 1.5 V | Span of one code | Code step | Mean gain | Steepest gain |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 2640 MHz | 2156 MHz | 240 to 300 MHz | 11.1 to 18.6 MHz | -200 to -250 MHz/V | -389 MHz/V |
| ss | 2770 MHz | 2220 MHz | 229 to 300 MHz | 14.8 to 25.3 MHz | -191 to -250 MHz/V | -375 MHz/V |
| ff | 2540 MHz | 2103 MHz | 249 to 299 MHz | 8.5 to 13.9 MHz | -207 to -249 MHz/V | -443 MHz/V |

The span of a code is its frequency at 0.3 V less that at 1.5 V, and the code step is the
frequency between neighbouring codes at one VTUNE from 0.3 to 1.5 V. The mean gain is taken
over 0.3 to 1.5 V and is largest at code 0. The gain is steepest
near VTUNE 0.7 to 0.9 V, where the varactor's C-V steps, and a PLL should size its loop for
the steepest figure. The curves flatten above about 1.3 V, where the varactors are deep in
accumulation.

Supply pushing and temperature drift are taken from the tuning crossings of doc/crossings.md
(extracted core, code 5 at tt, the 0.3 V edge):

| Figure | Value | Unit |
| --- | --- | --- |
| Pushing at -40 C (1.62 to 1.98 V) | -99 | MHz/V |
| Pushing at 85 C | -66 | MHz/V |
| Temperature drift at 1.62 V (-40 to 85 C) | -0.52 | MHz/K |
| Temperature drift at 1.98 V | -0.43 | MHz/K |

Over the whole range the held code's edges move from their production-test values by at
most -38.8 MHz (the 0.3 V edge at ss, 85 C, 1.98 V) and +38.1 MHz (the 1.5 V edge at ss,
-40 C, 1.62 V with R and C low). The trim guards below carry 50 MHz each way. A PLL that
needs the band at every condition must not rely on VTUNE outside 0.3 to 1.5 V.

## Production trim

The trim runs once per part at 27 C and 1.8 V, with the PLL open and its loop filter able to
force VTUNE to 0.3 V and 1.5 V on VTSEL's request. It trims on the band edges, because the
middle of the tuning curve moves with process while the edges do not. The count is read
through a 2-bit prescaler at DIV4 and a counter at DIV4/4 over a window of 256 reference
cycles, so a count is the LO frequency in MHz divided by 2 (2536 MHz reads 1268 counts).

1. Hold RST_N low for at least one CLK_REF cycle, release it, and pulse START.
2. zt_trim sets VTSEL to 01 and waits 320 reference cycles (10 us). In that time the PLL's
   force switch and loop filter must bring VTUNE within 3 mV of 0.3 V from anywhere in its
   range, which is about 1 MHz at the steepest tuning gain. The filter of our trim bench
   (1 kohm switch, 10 kohm and 100 pF zero, 10 pF shunt) settles with a time constant of
   about 1.1 us and meets this with a wide margin.
3. A binary search from the top bit tries each code. It waits 16 cycles for the code to
   settle, counts for 256 cycles and reads the count 4 cycles after the window closes.
   A code reading at least 1268 counts (the high guard, 2536 MHz) keeps its bit.
4. With the chosen code, VTSEL goes to 10 and after another 320 cycles one more window must
   read at most 1174 counts (the low guard, 2348 MHz) and at least 1000 counts (2000 MHz,
   below which DIV4 is taken as dead).
5. DONE rises with BAND holding the code and VTSEL back at 00. FAIL rises with DONE if
   code 0 reads below the high guard, if the last window is above the low guard, or if it
   is under the floor. A failed part is rejected, since no code covers the band at every
   condition.

The guards are 2484 MHz plus 50 MHz of drift plus the count resolution, and 2400 MHz less
the same. A code accepted at test therefore still covers 2400 to 2484 MHz from -40 to 85 C
and 1.62 to 1.98 V, as far as measured: the drift at ff, -40 C, 1.98 V is not (see Limits not
met). From START to DONE a trim takes 1995 reference
cycles at every corner in the trim bench (62.3 us at 32 MHz; the specification allows 4000),
in the CI run named above.

## Phase noise

![Phase noise](phase_noise.png)

The phase noise is an estimate, because ngspice has no periodic noise analysis. Each noise
source gets its own density from .noise and its own impulse sensitivity from charge injected
across its terminals at 32 phases of a cycle, and the shares add. The curve is from the
phase-noise bench at tt, code 5, VTUNE 0.9 V (2384 MHz, 0.96 V differential peak), in the
runs that `make datasheet` makes, on commit ec83fe7:

| Offset | 100 kHz | 300 kHz | 1 MHz | 3 MHz | 10 MHz |
| --- | --- | --- | --- | --- | --- |
| L(f) (dBc/Hz) | -86.8 | -104.4 | -119.2 | -129.6 | -140.2 |

At 1 MHz the largest shares are the inductor's loss (-126.8 dBc/Hz), the vbp line
(-127.1), each NMOS of the pair (-127.2 and -127.3) and each PMOS (-130.4). Below 1 MHz the
curve rises by about 30 dB a decade, as flicker noise takes over. A PLL with a loop bandwidth
of a few hundred kHz suppresses most of that region. The same code on an ideal oscillator
(tests/test_ideal_oscillator.py) lands within 0.4 dB of the closed form.

The VTUNE line is left out of the curve, because in use the PLL's loop filter sets its
noise. The tuning gain at this point is -350.5 MHz/V, so 1 nV/rtHz on VTUNE gives
-132.1 dBc/Hz at 1 MHz, and the 2 kohm source of our bench gives -116.9 dBc/Hz. IBIAS is
taken as noiseless. Its noise reaches the tail through the bias mirror and the vbp filter
(500 kohm and 24 pF, a pole near 13 kHz), and a DC step of tail current moves the frequency
by -14.4 MHz/mA.

## Start-up

![Start-up](startup.png)

The plot shows the tank voltage and the pair's supply current from the start-up bench at tt,
27 C, 1.8 V, from the runs that `make datasheet` makes, on commit ec83fe7. EN rises at 5 ns. The bias filter's
fast charge path brings the tail to 90% of its current in 24.5 ns, and the differential
amplitude reaches 90% of its final value 24.3 ns after EN, settling at 0.867 V differential
peak (4.78 mA in the pair). The step in the current at about 75 ns is the end of the fast
charge. The filter bypass ends at about 275 ns, after this 250 ns run (the 400 ns run of
commit 42bf1a6 showed it as a second, smaller step), and vbp then settles onto the mirror's
diode. The start-up rows at ss, 1.62 V, -40 and 85 C are in the table above.

## Layout

![Core layout](core_layout.png)

The drawn core is described in doc/core_layout.md.

## Limits not met

These items stay open in signoff/pending, which CI prints, each with its attempts recorded.

| Item | Best figure | Where | Why it stays open |
| --- | --- | --- | --- |
| Tail headroom | the tail in triode, 2.6 mA instead of 5.0 mA (the plan's headroom sum missed by 84 mV) | ss, -40 C, 1.62 V, R and C low (crossing) | three sizings in doc/headroom.md; start-up (47.9 ns) and loop gain (2.63) still meet their rows there |
| Inductor hot | loop gain 1.91 (1.86 worst of 30 mismatch samples), under the 2 of the start-up row | ss, 85 C, 1.62 V with the inductor at 8.40 ohm (crossing) | three tail currents recorded in doc/failures.md; the rows keep the specified 7.00 ohm at 27 C, and the oscillator still starts there in 37.3 ns with 0.66 V peak |
| ff, -40 C, 1.98 V | no figure: the enabled macro's operating point does not converge in ngspice | crossing | the kit varactor's inner node goes singular or its cosh overflows; that crossing's drift is not in the guards |
| Magic licon.16 on zt_tank | 924 varactor gates flagged as uncontacted taps | Magic's full rules | tool: the kit generator's own cap_var_lvt cell shows the same, and the KLayout deck passes them |

