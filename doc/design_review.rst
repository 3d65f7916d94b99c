Design review of the plan
=========================

The plan was reviewed before any design work, by reading and by hand calculation against the
specification and the locked limits. Each finding below came with a failing case. A second
reading of the plan added the cases S1 to S6. The first transistor cut was then read as netlists
and benches and run at its corners, at crossings of the specification's ranges, with fresh
mismatch seeds and against an oscillator whose phase noise is known in closed form, which gave
R10 to R20 and the headroom case H1. Once the core was drawn, the change of inductor and tail
current that its extraction forced was reviewed the same way, by reading and hand calculation on
the run logs, which gave C1 to C5. The drawn macro was then run from a clean clone and read
again, which gave R21 to R32. R21 to R28 and R31 are fixed, R30 is answered without a change,
and R29 and R32 come with the low-current mode. "Comes with" names the part that is not built
yet and will carry the check.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Trim at a fixed VTUNE of 0.9 V: the varactor's C-V midpoint moves from 0.7 V (ff) to
       1.2 V (ss), so a code trimmed to 2442 MHz tops out near 2475 MHz at ss.
     - high
     - Trim on the band edges: highest code reading at least the high guard at the VTUNE end
       where every code is fastest (0.3 V then, 1.5 V since the varactors were turned round),
       then at most the low guard at the other end, else FAIL.
     - tuning bench (edge search on transistors at every corner); logic bench (search windows
       at VTSEL 10 and the last one at 01, each side read in its own window, uneven spans, guard
       edges on both sides)
   * - R2
     - The model's lossless resonance reads 2.4% high at code 15 against 3.0 nH with 9 ohm.
     - high
     - The model solves for zero total susceptance with the series losses.
     - comes with the model (unit test: 3.0 nH, 9.0 ohm, 1.745 pF gives 2147 MHz)
   * - R3
     - A 13-bit counter at DIV4 misses setup at the slow corner.
     - high
     - A 2-bit prescaler at DIV4, the counter at DIV4/4.
     - rtl/zt_trim.sv; logic bench (each count against the source's frequency); the slack rows
       come with the flow
   * - R4
     - Loop gain 2.6 at tt becomes 2.0 at ss, 85 C, before mismatch and extraction.
     - high
     - At least 2.3 on the schematic at ss, 85 C, with the gain from NMOS width; every code at
       VTUNE 0.3, 0.9 and 1.5 V.
     - loopgain bench; the locked row on the extracted core comes with the layout
   * - R5
     - Unfiltered tail noise reaches the varactors through the tank common mode
       (about -120 dBc/Hz alone).
     - medium
     - vbp is filtered (high_po and MIM, pole far below 200 kHz); the phase noise bench
       injects at the tail node too.
     - phasenoise bench, its tail share
   * - R6
     - IBIAS alone needs about 100 ns to slew the tail gate, and the filter makes it worse.
     - medium
     - A timed fast charge path in zt_bias (boost phase, then a filter bypass).
     - startup bench (enable to 90% tail current, printed as tail_t90_ns)
   * - R7
     - The row text had the ratio inverted, and a single period drifts while the amplitude
       settles.
     - medium
     - LO rising edges between DIV4 edges k and k + 16.
     - tests/test_waveform.py (chirped 4:1 pair, swapped inputs, swallowed pulse, missing
       signal); top bench
   * - R8
     - The current budget left out the second buffer and a bias branch.
     - low
     - Budget updated to 7.85 mA.
     - top bench, each block's current
   * - R9
     - About 3 CPU hours of CI in serial benches.
     - medium
     - Command benches run their decks in parallel; CI prints each configuration's wall time.
     - .ci/run output
   * - S1
     - A code trimmed at 27 C and 1.8 V that just meets 2494 MHz loses its top channel when
       supply or temperature later adds capacitance; benches that search again at each corner
       do not see it.
     - high
     - The tuning bench trims at the production test condition (27 C, 1.8 V) at the corner's
       process and holds that code at the corner's own supply and temperature.
     - tuning bench
   * - S2
     - An oscillator that stops at VTUNE = 1.5 V reads 0 counts, which passes the "at most
       2390 MHz" window.
     - high
     - The last window must also read at least 1000 counts (2000 MHz).
     - logic bench (DIV4 stopped before and during the last window only)
   * - S3
     - The start-up run ends before the bias filter settles, so 90% is taken of a false final
       value.
     - high
     - The final amplitude and tail current come from a separate run that starts at the
       operating point with EN high. The tail current's 90% point is taken from its running
       mean, since its ripple at twice the carrier crossed first.
     - startup bench (settled run, then the enable run); project row bias_start;
       tests/test_bench_scripts.py
   * - S4
     - The estimate took only white noise; tail flicker at 1 MHz reaches the carrier through
       the ISF's mean.
     - medium
     - The density at 1 MHz (flicker included) multiplies the ISF's mean; the white density
       its harmonics.
     - phasenoise bench; tests/test_phase_noise.py
   * - S5
     - The divider is checked at one frequency only; it could lose pulses at the frequencies
       that trim visits.
     - medium
     - The top bench runs code 0 at VTUNE 0.3 V and code 15 at 1.5 V and prints the ratio
       farthest from 4.
     - top bench
   * - S6
     - The trim waits 16 reference cycles after a VTSEL change; a slow loop filter reads about
       30 MHz off.
     - medium
     - Wait 320 reference cycles; the datasheet gives the settling time that the user must
       meet.
     - logic bench (every window's wait after a BAND or VTSEL change, VTUNE starting at the
       rail); trim bench (loop-filter RC); the settling time goes in the datasheet, still to come
   * - R10
     - An ideal oscillator (3.0 nH with 9.0 ohm, 1.366 pF, noiseless tanh pair) has a closed-form
       phase noise of -125.4 dBc/Hz at 1 MHz. The bench read -155.7, and -117.2 with a noiseless
       80 mS common-mode load, because each node's total .noise density was referred through the
       operating point far from the carrier.
     - high
     - Each physical source has its own density and its own ISF, found with 3 fC at 32 phases
       across its own terminals: the inductor and the tank losses as 4kT Re(Y) at the carrier,
       each pair and tail device from .noise of the lone device at each phase's bias, flicker
       through the ISF's mean. The shares add.
     - tests/test_ideal_oscillator.py (the bench code reads -125.0 against -125.4, with and
       without the 80 mS load, tests/cases/); the bench's share table and superposition check
   * - R11
     - A tank that never starts gave t90_ns = 0.002 and swing_pk_v = 0 with exit 0, so
       startup_time passed a dead oscillator at ss, -40 C.
     - high
     - The settled run must show at least 0.1 V peak and 1.8 to 3.0 GHz, or the bench fails; the
       swing is held at -40 C too.
     - tests/test_bench_scripts.py (dead tank, an enable run that never starts, 1.2 and 3.6 GHz);
       project row swing_cold
   * - R12
     - Trimmed at 27 C and 1.8 V, the ss part read 2454.6 MHz at 85 C and 1.98 V, 30 MHz under
       2484. The 10 MHz guards carried no drift, and a corner passed or failed by where the code
       steps fell.
     - high
     - The drift from test to every crossing was measured (0.3 V edge down by up to 48 MHz,
       1.5 V edge up by up to 49 MHz on the schematic, 36 and 37 MHz on the extracted core),
       and the guards carry 50 MHz plus the count resolution: 2536 and 2348 MHz. A code then had to span 188 MHz plus a step, more than the 213 MHz of the
       first cut at ss, so the varactors are 400 a side, and the pair and bank were cut back to
       keep code 0 at ff above the high guard. The pushing itself was not cut; the headroom case
       H1, one of its sources, stays open.
     - tuning bench (drift_fmax_mhz, drift_fmin_mhz); project rows guard_high, guard_low and
       trim_at_test at every corner; doc/crossings.md (tuning at 15 crossings)
   * - R13
     - At ss, 85 C, 1.62 V with resistors and capacitors low, the CML latches stopped
       regenerating and DIV4 never toggled.
     - high
     - CML loads from l=7 to l=10 (l=8 was the shortest that toggled from 1.8 to 3.0 GHz
       there); that crossing is the corner ss_hot_rc_low of the sign-off configuration.
     - top bench at ss_hot_rc_low (function); project row function_mismatch
   * - R14
     - At ff, 1.98 V, 85 C, code 0, an off bank plate parked at VDD swung from 1.54 to 2.52 V
       against a switch gate at 0 V.
     - high
     - Off plates sit at a mid-rail node (250 kohm divider, 200 fF MIM, cut by EN) through
       low-threshold bit-driver pull-ups; the switch now sees 1.48 V, and the largest figure is
       the varactor's 1.57 V.
     - stress bench; project row device_stress at ff; stress cases among the crossings;
       tests/test_stress_post.py
   * - R15
     - With a crossed CML latch DIV4 stopped at code 15 and the top bench gave no figure, so the
       planted fault counted as no catch.
     - medium
     - When DIV4 gives too few edges the bench prints the ratio's lower bound (LO edges in the
       window over DIV4 edges plus one).
     - planted fault crossed_divider_latch (caught by function_tt); tests/test_bench_scripts.py
   * - R16
     - With EN low at ff, 85 C, 1.98 V the macro drew 103 uA, IBIAS included.
     - medium
     - The IBIAS pin opens in power-down, VBP and the diode node are pulled to VDD, and a
       standard-threshold switch cuts the pair's supply (3 mV drop): 5.3 uA.
     - powerdown bench (reference as a kit NMOS sink); project row powerdown_current at ff;
       three power-down crossings
   * - R17
     - The varactor model's well-to-substrate capacitance is a fixed 0.15 fF and the kit model
       has no n-well junction, while 320 devices in one well make about 1000 um2 of n-well.
     - medium
     - Each varactor has its own drawn well, 1963 um2 and 3808 um of edge a node. They carry
       the kit's RF n-well junction (rf_diode_ps2nw, with its substrate resistance), about
       79 fF with a Q near 2.4 at 2.44 GHz a node, in the schematic and in the merged
       extraction, where it replaces Magic's 235 fF of well capacitance. The junction's corner
       multipliers stay at the kit's tt values, because the library that the benches load has
       none (cells/zt_well_junction.spice).
     - the locked start-up and tuning rows on the extracted core; tests/test_well_junctions.py
   * - R18
     - The lumped inductor's 9.0 ohm has no temperature coefficient; near 10.8 ohm at 85 C the
       loop gain at ss falls by about 15%.
     - medium
     - The rows keep the specified inductor (now 6.125 ohm at 2.04 nH); loop gain and start-up
       with its hot 7.37 ohm are recorded among the crossings.
     - doc/crossings.md (ss_hot_low_inductor_hot)
   * - R19
     - .ci/run installed its Python packages into the first python3 on PATH, which a Debian
       python3 refuses.
     - low
     - A virtual environment under build/, with python3-venv from apt where missing.
     - .ci/run --install-only from a fresh clone with /usr/bin first on PATH and an empty HOME
   * - R20
     - The vbp filter's 12 us time constant outlasts any injection window, so the tail's
       baseband noise read almost nothing, while a static step of tail current moves the
       frequency by about -38 MHz/mA.
     - medium
     - The vbp line's noise enters as tail current through the tail's gm and the gain of a DC step
       of tail current, which must agree with the tail ISF's mean within 10% or within 1 MHz/mA
       (R26). VTUNE's 2 kohm goes through the tuning gain on its own line, kept out of the total.
     - phasenoise bench (vbp and VTUNE lines); make phasenoise-half-filter raises the vbp share by
       4.7 dB, not 6, because the tail gate's own 4 pF stays when the filter capacitor halves
   * - H1
     - At ss, -40 C, 1.62 V the NMOS Vgs, PMOS Vsg, tail Vdsat and 50 mV miss the supply by
       44 mV, and the tail gives 2.5 mA instead of 3.8 mA.
     - medium
     - None yet: three sizings fell short (doc/headroom.md), and the remedies left change the
       architecture. The rows still hold there.
     - headroom bench; signoff/pending headroom-ss-cold
   * - C1
     - The hot-inductor crossing (ss, 85 C, 1.62 V, 8.40 ohm instead of 7.00) reads a loop
       gain of 1.91 on the extracted core at code 15, VTUNE 1.5 V, against 2, and 1.86 worst
       of 30 mismatch samples.
     - high
     - None yet. The rows keep the specified inductor. The tail was raised from 4.0 to 5.0 mA;
       5.3 and 5.7 mA gave 1.996 and 2.011 without mismatch, because the tail leaves saturation
       at 1.62 V, and 5.7 mA slowed the bias start past its row, so the tail stayed at 5.0 mA.
       On the turned-round tank with a 5.3 mA tail the crossing reads 1.77 (7.37 ohm, make
       crossings on commit 90a287c).
     - doc/crossings.md (loopgain ss_hot_low_inductor_hot); signoff/pending crossing-inductor-hot
   * - C2
     - The extraction carried the wells' capacitance but not their substrate loss, so every
       extracted run left out a loss across the tank.
     - high
     - The wells carry the kit's RF n-well junction of their drawn area and perimeter in the
       schematic and the merged extraction (layout/well_junctions.py). Its smaller capacitance
       raised the band 2.9%, so the inductor went to 2.33 nH with 7.00 ohm; the loop gain at
       ss, 85 C is 2.18 worst of 30 samples.
     - startup_gain and the tuning rows on the extracted core; tests/test_well_junctions.py
   * - C3
     - The guards leave out the inductor's temperature coefficient. R/L is fixed by the Q, so a
       hot inductor (7.95 ohm for 6.605) moved a code on the low guard at ss from 2378 to about
       2398 MHz, 2 MHz from the limit.
     - medium
     - The rows keep the specified inductor, whose Q the specification gives at 27 C only; the
       drift of a hot inductor is not in the guards, and this case stays recorded here.
     - tuning bench at every corner (guard_low, guard_high)
   * - C4
     - A 100:1 mirror gives no more current at ss, -40 C, 1.62 V, where the tail is in triode,
       and that corner had not been run with mismatch on the final sizes.
     - medium
     - The sign-off run holds the loop gain at -40 and 85 C on 30 samples; the headroom case
       stays open as H1.
     - startup_gain (ss, -40 and 85 C, 30 samples); headroom bench
   * - C5
     - The tuning and guard figures were taken at 4.0 mA, before the mirror change.
     - low
     - The sign-off run and the crossings were run again on the final sizes.
     - tuning bench at every corner; doc/crossings.md
   * - R26
     - The phase-noise bench stopped on an oscillator with no tail pushing (the ideal oscillator
       with an 80 mS common-mode load and a loss to ground), because it held the tail gains from
       injection and from a DC step to a ratio of two numbers near zero, 0.19 and -0.001 MHz/mA
       in the runs of tests/test_ideal_oscillator.py at commit 78cfe3b.
     - low
     - Gains within 1 MHz/mA of each other agree whatever their ratio, and others must still
       agree within 10%. The ISF's mean is good to about 0.2 to 0.3 MHz/mA (0.19 above, and
       0.27 for the differential ISF at tt, whose mean should be zero), while the tail pushes
       -13.8 MHz/mA by injection and -14.4 MHz/mA by a DC step at tt, so at the real tail the
       ratio is the tighter test. The tt figures are from signoff sim signoff/zantank.toml
       phasenoise --corner tt --samples 0 at commit 8ae38c2.
     - tests/test_ideal_oscillator.py (that oscillator through the bench's tail-gain check and
       shares, -120.10 dBc/Hz against -120.47 in closed form in the same runs);
       tests/test_phase_noise.py (gains that disagree, at the tail's size and near zero, still
       fail); the phasenoise run above printed -119.24 dBc/Hz, every figure the same as at
       commit 8b7061d
   * - R27
     - On a fresh clone, make stopped for want of build/extracted/zt_pair.merged.spice, which
       only make layout built, and took its Python packages from the first python3 on PATH.
     - medium
     - The default target makes CI's Python environment with .ci/run --install-only where it
       is missing, then draws and extracts the core, and runs the top bench with that
       environment first on PATH. make test makes the environment the same way.
     - make on a fresh clone of commit e7ac3ec with an empty HOME (2 min 8 s): 2639.8 MHz at
       code 0 and VTUNE 1.5 V, 2217.4 MHz at code 15 and 0.3 V, ratio 4, 7.22 to 7.37 mA
   * - R21
     - Each of 800 varactors had its own n-well on a tank node. The kit's RF junction, which the
       netlists carried, gives a well's edge no capacitance; its plain junction puts about
       0.58 fF/um there, near 2 pF a node, and with it no code reached 2400 MHz.
     - high
     - The varactors are turned round: wells on VTUNE in one shared well of 4019 um2 and 298 um
       of edge, gates coupled to the tank through 9.8 pF of MIM and biased at 2/3 VDD through
       1 Mohm. The rows that must hold with either model run again with the plain junction
       swapped in (benches/spice_run.py, benches/deck_run.py).
     - rows startup_gain_plain_well, trim_at_test_plain_well, guard_high_plain_well,
       guard_low_plain_well, tuning_low_plain_well, tuning_high_plain_well, tank_q_plain_well
       and trim_covers_plain_well; tests/test_well_model.py (81.6 fF against 1953 fF for the
       first tank's node, the review's figures)
   * - R22
     - MID, cut in power-down, floated to VDD and took 1.5 us to come down after EN, so an off
       switch saw 2.51 V for 27 ns after every enable at ff; the stress row read a settled cycle
       at code 0 only.
     - medium
     - The bias chain is cut at its top, which holds MID (and VB and LOW) at VSS in power-down,
       and a low-resistance copy of the chain sets them in the enable window. The stress bench
       runs from the enable edge through the window and a settled cycle, at codes 0 and 15. It
       then found an on switch at 2.03 V (plates 80 mV below ground), so on bits' plates sit at
       LOW, 1/12 of VDD. The tank's common-mode ripple still rode on the on gates at VDD (2.025 V
       to the substrate), so the switches sit in an isolated p-well on LOW inside a deep n-well.
     - device_stress (ff, codes 0 and 15, enable edge and settled cycle); tests/test_stress_post.py
   * - R23
     - tank_q ran on an extraction without the wells' loss, which the macro's netlist had.
     - medium
     - The wells are off the tank, so zt_tank's own extraction carries every element on the
       tank nodes that the macro's does; the junction on VTUNE sees only the common mode.
     - tank_q (signoff/zt_tank.toml) and tank_q_plain_well (the macro's netlist of the tank)
   * - R24
     - With 100 fF more on each tank node, code 0 read under the high guard at ff at
       production test.
     - medium
     - The inductor is 2.04 nH with 6.125 ohm for the specified Q, which raised the band 7%.
       At a fixed Q the inductor's conductance at resonance follows the tank capacitance, so the
       loop gain lost only the capacitors' share, which grows with frequency.
     - row trim_loaded (tuning bench with tank_extra = 100f at every corner)
   * - R25
     - At ff, -40 C, 1.98 V the runs were void: an Error line from the varactor's cosh during
       gmin stepping.
     - medium
     - The benches start the varactor gates, VB and MID at their typical values, and sign-off's
       options give every node 1e15 ohm to ground, which lets the operating point converge
       there. ff_cold_high is a corner of signoff/zantank.toml, so every row without a corner
       list runs there and its drift is measured.
     - every unlisted row at ff_cold_high
   * - R28
     - The met5 trunks (3 um wide, 200 um long) added about 2.4 ohm to the inductor's 7.00 ohm
       and no row saw it.
     - high
     - The inductor ports sit on the tank's top edge beside the pair, the trunks are 75 um wide
       over the coupling capacitors and 50 um down to the bank, and layout/route.py computes
       the route from the drawn geometry at the kit's highest metal and via resistance at 85 C
       (0.33 ohm differential), which zantank_vco puts in series with the inductor in every run.
     - every zantank row (RROUTEP, RROUTEN); the route test of layout/route.py
   * - R29
     - A part trimmed in one tail-current mode and used in another misses the band.
     - high
     - comes with the low-current mode: a band code for each mode, trimmed in that mode
     - comes with the low-current mode (trim rows in each mode)
   * - R30
     - More tail current gives no margin at 1.62 V, where the tail leaves saturation.
     - high
     - No high-current mode. The tail went from 5.0 to 5.3 mA with the turned-round tank for
       2.6% of loop gain at ss, 85 C, with the boost sink at 24 units so the tail still starts
       within its row.
     - startup_gain, bias_start
   * - R31
     - Shared wells left on the tank put the RF junction's substrate resistance near the peak of
       its loss, and the two kit models disagreed on tank_q.
     - medium
     - The wells are on VTUNE (see R21), so neither model puts a junction on the tank.
     - tank_q; the plain-well rows of R21
   * - R32
     - Each mode's own rows and model fits would take CI past 30 minutes.
     - medium
     - comes with the low-current mode: the model takes the tail current as an input
     - comes with the low-current mode
   * - R33
     - The stress figures claimed every core device; the fast chain's head PMOS exceeds 1.98 V
       at the enable edge, 85 C.
     - medium
     - Datasheet and README name the devices read; the specification sets no rating.
     - no row reads the head
