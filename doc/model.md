# Real-number model of the VCO

zt_vco_model (model/zt_vco_model.sv) gives the LO frequency of the macro against VTUNE, the
band code, the supply and the temperature, and a DIV4 clock at a quarter of it, so that the
trim search can run in Icarus in place of the transistors. Its parameters come from AC runs
of the pair and tank and one transient of the oscillator, all made at the corner where the
model is used (benches/model_params.py). The model bench compares it with transistor
transients of the whole oscillator at every code and VTUNE 0.3, 0.9 and 1.5 V.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vtune | input, real | VTUNE in V |
| band | input, 4 bits | band code |
| vdd | input, real | supply in V |
| temp_c | input, real | temperature in C |
| en | input | low stops the oscillator: freq_hz is 0 and div4 is low |
| freq_hz | output, real | LO frequency in Hz |
| div4 | output | LO/4 as a clock, as DIV4 of the macro gives it |

The parameter file is named by the plusarg `+zt_params=FILE` and read at time 0. The model
stops with `$fatal` on a missing, unknown, repeated or out-of-range parameter, when the tank
has no resonance between 0.2 and 20 GHz, and when it cannot find a steady oscillation.
`+zt_debug` prints the swing, common mode, varactor capacitance and tail voltage of every
solution.

## How the frequency is found

The LO frequency is where the tank's total susceptance is zero. The susceptance is the sum of:

- the inductor with its series resistance, -wL/(R^2 + w^2 L^2);
- the fixed part of the tank (bank units that are off, well junctions, wiring, buffer input),
  as a capacitance and conductance over frequency, with a supply and a temperature term;
- each bit that is on, as a capacitor with its series resistance;
- the varactors, averaged over the swing, with their series loss;
- the pair, averaged over the swing.

For a lossy inductor alone this gives w^2 = 1/(LC) - R^2/L^2, which the unit test checks at
3.0 nH, 9.0 ohm and 1.745 pF (2147.2 MHz).

The two averages are where the work is. A describing function over a pure sine missed by
about 1% at tt (Design failures, "Model over a pure sine missed at tt"), because the swing is
not a sine. The tank's common mode
carries a second harmonic of about 30 mV, which the pair mixes into its fundamental, and
VTUNE rides on the swing at twice the carrier. So the model solves a harmonic balance.
Its unknowns are the frequency, the fundamental swing, the common mode, the second, fourth
and sixth harmonics of the common mode, the third, fifth and seventh of the differential
swing, and the mean voltage of the pair's tail node. Newton's method drives to zero the
fundamental current (real and imaginary), the DC common-mode current (the tank has no DC
path), the current at each harmonic, and the difference between what the pair draws over the
cycle and what the tail device gives at the tail node's mean.

Over one period (64 samples) the currents are:

- The pair as a quasi-static two-port: node p's DC current and its self and cross
  capacitances, tabulated over the half swing x and the common mode (node n is node p at -x).
  In the DC runs behind the tables the tail node settles at every point of the swing, while
  in the oscillator its capacitance holds it near its mean through the cycle. So each point
  also carries the tail voltage that its DC run found and the gain from the tail node to
  node p's current, and the model moves the current by that gain times the distance from the
  held tail voltage. The pair's common-mode admittance at the harmonics gets a linear term
  on top, taken from an AC run of the common mode at rest.
- The varactors, each a capacitor from a tank node to VTUNE with the C-V of the AC sweep.
  VTUNE is fed through a resistance, so at twice the carrier it floats: the charge of the
  varactors' gates and of VTUNE's own capacitance to ground (about 0.28 pF at tt) stays the
  same through the cycle. VTUNE is solved at every sample, and its ripple (near 140 mV peak
  to peak at mid-tune) moves the varactors' average capacitance by about 1%.
- The fixed part, the bits and the inductor are linear, at each harmonic's own frequency.

What the tables still miss of the pair's fundamental current is taken up by one conductance
and one capacitance across the tank (pair_extra_cond and pair_extra_cap). They are fitted so
that the model gives the reference transient's frequency and fundamental swing at code 8,
VTUNE 0.9 V, which makes that case exact. The other 47 cases of the bench are the test. The
fitted capacitance is negative at every corner (about -10 to -15 fF, against about 2 pF across
the tank), so without it the model reads a little too much capacitance at full swing.

A solve takes about 0.3 s in Icarus from a cold start, and far less when VTUNE moves a little,
because the last solution and its Jacobian are kept.

## Parameters

| Parameters | Meaning | From |
| --- | --- | --- |
| vdd_ref, temp_ref | condition of the file | the corner, or the condition asked for |
| cap_per_volt, cap_per_kelvin | supply and temperature terms of the fixed part | the model run on the same AC runs made one step towards production test in supply and in temperature |
| inductance, inductor_resistance | series L and R | AC of zt_inductor alone |
| fixed_cap_i, fixed_cond_i | fixed part over frequency | AC of the tank with the varactors at their low end, less their capacitance there |
| cap_bitK, res_bitK | what bit K adds, as series C and R | AC of the tank with that bit on |
| varactor_cap_i, varactor_res_i | each varactor's capacitance (node to VTUNE) against u = VTUNE less the node voltage, and the series loss it adds | AC sweep of VTUNE with the tank at the transient's common mode |
| vtune_cap | VTUNE's own capacitance to ground | AC of VTUNE with the tank nodes held, and of the tank's common mode with VTUNE floating and held |
| cm_cap_i, cm_cond_i, cm_cap_bitK | the tank's common-mode admittance without the varactors, and what each bit adds | AC of the common mode with VTUNE held |
| pair_current_i_j, pair_cap_self_i_j, pair_cap_cross_i_j | the pair's tables | DC and two AC runs at each point of the grid |
| pair_tail_volt_i_j, pair_tail_gain_i_j | the tail voltage at each point of the grid, and node p's current per volt of tail | the same DC runs, and a 1 MHz AC run from the pair's supply with both nodes held |
| tail_volt_first, tail_volt_step, tail_points, tail_current_i | the tail device's current against the tail voltage | every DC run of the grid, in 10 mV steps |
| pair_extra_cond, pair_extra_cap | what the pair's fundamental admittance lacks | fitted to the transient |
| pair_cm_cap_i, pair_cm_cond_i | the pair's common-mode admittance at rest beyond its tables | AC of the pair's common mode over frequency |
| start_amplitude, start_cm | where the balance starts, and the centre of the pair's grid | the transient at code 8, VTUNE 0.9 V |
| harmonics | harmonics in the balance (0 to 3) | 3 |

Tables over frequency run from 1.5 to 24 GHz in 0.5 GHz steps, the varactor table over u from
-1.2 to 2.0 V in 20 mV steps, and the pair's grid over x in 50 mV steps out to three quarters
of the transient's swing and over the common mode 0.16 V either side of the transient's.

## Making a parameter file

Inside a command bench, `model_params.make(folder, path)` runs the transient and the AC runs at
the corner and writes the file; `make(folder, path, temp=27, vdd=1.8)` makes one at production
test. From the command line, `python3 benches/model_params.py FILE` does the same with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set. A file is exact at its own condition.
Its supply and temperature terms are steps from it to production test, so a file made at a
corner also reads right at 1.8 V and 27 C, to the linear term, and the other way round.

A capacitor that a bench puts straight on the VTUNE pin must be added to vtune_cap. A loop
filter whose series resistor comes first needs nothing, since VTUNE still floats at twice
the carrier.

## Results

The model bench (`signoff sim signoff/zantank.toml model --corner CORNER`), on the extracted
pair and tank with the other blocks as schematics, prints freq_err_pct, the worst error of the
48 cases. The figures below are from the sign-off run of `.ci/run` on a clean clone of commit
fcca804. Each bench used three ngspice processes at once; alone on the machine the tt bench
took 400 s (980 core-seconds), and in CI, at a lower priority beside the other benches, about
15 minutes.

| Corner | freq_err_pct | Worst case | Model | Transistors |
| --- | --- | --- | --- | --- |
| tt | 0.245% | code 0, VTUNE 0.3 V | 2640.0 MHz | 2633.5 MHz |
| ss | 0.281% | code 0, VTUNE 0.3 V | 2770.3 MHz | 2762.6 MHz |
| ff | 0.148% | code 15, VTUNE 0.3 V | 2351.5 MHz | 2348.0 MHz |
| ss_hot_rc_low | 0.067% | code 5, VTUNE 0.3 V | 2613.5 MHz | 2611.8 MHz |

The specification's limit is 1%. At every corner the model reads highest at VTUNE 0.3 V, where
the varactors sit at their low end and the tank's capacitance is smallest. At 0.9 and 1.5 V it
stays within 0.08% of the transistors. The fitted pair terms were:

| Corner | pair_extra_cond | pair_extra_cap | Reference transient |
| --- | --- | --- | --- |
| tt | 0.146 mS | -15.1 fF | 2340.7 MHz |
| ss | 0.169 mS | -11.3 fF | 2461.1 MHz |
| ff | 0.010 mS | -13.7 fF | 2223.9 MHz |
| ss_hot_rc_low | 0.118 mS | -9.8 fF | 2448.4 MHz |

The reference transient runs 60 ns at 4 ps steps and is read from 30 ns on. The 48
comparison runs are the tuning bench's: 40 ns at 4 ps steps, read from 25 ns on. Against one
deck run for 100 ns and read from 70 ns on, at eight corner, code and VTUNE points, such a run
reads within 0.003% at VTUNE 0.3 and 1.5 V and at most 0.05% high at 0.9 V (ff, code 2),
where the VTUNE node is still settling through its 2 kohm source; 4 ps steps read 0.013%
lower than 3 ps steps.

## Tuning curves

The model bench also writes tuning.dat into its run folder (for example
build/signoff/zantank/spec/model/tt/tuning.dat). It holds the model's frequency at the corner for
every code and VTUNE from 0 to 1.8 V in 0.1 V steps, one line per point with the code, VTUNE
in V and the frequency in MHz (`8 0.9 2340.651` at tt, in the CI run on fcca804). No transistor run is made for it. At
tt the curves run from 2653.5 MHz (code 0, VTUNE 0 V) down to 2154.2 MHz (code 15, VTUNE 1.8 V).
