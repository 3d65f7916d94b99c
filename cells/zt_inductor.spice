* zantank tank inductor, lumped, off core
.subckt zt_inductor P N
* 2.08 nH with 6.245 ohm in series: Q of 5.65 at 2.7 GHz
* With the varactors turned round, code 0 no longer reached the high guard at ff with 100 fF more
* on each tank node, so L went from 2.33 to 2.08 nH and the band up by 6%. At a fixed Q the
* inductor's conductance at the resonance scales with the tank capacitance, not with L, so the
* loop gain held.
* The resistance is a parameter so that a crossing can heat the inductor. Its 6.245 ohm
* default is set by the [spice] include of signoff/zantank.toml.
L1 P mid 2.08n
R1 mid N {inductor_r}
.ends zt_inductor
