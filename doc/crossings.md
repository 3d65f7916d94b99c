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
| ss_hot_low_inductor_hot | ss | 1.62 V | 85 C | high, inductor 8.40 ohm |

The inductor's 7.00 ohm holds at 27 C. Top metal rises by about 0.35 %/K, so it is near
8.40 ohm at 85 C. The rows keep the specified Q, and only this crossing heats it, through
the `inductor_r` parameter. Note that the hot value reaches the decks only. signoff writes a
corner's parameters into $SIGNOFF_HEADER ahead of the include that sets the 7.00 ohm default,
so a command bench (tuning, for example) would still read 7.00 ohm at that crossing, and no
tuning case heats the inductor.

## Results

Every case below comes from one `make crossings JOBS=5` on commit 274ed43: the extracted core
with the varactor wells' RF junctions, the 2.33 nH inductor and the 5.0 mA tail.
crossings/table.py printed the tables from the run's logs. Where a bench has a row, every
figure met it except where the text says otherwise. The three cases at ff_cold_high gave no
figures (see below).

### Start-up

| Crossing | t90 (ns) | Swing (V peak) | Tail t90 (ns) | Tail current (mA) | Frequency (MHz) |
| --- | --- | --- | --- | --- | --- |
| ff_cold_low | 26.0 | 0.854 | 26.7 | 4.48 | 2145.0 |
| ff_hot_low | 26.6 | 0.715 | 26.1 | 4.68 | 2111.4 |
| ss_cold_high | 29.4 | 0.963 | 30.2 | 4.62 | 2213.0 |
| ss_cold_rc_low | 47.9 | 0.911 | 56.3 | 3.93 | 2293.2 |
| ss_hot_low | 35.2 | 0.787 | 36.6 | 4.40 | 2176.1 |
| ss_hot_low_inductor_hot | 37.3 | 0.660 | 36.7 | 4.35 | 2161.8 |
| tt_cold_low | 35.3 | 0.864 | 38.5 | 4.20 | 2188.0 |
| tt_hot_low | 27.9 | 0.773 | 28.2 | 4.64 | 2144.4 |

### Loop gain

| Crossing | Loop gain | Worst code | VTUNE (V) | Frequency (MHz) |
| --- | --- | --- | --- | --- |
| ss_cold_rc_low | 2.63 | 15 | 1.5 | 2231 |
| ss_hot_low | 2.23 | 15 | 1.5 | 2135 |
| ss_hot_low_inductor_hot | 1.91 | 15 | 1.5 | 2111 |

### Whole circuit

| Crossing | Divide ratio | Code 0 (MHz) | Code 15 (MHz) | Supply current (mA) |
| --- | --- | --- | --- | --- |
| ff_cold_low | 4.000 | 2608.6 | 2145.4 | 6.56 |
| ff_hot_low | 4.000 | 2561.3 | 2111.5 | 6.91 |
| ff_hot_low_rc_high | 4.000 | 2556.0 | 2058.3 | 6.87 |
| ff_hot_rc_high | 4.000 | 2533.6 | 2051.2 | 8.15 |
| ss_cold_high | 4.000 | 2723.9 | 2213.8 | 7.14 |
| ss_cold_rc_low | 4.000 | 2774.9 | 2293.8 | 5.95 |
| ss_hot_high | 4.000 | 2654.6 | 2168.8 | 7.67 |
| ss_hot_low | 4.000 | 2682.4 | 2176.7 | 6.45 |
| tt_cold_high | 4.000 | 2655.6 | 2175.1 | 7.43 |
| tt_cold_low | 4.000 | 2694.4 | 2188.6 | 6.27 |
| tt_hot_high | 4.000 | 2597.3 | 2135.1 | 8.00 |
| tt_hot_low | 4.000 | 2623.3 | 2144.7 | 6.76 |

### Power-down

| Crossing | Supply current (uA) |
| --- | --- |
| ff_cold_high | 0.04 |
| ff_hot_rc_high | 5.33 |
| tt_hot_high | 0.81 |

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
| ff | 1 | 2542.8 | 2246.2 | 2524.1 | 2231.2 | -18.8 | -15.0 |
| ff_cold_low | 1 | 2542.8 | 2246.2 | 2592.7 | 2281.9 | +49.8 | +35.7 |
| ff_hot_low | 1 | 2542.8 | 2246.2 | 2546.6 | 2243.1 | +3.7 | -3.0 |
| ff_hot_low_rc_high | 0 | 2551.7 | 2256.4 | 2555.6 | 2253.2 | +3.9 | -3.2 |
| ff_hot_rc_high | 0 | 2551.7 | 2256.4 | 2533.1 | 2241.9 | -18.6 | -14.4 |
| ss | 7 | 2548.6 | 2308.7 | 2603.6 | 2345.8 | +55.0 | +37.1 |
| ss_cold_high | 7 | 2548.6 | 2308.7 | 2570.1 | 2332.1 | +21.4 | +23.4 |
| ss_cold_rc_low | 11 | 2540.2 | 2300.3 | 2594.9 | 2338.4 | +54.6 | +38.1 |
| ss_hot_high | 7 | 2548.6 | 2308.7 | 2509.8 | 2281.4 | -38.8 | -27.3 |
| ss_hot_low | 7 | 2548.6 | 2308.7 | 2533.3 | 2291.8 | -15.3 | -16.9 |
| tt_cold_high | 5 | 2546.1 | 2272.9 | 2564.9 | 2293.0 | +18.8 | +20.1 |
| tt_cold_low | 5 | 2546.1 | 2272.9 | 2600.4 | 2310.9 | +54.3 | +38.0 |
| tt_hot_high | 5 | 2546.1 | 2272.9 | 2511.7 | 2248.3 | -34.4 | -24.6 |
| tt_hot_low | 5 | 2546.1 | 2272.9 | 2535.7 | 2260.4 | -10.5 | -12.5 |

### Device stress

| Crossing | Largest (V) | Bank switch (V) | Varactor (V) | Pair (V) |
| --- | --- | --- | --- | --- |
| ff_hot_rc_high | 1.561 | 1.317 | 1.561 | 1.115 |
| ss_cold_high | 1.550 | 1.385 | 1.550 | 1.312 |
| ss_hot_high | 1.554 | 1.367 | 1.554 | 1.278 |
| tt_cold_high | 1.554 | 1.379 | 1.554 | 1.260 |
| tt_hot_high | 1.556 | 1.351 | 1.556 | 1.216 |

## Reading the results

Every case at ff, -40 C, 1.98 V broke again. The enabled macro's operating point fails there
(the kit varactor's inner node goes singular or its cosh overflows during gmin and source
stepping), so the top, tuning and stress runs at that crossing are void. The power-down bench,
which starts with EN low, ran there. The case is listed in signoff/pending as
crossing-ff-cold-high, and doc/failures.md keeps the attempts.

The hot inductor takes the loop gain at ss, 85 C from 2.23 to 1.91, under the 2 that the
start-up row asks, and the swing from 0.79 to 0.66 V. The oscillator still starts there in
37 ns. The rows keep the specified inductor, whose Q is given at 27 C, so this stays listed as
crossing-inductor-hot, with three attempts in doc/failures.md.

The divider toggled at every case, from 2051 MHz (ff, 85 C, R and C high, code 15) to
2775 MHz (ss, -40 C, R and C low, code 0). The device stress stays at or under 1.56 V at every
crossing with a 1.98 V supply, and the varactor (gate at VTUNE 1.5 V against the substrate)
is the largest. The power-down current is largest at ff, 85 C with R and C high (5.33 uA).

The headroom sum of the plan is missed at ss, -40 C with R and C low (-84 mV), at ss, 85 C,
1.62 V (-35 mV) and just at tt, -40 C, 1.62 V (-6 mV). Only the first leaves the tail in triode,
and every start-up and loop-gain case there still meets its row.

### Drift from production test

The tuning bench trims at 27 C and 1.8 V at the crossing's process and then reads the held
code at the crossing's own supply and temperature. On the extracted core the 0.3 V edge falls
by at most 38.8 MHz (ss, 85 C, 1.98 V) and the 1.5 V edge rises by at most 38.1 MHz (ss,
-40 C, 1.62 V with R and C low). The 0.3 V edge rises by up to 55 MHz when cold at 1.62 V,
which only widens the band. The trim guards carry 50 MHz each way, set from an earlier
sweep of the twelve process, supply and temperature crossings on the schematic (3.0 nH, 4.0 mA,
`signoff sim signoff/zantank.toml tuning --corner tt,ss,ff --at temp=-40,85 --at vdd=1.62,1.98`
on commit 6597418), whose worst were -48.3 MHz (ss, 85 C, 1.98 V) and +47.6 MHz (ss and tt,
-40 C, 1.62 V), and +48.7 MHz on the code that the ss corner chose once the guards moved, so
they hold about 11 MHz more than the drawn core needs. The drift at ff, -40 C, 1.98 V is not
measured (see above), and a hot inductor's drift is not in the guards.
