# Headroom of the pair and tail

The complementary pair stacks the NMOS Vgs, the PMOS Vsg and the tail's Vsd between the rails,
so the slow and cold corner at the lowest supply is where the tail runs out of room. The table
is the balanced operating point (EN high, code 0, VTUNE 0.9 V) from the headroom bench, run as
`make headroom CORNER=ss` and likewise for tt and ff, on the schematic.

| Corner | NMOS Vgs (V) | PMOS Vsg (V) | Tail Vsd (V) | Tail Vdsat (V) | Tail current (mA) |
| --- | --- | --- | --- | --- | --- |
| ss, 1.62 V, -40 C | 0.697 | 0.772 | 0.151 | 0.148 | 2.52 |
| tt, 1.80 V, 27 C | 0.642 | 0.670 | 0.489 | 0.200 | 3.89 |
| ff, 1.98 V, 85 C | 0.584 | 0.561 | 0.836 | 0.248 | 4.60 |

At ss and -40 C the tail sits at the edge of saturation, with 3 mV to spare, and gives 2.5 mA
instead of the 3.8 mA that the mirror would set. The plan's headroom sum (NMOS Vgs, PMOS Vsg,
tail Vdsat and 50 mV within 1.62 V) is missed by 47 mV there. The loop gain at that corner is
still about 3 on the schematic (loopgain bench), because gm per milliamp is high when cold, but
the tail current then depends on the supply and the pair's thresholds. This stays open, and
doc/failures.md keeps the attempts.
