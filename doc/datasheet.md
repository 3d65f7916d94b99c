# zantank datasheet

zantank is a 2.44 GHz LC VCO hard macro on SKY130 for the radio of a wireless
microcontroller. A complementary cross-coupled NMOS/PMOS pair, fed from a PMOS tail, drives a
tank made of an off-core 2.04 nH inductor, a pair of accumulation-mode MOS varactors and a
4-bit binary-weighted bank of switched MIM capacitors. The varactors' wells sit on VTUNE, and
their gates face the tank through MIM coupling capacitors and are biased at 2/3 of the supply
through 1 Mohm, so the frequency rises with VTUNE. A CML-to-CMOS buffer gives the radio its
LO, and a divide-by-4 (a CML latch, then a TSPC stage) gives DIV4 to the PLL and to the trim
counter. The band code is set once per part at production test by zt_trim, a synthesisable
search that counts DIV4 against the 32 MHz reference. The pair, tail, varactors and bank are
drawn as a common-centroid core; the rest of the macro is a schematic with estimated wire
loads.

Every figure below names where it comes from: the schematic, the extracted core (pair and
tank drawn, the rest schematic) or the real-number model, and the run that made it.
"CI" is `.ci/run` on a clean clone of commit e7ac3ec: every configuration in signoff/ at
tt, ss, ff, ss_hot_rc_low and ff_cold_high, with the mismatch samples of the start-up and
divider rows. The crossings are those of doc/crossings.md, from one `make crossings` on
commit 90a287c (start-up and top cases on 16b2e2c) with the same core, tail and inductor.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | CMOS, high runs the oscillator, buffer and divider |
| IBIAS | current | 50 uA drawn out of the macro by the reference |
| VTUNE | input | 0.3 to 1.5 V from the PLL loop filter, positive gain |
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
| VTSEL[1:0] | output | 10 asks the PLL to hold VTUNE at 1.5 V, 01 at 0.3 V, 00 releases it |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
| --- | --- | --- | --- | --- |
| Supply | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| VTUNE in use | 0.3 | | 1.5 | V |
| Inductor (off core, across the inductor ports) | | 2.04 nH, 6.125 ohm series at 27 C | | |
| Reference clock | | 32 | | MHz |

The inductor's series resistance gives the specified Q of 5.65 at 2.7 GHz. Inside the macro
the met5 route from the pair to the inductor ports adds 0.33 ohm differential at 85 C
(0.20 ohm typical), from layout/route.py on the drawn core, and every figure below carries it.

## Electrical characteristics

The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high), ff
(1.98 V, 85 C, resistors and capacitors low), ss_hot_rc_low (ss at 1.62 V, 85 C, resistors
and capacitors low) and ff_cold_high (ff at 1.98 V, -40 C, resistors and capacitors low). The
start-up rows also run at ss with 85 C, and at ff with -40 C for the tail. A crossing is a case
of doc/crossings.md. "Extracted" is the drawn pair and tank from Magic's extraction with the
bias, buffer and divider as schematics. A blank min or max has no figure of its own.

| Parameter | Conditions | Min | Typ | Max | Unit | From |
| --- | --- | --- | --- | --- | --- | --- |
| Supply current, EN high | code 0, VTUNE 1.5 V; core, buffer, divider and bias | 6.13 (crossing ss, -40 C, R and C low); 6.15 at ss | 7.37 (tt) | 8.49 (ff) | mA | extracted, CI and crossings |
| Supply current, EN high | code 15, VTUNE 0.3 V | 5.89 (ss) | 7.22 (tt) | 8.38 (ff) | mA | extracted, CI |
| Power-down current | EN low, IBIAS pin included | | | 5.47 (crossing ff, 85 C, R and C high); 5.46 at ff | uA | extracted, CI and crossings |
| Start-up time | EN to 90% of the final amplitude, code 15, VTUNE 0.3 V | 16.8 (ff, -40 C) | 22.3 (tt) | 46.2 (ss, -40 C) | ns | extracted, CI; tt from the datasheet run |
| Tail start-up | EN to 90% of the tail current, filter empty | 17.2 (ff, -40 C) | 23.6 (tt) | 56.6 (ss, -40 C) | ns | extracted, CI |
| Differential swing | peak, code 15, VTUNE 0.3 V | 0.699 (crossing ff, 85 C, 1.62 V); 0.751 at ss, 85 C | 0.841 (tt) | 0.927 (crossing ss, -40 C, 1.98 V) | V | extracted, CI and crossings |
| Small-signal loop gain | worst code and VTUNE, 30 mismatch samples; zt_pair's negative conductance over the conductance of the rest of the tank, at zero susceptance | 2.03 (ss, 85 C, sample 18) | | 2.28 (ss, -40 C) | V/V | extracted, CI |
| Trimmed code, top of its range | VTUNE 1.5 V, at the use condition | 2508.7 (ff) | 2545.0 (tt) | 2598.6 (ss) | MHz | extracted, CI |
| Trimmed code, bottom of its range | VTUNE 0.3 V, at the use condition | 2276.4 (ff) | 2309.9 (tt) | 2377.7 (ss) | MHz | extracted, CI |
| Code on the high guard, top of its range | moved by the corner's drift | 2504.3 (ff) | 2536.0 (tt) | 2584.5 (ss) | MHz | extracted, CI |
| Code on the low guard, bottom of its range | moved by the corner's drift | 2333.0 (ff) | 2348.0 (tt) | 2388.9 (ss) | MHz | extracted, CI |
| Phase noise | 1 MHz offset, tt, code 5, VTUNE 0.9 V (estimate) | | -117.8 | | dBc/Hz | extracted, CI and the datasheet run |
| Divide ratio LO/DIV4 | every corner, 3 mismatch samples at ff and ss_hot_rc_low, every crossing | 4.000 | 4.000 | 4.000 | | extracted, CI and crossings |
| Largest voltage across the pair, tail, varactors and bank switches | 1.98 V, from the enable edge to a settled cycle, codes 0 and 15. The fast bias chain's head PMOS in zt_tank exceeds 1.98 V from drain to source just after the enable edge at a 1.98 V supply and 85 C. | | | 1.979 (ff, code 15, at the enable edge); 1.988 at crossings (see Limits not met) | V | extracted, CI and crossings |
| Tank Q | code 15, VTUNE 0.9 V, 2.44 GHz, zt_tank alone | 25.7 (tt, plain junction); 26.4 (tt, zt_tank alone) | | | | extracted, CI |
| Model against transistors | every code at VTUNE 0.3, 0.9 and 1.5 V | | 0.157 (tt) | 0.178 (ss) | % | model and extracted, CI |
| Trim time | START to DONE | | 3659 | 3659 | reference cycles | model, CI |
| Count of the transistor DIV4, less LO/8 | 64-cycle window, tt and ss | | +0.38 (tt), +0.10 (ss) | | counts | mixed-signal on extracted, CI |
| zt_trim slack | slow and fast sky130hd corners, 5% derate | 0.162 (setup, slow) | | | ns | routed logic, CI |

The varactor wells' junction has two models in the kit, and the netlists carry the RF one,
which gives a well's edge no capacitance. The tuning, trim and guard rows, the tank's Q and the
loop gain at ss also run with the plain junction swapped in (about 0.58 fF/um on the edge).
The wells sit on VTUNE, off the tank, so the two agree within 0.12% at production test (tt, ss, ff, ss_hot_rc_low and ff_cold_high in CI).

## Tuning

![Tuning curves](tuning.png)

The frequency rises with VTUNE, and code 0 is the highest band. A code spans far more than a
code step, so several codes cover the 2400 to 2484 MHz band at every corner and the trim picks
one of them. The curves come from the model at each corner, in the model bench runs that
`make datasheet` makes, on commit af46138. At every code and at VTUNE 0.3, 0.9 and
1.5 V the model lies within 0.18% (ss, code 0, VTUNE 1.5 V: 2739.9 MHz against 2735.0 MHz) of transistor transients of the whole oscillator on
the extracted core (CI).

| Corner | Code 0 at 1.5 V | Code 15 at 0.3 V | Span of one code | Code step | Mean gain | Steepest gain |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 2640 MHz | 2214 MHz | 212 to 257 MHz | 10.3 to 15.8 MHz | 177 to 214 MHz/V | 360 MHz/V |
| ss | 2740 MHz | 2263 MHz | 201 to 247 MHz | 13.7 to 20.7 MHz | 167 to 206 MHz/V | 363 MHz/V |
| ff | 2556 MHz | 2182 MHz | 208 to 243 MHz | 8.1 to 12.1 MHz | 173 to 202 MHz/V | 401 MHz/V |

The span of a code is its frequency at 1.5 V less that at 0.3 V, and the code step is the
frequency between neighbouring codes at one VTUNE from 0.3 to 1.5 V. The mean gain is taken
over 0.3 to 1.5 V. The gain is steepest at code 0, between 0.6 and 1.1 V of VTUNE as the
corner moves the varactors' C-V, and a PLL should size its loop for the steepest figure.

Supply pushing and temperature drift are taken from the tuning crossings of doc/crossings.md
(extracted core, code 6 at tt):

| Figure | Value | Unit |
| --- | --- | --- |
| Pushing at -40 C (1.62 to 1.98 V), 0.3 V edge | -58.6 | MHz/V |
| Pushing at 85 C, 0.3 V edge | -45.3 | MHz/V |
| Pushing at -40 C, 1.5 V edge | -113.6 | MHz/V |
| Pushing at 85 C, 1.5 V edge | -82.2 | MHz/V |
| Temperature drift at 1.62 V (-40 to 85 C), 0.3 V edge | -0.37 | MHz/K |
| Temperature drift at 1.98 V, 0.3 V edge | -0.33 | MHz/K |
| Temperature drift at 1.62 V, 1.5 V edge | -0.47 | MHz/K |
| Temperature drift at 1.98 V, 1.5 V edge | -0.38 | MHz/K |

Over the whole range the held code's edges move from their production-test values by at most
-37.9 MHz at the 1.5 V edge (tt, 85 C, 1.98 V) and +41.8 MHz at the 0.3 V edge (ss, -40 C,
1.62 V with R and C low), and by less each way at ff, -40 C, 1.98 V (-4.4 and +14.3 MHz). The trim guards below carry 50 MHz each way. A PLL that
needs the band at every condition must not rely on VTUNE outside 0.3 to 1.5 V.

## Enable and settling

With EN low the pair's supply switch and the IBIAS gate are open, and the bias chain of the
varactor gates is cut at its top, which holds VB, MID and LOW at VSS. When EN rises, the tail
starts through the bias filter's fast charge path, and for about 270 ns SETTLE_N turns on a
low-resistance copy of the bias chain that brings the varactor gates, MID and LOW to their
values while the oscillation grows. The gates' own 1 Mohm would take tens of microseconds.
A step of VTUNE couples into the gates through the varactors (about 0.2 V for a step from
0.3 to 1.5 V), and they return to VB through the 1 Mohm with a time constant of about 15 us.
A PLL sees this as a slow tail on its frequency after a large VTUNE step, well inside its
lock time. The trim waits for it before each window (see below).

## Production trim

The trim runs once per part at 27 C and 1.8 V, with the PLL open and its loop filter able to
force VTUNE to 0.3 V and 1.5 V on VTSEL's request. It trims on the band edges, because the
middle of the tuning curve moves with process while the edges do not. The count is read
through a 2-bit prescaler at DIV4 and a counter at DIV4/4 over a window of 256 reference
cycles, so a count is the LO frequency in MHz divided by 2 (2536 MHz reads 1268 counts).

1. Hold RST_N low for at least one CLK_REF cycle, release it, and pulse START.
2. zt_trim sets BAND to 8 and VTSEL to 10 and waits 1152 reference cycles (36 us). In that
   time the PLL's force switch and loop filter must bring VTUNE within 3 mV of 1.5 V from
   anywhere in its range, which is about 1 MHz at the steepest tuning gain. The filter of our
   trim bench (1 kohm switch, 10 kohm and 100 pF zero, 10 pF shunt) settles with a time
   constant of about 1.1 us. The longer wait is for the varactor gates, which the VTUNE step
   kicks and which then sit about 21 mV from VB, where a window reads under 1 MHz low.
3. A binary search from the top bit tries each code. It waits 16 cycles for the code to
   settle, counts for 256 cycles and reads the count 4 cycles after the window closes.
   A code reading at least 1268 counts (the high guard, 2536 MHz) keeps its bit, so the
   search ends on the lowest band that still reaches the high guard. If no bit was kept,
   code 0 gets a window of its own.
4. With the chosen code, VTSEL goes to 01 and after another 1152 cycles one more window must
   read at most 1174 counts (the low guard, 2348 MHz) and at least 1000 counts (2000 MHz,
   below which DIV4 is taken as dead).
5. DONE rises with BAND holding the code and VTSEL back at 00. FAIL rises with DONE if
   code 0 reads below the high guard, if the last window is above the low guard, or if it
   is under the floor. A failed part is rejected, since no code covers the band at every
   condition.

The gates' kick leaves each window's reading on the strict side: after the step to 1.5 V the
band reads low, and after the step to 0.3 V it reads high, so a code never passes that would
fail with the gates settled. The trim bench checks this at every corner against the band with
the gates at VB (at most 1.48 MHz, the strict way, at ff). The guards are 2484 MHz plus 50 MHz of drift plus the
count resolution, and 2400 MHz less the same. A code accepted at test therefore still covers
2400 to 2484 MHz from -40 to 85 C and 1.62 to 1.98 V. From START to DONE a trim takes
3659 reference cycles in the trim bench (114.3 us at 32 MHz; the
specification allows 4000), and a part that needs the code 0 window takes 277 cycles more.

## Phase noise

![Phase noise](phase_noise.png)

The phase noise is an estimate, because ngspice has no periodic noise analysis. Each noise
source gets its own density from .noise and its own impulse sensitivity from charge injected
across its terminals at 32 phases of a cycle, and the shares add. The curve is from the
phase-noise bench at tt, code 5, VTUNE 0.9 V (2437 MHz, 0.945 V differential peak), in the
runs that `make datasheet` makes, on commit af46138:

| Offset | 100 kHz | 300 kHz | 1 MHz | 3 MHz | 10 MHz |
| --- | --- | --- | --- | --- | --- |
| L(f) (dBc/Hz) | -82.9 | -101.1 | -117.8 | -129.0 | -139.8 |

At 1 MHz the largest shares are the vbp line (-123.7 dBc/Hz), the inductor's loss (-126.6),
the tail's two halves (-126.9 each), each NMOS of the pair (-128.5 and -129.0), the varactor
gates' bias (-129.7) and each PMOS (-130.8). Below 1 MHz the curve rises by about 30 dB a
decade, as flicker noise takes over. A PLL with a loop bandwidth of a few hundred kHz
suppresses most of that region. The same code on an ideal oscillator
(tests/test_ideal_oscillator.py) lands within 0.4 dB of the closed form.

The varactor gates' bias resistors make noise of their own. Above the pole of the 1 Mohm
with the gate node's capacitance, their voltage falls as 4kT/(R(2 pi f C)^2), and the gates'
mean moves the frequency by -343 MHz/V, which gives the -129.7 dBc/Hz above. The VTUNE line
is left out of the curve, because in use the PLL's loop filter sets its noise. The tuning
gain at this point is 292 MHz/V, so the 2 kohm source of our bench gives -118.5 dBc/Hz.
IBIAS is taken as noiseless. Its noise reaches the tail through the bias mirror and the vbp
filter (1 Mohm and 24 pF, a pole near 7 kHz), and a DC step of tail current moves the
frequency by -29.3 MHz/mA.

## Start-up

![Start-up](startup.png)

The plot shows the tank voltage and the pair's supply current from the start-up bench at tt,
27 C, 1.8 V, code 15 and VTUNE 0.3 V, from the run that `make datasheet` makes, on commit
16b2e2c. EN rises at 5 ns. The bias filter's fast charge path brings the tail to 90% of its
current in 23.6 ns, and the differential amplitude reaches 90% of its final value 22.3 ns
after EN, settling at 0.841 V differential peak (2217 MHz). The start-up rows at ss, 1.62 V,
-40 and 85 C are in the table above.

## Layout

![Core layout](core_layout.png)

The drawn core is described in doc/core_layout.md.

## Limits not met

These items stay open in signoff/pending, which CI prints, each with its attempts recorded.

| Item | Best figure | Where | Why it stays open |
| --- | --- | --- | --- |
| Switch stress at the enable edge | 1.982 to 1.988 V from an on switch's gate to its plates or well, code 15 | crossings with a 1.98 V supply at ss and tt, -40 C, ff, -40 C, and ss and tt, 85 C | within a nanosecond of the enable edge the gate sits at VDD over nodes still at VSS and rides the edge by a few mV; three attempts in doc/failures.md; 1.979 V at ff, the row's corner |
| Tail headroom | the tail in triode, 2.72 mA instead of 5.3 mA (the plan's headroom sum missed by 92 mV) | ss, -40 C, 1.62 V, R and C low (crossing) | three sizings in doc/headroom.md; start-up (39.4 ns) and loop gain (2.45) still meet their rows there |
| Inductor hot | loop gain 1.77, under the 2 of the start-up row | ss, 85 C, 1.62 V with the inductor at 7.37 ohm (crossing) | three tail currents recorded in doc/failures.md; the rows keep the specified 6.125 ohm at 27 C, and the oscillator still starts there in 31.6 ns with 0.60 V peak |
| Magic licon.16 on zt_tank | every varactor gate flagged as an uncontacted tap | Magic's full rules | tool: the kit generator's own cap_var_lvt cell shows the same, and the KLayout deck passes them |
