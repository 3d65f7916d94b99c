# Core layout

The drawn core is two leaf layouts, zt_pair and zt_tank, which share one vertical
centre line. The pair sits on top of the tank, and AP and AN leave the pair's bottom
edge on met4 at x = -9 and +9 um. They land on the tank's top strip, where the
bottom plates of the two coupling capacitors, the met5 trunks and the inductor
ports all meet, so the pair and the inductor join the tank at the same edge. The
trunks then run down over the coupling capacitors to the band bank. VTUNE runs on
met5 down the centre line from the varactor buses to the tank's bottom edge.
`make layout` writes both cells and the assembled zt_core to build/gds/, and
`make picture` draws doc/core_layout.png from zt_core.

![core](core_layout.png)

layout/core.py keeps the device sizes at its top and draws every device from the
kit's own Magic generators (sky130A.tcl), which it runs once in batch. The
placement, dummies, guard rings and wiring are its own. `make gds` runs only the
script, and `make layout` also types out the LVS copy of zt_tank, extracts both
cells, merges the extractions for the top-level benches and writes the route's
resistance (see below).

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

zt_tank is 151.6 by 227.2 um (34439 um2), the same as before the bank's deep n-well. From the top down it holds the top strip,
the coupling capacitors with the varactor array under them, the gate buses, the
band bank with its drivers on the left, and the bias block.

### Coupling capacitors and varactors

Each gate is coupled to its tank node by one 70 by 70 um cap_mim_m3_1, TP's on
the left and TN's on the right, so no split into units was needed. The bottom
plates (met3, on the tank nodes) run up into the 6.4 um top strip, where via3,
met4 and via4 join them to the trunk along their whole width. The top plates
(met4, on GP and GN) reach down past the capm to the gate buses.

The 1040 varactors are eight rows of 130 under the lower half of the two
capacitors, in the row order PPNNNNPP (P for a row on GP, N for one on GN), so
both gates have their centroid at the centre of the array. Each row is one
generator cell whose fingers share a single n-well (the generator's dev_sub_dist
set to 0), which puts the fingers 0.86 um apart. The rows are 3.3 um apart, with
0.7 um more where a GP row meets a GN row, and all of them sit in one n-well on
VTUNE of 113.6 by 35.4 um: 4018.81 um2 of area and 297.94 um of edge, against
1963 um2 and 3808 um a node when every varactor had its own well.

The dummies are poly only: a row of poly fingers above and below the array and a
poly finger past both ends of every row, at the same pitch, tied to VTUNE. A
dummy varactor in the shared well would have its well on VTUNE, and sign-off drops
a device as a shorted dummy only when all of its terminals are on one net. A p-tap
ring around the well goes to VSS.

Met2 straps run down across the rows in 13 columns, 8.6 um apart, to three met3
buses under the capacitors' bottom edge (GP, VTUNE and GN, in that order, kept
1.34 um from the capm for Magic's capm.11). Every column has a 1 um VTUNE strap on
the well contacts. Under TP's capacitor each column has a 1.6 um GP strap and every
other column a 0.5 um GN strap, and under TN's the other way round. A gate strap
under the other side's bottom plate puts its capacitance across the tank. A first
draw with wide straps of both gates in every column read 53 fF from TN to GP and
65 fF from GN to GP in Magic's extraction.
The GP bus meets its top plate on the left, where the GN bus does not run, and the
GN bus on the right.

### Band bank

The bank has two rows of eight unit sites on either side of the ten control
tracks, in this floor plan (bit of each site, D for a dummy):

| Row | Sites |
| --- | --- |
| upper | 3 2 3 1 0 3 2 3 |
| lower | 3 2 3 D 1 3 2 3 |

Bits 1, 2 and 3 have their centroid at the centre of the array, and bit 0 sits
next to it. A column of dummy capacitors closes each row and a row of them runs
above and below the array. Every dummy has its plates shorted and tied to VSS. In
each unit the P plate is above the switch and the N plate below, with the two
bias resistors under the plates. The lower row is the upper one mirrored about the
tracks, and its OFF drops step 0.6 um inwards so that they never share a column
with the upper row's. The plate nets of the first unit of each bit in the upper
row carry labels with the schematic's names (xu3_0_bp and so on), so that a bench
can probe them after extraction.

The switches and their bias resistors sit in one isolated p-well, a deep n-well of
79.4 by 62.4 um under both rows and the tracks between them. An on switch has its
gate on VDD, and the tank's common-mode ripple at twice the oscillation frequency
reaches its plates and, through the gate capacitance, its gate. With the bulk on
VSS the gate-to-bulk voltage peaked over the 1.98 V limit at ff (1.98 V, 85 C).
The p-well is tied to LOW, where an on bit's plates sit, so the gate
sees VDD - LOW (about 1.82 V) and the plates stay close to their bulk. Each switch's
own p-tap ring drops to a LOW track, the last of the ten, and the LOW track reaches
the drivers' LOW rail. The deep n-well's ring is 2 um of n-well (1.1 um inside the
deep n-well's edge, 0.9 um outside) with an n-tap ring along its middle, contacted
on its left side and tied to the drivers' VDD rail on met2 between the bit 1 driver
and the tracks. The ring lies under the dummy columns and rows, which are metal
only, so the bank kept its size. Magic extracts the junctions as capacitance and
no device, 566 fF from LOW to VDD and about 0.6 pF from VDD to the substrate, so
the schematic carries no diode for them. Both are on supplies or LOW, off the tank.

With the well on LOW, `signoff sim signoff/zantank.toml stress --corner ff --samples 0`
on commit d2ab1b4 reads these peaks (V) on the extracted core:

| Group | Code 0 | Code 15 |
| --- | --- | --- |
| pair | 1.1797 | 1.1444 |
| tail | 1.7917 | 1.7917 |
| varactor | 1.5360 | 1.5501 |
| switch | 1.3640 | 1.9792 |

While the oscillator runs, a bit-3 switch sees at most 1.875 V from its gate to its
well. The code 15 peak is at the enable edge, where the bias chain has only begun to
lift LOW from VSS and the gate is already on VDD. In power-down the switch holds
exactly VDD from gate to bulk, like any core device with its gate high.

The four bit drivers sit left of the bank, each a pull-up with its source on the
MID rail and a pull-down with its source on the LOW rail, so an on bit's plates
sit at LOW (1/12 of VDD) rather than at 0 V. The rails run down on met3 beside the
drivers. The pull-up's n-well goes to the VDD rail at the left edge, and MID runs
next to it. The pull-down's source leaves on met1 over the bare right side of its
p-tap ring and drops below the output wire before it climbs to the LOW rail on the
right. Its ring goes to a VSS rail between the two devices, and the bank's VSS
track reaches the same rail.

### Bias block

Below the bank, eight met3 tracks cross the tank (LOW, VSS, MID, VDD, SETTLE_N,
fast_vb, VB and EN), and the drivers' four rails come down onto the first four at
their left ends. LOW comes first because its rail is the rightmost. Every other
rail lies left of where the tracks above its own begin, so no rail crosses a
track. The LOW track added 1.6 um to the tank's height. Above the tracks are the
two precharge switches with their 3 kohm resistors on the outer sides and, between
them, the fast chain, its foot, the settle inverter and the LOW switch. The fast
chain's head is above them in a row of its own. Below the tracks are the two
1 Mohm serpentines on the outer sides, the bias chain, the enable inverter with
the chain's head, the MID switch and the MID capacitor. GP and GN come down the
tank's outer edges on met4 from their top plates to the 1 Mohm and 3 kohm
resistors.

The bias chain is one row of five 100 um units and two 50 um halves, joined at
their lower ends. Each half is a serpentine of two segments where a full unit has
four. VB, MID and LOW rise to their tracks from the joints after the second unit,
the third unit and the first half.

The fast chain's current enters at its head and flows from left to right through
five 2.85 um units of L = 1.5 um, two halves of L = 0.75 um and the 30 um foot
(six fingers of 5 um, sources on VSS) to the settle inverter. The head is 600 um
at L = 0.35 um, one cell of 120 fingers of 5 um and 78.5 um wide. The row has
37 um free between the left 3 kohm resistor and the chain, so the head is placed
above it, 8.5 um higher than the chain and centred at x = -29 um. Its sources go
down to the VDD track on met2 at x = -45.7 um and its gate to the SETTLE_N track
at x = -29 um, through the free space left of the chain. Its drain comes down on
met3 to the first unit's top end. The units are joined at their lower and upper
ends in turn, so the second half ends at the bottom, and a met2 strap brings the
foot's drain bar down to that end (the net fast_foot). The extra half moved the
foot 4.3 um to the right, to x = 20.3 um. The head's row added 5.6 um to the
tank's height. The settle inverter uses the same two cells as the enable inverter,
and its output (settle) reaches the foot's gate on a met3 line just above the LOW
track. Its gates and sources drop to the tracks at x = 26 to 32 um, because the
MID switch's columns rise to the MID, VDD and SETTLE_N tracks at x = 21 to 23 um.

The LOW switch (a 4 um NMOS) sits right of the settle inverter at x = 35.5 um. The
settle line continues to its gate, its source drops to the LOW track and its
p-tap ring to the VSS track. Its drain is fast_low, which leaves the upper joint of
the two halves on met2 and crosses over the foot and the settle inverter on met3,
5.5 um above the chain. There it clears the top of the foot's gate column by
0.7 um.

The generator contacts a 0.15 um finger at one end only, top and bottom in turn,
so the foot's upper gate pads climb over the ring and come down on met3 to the
lower ones. The head's 0.35 um fingers are contacted at both ends, and its gate
leaves from the lower pads alone. The serpentines' segments (24.97 um for forty
segments, 25.855 um for four and 27.02 um for two) were set by trial so that
Magic's extraction reads 999.7 um, 100 um and 50.01 um. The generator's bends do
not come to a fixed length a bend.

### Pins and labels

| Net | Layer | Place |
| --- | --- | --- |
| TP, TN | met5 | inductor ports on the top edge, x = -73 to -43 um and 43 to 73 um |
| TP, TN | met4 | the pair's pads on the top edge, x = -15 to -3 um and 3 to 15 um |
| VTUNE | met5 | bottom edge, on the centre line |
| BAND0 to BAND3 | met2 | left edge, at the drivers |
| EN, SETTLE_N | met3 | left edge, on their tracks |
| VDD, VSS | met3 | left ends of their tracks |

GP and GN (on their buses), VB, MID, LOW and fast_vb (on their tracks), fast_foot
(on the foot's drain bar), and settle and fast_low (on their met3 lines) carry
labels with the schematic's names, so that benches can probe or nodeset them after
extraction.

## Route to the inductor

The trunks are the whole width of their coupling capacitor (74.6 um) from the
top edge down to the capacitors' bottom edge, then 50 um wide down to the bank's
last tank line. layout/route.py reads build/gds/zt_tank.gds and takes each node's
trunk as one series resistor over its full length, slab by slab, plus the run
along the top slab from the pair's pad to the port and the via4 cuts under the
pad. The capacitors hang off the trunk along its length, so the pair and the
inductor see less than that. The sheet and via resistances are the highest of the
kit's wiring corners (its r+c library), raised to 85 C with the temperature
coefficients of the kit's generic met5 resistor and via4 models. `make layout`
writes the sum of both nodes to build/extracted/route.spice as the parameter
route_r.

| Node | Met5 | Via4 under the pad | Resistance |
| --- | --- | --- | --- |
| TP | 3.18 squares | 28 cuts | 170.3 mohm |
| TN | 2.90 squares | 28 cuts | 158.4 mohm |
| route_r | | | 0.3286 ohm (0.198 ohm at the typical corner and 27 C) |

These are the figures that `make layout` printed on commit 58b0b2a.

The plan's budget is about 0.75 ohm differential. TP's trunk is the longer because
the bank's last tank line is a TP line.

## Varactors in LVS and simulation

cells/zt_tank.spice writes each side's 520 varactors as one instance with vm=520,
the kit model's own count, which scales their mismatch. The kit's netgen setup
has no rule for vm, so `make layout` runs cells/varactors.py to type the
varactors out as 520 instances each in build/lvs/zt_tank.spice, and
signoff/zt_tank.toml compares the drawn devices with that copy. Simulation keeps
vm. Typed out, the model's fixed 0.15 fF from each instance to the substrate put
48 fF more on each tank node at 320 a side, and a loop-gain AC run took minutes instead of
seconds. The copy leaves out the well junction, which is no drawn device.

For the same reason signoff/zantank.toml simulates Magic's extraction after
layout/merge_fingers.py has merged it back into the schematic's form. The
fingers of each MOS become one instance with nf (split where W would pass the
kit's widest bin), the varactors of each gate become one instance with vm, and
shorted dummies are dropped. Every capacitor is kept. signoff's own check of this
netlist cannot see vm, so the drawn count is held by the LVS of zt_tank.toml.

## Well junction

Magic extracts the n-well as a capacitance to the substrate at its tech file's
0.12 fF/um2, with no series resistance, and it leaves the varactor gates (its var
type, poly over tap and nsdm in n-well) out of that area. One row of 130 in a
684 um2 well, extracted alone, read 75.5 fF against 82.1 fF for the bare area.
`make layout` therefore runs layout/well_junctions.py, which takes 0.12 fF/um2 of the well
outside the 374.4 um2 of gates (437.3 fF) off the VTUNE capacitor to VSS and puts
the kit's RF n-well junction (rf_diode_ps2nw) of the drawn area and perimeter on
VTUNE in its place. The schematic's XWELL carries the same area and perimeter.
The junction is on VTUNE, which the loop filter holds, so it no longer loads the
tank, and signoff's own extraction, with Magic's well capacitance there, sees the
same tank loss as the merged one.

## Extracted figures

| Figure | Schematic | Extracted | Corner |
| --- | --- | --- | --- |
| tank capacitance, code 0, VTUNE 0.9 V | 761 fF | 1207 fF | tt |
| tank capacitance, code 15, VTUNE 0.9 V | 1155 fF | 1558 fF | tt |
| tank Q, code 0 | 11.4 | 20.2 | tt |
| tank Q, code 15 | 19.3 | 26.3 | tt |
| tank capacitance, code 0 and code 15 | | 1413 and 1708 fF | ff |
| tank Q, code 0 and code 15 | | 23.9 and 30.6 | ff |
| tank capacitance, code 0 and code 15 | | 965 and 1378 fF | ss |
| tank Q, code 0 and code 15 | | 43.8 and 53.4 | ss |
| pair conductance at the tank nodes | 20.02 mS | 20.04 mS | tt |
| pair conductance at the tank nodes | 17.21 mS | 16.92 mS | ss |
| pair capacitance at the tank nodes, differential | 598 fF | 780 fF | tt |

The tank figures come from `signoff sim signoff/zt_tank.toml tank --corner tt`
(with and without `--schematic`), `--corner ff` and `--corner ss`, on commit
980341a, once LOW was drawn. On commit d7b740b, before LOW, the layout read 1412.5
and 1708 fF with a Q of 23.8 and 30.9 at ff. LOW cost 0.3 of Q at code 15, where
every bit is on, and nothing at code 0. With the bank in its deep n-well, `signoff sim
signoff/zt_tank.toml tank --corner ff` on commit d2ab1b4 reads 1414.8 and 1708.9 fF
with a Q of 23.9 and 30.8, and a loop-gain run at ss and 85 C (`signoff sim
signoff/zantank.toml loopgain --corner ss --at temp=85`) reads a gain_min of 2.085. The schematic column is the typed-out LVS
copy, without the well junction. The pair figures come from `signoff sim
signoff/zt_pair.toml pair --corner tt` (and `--corner ss`) on commit 09df394; the
pair has not changed since.

The tank bench holds SETTLE_N high, so the head, the foot and the LOW switch are
all off. At ff and 85 C a 300 um head at L = 0.15 um leaked more than the foot, so
the idle chain floated near VDD and the precharge switches' leakage lifted GP and
GN 66 mV above VB, which raised the tank's capacitance and Q at ff. At L = 0.35 um
the foot holds the idle chain low (fast_vb at 0.36 V with VDD at 1.98 V), GP and
GN sit on VB (1.318 V) and LOW is at 0.166 V in an operating point of the
extracted tank.

Across the tank the extraction adds about 0.4 pF in zt_tank. The largest single
parts are the wiring between each gate and VTUNE (322 fF on GP, 310 fF on GN, from
the gate bars beside the well contacts and the fringe inside the generator's cell),
which adds to the varactors' own
capacitance behind the coupling capacitors, and each tank node's 98 fF to VSS and
77 fF to VTUNE. Across the two sides there are 34 fF between TP and TN, where each
trunk crosses the other node's lines in the bank, 44 fF between GP and GN, and 24
and 20 fF between each tank node and the other side's gate. Each node also has 820 fF to its own
gate beside the coupling capacitor, which only adds to it.

## Checks

Magic's full rules flag the gate of every varactor as a tap without a contact
(licon.16). They do so on the kit generator's own cell as well, native or read
back from GDS, while the KLayout deck passes it. That item stays open with a
reason in signoff/pending. Everything else in DRC passes in both decks, both
cells match their schematics in netgen, and the planted bank fault (one site wired
to the wrong bit) is caught by the LVS of zt_tank.
