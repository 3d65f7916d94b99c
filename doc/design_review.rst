Design review of the plan
=========================

The plan was reviewed before any design work, by reading and by hand calculation against the
specification and the locked limits. Each finding below came with a failing case. A second
reading of the plan added the cases S1 to S6. "Comes with" names the part that is not built yet
and will carry the check.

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
     - Trim on the band edges: highest code reading at least 2494 MHz at VTUNE 0.3 V, then
       at most 2390 MHz at 1.5 V, else FAIL.
     - tuning bench (edge search on transistors at every corner); the logic case with two
       different tuning sides comes with the trim logic
   * - R2
     - The model's lossless resonance reads 2.4% high at code 15 against 3.0 nH with 9 ohm.
     - high
     - The model solves for zero total susceptance with the series losses.
     - comes with the model (unit test: 3.0 nH, 9.0 ohm, 1.745 pF gives 2147 MHz)
   * - R3
     - A 13-bit counter at DIV4 misses setup at the slow corner.
     - high
     - A 2-bit prescaler at DIV4, the counter at DIV4/4.
     - comes with the trim logic and its flow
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
     - comes with the trim logic (a case that stops DIV4 in that window only)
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
     - comes with the trim logic and the datasheet
