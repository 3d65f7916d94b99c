* zantank tank inductor, lumped, off core
.subckt zt_inductor P N
* 2.04 nH with 6.125 ohm in series: Q of 5.65 at 2.7 GHz
* With the varactors turned round, code 0 no longer reached the high guard at ff with 100 fF more
* on each tank node. L went from 2.33 to 2.08 nH, and to 2.04 nH once the drawn tank read 4 MHz
* short there. At a fixed Q the inductor's conductance at the resonance scales with the tank
* capacitance, not with L, so the loop gain holds.
* The resistance is a parameter so that a crossing can heat the inductor. Its 6.125 ohm
* default is set by the [spice] include of signoff/zantank.toml.
L1 P mid 2.04n
R1 mid N {inductor_r}
.ends zt_inductor
