# Headroom of the pair and tail

The complementary pair stacks the NMOS Vgs, the PMOS Vsg, the tail's Vsd and the drop of the
pair's supply switch between the rails. So the slow and cold corner at the lowest supply is
where the tail runs out of room. The plan asks that NMOS Vgs + PMOS Vsg + tail Vdsat + the
switch drop + 50 mV fit within 1.62 V there.

The table is the balanced operating point (EN high, code 0, VTUNE 0.9 V) from the headroom
bench, `make headroom CORNER=ss` and likewise for tt and ff, on the schematic at commit
aa3a448 (NMOS pair 256 um, tail 1600 um at a 100:1 mirror, 5.0 mA). The same commands at
commit 3fe4e45 print the same figures. The row at ss and 85 C is from
`signoff sim signoff/zantank.toml headroom --corner ss --at temp=85 --samples 0 --schematic`
at commit 3fe4e45.

| Corner | NMOS Vgs (V) | PMOS Vsg (V) | Switch drop (mV) | Tail Vsd (V) | Tail Vdsat (V) | Tail current (mA) | Sum margin (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss, 1.62 V, -40 C | 0.714 | 0.778 | 2.8 | 0.125 | 0.158 | 2.65 | -84 |
| ss, 1.62 V, 85 C | 0.672 | 0.690 | 4.0 | 0.254 | 0.239 | 3.82 | -35 |
| tt, 1.80 V, 27 C | 0.661 | 0.692 | 3.7 | 0.443 | 0.213 | 4.41 | +179 |
| ff, 1.98 V, 85 C | 0.597 | 0.581 | 3.6 | 0.798 | 0.260 | 5.05 | +488 |

The sum margin is the supply less the plan's sum, so it is negative where the sum is missed.

At ss and -40 C the tail is in triode and gives about 2.6 mA, where the mirror asks for
5.0 mA, and the headroom sum is missed by 84 mV. With the tail at 5.3 mA and the turned-round
tank, the crossing ss_cold_rc_low of `make crossings` on commit 90a287c read 2.72 mA and
92 mV short, and ss at 85 C, 1.62 V read 3.97 mA and 50 mV short. The narrower NMOS pair and the larger tail
current, which the drawn core's capacitance forced, took 40 mV more than the first cut's
-44 mV. The rows still hold there, because gm per milliamp is high when cold and in
oscillation the tank's common mode lifts the tail node. The current is set by headroom rather
than by the mirror, and it follows the supply. This case stays open.

Hot at the slow corner the sum is missed by 35 mV. The tail keeps 15 mV above its Vdsat there
but still gives only 3.82 mA, because its Vsd of 0.25 V is far below the mirror diode's. This
is also the corner of the lowest loop gain, 2.23 without mismatch on the extracted core
(`signoff sim signoff/zantank.toml loopgain --corner ss --at temp=85 --samples 0` at commit
3fe4e45).

## Sizings tried

Each attempt changed sizes only and was run with the headroom bench at ss, -40 C, 1.62 V, on
the sizes of the first cut (NMOS pair 320 um, 80:1 mirror).

| Attempt | Change | Headroom sum margin | Tail current | Why it fell short |
| --- | --- | --- | --- | --- |
| 1 | tail 3200 um (four halves), with the bias diode, divider leg and boost diode doubled to keep the ratios | -7 mV | 2.52 mA | Vdsat fell from 0.148 to 0.108 V, but the current stayed where it was |
| 2 | attempt 1 and PMOS pair at 300 um | +27 mV | 2.71 mA | the sum is met, but the current is still far from 3.8 mA, and the wider PMOS pair loads the tank |
| 3 | tail and mirror devices at L = 0.35 um (tail 1600 um), PMOS pair at 300 um, with the supply switch | +33 mV | 2.35 mA | the short tail loses more current to its low Vsd, and the top bench at tt read 2500 and 1981 MHz at codes 0 and 15 (2668 and 2060 MHz before), which moves the band below the tuning plan |

Attempts 1 and 2 were run before the pair's supply switch was added, which takes about 3 mV
more. The PMOS pair at L = 0.25 um was also tried, but the kit has no pfet_01v8_lvt model for
that length.

What stands between the tail and its mirror current is the tail's low Vsd at this corner,
not its Vdsat, so a sizing of the tail alone cannot close it. A mirror whose diode sees the
tail's own Vsd would, and so would a lower pair voltage from a tank common mode set apart
from the NMOS Vgs. Both change the architecture, so they wait for the next review.
