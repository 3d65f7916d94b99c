# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Tail device has no model
The first tail was one `pfet_01v8` of W = 1600 um, and ngspice stopped with "could not find a
valid modelname". The kit's bins end at W = 1010 um. The tail is now two halves of 800 um
(160 fingers each), which is also how it will be drawn.

## Standard-threshold tail and diode
With `pfet_01v8` as the mirror unit, the diode needs about 1.15 V of Vsg at tt and more at ss
and -40 C, which leaves the IBIAS pin below 0.4 V at 1.62 V. The unit, the tail and the bias
mirrors are `pfet_01v8_lvt` (Vsg about 0.6 V at 50 uA at tt).

## Loop gain short at the slow corner
The first pair (NMOS W = 60 um, PMOS W = 100 um) gave a loop gain of 2.5 at tt at code 15 and
VTUNE 1.5 V. The PMOS pair at L = 0.35 um is strongly inverted and adds much capacitance for
little gm, so most of the gain had to come from NMOS width. At NMOS 320 um and PMOS 200 um the
schematic reads 3.45 at tt and 2.67 at ss, 85 C.

## Tail in triode at ss, -40 C, 1.62 V
At the slow and cold corner the NMOS needs 0.70 V of Vgs and the PMOS 0.77 V of Vsg at about
1.3 mA each, which leaves the tail 0.15 V against a Vdsat of 0.15 V. The tail then delivers
2.5 mA instead of 3.8 mA. The loop gain there is still 2.96 on the schematic, so the rows hold,
but the current is set by headroom rather than by the mirror. Widening the pairs bought 60 mV
and is the fix so far. This case stays open until the extracted core is simulated.

## Operating point overflowed the varactor model
The AC runs of the loop-gain bench printed "out of range for cosh" during the operating point
search, where a Newton step put hundreds of volts across a varactor. A `.nodeset` of the tank
nodes at 0.65 V, near their common mode, keeps the search in range.

## Start-up run stopped on the enable edge
The seed source's 10 ps steps fell exactly on the enable edge's breakpoint at 5 ns, and the
varactor's charge node could not find a time step ("Timestep too small"). The seed now starts
3 ps late, so its steps never fall on a stimulus breakpoint.

## Differential admittance read twice too large
The first loop-gain bench drove 0.5 A into each tank node and took 1/v as the total
admittance. The differential current was then 0.5 A, so the load conductance read twice its
value (negative, in fact, once the pair's share was taken off). The bench now drives 1 A into
each side.

## Oscillator never started after EN at ss, -40 C
With the low-threshold mirror, the diode node sits near VDD - 0.8 V at ss and -40 C, and the
standard-threshold switches of the fast charge path could no longer pass it (PMOS Vt near 1.1 V,
NMOS Vgs near Vt). VBP hung at 1.0 V, the tail gave 0.3 mA and the start-up run saw no
oscillation in 400 ns, while the run that started at the operating point oscillated. The
transmission gates on VBP and on the divider leg are now low-threshold devices.

## Tail nearly off at ff, 85 C
The first low-threshold boost switch leaked from its node near VDD into VBP, and the 500 kohm
filter turned that into 0.4 V: the tail gave 0.2 mA at ff and 85 C. The boost now reaches
VBP through a T-switch whose middle is parked on the diode node while it is off, so the half
on VBP sees almost no voltage. The tail gives 4.6 mA there.

## Phase noise runs read with six digits
The command benches run ngspice outside sign-off's own folder, where wrdata printed six
significant digits: edge times late in a 270 ns run collided, and the measurement code refused
the table ("time does not increase"). The benches' own .spiceinit now sets numdgt=12.

## Injected runs of the ISF bench stopped or mispaired
With reltol at 1e-5 the run that injects at the tail node stopped at 253 ns on the varactor's
internal node ("Timestep too small"). At 1e-4, with the 2 ps step kept, all runs finish. The
first edge of a measuring window could then pair with the wrong injected edge, because its
partner lay just before the window, and the shift read a whole period. Each windowed reference
edge is now paired with its nearest injected edge anywhere in the run.

## Phase noise at the limit
The first estimate at tt read -110.1 dBc/Hz against -110, and the tail node's share
(-113.7 dBc/Hz) was the largest. Above the 22 kHz pole the tail noise at 1 MHz is set by the
filter resistor's own noise into the gate capacitance, which falls as the capacitance grows,
so the filter MIM went from 10 pF to 20 pF.

## Start-up slowed by the larger tail filter
With the filter at 20 pF, enable to 90% amplitude at ss, -40 C read 181 ns against 200. The
boost node reached its target in 40 ns, but VBP lagged it: mid-rail at 1.62 V and -40 C both
halves of the T-switch are weak under body effect, about 1.8 kohm, a 45 ns time constant on
24 pF. The bypass switch was weaker still and left VBP 4.6 mV (4% of tail current) short when
it opened. The T-switch is now five times wider and the bypass switch five times wider, with
stronger gate drivers: 48 ns at ss, -40 C.

## Tail current 90% point read off the ripple
The bench took the first time the pair's supply current crossed 90% of its settled mean,
but that current ripples at twice the carrier by more than 10%, so a ripple peak crossed first
and the figure read 86 ns when the mean crossed near 220 ns. The post-processing now takes two
1 ns running means of the current before it looks for the crossing.

## Loop gain run lost to a cosh overflow
At ss, -40 C, mismatch sample 7, the operating point needed gmin stepping, during which the
varactor model printed "out of range for cosh". The figures were sound but the run counts as
failed. Source stepping instead failed on sample 8 and fell back on a pseudo-transient, in
which the oscillator never settles. With the divider's EN low in the loop gain deck (its
second buffer and TSPC stage, whose dynamic nodes made the search hard, are two stages behind
the tank), the operating point converges at once on both samples, with the same figures. The
deck also tightens reltol to 1e-5, since at the default the pair's conductance moved by 0.6%
with the solver's path.

## Planted divider fault not caught
The crossed CML latch still divides at code 0 (3.81) but stops DIV4 at code 15, where the top
bench gave no value, and a run with no value is no catch. The bench now prints the ratio's lower
bound when DIV4 stops (LO edges in the window over DIV4 edges plus one), and the fault reads 134
and 103 at codes 0 and 15, which function_tt catches. A second planted fault, the divider's second
buffer fed from the LO lines, gives a ratio of 2.

## Off bank plates above the supply
Parked at VDD through their 20 kohm resistors, the plates of an off bank unit follow the tank
through their MIM, and at ff, 85 C, 1.98 V, code 0 they swung from 1.54 to 2.52 V against a
switch gate at 0 V (stress bench, 2.52 V across the oxide). The off plates now sit near mid-rail:
each bit driver's pull-up is a low-threshold PMOS from a mid-rail node, which a 250 kohm divider
sets and a 200 fF MIM holds, and which EN cuts in power-down. The same case reads 1.48 V on the
switch, and the varactor (1.57 V, gate at VTUNE 1.5 V against the substrate) is now the largest.

## Trim guards wider than a code's span at ss
The held code drifts from production test (27 C, 1.8 V) by up to +71 MHz cold at 1.62 V and
-49 MHz hot at 1.98 V, and the 1.5 V edge by up to +52 MHz. Guards that carry that drift ask a
code to span about 190 MHz plus one code step (33 MHz at ss), but with 320 varactor units a side
the ss code spanned 213 MHz, so the search would find no code inside both guards. Most of the
drift is temperature and supply acting on the pair's bias and capacitance, not on the varactor:
with 400 units a side the span at ss grew to 265 MHz and the drift stayed within 3 MHz of
the old one.

## Band top too low at ff for the guards
With 400 varactors a side, the ff part's code 0 read only 2496 MHz at VTUNE 0.3 V at production
test, below a high guard near 2535 MHz, and the drawn core's n-well and wiring will take more. An
AC split of the tank at ff showed the pair at 0.69 pF of about 1.31 pF, against a plan of
0.30 pF: the NMOS overlap capacitance is across the tank four times over. The NMOS pair is now
256 um (loop gain at ss, 85 C 2.65 without mismatch, 2.60 with the PMOS cut instead), the fixed
capacitor is gone and the bank step is 31 fF, which also lifts code 15 to where the inductor
loses less. The ff part now trims to code 9 and ss to code 12 at the old 2494 MHz guard.

## Divider stopped with the poly low
At ss, 85 C, 1.62 V with resistors and capacitors at their low corner, D2P - D2N stayed under
1 uV and DIV4 never toggled. The poly loads sit 14% low there, and the latch gain fell below
what the loop needs. The loads went from l=7 to l=10 (l=8 was the shortest that toggled from
1.8 to 3.0 GHz there), and that crossing is now a corner of the sign-off configuration.

## Power-down drew 103 uA
With EN low at ff, 85 C, 1.98 V the reference still pulled 52 uA through the bias diode, and
the low-threshold tail leaked 26 uA with its gate near VDD. A transmission gate now opens the
IBIAS pin and a switch cuts the pair's supply. A low-threshold switch of 1000 um still leaked
12 uA, so the switch is standard-threshold and 4000 um wide, for a 3 mV drop: 5.3 uA.

## Tail 90% time read the switch's inrush
With the supply switch, enable charges the pair and tank at once, and the supply current's
running mean passed 90% at 1.7 ns. The figure now counts from the last rise through 90%, which
gives 44.9 ns at ss, -40 C.

## Power-down operating point overflowed the varactor
Starting enabled at ff, -40 C, 1.98 V sent the operating point into gmin stepping, where the
varactor model overflowed. The power-down bench now starts powered down, with a 40 ns enable
pulse and a nodeset near ground.

## Planted patches broke with the cells
The crossed-latch patch's context held the old load line, and the other patch applied only with
an offset. Both were made again against the current cells.

## Phase noise from node densities at the operating point
The first phasenoise bench referred each tank node's total .noise density through the operating
point and read -111.3 dBc/Hz at tt. On an ideal oscillator whose closed form is -125.4, it read
-155.7, and -117.2 with a noiseless 80 mS common-mode load. A floating source's share followed
the common-mode impedance, and the inductor's density was taken far from the carrier. Each
source now has its own density and ISF, and the ideal oscillator reads -125.0 in both cases.

## Injected charge too large for one tank node
At 30 fC a single tank node's ISF mean was 25% larger than at 3 fC, the differential ISF
differed by 16% rms from the difference of the two single-node ISFs, and the tail gain from the
ISF mean was 8% off a DC step. A single tank node has little capacitance to ground, so the kick
drove the common mode out of small signal. At 3 fC these errors are 1.4% and 0.1%, and the
bench fails above 10% on either check.

## .noise without an AC input
ngspice aborted every noise analysis with "Noise input source ... has no AC value", and the
density readout then failed. The decks now carry a noise input source with `ac 1` that drives
nothing.

## Interleaved varactor straps coupled the tank nodes
With TP and TN fingers alternating in each varactor row, their met2 straps ran side by side and
added about 380 fF between TP and TN. Rows of one node each, in PNNP order, cut it to 27 fF.

## Floating dummy plates stalled the extracted operating point
The edge dummy MIMs of the bank had no DC path, so gmin and source stepping failed and the tank
ran from a transient operating point. The dummies are now tied to VSS on met4.

## Typed-out varactors moved the tank and slowed every run
Written as 320 instances a side, each carried the model's fixed 0.15 fF to the substrate, 48 fF
more on each node (4.5% at code 0), and a loop-gain AC run took minutes. Simulation keeps vm, and
only the LVS copy of zt_tank is typed out.

## Bank OFF drops shorted two bits
The upper and lower bank rows' OFF drops on the same x crossed each other's tracks and shorted
BANDB0 to BANDB1, which LVS found. The lower row's drops now step 0.6 um inwards.

## Driver wires crossed the track ends
Bit drivers placed at the height of the control tracks shorted BAND2 to the BANDB nets. The
drivers now sit outside that height.

## Kit varactor cell fails Magic's varac.5
The generator leaves 15 nm of n-well past the varactor poly. The wells are grown by 0.17 um, and
the row pitch is 4.7 um to keep the n-well spacing.

## Extraction moved the band down by a fifth
The extracted core carries about 345 fF from each tank node to the substrate (the varactor
n-wells at the kit's 0.12 fF/um2, and wiring), 221 fF from each node to VTUNE (gate-to-contact
fringe) and about 180 fF across the pair (gate-to-drain fringe), none of which the schematic
estimates had. Code 0 at VTUNE 0.3 V then read 2259 MHz at tt, and no code met the high guard
at ff. Cutting that much capacitance would have cost the pair its gain, so the inductor went
from 3.0 nH with 9.0 ohm to 2.2 nH with 6.605 ohm, the same Q of 5.65 at 2.7 GHz, as the thesis
that the specification grew from also did once its parasitics were counted (Investigation on
LIGA-MEMS and On-Chip CMOS Capacitors for a VCO Application, section 3.2.3). The inductor's
own loss at a given capacitance does not change with L, but the capacitors' loss grows with
frequency, and the loop gain at ss, 85 C fell from 2.12 to 2.07, so the tail went from 4.0 to
5.0 mA (2.28 without mismatch, 2.22 worst of 30 samples).

## Runs void at ff, -40 C, 1.98 V
At this crossing the enabled macro's operating point fails on the first Newton solve. Dynamic
and true gmin stepping then fail, the kit varactor model prints "out of range for cosh" or its
inner node goes singular during source stepping, and the run is void although a transient
follows. The varactor's DC path is only its voltage-dependent series resistor, so its inner node
is barely held. The top bench and the tuning bench both lost that case, on the schematic too.
The tank nodeset at 0.6 V instead of 0.65 V, 1000 DC iterations in place of 100, nodesets on
VTUNE, the tail and VBP, and a 1e12 ohm shunt on every node each left the first solve
unconverged. The case is listed in signoff/pending.

## Varactor wells without their substrate loss
The extraction carried the varactor wells as about 235 fF from each tank node to the substrate,
at Magic's 0.12 fF/um2, with no series resistance, so their loss was missing from every
extracted run. The wells now carry the kit's RF n-well junction (rf_diode_ps2nw) of their
drawn area and perimeter, in the schematic and, through layout/well_junctions.py, in the
merged extraction in place of Magic's well capacitance. The kit's junction has about a third
of Magic's capacitance and a Q near 2.4 at 2.44 GHz, about 0.4 mS across the tank. Code 8 at
VTUNE 0.3 V then read 2574 MHz at tt against 2502 MHz, so the inductor went from 2.2 nH with
6.605 ohm to 2.33 nH with 7.00 ohm at the same Q. The kit's plain diode_ps2nw model has a
sidewall term of about 0.58 fF/um, which would put 2.2 pF on each node through the wells'
3808 um of edge, while its RF model leaves the perimeter junction out. We use the RF model.

## Loop gain with the inductor hot
At ss, 85 C, 1.62 V with the inductor at its hot resistance the loop gain was 1.93 at 5.0 mA
(the first attempt, from 4.0 mA). With the well loss and the 2.33 nH inductor (8.40 ohm hot)
it read 1.91, and 1.86 worst of 30 mismatch samples. A 5.3 mA tail (bias diode W=15, nf=3)
gave 1.996 and 5.7 mA (W=14, nf=4) gave 2.011 without mismatch, but 1.966 worst of 30
samples, 7 of them below 2. The pair's conductance rose only 0.8% from 5.3 to 5.7 mA, because
the tail leaves saturation at 1.62 V, so more current buys little gain there. The smaller
diode also slowed the bias start at ss to 128 ns, past its 100 ns row, so the tail went back to
5.0 mA and the case stays listed with these three attempts.

## Tree builder crashed on the counter clock
With the counter clock declared in the SDC as a generated clock on the prescaler flop's own
output, OpenROAD's clock tree step stopped with a segmentation fault. The SDC now creates that
clock only once the tree is built (flow/post_cts.tcl reads the SDC again and repairs timing),
so the counter's clock net is buffered as an ordinary net before then and timed as a clock
after.

## Prescaler missed setup at the slow corner
The first prescaler counted in binary (count plus one, cleared while the gate is shut). In the
flow's slow corner with the 5% derate its bit 1 took clock to Q, an xor2 and an and2, 1.46 ns
against DIV4's 1.33 ns period at 750 MHz, and setup missed by 0.12 ns. It is now a two-stage
Johnson counter (00, 01, 11, 10), which divides by four with at most an inverter and one gate
ahead of each flop.

## Model over a pure sine missed at tt
The first zt_vco_model averaged the pair and the varactors over a pure sine of the swing and
missed the transistors by about 1% at tt. The swing is not a sine. The tank's common mode
carries a second harmonic of about 30 mV, which the pair mixes into its fundamental, and VTUNE
rides on the swing at twice the carrier because it is fed through a resistance. The model now
solves a harmonic balance with the even harmonics of the common mode and the odd ones of the
swing up to the seventh, and solves VTUNE at every sample from the charge on its node. That
gave 0.391% at tt.

## Model 1.1% high at ss
With the harmonic balance the model read 1.096% high at ss, worst at code 8 and VTUNE 0.9 V
(2488.6 MHz against 2461.6 MHz on the transistors). The pair's tables come from DC operating
points, in which the tail node settles at each point of the swing, while in the oscillator its
capacitance holds it through the cycle. At ss the tail is in triode, so its current moves
with the tail node and the settled tables are furthest off. The model now holds the tail node
at one voltage, solved so that the tail device gives what the pair draws over the cycle, and
moves each pair node's current by its measured gain from the tail node. A conductance and a
capacitance across the tank, fitted to the reference transient's frequency and swing at code
8 and VTUNE 0.9 V, take up the rest. The worst error at ss is now 0.28% at code 0 and VTUNE
0.3 V (build/runs/model-ss).

## Tank C-V sweep stopped on a cosh overflow
With bit 3 of the bank cut to four units (the planted bank fault), the trim bench at tt gave
no figure. The model's tank deck sweeps VTUNE from 1.2 V below the tank's common mode, and at
VTUNE = -0.51 V a plain Newton step of the operating point overflowed the kit varactor's cosh.
ngspice printed the error, fell back on gmin stepping and converged, but our run treats any
ngspice error as a failed run. The unpatched tank had passed only because its common mode
sat 4 mV lower. The tank deck now starts every operating point with gmin stepping
(`.option noopiter`). On the patched deck this gave the same 161 C-V points, within 0.02%,
with no error.

## CI over its 30 minutes
With the model, trim and mixed-signal benches added, `.ci/run` on a clean clone of commit
9595596 ran for over 70 minutes, and the model bench timed out at three of its four corners
after 30 minutes. Every oscillator run took a noise seed of 10 ps gaussian steps into the
tank, and ngspice cut its time step at each of those steps, so a run took about 2 ps steps from
start to end. The benches that read the settled oscillation (tuning, model, top, phase noise
and the mixed-signal count) now start from 2 uA across the tank for the first 2 ns and run at
3 ps steps (8 ps for the mixed-signal count, whose count and LO frequency come from the same
run); only the start-up and stress benches keep the noise seed. The tuning and model runs are
45 ns long, read from 25 ns on, which gives the frequency of a 100 ns run within 0.04%.
The mixed-signal count and the mismatch samples of the whole circuit now lead the project's
rows, as sign-off starts runs in the order of the rows.
On commit 3f6baf1 CI still ran for more than 38 minutes. Commit 796c3a9 cut the tuning and
model runs to 40 ns at 4 ps steps, read from 25 ns on: one deck run for 100 ns at each of
eight corner, code and VTUNE points showed that this reads within 0.003% of a 100 ns run
read from 70 ns on at VTUNE 0.3 and 1.5 V, and at most 0.05% high at 0.9 V (ff, code 2), where
the VTUNE node settles through its 2 kohm source with a time constant of about 6 ns. `.ci/run`
on a clean clone of 796c3a9 took 2090 s (34.8 minutes, 246 core-minutes, 7.0 cores busy on
average). From runs of each bench at one corner on an otherwise quiet machine, the model was
then 16 core-minutes a corner, and the rest was spread over the trim (4 at tt, where one
parameter set serves both conditions, so about 28 over the four corners), phase-noise (22),
mixed-signal (12 a corner), start-up (6.4 a run, four runs) and whole-circuit (2.6 a run,
twelve runs with the mismatch samples and faults) benches. Two cuts followed. The whole-circuit bench runs
100 ns at 4 ps steps and reads from 60 ns on (at tt the supply current moved from 7.147 to
7.146 mA, and the run took 80 s instead of 155 s). The start-up bench's settled run starts
from the same 2 ns kick with the seed off and runs 100 ns at 4 ps steps; its amplitude at ss,
-40 C is 0.8555 V from 50 ns on, as in a 2 ps run, where the seeded 300 ns run at 10 ps steps
had read 0.8531 V, so t90 there moved from 64.5 to 66.8 ns. The enable run keeps the seed and
runs 250 ns, 245 ns after the edge, longer than the 200 ns that its row allows. The two start-up runs at
ss took 322 core-seconds instead of 764.
`.ci/run` on a clean clone of 9633bbb, with those two cuts, took 30 min 15 s (11746
core-seconds). The mixed-signal count was then the last run to end: sign-off reached it only
after 11.6 minutes, once every locked row's runs had started, and beside the model's three
workers a corner it had about half a core. Three more changes followed. The mixed-signal count
runs at 10 ps steps (335946 time points at tt instead of 363205; its count and LO frequency
still come from the same run, and at tt the count error moved from +0.61 to -0.31). The model
bench, which takes the most CPU and on which nothing waits, runs at a lower priority (nice 5).
The drawn cells' configurations run beside zantank's instead of after it. `.ci/run` on a clean
clone of fcca804 took 25 min 33 s (10969 core-seconds): the mixed-signal count started at
9.2 minutes and ended at 21.3, the model runs ended at 23.5, and signoff/zantank.toml took
1492 s in all.

## Varactor wells on the tank, in the more hopeful of two kit models
Each varactor had its own n-well on a tank node, and the kit's RF model of the well junction,
which the netlists carried, gives a well's edge no capacitance. The kit's plain junction puts
about 0.58 fF/um on it, near 2 pF a node for 800 small wells, and with it no code reached
2400 MHz. Shared wells on the tank did not settle it either, because the RF model's substrate
resistance then sits near the peak of its loss. The varactors are turned round: the wells are
on VTUNE in a few shared wells, the gates face the tank through about 9.8 pF of MIM and sit at
VB = 2/3 VDD through 1 Mohm. The slope of frequency against VTUNE is now positive.

## Gate precharge parked the gates low
The first precharge put a PMOS switch straight from fast_vb onto each varactor gate. The gates
swing with the tank by about 0.5 V, and the switch conducts far more on the half cycle when
the gate is above fast_vb, so it rectified the swing and held the gates 0.17 V under VB at
ss, -40 C. After the window they drifted back with the 11 us time constant. A 3 kohm resistor
now sits between each gate and its switch, which then sees about 30 mV of the swing, and the
gates end the window within a few millivolts of their settled level.

## Fast chain leaked in power-down
With a 600 um PMOS head alone, the fast bias chain drew 38 uA at ff, 85 C with the head off,
four times the power-down row. The chain now has an NMOS foot as well, with about twice the
head's resistance so that their drops cancel at fast_vb, and the off stack leaks a few nA.

## Varactor gates started far from VB
The first operating point of the turned-round tank at ss, -40 C overflowed the varactor's
cosh, because the gates sit on 1 Mohm and the search began them far from VB. Every bench that
starts from an enabled operating point now sets a `.nodeset` of 1.2 V on both gates. The same
change let the runs at ff, -40 C, 1.98 V converge, so that crossing is now a corner.

## Idle fast chain floated up at ff, 85 C
With the fast chain off, its 300 um head at L = 0.15 um leaked 9.5 uA at ff, 85 C against a few
nA from its foot, so the idle chain floated to 1.80 V. The precharge switches, whose gates sit
at VDD, then leaked 66 nA into the varactor gates and lifted them 66 mV above VB. The head is
now 600 um at L = 0.35 um, which leaks 0.03 nA with the same on-resistance, and the foot holds
the idle chain low.

## Transient benches read the gates 0.13 V low
A bench that starts from its operating point starts with no oscillation, and as the
oscillation grows the tank's common mode drops by about 0.13 V. The varactor gates follow it
through the coupling capacitors and come back only with their 11 us time constant, so every
settled-frequency run read the gates about 0.13 V under VB, 1.2% high at VTUNE 0.9 V at tt,
where a part's enable window holds them at VB. The command benches now take the operating
point, run 25 ns, and start the gates, VB and MID again from their operating point less the
drop that run showed (`spice_run.presettle`).

## Tail start slowed by the larger tail current
At 5.3 mA the boost sink's 22 units no longer brought vbp close to its final value, and the
tail reached 90% of its current 101 ns after enable at ss, -40 C, against the 100 ns row. With
24 units it takes 58 ns there and 17 to 20 ns at ff.

## On bits' switches above the supply
The stress bench from the enable edge found 2.03 V from an on switch's gate to its plate at
ff, 1.98 V, code 15: the plates of an on bit sat at 0 V and followed the tank's common-mode
ripple 80 mV below ground as the oscillation started (2.00 V in a settled cycle). The on
plates now sit at LOW, 1/12 of VDD from the bias chain and precharged in the enable window,
and the schematic reads 1.86 V settled and 1.98 V, the supply itself, at the enable edge.

## On gates rode the common-mode ripple over the supply
With the plates at LOW the extracted core at ff, 1.98 V, code 15 still read 2.025 V, now from
an on switch's gate to the substrate. The BAND pins sit at VDD through their source's 1 kohm,
and the tank's common-mode ripple at twice the frequency (about 17 mV on the plates) reached
the gates through the channel. An NMOS capacitor of 85 fF a unit on each BAND line cut the
ripple to 7 mV and the peak to 1.998 V, but any ripple on a gate held at the supply breaks a
1.98 V limit over a bulk at VSS. The switches now sit in an isolated p-well on LOW inside a
deep n-well on VDD, so their gates see VDD less LOW once the bias chain is up. The stress
row reads 1.979 V at the enable edge, before LOW has risen, and at most 1.88 V once running.

## Loaded top of the band 4 MHz short at ff
On the drawn tank with 100 fF more on each node, code 0 read 2531.6 MHz at production test at
ff against the 2536 MHz high guard (trim_loaded at ff and ff_cold_high). A 2.00 nH inductor at
the same Q put it well above, but cost 1.8% of loop gain at ss, 85 C, the capacitors' losses
growing with frequency. The inductor is 2.04 nH with 6.125 ohm, between the two.

## A shunt to every node moved the loop gain
To let the operating point at ff, -40 C, 1.98 V converge, sign-off's options gave every node
1 Tohm to ground. That pulled the idle fast chain, which only leakage holds, from 0.165 to
0.121 V and lowered the loop gain at ss, 85 C from 2.181 to 2.153 in a single-point run. At
1e15 ohm the chain stays put, the gain reads 2.18072, and ff, -40 C, 1.98 V still converges.

## Plain-junction rows void on a word parameter
Sign-off writes a row's at-values into the header as parameters, and ngspice cannot read
`.param well_model=plain`, so every tuning run with the plain junction stopped before it began.
spice_run drops that line and reads the model from SIGNOFF_WELL_MODEL, which sign-off sets
beside it.

## Switch stress at the enable edge over the crossings
With the switches in their isolated p-well, the stress row reads 1.979 V at ff, code 15, and
`make crossings` read 1.982 to 1.988 V at code 15 at ss, tt and ff at -40 C and at ss and tt at
85 C, all with a 1.98 V supply. In power-down an on switch's gate sits at VDD over plates and
a well at VSS, exactly the supply, and within a nanosecond of the enable edge the tank's
common mode lifts the BAND pin through its source's 1 kohm, or dips a plate, by 2 to 26 mV
before LOW has risen. A capacitor on each BAND line would cut the pin's share by about four,
as it cut the ripple at ff, but not the plates' dip. This stays listed as
crossing-stress-enable, after the three attempts above (plates at LOW, a capacitor on BAND,
the isolated p-well).

## Operating point at -40 C and 1.98 V
At tt, -40 C, 1.98 V the top and stress runs stopped on a cosh overflow in the kit varactor
during gmin stepping, where the ff corner had met a singular matrix in source stepping. The
operating point now goes straight to source stepping (`gminsteps=0`) with the 1e15 ohm shunts,
which converges at both and leaves the loop gain at ss, 85 C as it was.

## Model bench stopped by its time limit in CI
`.ci/run` on a clean clone of d0d007a ran every bench at five corners, with the plain-junction
and loaded variants of the tuning and trim rows, and the machine's load stood near 18 on its 8
cores. The model bench, which runs at a lower priority, reached its 30-minute limit at every
corner with 45 to 48 of its 48 comparison runs done, so CI failed after about 47 minutes. The
model bench may now run 60 minutes, and trim_covers_plain_well runs at ss alone. The model
bench's 48 transients a corner, each with the 25 ns run that starts its slow nodes, remain the
largest share of CI's time.
With those two changes `.ci/run` on a clean clone of e7ac3ec passed in 64 min 9 s, the model
bench taking up to about 50 minutes at ff, -40 C, 1.98 V, where every operating point of its
pair grid now goes through source stepping.

## Trim windows failed on the gates' residual
The first trim bench with the model's gate recovery faulted every window that opened with the
varactor gates more than 10 mV from VB, so trim_covers read 0 at tt: after the 1152-cycle
waits the gates still sat 20.8 mV above VB at the first window and 22.6 mV below it at the last.
Those offsets read the band 0.78 MHz low at 1.5 V and 0.56 MHz high at 0.3 V, both the strict
way, and the search chose the same code as with the gates at VB. The bench now compares each
window's reading with the band at VB and fails a reading that errs the lenient way by more than
a quarter of the counter's 2 MHz step, in place of a bound on the gates' voltage.

## Top and start-up benches at the old slope's ends
Once the frequency rose with VTUNE, the top bench still ran code 0 at 0.3 V and code 15 at
1.5 V, which are no longer the band's ends, and the start-up bench ran code 15 at 1.5 V, not at
0.3 V where the loop gain is lowest. The first crossings of the new tank ran them that way. The
top bench now runs code 0 at 1.5 V and code 15 at 0.3 V, the start-up bench code 15 at 0.3 V,
and their 21 crossing cases ran again.

## Crossing cases lost their settings
make crossings took a case's extra settings after `shift 2` in sh, which fails on a case with
only a bench and a corner and, on a case with one setting, dropped it. Every case without a
setting stopped, and the start-up cases ran both temperatures. The recipe now shifts the corner
alone, and the whole list ran again.
