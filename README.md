# zantank

zantank is a 2.44 GHz LC VCO hard macro for the radio of a SKY130 wireless
microcontroller. A complementary cross-coupled NMOS/PMOS pair, fed from a PMOS
tail, drives a tank made of an off-core 3.0 nH inductor (Q of 5.65 at 2.7 GHz),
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

## Status

This is the first transistor cut of the whole circuit, on the schematic with
estimated wire loads. Every analog block is a transistor netlist, and the
oscillator, buffer and divider run together in ngspice. The core is not drawn
yet, and the trim logic, the real-number model and the datasheet are still to
come. Everything that is not met or not built is listed in
[signoff/pending](signoff/pending), which CI prints.

## Results

Every row of the specification, with its limit. "Schematic" means the transistor
netlists of cells/ with the estimated loads of cells/zantank.spice. The worst
figure over the row's corners comes from the sign-off run `signoff run
signoff/zantank.toml` on commit 490b3b4 (verdict OPEN, 2026-12-25). The tt column
of the rows held at ss only comes from `signoff sim signoff/zantank.toml BENCH --corner tt
--samples 0` on the same commit, at 1.8 V (loop gain at 27 C without mismatch, start-up
and swing at -40 and 85 C).

| Row | Limit | Worst figure | Where | tt | From | Status |
| --- | --- | --- | --- | --- | --- | --- |
| startup_gain | at least 2 at every code, 30 mismatch samples | 2.56 | ss, 85 C, sample 5 | 3.31 | schematic | met on the schematic; extracted core pending |
| startup_time | at most 200 ns | 48.3 ns | ss, -40 C | 32.8 ns | schematic | met on the schematic; extracted core pending |
| tuning_low | at most 2400 MHz | 2342 MHz | ss | 2251 MHz | schematic | met on the schematic; extracted core pending |
| tuning_high | at least 2484 MHz | 2492 MHz | ff | 2497 MHz | schematic | met on the schematic; extracted core pending |
| trim_covers | code covers 2400 to 2484 MHz | none | | | model | pending: no model or trim logic yet |
| trim_cycles | at most 4000 cycles | none | | | model | pending: no model or trim logic yet |
| swing | at least 0.5 V peak | 0.837 V | ss, 85 C | 0.860 V | schematic | met |
| phase_noise | at most -110 dBc/Hz (estimate) | -111.3 dBc/Hz | tt | -111.3 dBc/Hz | schematic | met |
| phase_noise_stretch | at most -116 dBc/Hz | -111.3 dBc/Hz | tt | -111.3 dBc/Hz | schematic | missed (stretch, gates nothing) |
| supply_current | at most 10 mA | 6.54 mA | tt | 6.54 mA | schematic | met |
| function_tt | ratio 3.998 to 4.002 | 4.000 | tt | 4.000 | schematic | met |
| function | ratio 3.998 to 4.002 | 4.000 | tt, ss, ff | 4.000 | schematic | met |
| model_error | at most 1% | none | | | model | pending: no model yet |
| logic_bench | no failures | none | | | logic | pending: no trim logic yet |
| logic_reset | no unknown output | none | | | logic | pending: no trim logic yet |
| flow_setup_slow, flow_hold_slow | slack at least 0 ns | none | | | flow | pending: no trim logic yet |
| flow_setup_fast, flow_hold_fast | slack at least 0 ns | none | | | flow | pending: no trim logic yet |
| flow_route | no violations | none | | | flow | pending: no trim logic yet |
| bias_start (own row) | at most 100 ns | 50.6 ns | ss, -40 C | 33.1 ns | schematic | met |

The tuning rows trim the code at 27 C and 1.8 V, as production test will, at each
corner's process, and then read the chosen code at the corner's own supply and
temperature. At ff the code chosen at 27 C reads 2518 MHz there and 2492 MHz at
85 C and 1.98 V, so that drift takes most of the margin. The top bench runs code 0
at VTUNE 0.3 V and code 15 at 1.5 V, the highest and lowest frequencies that trim
visits (2825 and 2012 MHz at ss and ff), and prints the ratio farther from 4.

The phase noise figure is an estimate. ngspice has no periodic noise analysis
and its devices are silent in transient, so the phasenoise bench finds each
node's impulse sensitivity by injecting a small charge at 32 phases of one cycle
(on each tank node and on the tail node) and takes the noise densities from
.noise at the operating point.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| EN | input | CMOS, high runs the oscillator, buffer and divider |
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

`make loopgain`, `make startup`, `make tuning`, `make phasenoise`, `make top`
and `make headroom` run one bench at one corner (`CORNER=ss` and so on). CI runs
`.ci/run`, which installs the Python packages and calls `make test`.

## Tools

The project needs these tools, which are installed on the project's machines:
ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`, the sign-off command. `signoff run` simulates every bench at the
specification's corners, with mismatch where a row asks for it, and holds each
figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

## Files

| Folder | Contents |
| --- | --- |
| cells/ | one subcircuit a file; zantank.spice is the top level with the estimated loads |
| benches/ | ngspice decks, and the scripts of the command benches and post-processing |
| signoff/ | zantank.toml, the locked limits it includes, and pending |
| tests/ | unit tests of the measurement code, cases/, and planted faults in faults/ |
| doc/ | design_review.rst, failures.md, headroom.md |
