# Crossings

The sign-off corners put every process extreme together with its own supply, temperature and
passive corner (ss at 1.62 V and -40 C with high R and C, ff at 1.98 V and 85 C with low R and
C). A block can still fail where the specification's ranges cross the other way, for example
slow devices when hot, or fast devices with the poly at its high corner. So each block's
shortest bench is run once at those crossings, outside CI, with `make crossings`.

The crossings are corners of crossings/zantank.crossings.toml, which includes the sign-off
configuration, so every bench and row is the same as in CI. The cases (a bench and a
crossing, and for start-up the temperature) are listed in crossings/cases, one a line, and a
bench is added to the run by adding its lines there. `make crossings` runs them two at a
time, one core each, and leaves each case's log in build/crossings/.

A case that breaks is mended and kept as a row, or listed in signoff/pending. The divider's
crossing (ss, 85 C, 1.62 V with R and C low) broke in the first cut and is now a corner of the
sign-off configuration, so CI holds it.

## Crossings

| Crossing | Process | Supply | Temperature | R and C |
| --- | --- | --- | --- | --- |
| tt_cold_low | tt | 1.62 V | -40 C | typical |
| tt_cold_high | tt | 1.98 V | -40 C | typical |
| tt_hot_low | tt | 1.62 V | 85 C | typical |
| tt_hot_high | tt | 1.98 V | 85 C | typical |
| ss_cold_high | ss | 1.98 V | -40 C | high |
| ss_hot_low | ss | 1.62 V | 85 C | high |
| ss_hot_high | ss | 1.98 V | 85 C | high |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_cold_low | ff | 1.62 V | -40 C | low |
| ff_cold_high | ff | 1.98 V | -40 C | low |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high |
| ff_hot_low_rc_high | ff | 1.62 V | 85 C | high |
| ss_hot_low_inductor_hot | ss | 1.62 V | 85 C | high, inductor 7.93 ohm |

The inductor's 6.605 ohm holds at 27 C. Top metal rises by about 0.35 %/K, so it is near
7.93 ohm at 85 C. The rows keep the specified Q, and only this crossing heats it, through
the `inductor_r` parameter. Note that the hot value reaches the decks only. signoff writes a
corner's parameters into $SIGNOFF_HEADER ahead of the include that sets the 6.605 ohm default,
so a command bench (tuning, for example) would still read 6.605 ohm at that crossing, and no
tuning case heats the inductor.

## Results

Every case below comes from `make crossings` on commit 48982dd, on the schematic. Every
figure met its row where the bench has one, except where the table says otherwise.

### Start-up

Code 15 at VTUNE 1.5 V, from the startup bench.

| Crossing | t90 (ns) | Swing (V peak) | Tail t90 (ns) | Tail current (mA) | Frequency (MHz) |
| --- | --- | --- | --- | --- | --- |
| tt_cold_low | 30.3 | 0.887 | 31.2 | 3.58 | 2100.5 |
| tt_hot_low | 23.7 | 0.809 | 23.7 | 3.97 | 2047.0 |
| ss_cold_high | 27.0 | 0.973 | 27.4 | 3.92 | 2102.3 |
| ss_hot_low | 29.6 | 0.820 | 29.7 | 3.77 | 2062.4 |
| ss_cold_rc_low | 37.0 | 0.950 | 39.0 | 3.34 | 2220.2 |
| ff_cold_low | 23.0 | 0.881 | 23.1 | 3.82 | 2069.9 |
| ff_hot_low | 22.8 | 0.760 | 22.5 | 4.01 | 2030.4 |
| ss_hot_low_inductor_hot | 31.0 | 0.709 | 30.8 | 3.76 | 2055.6 |

### Loop gain

Worst of every code at VTUNE 0.3, 0.9 and 1.5 V, without mismatch, from the loopgain bench.

| Crossing | Loop gain | Worst case |
| --- | --- | --- |
| ss_hot_low | 2.58 | code 15, VTUNE 1.5 V, 2015 MHz |
| ss_cold_rc_low | 3.23 | code 15, VTUNE 1.5 V, 2149 MHz |
| ss_hot_low_inductor_hot | 2.18 | code 15, VTUNE 1.5 V, 1990 MHz |

The hot inductor takes 15% off the loop gain at ss and 85 C (2.58 to 2.18) and 0.11 V off the
swing, as expected from its 20% higher loss. Both still meet their rows on the schematic
without mismatch. With the mismatch spread of the first cut (about 0.1) and the extracted
core still to come, this is the thinnest margin of the design.

### Whole circuit

Code 0 at VTUNE 0.3 V and code 15 at 1.5 V, from the top bench. The divide ratio is the one
farther from 4, and the current is the larger of the two runs.

| Crossing | Divide ratio | Code 0 (MHz) | Code 15 (MHz) | Supply current (mA) |
| --- | --- | --- | --- | --- |
| tt_cold_low | 4.000 | 2751.2 | 2101.5 | 5.62 |
| tt_cold_high | 4.000 | 2699.2 | 2081.4 | 6.69 |
| tt_hot_low | 4.000 | 2650.7 | 2046.9 | 6.06 |
| tt_hot_high | 4.000 | 2616.2 | 2032.3 | 7.19 |
| ss_cold_high | 4.000 | 2780.3 | 2103.9 | 6.44 |
| ss_hot_low | 4.000 | 2720.8 | 2062.7 | 5.78 |
| ss_hot_high | 4.000 | 2683.1 | 2049.9 | 6.90 |
| ss_cold_rc_low | 4.000 | 2857.3 | 2221.7 | 5.34 |
| ff_cold_low | 4.000 | 2652.7 | 2070.7 | 5.88 |
| ff_cold_high | 4.000 | 2606.5 | 2048.7 | 7.03 |
| ff_hot_low | 4.000 | 2582.7 | 2029.6 | 6.21 |
| ff_hot_rc_high | 4.000 | 2541.6 | 1940.6 | 7.35 |
| ff_hot_low_rc_high | 4.000 | 2571.3 | 1951.9 | 6.17 |

The highest LO is 2857 MHz (ss, -40 C, R and C low) and the lowest 1941 MHz (ff, 85 C, R and
C high), both inside the 1.8 to 3.0 GHz that the divider must cover.

### Power-down

EN low, the reference's IBIAS current included, from the powerdown bench.

| Crossing | Supply current (uA) | IBIAS pin (uA) |
| --- | --- | --- |
| tt_hot_high | 0.81 | 0.32 |
| ff_cold_high | 0.035 | 0.003 |
| ff_hot_rc_high | 5.33 | 1.76 |

The case at ff_cold_high failed in this run. The bench then started enabled, and its
operating point went into gmin stepping, where the varactor model overflowed ("out of range
for cosh"), so the run gave no figure. The bench now starts powered down, with a 40 ns enable
pulse, and its nodeset holds the tank near ground. The three figures above are from
`signoff sim crossings/zantank.crossings.toml powerdown --corner CROSSING` on commit fa718cd.

### Headroom

Balanced operating point (EN high, code 0, VTUNE 0.9 V) from the headroom bench. The margin
is 1.62 V less the plan's sum of NMOS Vgs, PMOS Vsg, tail Vdsat, the supply switch's drop and
50 mV.

| Crossing | NMOS Vgs (V) | PMOS Vsg (V) | Tail Vsd (V) | Tail Vdsat (V) | Tail current (mA) | Margin (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_cold_low | 0.663 | 0.705 | 0.249 | 0.155 | 3.02 | +44 |
| ss_hot_low | 0.648 | 0.667 | 0.301 | 0.221 | 3.39 | +30 |
| ss_cold_rc_low | 0.696 | 0.770 | 0.152 | 0.146 | 2.46 | -44 |
| ff_cold_low | 0.625 | 0.636 | 0.356 | 0.166 | 3.43 | +140 |
| ss_hot_low_inductor_hot | 0.648 | 0.667 | 0.301 | 0.221 | 3.39 | +30 |

The slow and cold case misses the sum as at the ss corner itself (see "Headroom of the pair and tail"),
and stays listed as headroom-ss-cold.
