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

Every case below comes from one `make crossings JOBS=5` on commit c44b6bb, whose circuits and
benches are those of the sign-off run on aa3a448: the extracted core, the 2.2 nH inductor and
the 5.0 mA tail. crossings/table.py printed the tables from the run's logs. Where a bench has a
row, every figure met it except where the text says otherwise.

### Start-up

| Crossing | t90 (ns) | Swing (V peak) | Tail t90 (ns) | Tail current (mA) | Frequency (MHz) |
| --- | --- | --- | --- | --- | --- |
| ff_cold_low | 26.1 | 0.868 | 26.6 | 4.49 | 2169.5 |
| ff_hot_low | 26.7 | 0.738 | 26.1 | 4.68 | 2138.0 |
| ss_cold_high | 29.6 | 0.978 | 30.2 | 4.62 | 2235.5 |
| ss_cold_rc_low | 46.7 | 0.931 | 56.2 | 3.94 | 2313.3 |
| ss_hot_low | 35.1 | 0.810 | 36.5 | 4.41 | 2201.2 |
| ss_hot_low_inductor_hot | 37.1 | 0.680 | 36.7 | 4.36 | 2187.7 |
| tt_cold_low | 35.0 | 0.879 | 38.2 | 4.21 | 2211.6 |
| tt_hot_low | 28.0 | 0.795 | 28.2 | 4.64 | 2170.0 |

### Loop gain

| Crossing | Loop gain | Worst code | VTUNE (V) | Frequency (MHz) |
| --- | --- | --- | --- | --- |
| ss_cold_rc_low | 2.68 | 15 | 1.5 | 2256 |
| ss_hot_low | 2.28 | 15 | 1.5 | 2164 |
| ss_hot_low_inductor_hot | 1.93 | 15 | 1.5 | 2140 |

### Whole circuit

| Crossing | Divide ratio | Code 0 (MHz) | Code 15 (MHz) | Supply current (mA) |
| --- | --- | --- | --- | --- |
| ff_cold_low | 4.000 | 2603.5 | 2170.1 | 6.54 |
| ff_hot_low | 4.000 | 2561.3 | 2138.5 | 6.89 |
| ff_hot_low_rc_high | 4.000 | 2556.7 | 2087.5 | 6.86 |
| ff_hot_rc_high | 4.000 | 2534.8 | 2080.3 | 8.13 |
| ss_cold_high | 4.000 | 2709.4 | 2236.3 | 7.13 |
| ss_cold_rc_low | 4.000 | 2758.4 | 2313.9 | 5.94 |
| ss_hot_high | 4.000 | 2647.9 | 2193.9 | 7.65 |
| ss_hot_low | 4.000 | 2675.2 | 2201.9 | 6.43 |
| tt_cold_high | 4.000 | 2645.6 | 2198.3 | 7.41 |
| tt_cold_low | 4.000 | 2683.4 | 2212.3 | 6.25 |
| tt_hot_high | 4.000 | 2594.0 | 2160.9 | 7.98 |
| tt_hot_low | 4.000 | 2619.4 | 2170.6 | 6.75 |

### Power-down

| Crossing | Supply current (uA) |
| --- | --- |
| ff_cold_high | 0.04 |
| ff_hot_rc_high | 5.33 |
| tt_hot_high | 0.82 |

### Headroom

| Crossing | NMOS Vgs (V) | PMOS Vsg (V) | Tail Vsd (V) | Tail Vdsat (V) | Tail current (mA) | Margin (V) |
| --- | --- | --- | --- | --- | --- | --- |
| ff_cold_low | 0.640 | 0.658 | 0.318 | 0.180 | 3.97 | +0.088 |
| ss_cold_rc_low | 0.714 | 0.778 | 0.125 | 0.158 | 2.65 | -0.084 |
| ss_hot_low | 0.672 | 0.690 | 0.254 | 0.239 | 3.82 | -0.035 |
| ss_hot_low_inductor_hot | 0.672 | 0.690 | 0.254 | 0.239 | 3.82 | -0.035 |
| tt_cold_low | 0.682 | 0.722 | 0.212 | 0.168 | 3.42 | -0.006 |

### Tuning and drift

| Crossing | Code | Test 0.3 V (MHz) | Test 1.5 V (MHz) | fmax (MHz) | fmin (MHz) | Drift 0.3 V (MHz) | Drift 1.5 V (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ff | 1 | 2542.5 | 2266.4 | 2525.9 | 2252.6 | -16.6 | -13.8 |
| ff_cold_low | 1 | 2542.5 | 2266.4 | 2588.9 | 2300.5 | +46.4 | +34.1 |
| ff_hot_low | 1 | 2542.5 | 2266.4 | 2547.7 | 2264.6 | +5.2 | -1.8 |
| ff_hot_low_rc_high | 0 | 2550.8 | 2276.5 | 2556.3 | 2274.5 | +5.4 | -2.0 |
| ff_hot_rc_high | 0 | 2550.8 | 2276.5 | 2534.4 | 2263.3 | -16.4 | -13.2 |
| ss | 7 | 2551.0 | 2327.8 | 2603.1 | 2363.7 | +52.0 | +36.0 |
| ss_cold_high | 7 | 2551.0 | 2327.8 | 2569.6 | 2349.1 | +18.5 | +21.3 |
| ss_cold_rc_low | 11 | 2543.1 | 2319.4 | 2594.8 | 2356.3 | +51.7 | +36.9 |
| ss_hot_high | 7 | 2551.0 | 2327.8 | 2514.9 | 2301.7 | -36.1 | -26.1 |
| ss_hot_low | 7 | 2551.0 | 2327.8 | 2538.3 | 2312.2 | -12.7 | -15.6 |
| tt_cold_high | 5 | 2546.9 | 2292.6 | 2562.9 | 2310.7 | +16.0 | +18.1 |
| tt_cold_low | 5 | 2546.9 | 2292.6 | 2597.8 | 2329.1 | +50.9 | +36.5 |
| tt_hot_high | 5 | 2546.9 | 2292.6 | 2515.2 | 2269.3 | -31.7 | -23.3 |
| tt_hot_low | 5 | 2546.9 | 2292.6 | 2538.7 | 2281.4 | -8.2 | -11.2 |

### Device stress

| Crossing | Largest (V) | Bank switch (V) | Varactor (V) | Pair (V) |
| --- | --- | --- | --- | --- |
| ff_hot_rc_high | 1.553 | 1.336 | 1.553 | 1.133 |
| ss_cold_high | 1.541 | 1.401 | 1.541 | 1.325 |
| ss_hot_high | 1.545 | 1.387 | 1.545 | 1.297 |
| tt_cold_high | 1.544 | 1.393 | 1.544 | 1.273 |
| tt_hot_high | 1.547 | 1.369 | 1.547 | 1.234 |

## Reading the results

Every case at ff, -40 C, 1.98 V broke. The enabled macro's operating point fails there (the kit
varactor's inner node goes singular or its cosh overflows during gmin and source stepping), so
the top, tuning and stress runs at that crossing are void. The power-down bench, which starts
with EN low, ran there. The case is listed in signoff/pending as crossing-ff-cold-high, and
doc/failures.md keeps the attempts.

The hot inductor takes the loop gain at ss, 85 C from 2.28 to 1.93, under the 2 that the
start-up row asks, and the swing from 0.81 to 0.68 V. The rows keep the specified inductor,
whose Q is given at 27 C, so this stays listed as crossing-inductor-hot.

The divider toggled at every case, from 2080 MHz (ff, 85 C, R and C high, code 15) to
2758 MHz (ss, -40 C, R and C low, code 0). The device stress stays at or under 1.55 V at every
crossing with a 1.98 V supply, and the varactor (gate at VTUNE 1.5 V against the substrate)
is the largest. The power-down current is largest at ff, 85 C with R and C high (5.33 uA).

The headroom sum of the plan is missed at ss, -40 C with R and C low (-84 mV), at ss, 85 C,
1.62 V (-35 mV) and just at tt, -40 C, 1.62 V (-6 mV). Only the first leaves the tail in triode,
and every start-up and loop-gain case there still meets its row.

### Drift from production test

The tuning bench trims at 27 C and 1.8 V at the crossing's process and then reads the held
code at the crossing's own supply and temperature. On the extracted core the 0.3 V edge falls
by at most 36.1 MHz (ss, 85 C, 1.98 V) and the 1.5 V edge rises by at most 36.9 MHz (ss,
-40 C, 1.62 V with R and C low). The trim guards carry 50 MHz each way, set from an earlier
sweep of the twelve process, supply and temperature crossings on the schematic (3.0 nH, 4.0 mA,
`signoff sim signoff/zantank.toml tuning --corner tt,ss,ff --at temp=-40,85 --at vdd=1.62,1.98`
on commit 6597418), whose worst were -48.3 MHz (ss, 85 C, 1.98 V) and +47.6 MHz (ss and tt,
-40 C, 1.62 V), and +48.7 MHz on the code that the ss corner chose once the guards moved, so they hold about 13 MHz more than the drawn core needs. The drift at ff, -40 C,
1.98 V is not measured (see above), and a hot inductor's drift is not in the guards.
