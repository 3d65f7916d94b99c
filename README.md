# zantank

zantank is a 2.44 GHz LC VCO hard macro for the radio of a SKY130 wireless
microcontroller. A complementary cross-coupled NMOS/PMOS pair, fed from a PMOS
tail, drives a tank made of an off-core 2.2 nH inductor (Q of 5.65 at 2.7 GHz),
a pair of accumulation-mode MOS varactors and a 4-bit binary-weighted bank of
switched cap_mim_m3_1 capacitors. A CML-to-CMOS buffer brings the tank to CMOS
levels for the radio and drives a divide-by-4, a CML latch divide-by-2 followed
by a TSPC divide-by-2. The supply is 1.62 to 1.98 V over -40 to 85 C.

The complementary pair reuses its tail current in both the NMOS and the PMOS
devices, so we get twice the swing per milliamp of an NMOS-only pair. We spend
that on start-up margin: the oscillator must start on every part at 1.62 V,
slow, cold and hot, at the band code that the production trim chose.

```
 IBIAS -> zt_bias --VBP (filtered)--> zt_pair (tail, NMOS and PMOS pairs) <-> tank nodes
                 \                                                          | zt_tank: varactors (VTUNE), bank (BAND[3:0])
                  VBN                                                       | zt_inductor (lumped, off core)
                   \                                                        v
                    \                                   zt_buffer (CML to CMOS) -> LO_P, LO_N
                     \                                          |
                      `------------------------------> zt_div2_cml -> zt_buffer -> zt_div2_tspc -> DIV4
```

With EN low a switch in the pair's supply and a gate in the IBIAS pin open, and the macro
draws a few microamps.

## Status

The pair, tail, varactors and bank are drawn (layout/core.py, see
[doc/core_layout.md](doc/core_layout.md)), pass the kit's KLayout DRC deck, match their
schematics in netgen, and the locked start-up and tuning rows are simulated
on Magic's extraction of that layout. Every other block is a transistor netlist
with estimated wire loads. The oscillator, buffer and divider run together in
ngspice at every corner. The trim logic, the real-number model and the datasheet
are still to come. Everything that is not met or not built is listed in
[signoff/pending](signoff/pending), which CI prints.

The drawn core put about 0.5 pF across the tank that the schematic estimates did
not have, mostly the varactors' n-wells and gate fringe and the pair's gate-to-drain
fringe. The inductor is therefore 2.2 nH with 6.605 ohm, which keeps the specified
Q of 5.65 at 2.7 GHz and moves the band back up, and the tail runs at 5.0 mA to win
back the loop gain.

## Results

Every row of the specification and of the project, with its limit, from the sign-off run
of `.ci/run` on a clean clone of commit aa3a448 (verdict SIGNOFF OPEN, 2026-12-25), and
the same figures again from `.ci/run` on a clean clone of fde5b78. In every
zantank row the pair, tail, varactors and bank are Magic's extraction of the drawn core
("extracted"), and the bias, buffer and divider are transistor schematics with estimated
wire loads. The worst figure is over the row's corners (tt, ss, ff and ss_hot_rc_low, which
is ss at 85 C and 1.62 V with resistors and capacitors low) and its mismatch samples.

| Row | Limit | Worst figure | Where | From | Status |
| --- | --- | --- | --- | --- | --- |
| startup_gain | at least 2 at every code, 30 mismatch samples | 2.22 | ss, 85 C, sample 18 (2.40 at -40 C) | extracted | met |
| startup_time | at most 200 ns | 61.5 ns | ss, -40 C | extracted | met |
| tuning_low | at most 2400 MHz | 2363.7 MHz | ss | extracted | met |
| tuning_high | at least 2484 MHz | 2525.9 MHz | ff | extracted | met |
| trim_covers | code covers 2400 to 2484 MHz | none | | model | pending: no model or trim logic yet |
| trim_cycles | at most 4000 cycles | none | | model | pending: no model or trim logic yet |
| swing | at least 0.5 V peak | 0.811 V | ss, 85 C | extracted | met |
| phase_noise | at most -110 dBc/Hz (estimate) | -119.5 dBc/Hz | tt | extracted | met |
| phase_noise_stretch | at most -116 dBc/Hz | -119.5 dBc/Hz | tt | extracted | met (stretch, gates nothing) |
| supply_current | at most 10 mA | 7.13 mA | tt | extracted | met |
| function_tt | ratio 3.998 to 4.002 | 4.000 | tt | extracted | met |
| function | ratio 3.998 to 4.002 | 4.000 | every corner | extracted | met |
| model_error | at most 1% | none | | model | pending: no model yet |
| logic_bench, logic_reset | no failures, no unknown output | none | | logic | pending: no trim logic yet |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_route | slack at least 0 ns, no violations | none | | flow | pending: no trim logic yet |
| bias_start (project) | at most 100 ns | 88.9 ns | ss, -40 C | extracted | met |
| swing_cold (project) | at least 0.5 V peak | 0.872 V | ss, -40 C | extracted | met |
| function_mismatch (project) | ratio 3.998 to 4.002, 3 samples | 4.000 | ff and ss_hot_rc_low | extracted | met |
| powerdown_current (project) | at most 10 uA, IBIAS included | 5.32 uA | ff | extracted | met |
| device_stress (project) | at most 1.98 V | 1.55 V | ff | extracted | met |
| trim_at_test (project) | the search finds a code inside both guards | 1 | every corner | extracted | met |
| guard_high (project) | at least 2484 MHz | 2519.4 MHz | ff | extracted | met |
| guard_low (project) | at most 2400 MHz | 2384.0 MHz | ss | extracted | met |
| pair_conductance (zt_pair alone) | at least 15.7 mS | 18.27 mS | ss | extracted | met |
| tank Q (zt_tank alone) | at least 20 at code 15 | 21.4 | ff | extracted | met |

zt_pair passes DRC (KLayout and Magic) and LVS, and signs off with SIGNOFF PASS. zt_tank
passes the KLayout deck and LVS, and its planted layout fault (one bank site wired to the
wrong bit) is caught by LVS. Magic's full rules flag every varactor gate (licon.16), as they
do on the kit generator's own cell, so that item stays open as a tool row. `.ci/run` on fde5b78
took 1410 s of wall time (1347 s for signoff/zantank.toml, 6 s for zt_pair, 30 s for
zt_tank).

Four design items stay open and listed. With the inductor at its hot resistance the loop gain
at ss, 85 C is 1.93. At ff, -40 C, 1.98 V the enabled macro's operating point does not
converge (the kit varactor model's inner node), so that crossing's runs are void. The tail is
in triode at ss, -40 C, 1.62 V ([doc/headroom.md](doc/headroom.md)). And the extraction carries
the varactor wells' capacitance but not their substrate loss.

The tuning rows trim the code at 27 C and 1.8 V, as production test will, at each
corner's process, and then read the chosen code at the corner's own supply and
temperature. The search takes the highest code that reads at least the high guard
(2536 MHz) at VTUNE 0.3 V and then needs at most the low guard (2348 MHz) at 1.5 V.
The guards are the band edges moved by the worst drift from test to use over the
crossings (50 MHz each way, rounded up from the schematic runs in
[doc/crossings.md](doc/crossings.md), where the drawn core drifts by at most 37 MHz) and the
2 MHz count resolution. guard_high and
guard_low hold the worst code that the guards let through: one whose test reading
sits exactly on a guard, moved by the drift that the corner itself shows.

The phase noise figure is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so the phasenoise bench gives each physical
noise source its own density and its own impulse sensitivity, found by injecting
3 fC across the source's own terminals at 32 phases of one cycle. The pair and
tail devices take their channel noise from .noise of the lone device at each
phase's bias, and the tank losses take 4kT Re(Y) from an AC run. The vbp and
VTUNE lines enter through their static gains, and the VTUNE line is printed apart
because in use the PLL's loop filter sets it. tests/test_ideal_oscillator.py runs
the same code on an ideal oscillator, which lands within 0.4 dB of its closed form.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| EN | input | CMOS, high runs the oscillator, buffer and divider; low opens the IBIAS pin and cuts the pair's supply |
| IBIAS | current | 50 uA drawn out of the macro by the microcontroller's reference |
| VTUNE | input | 0.3 to 1.5 V from the PLL loop filter, negative slope |
| BAND[3:0] | input | band code, from the trim register |
| LO_P, LO_N | output | CMOS LO to the radio, 20 fF load each |
| DIV4 | output | CMOS LO/4, to the trim counter and the PLL |

## Using it

Two commands do all of the set-up and work on a fresh machine:

```
make        # the whole circuit at typical: VCO frequency, divide ratio and supply current
make test   # unit tests, then signoff run on each configuration in signoff/
```

`make loopgain`, `make startup`, `make tuning`, `make phasenoise`, `make top`,
`make stress`, `make powerdown` and `make headroom` run one bench at one corner
(`CORNER=ss` and so on). `make layout` draws the core into build/gds/, types out
the LVS copy of zt_tank and extracts both cells, and `make picture` draws
doc/core_layout.png. `make crossings` runs every case of crossings/cases once,
outside CI (`JOBS=4` runs four at a time), and `make phasenoise-half-filter` runs
the phase-noise bench on a copy with the vbp filter capacitor halved. CI runs
`.ci/run`, which installs the Python packages into build/ci-venv and calls
`make test`.

## Tools

The project needs these tools, which are installed on the project's machines:
ngspice, the SKY130 kit under `$PDK_ROOT`, Magic, netgen, KLayout with the Python
in `$PYTHON_EXE` that has its klayout module, Python 3 with NumPy and pytest, and
`signoff`, the sign-off command. `signoff run` simulates every bench at the
specification's corners, with mismatch where a row asks for it, and holds each
figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

## Files

| Folder | Contents |
| --- | --- |
| cells/ | one subcircuit a file; zantank.spice is the top level with the estimated loads of the undrawn blocks |
| layout/ | core.py (klayout.db) drawing zt_pair and zt_tank, the merge of their extraction, the picture script |
| benches/ | ngspice decks, and the scripts of the command benches and post-processing |
| signoff/ | zantank.toml, the locked limits it includes, zt_pair.toml and zt_tank.toml for the drawn cells, and pending |
| crossings/ | the crossings configuration and its cases |
| tests/ | unit tests of the measurement code, cases/, and planted faults in faults/ |
| doc/ | design_review.rst, failures.md, crossings.md, headroom.md, core_layout.md and its picture |
