# zantank

zantank is a 2.44 GHz LC VCO hard macro for the radio of a SKY130 wireless
microcontroller. A complementary cross-coupled NMOS/PMOS pair, fed from a PMOS
tail, drives a tank made of an off-core 2.04 nH inductor (Q of 5.65 at 2.7 GHz),
a pair of accumulation-mode MOS varactors and a 4-bit binary-weighted bank of
switched cap_mim_m3_1 capacitors. The varactors' n-wells sit on VTUNE, off the tank, and
their gates face the tank through MIM capacitors and are biased at 2/3 VDD through 1 Mohm,
so the frequency rises with VTUNE. A CML-to-CMOS buffer brings the tank to CMOS
levels for the radio and drives a divide-by-4, a CML latch divide-by-2 followed
by a TSPC divide-by-2. The supply is 1.62 to 1.98 V over -40 to 85 C.

The complementary pair reuses its tail current in both the NMOS and the PMOS
devices, so we get twice the swing per milliamp of an NMOS-only pair. We spend
that on start-up margin: the oscillator must start on every part at 1.62 V,
slow, cold and hot, at the band code that the production trim chose.

```
 IBIAS -> zt_bias --VBP (filtered)--> zt_pair (tail, NMOS and PMOS pairs) <-> tank nodes
                 \                                                          | zt_tank: varactors (VTUNE), bank (BAND[3:0])
                  VBN, SETTLE_N                                             | zt_inductor (lumped, off core)
                   \                                                        v
                    \                                   zt_buffer (CML to CMOS) -> LO_P, LO_N
                     \                                          |
                      `------------------------------> zt_div2_cml -> zt_buffer -> zt_div2_tspc -> DIV4
```

With EN low a switch in the pair's supply and a gate in the IBIAS pin open, and the macro
draws a few microamps. For about 270 ns after EN rises, SETTLE_N from zt_bias turns on a
low-resistance copy of the tank's bias chain, which brings the varactor gates to their bias
while the oscillation grows. Their 1 Mohm alone would take tens of microseconds.

## Status

The whole specification is built. The pair, tail, varactors and bank are drawn
(layout/core.py, see [doc/core_layout.md](doc/core_layout.md)), pass the kit's KLayout DRC
deck, match their schematics in netgen, and every zantank row runs on Magic's extraction of
that layout. The bias, buffer and divider are transistor netlists with estimated wire loads.
zt_trim (rtl/zt_trim.sv) trims the band at production test and goes through the kit's stock
OpenROAD flow, and zt_vco_model (model/, see [doc/model.md](doc/model.md)) runs it in Icarus
with parameters that the bench takes from AC runs and one transient of the pair and tank at
the same corner. The datasheet is [doc/datasheet.md](doc/datasheet.md), with the production
trim procedure. What is not met stands in [signoff/pending](signoff/pending), which CI
prints.

The first drawn tank put each varactor's n-well on a tank node, and the kit has two models
of that junction that differ twentyfold on a well's edge. The varactors are now turned round,
with their wells on VTUNE, and the rows that must hold with either model run with both. The
coupling capacitors and the gates' fringe to VTUNE take part of the varactors' range, so there
are 520 a side. The inductor is 2.04 nH with 6.125 ohm, which keeps the specified Q of 5.65
at 2.7 GHz and puts the top of the band above the high guard with 100 fF more on each tank
node, and the tail runs at 5.3 mA. The route from the pair to the inductor ports, 0.33 ohm
worst case from layout/route.py, is carried in series with the inductor in every row. The
bank's switches sit in an isolated p-well on LOW (1/12 of VDD) inside a deep n-well, so that
an on switch's gate at VDD never sees more than the supply across its oxide.

## Results

Every row of the specification and of the project, with its limit, from the sign-off run of
`.ci/run` on a clean clone of commit e7ac3ec (2026-12-26). In every zantank row the pair,
tail, varactors and bank are Magic's extraction of the drawn core ("extracted"), and the
bias, buffer and divider are transistor schematics with estimated wire loads; sign-off's own
table calls such a mix "schematic", since not every cell is drawn. The worst figure is over
the row's corners (tt, ss, ff, ss_hot_rc_low, which is ss at 85 C and 1.62 V with resistors
and capacitors low, and ff_cold_high, which is ff at -40 C and 1.98 V) and its mismatch
samples. The varactor wells are in the kit's RF junction model except in the rows marked
"plain junction", which swap in the kit's plain n-well junction of the same area and edge.

| Row | Limit | Worst figure | Where | From | Status |
| --- | --- | --- | --- | --- | --- |
| startup_gain | at least 2 at every code, 30 mismatch samples (zt_pair's negative conductance over the conductance of the rest of the tank, at zero susceptance) | 2.03 | ss, 85 C, sample 18 (60 values from 2.03 to 2.28) | extracted | met |
| startup_time | at most 200 ns | 46.2 ns | ss, -40 C (30.6 ns at 85 C) | extracted | met |
| tuning_low | at most 2400 MHz | 2377.7 MHz | ss (2309.9 at tt, 2276.4 at ff) | extracted | met |
| tuning_high | at least 2484 MHz | 2508.7 MHz | ff (2545.0 at tt, 2598.6 at ss) | extracted | met |
| trim_covers | the chosen code covers 2400 to 2484 MHz | 1 | every corner | model | met |
| trim_cycles | at most 4000 cycles | 3659 cycles | every corner | model | met |
| swing | at least 0.5 V peak | 0.751 V | ss, 85 C | extracted | met |
| phase_noise | at most -110 dBc/Hz (estimate) | -117.8 dBc/Hz | tt | extracted | met |
| phase_noise_stretch | at most -116 dBc/Hz | -117.8 dBc/Hz | tt | extracted | met (stretch, gates nothing) |
| supply_current | at most 10 mA | 7.37 mA | tt, code 0 (7.22 at code 15) | extracted | met |
| function_tt | ratio 3.998 to 4.002 | 4.000 | tt | extracted | met |
| function | ratio 3.998 to 4.002 | 4.000 | every corner | extracted | met |
| model_error | at most 1% | 0.178% | ss, code 0, VTUNE 1.5 V (0.157% tt, 0.044% ff, 0.110% ss_hot_rc_low and ff_cold_high) | model against extracted | met |
| logic_bench | no failures | 0 | Icarus | logic | met |
| logic_reset | no unknown output after reset | 0 | Icarus | logic | met |
| flow_setup_slow | at least 0 ns | 0.162 ns | sky130hd slow corner, 5% derate | flow | met |
| flow_hold_slow | at least 0 ns | 0.605 ns | slow corner | flow | met |
| flow_setup_fast | at least 0 ns | 0.982 ns | fast corner | flow | met |
| flow_hold_fast | at least 0 ns | 0.177 ns | fast corner | flow | met |
| flow_route | no violations | 0 | detailed route | flow | met |
| cosim_count (project) | count less LO/8 within 1 | +0.38 | tt (and +0.10 at ss) | mixed-signal on extracted | met |
| bias_start (project) | at most 100 ns | 56.6 ns | ss, -40 C (34.6 at 85 C, 17.2 and 20.0 at ff) | extracted | met |
| function_mismatch (project) | ratio 3.998 to 4.002, 3 samples | 4.000 | ff and ss_hot_rc_low, every sample | extracted | met |
| swing_cold (project) | at least 0.5 V peak | 0.824 V | ss, -40 C | extracted | met |
| powerdown_current (project) | at most 10 uA, IBIAS included | 5.46 uA | ff | extracted | met |
| device_stress (project) | at most 1.98 V | 1.979 V | ff, code 15, at the enable edge (1.792 V at code 0) | extracted | met on the pair, tail, varactors and bank switches; the fast chain's head exceeds it at the enable edge |
| trim_at_test (project) | the search finds a code inside both guards | 1 | every corner (codes 6, 7, 4, 12 and 4) | extracted | met |
| guard_high (project) | at least 2484 MHz | 2504.3 MHz | ff | extracted | met |
| guard_low (project) | at most 2400 MHz | 2388.9 MHz | ss | extracted | met |
| trim_band_monotonic (project) | the band falls with every code | 1 | tt | model | met |
| startup_gain_plain_well (project) | at least 2, plain junction | 2.079 | ss, 85 C (2.233 at -40 C) | extracted | met |
| trim_at_test_plain_well (project) | as trim_at_test, plain junction | 1 | every corner | extracted | met |
| tuning_low_plain_well (project) | at most 2400 MHz, plain junction | 2375.3 MHz | ss | extracted | met |
| tuning_high_plain_well (project) | at least 2484 MHz, plain junction | 2505.8 MHz | ff | extracted | met |
| guard_high_plain_well (project) | at least 2484 MHz, plain junction | 2504.5 MHz | ff | extracted | met |
| guard_low_plain_well (project) | at most 2400 MHz, plain junction | 2388.9 MHz | ss | extracted | met |
| tank_q_plain_well (project) | at least 20 at code 15, plain junction | 25.7 | tt (30.0 at ff) | extracted | met |
| trim_covers_plain_well (project) | as trim_covers, plain junction | 1 | ss | model | met |
| trim_loaded (project) | the search finds a code with 100 fF more on each tank node | 1 | tt, ss, ff and ss_hot_rc_low (codes 4, 5, 1 and 9) | extracted | met |
| pair_conductance (zt_pair alone) | at least 16 mS | 18.27 mS | ss | extracted | met |
| tank_q (zt_tank alone) | at least 20 at code 15 | 26.4 | tt | extracted | met |

The planted faults are caught: the trim search keeping the lower code on a tie (logic_bench,
3 failures), bit 3 of the bank with four units in the schematic and the layout
(trim_band_monotonic), a crossed divider latch (function_tt, ratio 106) and a second buffer
fed from the LO (function_tt, ratio 2), and in zt_tank one bank site wired to the wrong bit
(LVS). zantank and zt_pair sign off with SIGNOFF PASS. zt_tank passes the KLayout deck and
LVS, and is SIGNOFF OPEN on one tool row: Magic's full rules flag every varactor gate
(licon.16), as they do on the kit generator's own cell.

`.ci/run` on e7ac3ec took 64 min 9 s of wall time on the eight cores (about 26500
core-seconds): 3769 s for signoff/zantank.toml, with signoff/zt_pair.toml (9 s) and
signoff/zt_tank.toml (90 s) beside it, and about two minutes for the packages, unit tests and
layout. That is over the 30-minute aim. The fifth corner, the rows with the plain junction and
the added load, the enable-edge stress runs and the 25 ns run that starts every tuning and model
transient's slow nodes more than doubled the work of the run on fcca804 (25 min 33 s, 10969
core-seconds), and the model bench at five corners, 48 transients each, is the largest share.
doc/failures.md ("Model bench stopped by its time limit in CI") has the run before it.

Four items stay open and listed, each with its attempts recorded. With the inductor at its hot
resistance the loop gain at ss, 85 C is 1.77. At four crossings with a 1.98 V supply an on
bank switch reads 1.982 to 1.988 V within a nanosecond of the enable edge (1.979 V at ff, the
row's corner). The tail is in triode at ss, -40 C, 1.62 V with R and C low
([doc/headroom.md](doc/headroom.md)). Magic's full rules flag every varactor gate of zt_tank
(a tool row). The datasheet lists them with their best figures.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| EN | input | CMOS, high runs the oscillator, buffer and divider; low opens the IBIAS pin and cuts the pair's supply |
| IBIAS | current | 50 uA drawn out of the macro by the microcontroller's reference |
| VTUNE | input | 0.3 to 1.5 V from the PLL loop filter, positive slope |
| BAND[3:0] | input | band code, from the trim register |
| LO_P, LO_N | output | CMOS LO to the radio, 20 fF load each |
| DIV4 | output | CMOS LO/4, at most 750 MHz, to the trim counter and the PLL |

## Using it

Two commands do all of the set-up and work on a fresh machine:

```
make        # the whole circuit at typical: VCO frequency, divide ratio and supply current
make test   # unit tests, then signoff run on each configuration in signoff/
```

`make loopgain`, `make startup`, `make tuning`, `make phasenoise`, `make top`,
`make stress`, `make powerdown`, `make headroom`, `make logic` and `make trim` run one bench
at one corner (`CORNER=ss` and so on); the model bench runs the same way with
`signoff sim signoff/zantank.toml model --corner tt`. `make layout` draws the core into
build/gds/, types out the LVS copy of zt_tank, extracts both cells and writes the tank
route's resistance to build/extracted/route.spice, and `make picture` draws
doc/core_layout.png. `make flow` takes zt_trim through the kit's stock OpenROAD flow
into build/flow. `make crossings` runs every case of crossings/cases once, outside CI
(`JOBS=4` runs four at a time, and `CASES=FILE` runs the lines of another list), `make band-tables` makes the logic bench's band tables from
transistor runs at tt, ss and ff, and `make phasenoise-half-filter` runs the phase-noise
bench on a copy with the vbp filter capacitor halved. `make datasheet` makes the start-up,
phase-noise and model runs of the datasheet into build/datasheet and draws its plots into
doc/. CI runs `.ci/run`, which installs the Python packages into build/ci-venv and calls
`make test`. Where that environment is missing, `make` and `make test` make it first with
`.ci/run --install-only` and put it first on PATH, and `make` draws and extracts the core
before the top bench, which simulates the extraction.

## Tools

The project needs these tools, which are installed on the project's machines:
ngspice, the SKY130 kit under `$PDK_ROOT`, Magic, netgen, KLayout with the Python
in `$PYTHON_EXE` that has its klayout module, Icarus Verilog (with ngspice's d_cosim for the
mixed-signal run), Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`,
Python 3 with NumPy and pytest (`make datasheet` adds matplotlib to CI's environment), and
`signoff`, the sign-off command. `signoff run` simulates every bench at the
specification's corners, with mismatch where a row asks for it, and holds each
figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

## Files

| Folder | Contents |
| --- | --- |
| cells/ | one subcircuit a file; zantank.spice is the top level with the estimated loads of the undrawn blocks |
| layout/ | core.py (klayout.db) drawing zt_pair and zt_tank, the merge of their extraction, the varactor well junction, the route's resistance, the picture script |
| benches/ | ngspice decks, and the scripts of the command benches and post-processing |
| signoff/ | zantank.toml, the locked limits it includes, zt_pair.toml and zt_tank.toml for the drawn cells, and pending |
| crossings/ | the crossings configuration and its cases |
| tests/ | unit tests of the measurement code, cases/, and planted faults in faults/ |
| rtl/ | zt_trim.sv, the production trim search |
| tb/ | the self-checking logic bench, the reset test, the band tables and the loop filter they use |
| model/ | zt_vco_model.sv, the real-number model, and the sweep that writes its tuning curves |
| flow/ | the ORFS configuration, constraints and script for zt_trim, and the timing report |
| doc/ | datasheet.md, model.md, design_review.rst, failures.md, crossings.md, headroom.md, core_layout.md, the plots and their scripts in plots/ |
