# zantank

zantank is a 2.44 GHz LC VCO hard macro for the radio of a SKY130 wireless
microcontroller. A complementary cross-coupled NMOS/PMOS pair, fed from a PMOS
tail, drives a tank made of an off-core 2.33 nH inductor (Q of 5.65 at 2.7 GHz),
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

The drawn core put about 0.5 pF across the tank that the schematic estimates did not have,
mostly the varactors' n-wells and gate fringe and the pair's gate-to-drain fringe. The
inductor is therefore 2.33 nH with 7.00 ohm, which keeps the specified Q of 5.65 at 2.7 GHz
and moves the band back up, and the tail runs at 5.0 mA to win back the loop gain.

## Results

{{RESULTS}}

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| EN | input | CMOS, high runs the oscillator, buffer and divider; low opens the IBIAS pin and cuts the pair's supply |
| IBIAS | current | 50 uA drawn out of the macro by the microcontroller's reference |
| VTUNE | input | 0.3 to 1.5 V from the PLL loop filter, negative slope |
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
build/gds/, types out the LVS copy of zt_tank and extracts both cells, and `make picture`
draws doc/core_layout.png. `make flow` takes zt_trim through the kit's stock OpenROAD flow
into build/flow. `make crossings` runs every case of crossings/cases once, outside CI
(`JOBS=4` runs four at a time), `make band-tables` makes the logic bench's band tables from
transistor runs at tt, ss and ff, and `make phasenoise-half-filter` runs the phase-noise
bench on a copy with the vbp filter capacitor halved. `make datasheet` makes the start-up,
phase-noise and model runs of the datasheet into build/datasheet and draws its plots into
doc/. CI runs `.ci/run`, which installs the Python packages into build/ci-venv and calls
`make test`.

## Tools

The project needs these tools, which are installed on the project's machines:
ngspice, the SKY130 kit under `$PDK_ROOT`, Magic, netgen, KLayout with the Python
in `$PYTHON_EXE` that has its klayout module, Icarus Verilog (with ngspice's d_cosim for the
mixed-signal run), Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`,
Python 3 with NumPy and pytest (and matplotlib for `make datasheet`), and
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
| rtl/ | zt_trim.sv, the production trim search |
| tb/ | the self-checking logic bench, the reset test, the band tables and the loop filter they use |
| model/ | zt_vco_model.sv, the real-number model, and the sweep that writes its tuning curves |
| flow/ | the ORFS configuration, constraints and script for zt_trim, and the timing report |
| doc/ | datasheet.md, model.md, design_review.rst, failures.md, crossings.md, headroom.md, core_layout.md, the plots and their scripts in plots/ |
