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
| ss_hot_low_inductor_hot | ss | 1.62 V | 85 C | high, inductor 7.37 ohm |

The inductor's 6.125 ohm holds at 27 C. Top metal rises by about 0.35 %/K, so it is near
7.37 ohm at 85 C. The rows keep the specified Q, and only this crossing heats it, through
the `inductor_r` parameter. Note that the hot value reaches the decks only. signoff writes a
corner's parameters into $SIGNOFF_HEADER ahead of the include that sets the 6.125 ohm default,
so a command bench (tuning, for example) would still read 6.125 ohm at that crossing, and no
tuning case heats the inductor.

ff, -40 C, 1.98 V (ff_cold_high) is now a corner of the sign-off configuration, so every row
without a corner list runs there in CI. Its cases stay in crossings/cases for the benches
whose rows hold fewer corners.

## Results

The cases come from one `make crossings JOBS=6` on commit 90a287c: the extracted core with
the varactor wells on VTUNE in their RF junction, the bank's switches in their isolated
p-well, the 2.04 nH inductor and the 5.3 mA tail. The tuning cases run with the netlists' own
junction and no added load (their other variants run in CI). The start-up and top benches then
followed the rising tuning (code 15 at 0.3 V for start-up, and code 0 at 1.5 V with code 15 at
0.3 V for the divider's ends), so their 21 cases ran again in `make crossings JOBS=7` with
CASES holding those lines of crossings/cases, on commit 16b2e2c. crossings/table.py printed
the tables from the runs' logs. Where a bench has a row, every figure met it except where the
text says otherwise. The stress case at tt_cold_high gave no figures in the first run (see
below), and its figures here come from a run on commit 2fc3d4b.

### Start-up

| Crossing | t90 (ns) | Swing (V peak) | Tail t90 (ns) | Tail current (mA) | Frequency (MHz) |
| --- | --- | --- | --- | --- | --- |
| ff_cold_low temp=-40.0 | 24.2 | 0.839 | 25.6 | 4.68 | 2229.1 |
| ff_hot_low temp=85.0 | 25.1 | 0.699 | 25.4 | 4.90 | 2194.9 |
| ss_cold_high temp=-40.0 | 27.6 | 0.927 | 28.9 | 4.82 | 2253.8 |
| ss_cold_rc_low temp=-40.0 | 39.4 | 0.901 | 48.1 | 4.09 | 2377.9 |
| ss_hot_low temp=85.0 | 30.6 | 0.751 | 34.6 | 4.59 | 2239.6 |
| ss_hot_low_inductor_hot temp=85.0 | 31.6 | 0.600 | 34.2 | 4.50 | 2212.9 |
| tt_cold_low temp=-40.0 | 32.1 | 0.838 | 35.8 | 4.39 | 2257.3 |
| tt_hot_low temp=85.0 | 25.0 | 0.743 | 27.2 | 4.86 | 2212.0 |

### Loop gain

| Crossing | Loop gain | Worst code | VTUNE (V) | Frequency (MHz) |
| --- | --- | --- | --- | --- |
| ss_cold_rc_low | 2.45 | 15 | 0.3 | 2276 |
| ss_hot_low | 2.08 | 15 | 0.3 | 2172 |
| ss_hot_low_inductor_hot | 1.77 | 15 | 0.3 | 2147 |

### Whole circuit

| Crossing | Divide ratio | Code 0 (MHz) | Code 15 (MHz) | Supply current (mA) |
| --- | --- | --- | --- | --- |
| ff_cold_high | 4.000 | 2604.4 | 2209.7 | 8.06 |
| ff_cold_low | 4.000 | 2649.5 | 2229.5 | 6.77 |
| ff_hot_low | 4.000 | 2602.1 | 2194.6 | 7.13 |
| ff_hot_low_rc_high | 4.000 | 2583.4 | 2120.9 | 7.09 |
| ff_hot_rc_high | 4.000 | 2551.8 | 2111.4 | 8.40 |
| ss_cold_high | 4.000 | 2702.9 | 2254.5 | 7.36 |
| ss_cold_rc_low | 4.000 | 2756.5 | 2378.4 | 6.13 |
| ss_hot_high | 4.000 | 2639.9 | 2211.0 | 7.91 |
| ss_hot_low | 4.000 | 2663.5 | 2239.6 | 6.65 |
| tt_cold_high | 4.000 | 2657.8 | 2232.5 | 7.66 |
| tt_cold_low | 4.000 | 2693.5 | 2257.8 | 6.46 |
| tt_hot_high | 4.000 | 2602.1 | 2193.6 | 8.25 |
| tt_hot_low | 4.000 | 2628.1 | 2211.9 | 6.98 |

### Power-down

| Crossing | Supply current (uA) |
| --- | --- |
| ff_cold_high | 0.08 |
| ff_hot_rc_high | 5.47 |
| tt_hot_high | 0.80 |

### Headroom

| Crossing | NMOS Vgs (V) | PMOS Vsg (V) | Tail Vsd (V) | Tail Vdsat (V) | Tail current (mA) | Margin (V) |
| --- | --- | --- | --- | --- | --- | --- |
| ff_cold_low | 0.642 | 0.665 | 0.309 | 0.184 | 4.15 | +0.075 |
| ss_cold_rc_low | 0.715 | 0.782 | 0.120 | 0.162 | 2.72 | -0.092 |
| ss_hot_low | 0.674 | 0.697 | 0.245 | 0.245 | 3.97 | -0.050 |
| ss_hot_low_inductor_hot | 0.674 | 0.697 | 0.245 | 0.245 | 3.97 | -0.050 |
| tt_cold_low | 0.684 | 0.728 | 0.205 | 0.172 | 3.56 | -0.017 |

### Tuning and drift

| Crossing | Code | Test 1.5 V (MHz) | Test 0.3 V (MHz) | fmax (MHz) | fmin (MHz) | Drift 1.5 V (MHz) | Drift 0.3 V (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ff | 4 | 2540.4 | 2291.4 | 2508.7 | 2276.4 | -31.7 | -15.0 |
| ff_cold_high | 4 | 2540.4 | 2291.4 | 2536.0 | 2305.6 | -4.4 | +14.3 |
| ff_cold_low | 4 | 2540.4 | 2291.4 | 2592.9 | 2326.1 | +52.5 | +34.7 |
| ff_hot_low | 4 | 2540.4 | 2291.4 | 2549.8 | 2289.8 | +9.4 | -1.5 |
| ff_hot_low_rc_high | 2 | 2536.6 | 2277.0 | 2546.5 | 2275.4 | +9.9 | -1.7 |
| ff_hot_rc_high | 2 | 2536.6 | 2277.0 | 2505.3 | 2262.4 | -31.3 | -14.6 |
| ss | 7 | 2550.1 | 2336.8 | 2598.6 | 2377.7 | +48.5 | +40.9 |
| ss_cold_high | 7 | 2550.1 | 2336.8 | 2568.0 | 2354.1 | +17.8 | +17.2 |
| ss_cold_rc_low | 12 | 2541.2 | 2338.7 | 2589.3 | 2380.5 | +48.1 | +41.8 |
| ss_hot_high | 7 | 2550.1 | 2336.8 | 2513.4 | 2308.5 | -36.7 | -28.3 |
| ss_hot_low | 7 | 2550.1 | 2336.8 | 2536.1 | 2329.4 | -14.0 | -7.4 |
| tt_cold_high | 6 | 2545.0 | 2309.9 | 2554.8 | 2327.0 | +9.8 | +17.1 |
| tt_cold_low | 6 | 2545.0 | 2309.9 | 2595.7 | 2348.1 | +50.6 | +38.2 |
| tt_hot_high | 6 | 2545.0 | 2309.9 | 2507.1 | 2285.6 | -37.9 | -24.3 |
| tt_hot_low | 6 | 2545.0 | 2309.9 | 2536.7 | 2301.9 | -8.4 | -7.9 |

### Device stress

| Crossing | Largest (V) | Bank switch (V) | Tail (V) | Varactor (V) | Pair (V) |
| --- | --- | --- | --- | --- | --- |
| ff_cold_high stress_code=0 | 1.977 | 1.414 | 1.977 | 1.564 | 1.221 |
| ff_cold_high stress_code=15 | 1.986 | 1.986 | 1.977 | 1.544 | 1.192 |
| ff_hot_rc_high stress_code=0 | 1.792 | 1.367 | 1.792 | 1.537 | 1.161 |
| ff_hot_rc_high stress_code=15 | 1.978 | 1.978 | 1.792 | 1.557 | 1.109 |
| ss_cold_high stress_code=0 | 1.904 | 1.454 | 1.904 | 1.548 | 1.308 |
| ss_cold_high stress_code=15 | 1.988 | 1.988 | 1.904 | 1.556 | 1.260 |
| ss_hot_high stress_code=0 | 1.859 | 1.424 | 1.859 | 1.540 | 1.278 |
| ss_hot_high stress_code=15 | 1.982 | 1.982 | 1.859 | 1.559 | 1.225 |
| tt_hot_high stress_code=0 | 1.825 | 1.398 | 1.825 | 1.538 | 1.231 |
| tt_hot_high stress_code=15 | 1.982 | 1.982 | 1.825 | 1.556 | 1.188 |

The stress case at tt, -40 C, 1.98 V, from `signoff sim crossings/zantank.crossings.toml
stress --corner tt_cold_high --samples 0` on commit 2fc3d4b:

| Code | Largest (V) | Bank switch (V) | Tail (V) | Varactor (V) | Pair (V) |
| --- | --- | --- | --- | --- | --- |
| 0 | 1.966 | 1.435 | 1.966 | 1.553 | 1.258 |
| 15 | 1.988 | 1.988 | 1.966 | 1.553 | 1.219 |

## Reading the results

Two cases broke on the operating point. At tt, -40 C, 1.98 V the top and stress runs stopped
on a cosh overflow in the kit varactor during gmin stepping. The operating point now goes
straight to source stepping, with 1e15 ohm from every node to ground (sign-off's options in
signoff/zantank.toml, from commit 2fc3d4b), and both ran: the stress case above, and the top
case in the second run. ff, -40 C, 1.98 V, which broke the same way before, ran clean.

The stress row broke at code 15 at every crossing with a 1.98 V supply except ff, 85 C with R
and C high (1.978 V): 1.982 to 1.988 V, within a nanosecond of the enable edge. In power-down
an on switch's gate sits at VDD over plates and a well at VSS, and the enable edge moves them
by a few millivolts before LOW has risen. Once running the switches see at most about 1.88 V.
This stays listed as crossing-stress-enable, with its attempts in doc/failures.md. The tail's
gate-to-source reaches 1.977 V at ff, -40 C, as the filter starts from VSS, within the row.

The hot inductor takes the loop gain at ss, 85 C from 2.08 to 1.77, under the 2 that the
start-up row asks, and the swing from 0.75 to 0.60 V. The oscillator still starts there in
32 ns. The rows keep the specified inductor, whose Q is given at 27 C, so this stays listed as
crossing-inductor-hot, with three attempts in doc/failures.md.

The divider toggled at every case, from 2111 MHz (ff, 85 C, R and C high, code 15) to
2757 MHz (ss, -40 C, R and C low, code 0). The power-down current is largest at ff, 85 C with
R and C high (5.47 uA).

The headroom sum of the plan is missed at ss, -40 C with R and C low (-92 mV), at ss, 85 C,
1.62 V (-50 mV) and just at tt, -40 C, 1.62 V (-17 mV). Only the first leaves the tail in
triode (2.72 mA), and every start-up and loop-gain case there still meets its row.

### Drift from production test

The tuning bench trims at 27 C and 1.8 V at the crossing's process and then reads the held
code at the crossing's own supply and temperature. The 1.5 V edge, where the band's top is
judged, falls by at most 37.9 MHz (tt, 85 C, 1.98 V), and the 0.3 V edge rises by at most
41.8 MHz (ss, -40 C, 1.62 V with R and C low). The 1.5 V edge rises by up to 52.5 MHz when
cold at 1.62 V, and the 0.3 V edge falls by up to 28.3 MHz when hot at 1.98 V, which only
widen the band. The trim guards carry 50 MHz each way, so they hold 12.1 MHz more than the
drawn core needs at the top and 8.2 MHz at the bottom, and were kept. ff, -40 C, 1.98 V moves
the edges by -4.4 and +14.3 MHz. A hot inductor's drift is not in the guards.
