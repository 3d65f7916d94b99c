* zantank tank inductor, lumped, off core
.subckt zt_inductor P N
* 2.2 nH with 6.605 ohm in series: Q of 5.65 at 2.7 GHz
* The drawn core adds about 0.5 pF across the tank, which pulled the band 15% low on 3.0 nH.
* At a fixed Q the series loss scales with L, so the inductor's loss at a given tank
* capacitance does not change with L. The loop gain fell only from 2.12 to 2.07, through the
* capacitors' own loss at the higher frequency.
* The resistance is a parameter so that a crossing can heat the inductor. Its 6.605 ohm
* default is set by the [spice] include of signoff/zantank.toml.
L1 P mid 2.2n
R1 mid N {inductor_r}
.ends zt_inductor
