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
`+zt_debug` prints the swing, common mode, varactor capacitance, the gates' mean and swing,
VTUNE's ripple and the tail voltage of every solution.

## How the frequency is found

The LO frequency is where the tank's total susceptance is zero. The susceptance is the sum of:

- the inductor with its series resistance, -wL/(R^2 + w^2 L^2), where R includes the route from
  the tank nodes to the inductor ports (route_r);
- the fixed part of the tank (bank units that are off, the coupling capacitors' bottom plates,
  wiring, buffer input),
  as a capacitance and conductance over frequency, with a supply and a temperature term;
- each bit that is on, as a capacitor with its series resistance;
- the varactors behind their coupling capacitors, averaged over the gates' swing, with their
  series loss;
- the pair, averaged over the swing.

For a lossy inductor alone this gives w^2 = 1/(LC) - R^2/L^2, which the unit tests check at
3.0 nH, 9.0 ohm and 1.745 pF (2147.2 MHz), once with the 1.745 pF all fixed and once with part
of it a constant 1.0 pF varactor behind 9.8 pF. Further tests put a stepped C-V on either side
of the gates' swing, so that VTUNE, the supply through VB, and the gates' held charge each move
the tank from one plateau to the other by a known capacitance.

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
- The varactors. Each tank node reaches a varactor gate through a coupling capacitor (about
  9.8 pF), the gate rests at VB (2/3 of the supply) through 1 Mohm, and the wells are on VTUNE.
  The C-V is taken against the gate-to-well voltage, VB less VTUNE at rest. At the carrier
  neither the gates nor VTUNE (fed through a resistance) follow their DC paths, so the charge
  on each gate node and on the wells with VTUNE's own capacitance stays the same through the
  cycle. The two gates and VTUNE are solved at every sample for those charges. The gates see
  about nine tenths of the tank's swing, and VTUNE ripples at twice the carrier (0.20 V peak to
  peak at mid-tune in the model at tt on the schematic, 0.18 V in the transistor run).
- The gates' mean. VTUNE's mean is the pin's voltage, and the gates' mean sits at VB, as it
  does in a part once its enable window has precharged them, and as it does in the transistor
  runs, which start their slow nodes where that window leaves them (`spice_run.presettle`).
  With `+zt_gate_recovery` the gates instead keep their charge when VTUNE or the band steps,
  and their mean returns to VB through gate_resistance with the gate node's own capacitance.
  The trim bench runs the model this way, so that each window of a trim reads the band as
  the gates leave it after VTSEL's last step.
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
| cap_per_volt, cap_per_kelvin | supply and temperature terms of the fixed part, beyond VB's own move with the supply | the model run on the same AC runs made one step towards production test in supply and in temperature, against the model on the condition's own file at that step |
| inductance, inductor_resistance | series L and R, the route's route_r included | AC of zt_inductor alone, and route_r as the header of the run defines it |
| fixed_cap_i, fixed_cond_i | fixed part over frequency | AC of the tank with the varactors at their low end, less both varactor branches |
| cap_bitK, res_bitK | what bit K adds, as series C and R | AC of the tank with that bit on |
| coupling_cap | each gate's coupling capacitor | straight-line fit of the tank's capacitance against the gates' share of the swing over the VTUNE sweep |
| varactor_cap_i, varactor_res_i | one gate's capacitance to the wells against u, the gate-to-well voltage, and its series resistance | the same sweep, from the gates' share of the swing |
| gate_bias_ratio | VB over the supply | the gates' voltage at the operating point |
| gate_resistance | what returns the gates' mean to VB | a 10 kHz AC run of the gates' mean against VTUNE, with the varactors' capacitance at rest |
| vtune_cap | VTUNE's own capacitance to ground at twice the carrier | AC of VTUNE with the tank nodes held, less the two branches |
| cm_cap_i, cm_cond_i, cm_cap_bitK | the tank's common-mode admittance without the varactor branches, and what each bit adds | AC of the common mode with VTUNE held |
| pair_current_i_j, pair_cap_self_i_j, pair_cap_cross_i_j | the pair's tables | DC and two AC runs at each point of the grid |
| pair_tail_volt_i_j, pair_tail_gain_i_j | the tail voltage at each point of the grid, and node p's current per volt of tail | the same DC runs, and a 1 MHz AC run from the pair's supply with both nodes held |
| tail_volt_first, tail_volt_step, tail_points, tail_current_i | the tail device's current against the tail voltage | every DC run of the grid, in 10 mV steps |
| pair_extra_cond, pair_extra_cap | what the pair's fundamental admittance lacks | fitted to the transient |
| pair_cm_cap_i, pair_cm_cond_i | the pair's common-mode admittance at rest beyond its tables | AC of the pair's common mode over frequency |
| start_amplitude, start_cm | where the balance starts, and the centre of the pair's grid | the transient at code 8, VTUNE 0.9 V |
| harmonics | harmonics in the balance (0 to 3) | 3 |

Tables over frequency run from 1.5 to 24 GHz in 0.5 GHz steps, the varactor table over VTUNE
from -0.4 to 2.4 V in 20 mV steps (u from VB - 2.4 V to VB + 0.4 V, which covers the gates' swing
on top of VTUNE's range), and the pair's grid over x in 50 mV steps out to three quarters of the
transient's swing and over the common mode 0.16 V either side of the transient's.

The coupling capacitor is not read from the netlist. Each branch admits jwCc(1 - r) at its node,
where r is the gate's swing over the node's, so over the sweep the tank's differential
capacitance is a straight line in (1 - r)/2 with slope Cc. The fit is held to 1 fF, and a tank
whose branches are no capacitor in series with the gates stops the bench. The gate nets must be
reachable as xvco.xtank.gp and xvco.xtank.gn, as they are for the benches' nodesets.

## Making a parameter file

Inside a command bench, `model_params.make(folder, path)` runs the transient and the AC runs at
the corner and writes the file; `make(folder, path, temp=27, vdd=1.8)` makes one at production
test. From
the command line, `python3 benches/model_params.py FILE` does the same with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set. A file is exact at its own condition.
Its supply and temperature terms are steps from it to production test, so a file made at a
corner also reads right at 1.8 V and 27 C, to the linear term, and the other way round.

A capacitor that a bench puts straight on the VTUNE pin must be added to vtune_cap. A loop
filter whose series resistor comes first needs nothing, since VTUNE still floats at twice
the carrier.

## Results

The model bench (`signoff sim signoff/zantank.toml model --corner CORNER`) prints freq_err_pct,
the worst error of the 48 cases. The figures below are from the model runs that `make
datasheet` makes, on the extracted core with the route's resistance, on commit af46138. Each
bench used three ngspice processes at once and took about 10 minutes of wall time beside
`make crossings`.

| Corner | freq_err_pct | Worst case | Model | Transistors |
| --- | --- | --- | --- | --- |
| tt | 0.157% | code 6, VTUNE 1.5 V | 2549.0 MHz | 2545.0 MHz |
| ss | 0.178% | code 0, VTUNE 1.5 V | 2739.9 MHz | 2735.0 MHz |
| ff | 0.044% | code 15, VTUNE 0.9 V | 2213.2 MHz | 2212.3 MHz |

The specification's limit is 1%. The fitted terms were:

| Corner | pair_extra_cond | pair_extra_cap | coupling_cap | Reference transient | Gates' mean, transient and model |
| --- | --- | --- | --- | --- | --- |
| tt | 0.176 mS | -17.8 fF | 10.64 pF | 2397.5 MHz | 1.2013 and 1.1976 V |
| ss | 0.171 mS | -14.4 fF | 11.80 pF | 2530.4 MHz | 1.0762 and 1.0772 V |
| ff | 0.060 mS | -12.4 fF | 9.53 pF | 2276.2 MHz | 1.3217 and 1.3176 V |

The coupling capacitor is fitted, not read, and it takes up the gate wiring's share that moves
with the gates, so it reads above the drawn 9.8 pF at ss (capacitors high) and under it at ff.
The inductor's resistance is 6.4536 ohm at every corner, the 6.125 ohm of the inductor and the
route's 0.3286 ohm. The reference transient runs 60 ns at 4 ps steps and is read from 30 ns
on. The 48 comparison runs are the tuning bench's: 40 ns at 4 ps steps, read from 25 ns on,
with the slow nodes started where a part's enable window leaves them.

### Gates after a VTUNE step

The trim bench runs the model with `+zt_gate_recovery`, so each window reads the band with
the gates where the last VTSEL step left them. At tt on commit d83388f (`signoff sim
signoff/zantank.toml trim --corner tt`) the gates sat 20.8 mV above VB at the first window,
1152 cycles after the step to 1.5 V, and 22.6 mV below it at the last, 1152 cycles after the
step to 0.3 V. The first read 0.78 MHz low and the last 0.56 MHz high against the model with
the gates at VB, so both erred the strict way, and the search chose the same code.

## Tuning curves

The model bench also writes tuning.dat into its run folder (for example
build/signoff/zantank/spec/model/tt/tuning.dat). It holds the model's frequency at the corner for
every code and VTUNE from 0 to 1.8 V in 0.1 V steps, one line per point with the code, VTUNE in V
and the frequency in MHz (`8 0.9 2397.542` at tt in the run named above), with the gates at
VB. No transistor run is made for it. At tt the curves run from 2211.8 MHz (code 15, VTUNE
0 V) up to 2644.0 MHz (code 0, VTUNE 1.8 V).
