# Core layout

The drawn core is two leaf layouts, zt_pair and zt_tank, which share one vertical
centre line. The pair sits on top of the tank, AP and AN leave the pair's bottom
edge at x = -9 and +9 um, and the tank's met5 trunks TP and TN carry the same
nodes from its top edge straight down to the inductor ports on its bottom edge.
VTUNE runs on met5 down the centre line between them. `make layout` writes both
cells and the assembled zt_core to build/gds/, and `make picture` draws
doc/core_layout.png from zt_core.

![core](core_layout.png)

layout/core.py keeps the device sizes at its top and draws every device from the
kit's own Magic generators (sky130A.tcl), which it runs once in batch. The
placement, dummies, guard rings and wiring are its own. `make gds` runs only the
script, and `make layout` also types out the LVS copy of zt_tank, extracts both
cells and merges the extractions for the top-level benches (see below).

## zt_pair

Each row is one kit multi-finger device whose fingers are shared out in pairs
that have a common drain, so units abut on a shared source. From the bottom up
there are two NMOS rows, two PMOS rows and four tail rows, each with a guard ring
from the generator and a dummy unit at both ends (gate, source and drain on the
row's source net). The rows follow ABBA in one row and BAAB in the next, so both
devices of a pair, and the two tail halves, have their centroid at the centre of
the array. Drains and sources are strapped on met2 over the fingers and gates on
met2 bars above and below the ring. The source bar always lies between the AP and
AN bars, and alternate rows take the bars in mirrored order, so AP and AN see the
same neighbours. Met3 straps collect the bars, mirrored about the centre line
with AP and AN exchanged.

## zt_tank

The 800 varactors are 20 rows of 40, each row on one tank node in PNNP order, with
a row of dummies above and below and a dummy at both ends of every row. Each
varactor has its own n-well. We first interleaved the nodes within each row, but
the TP and TN straps then ran side by side and added about 0.4 pF between the
tank nodes. The kit generator leaves only 15 nm of n-well past the varactor
poly, so the script grows each well by 0.17 um to meet Magic's varac.5.

The band bank is two rows of eight unit sites on either side of the nine control
tracks, in this floor plan (bit of each site, D for a dummy):

| Row | Sites |
| --- | --- |
| upper | 3 2 3 1 0 3 2 3 |
| lower | 3 2 3 D 1 3 2 3 |

Bits 1, 2 and 3 have their centroid at the centre of the array, and bit 0 sits
next to it. A column of dummy capacitors closes each row and a row of them runs
above and below the array. Every dummy has its plates shorted and tied to VSS.
In each unit the P plate is above the switch and the N plate below, with the two
bias resistors under the plates. The lower row is the upper one mirrored about
the tracks, and its OFF drops step 0.6 um inwards so that they never share a
column with the upper row's. The four bit drivers, the mid-rail divider (two
250 um high_po resistors drawn by the generator as ten-segment serpentines), its
enable switch and its decoupling capacitor sit on the left. The plate nets of the
first unit of each bit in the upper row carry labels with the schematic's names
(xu3_0_bp and so on), so that a bench can probe them after extraction.

## Varactors in LVS and simulation

cells/zt_tank.spice writes each side's 400 varactors as one instance with vm=400,
the kit model's own count, which scales their mismatch. The kit's netgen setup
has no rule for vm, so `make layout` runs cells/varactors.py to type the
varactors out as 400 instances each in build/lvs/zt_tank.spice, and
signoff/zt_tank.toml compares the drawn devices with that copy. Simulation keeps
vm. Typed out, the model's fixed 0.15 fF from each instance to the substrate put
48 fF more on each tank node at 320 a side, and a loop-gain AC run took minutes instead of
seconds.

For the same reason signoff/zantank.toml simulates Magic's extraction after
layout/merge_fingers.py has merged it back into the schematic's form. The
fingers of each MOS become one instance with nf (split where W would pass the
kit's widest bin), the varactors of each node become one instance with vm, and
shorted dummies are dropped. Every capacitor is kept. signoff's own check of this
netlist cannot see vm, so the drawn count is held by the LVS of zt_tank.toml.

## Extracted figures

| Figure | Schematic | Extracted | Corner |
| --- | --- | --- | --- |
| pair conductance at the tank nodes | 20.02 mS | 20.04 mS | tt |
| pair conductance at the tank nodes | 17.21 mS | 16.92 mS | ss |
| pair capacitance at the tank nodes, differential | 598 fF | 780 fF | tt |
| tank capacitance, code 0, VTUNE 0.9 V | 614 fF | 995 fF | tt |
| tank capacitance, code 15, VTUNE 0.9 V | 1007 fF | 1348 fF | tt |
| tank Q, code 15, VTUNE 0.9 V | 20.8 | 27.2 | tt |
| loop gain, worst code, no mismatch | 2.67 | 2.16 | ss, 85 C |
| loop gain, worst code, no mismatch | | 2.38 | ss, -40 C |
| loop gain, worst of 30 mismatch samples | 2.56 (first cut) | 2.11 | ss, 85 C |
| start-up to 90% amplitude | 48.3 ns (first cut) | 51.0 ns | ss, -40 C |
| settled swing | | 0.748 V | ss, 85 C |
| frequency of that worst case (code 15, VTUNE 1.5 V) | 2102 MHz | 1838 MHz | ss, 85 C |
| highest frequency, code 0, VTUNE 0.3 V | 2925 MHz | 2303 MHz | ss, 85 C |
| highest frequency of code 0 | | 2259 MHz (trim fails) | tt |

The block figures come from `signoff sim signoff/zt_pair.toml pair --corner tt`
(and `--corner ss`) and `signoff sim signoff/zt_tank.toml tank --corner tt`, the
loop gain from `signoff sim signoff/zantank.toml loopgain --corner ss --at
temp=85 --samples 0` (and `temp=-40`), each with and without `--schematic`, and
the tuning figure from `signoff sim signoff/zantank.toml tuning --corner tt`, all
on commit 09df394. The mismatch figure comes from `signoff sim -j 2
signoff/zantank.toml loopgain --corner ss --at temp=85 --samples 30` and the
start-up ones from `signoff sim signoff/zantank.toml startup --corner ss --at
temp=-40 --samples 0` (and `temp=85`), on commit 015cddd, which has the same
circuit. The first-cut figures are those of the schematic sign-off run before the
new sizes. The tank's schematic column is the typed-out LVS copy, which
carries the model's fixed 0.15 fF from each instance to the substrate, so the vm
form that the top level simulates reads about 30 fF lower.

These figures are of the 3.0 nH inductor and the 4.0 mA tail. The band that they show is why
the inductor went to 2.2 nH with the same Q and the tail to 5.0 mA (doc/failures.md, "Extraction
moved the band down by a fifth"); the README gives the sign-off figures after that change.

Across the tank the extraction adds about 0.4 pF in zt_tank and 0.18 pF in
zt_pair, so the whole band moves down by about a fifth. Most of the tank's share
is the n-well junction of the varactors (about 345 fF from each node to the
substrate, near 0.85 fF a well), which Magic extracts as a capacitance without
its loss, and the fringe between the varactor gates and their well contacts
(about 220 fF from each node to VTUNE). The pair's share is mostly the fringe
between each finger's gate and its drain contacts, which grows with the total
width and not with the wiring.

Each tank node has 400 wells of 1.51 by 3.25 um, so 1963 um2 of n-well with a
perimeter of 3808 um. Magic gives those wells 235 fF a node at its 0.12 fF/um2 and no
series resistance. `make layout` therefore ends with layout/well_junctions.py, which takes
Magic's well capacitance off each node and puts the kit's RF n-well junction
(rf_diode_ps2nw) of the drawn area and perimeter in its place, as the schematic of zt_tank
does. That junction is about 79 fF a node with a Q near 2.4 at 2.44 GHz, so the band rose
2.9% and the inductor is now 2.33 nH with 7.00 ohm (doc/failures.md, "Varactor wells
without their substrate loss"). signoff's own extraction, which the tank_q row of zt_tank
simulates, keeps Magic's well capacitance and has no such loss.

## Checks

Magic's full rules flag the gate of every varactor as a tap without a contact
(licon.16). They do so on the kit generator's own cell as well, native or read
back from GDS, while the KLayout deck passes it. That item stays open with a
reason in signoff/pending. Everything else in DRC passes in both decks, and both
cells match their schematics in netgen.
