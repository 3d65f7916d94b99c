* zantank tank inductor, lumped, off core
.subckt zt_inductor P N
* 3.0 nH with 9.0 ohm in series: Q of 5.65 at 2.7 GHz
* The resistance is a parameter so that a crossing can heat the inductor. Its 9.0 ohm
* default is set by the [spice] include of signoff/zantank.toml.
L1 P mid 3.0n
R1 mid N {inductor_r}
.ends zt_inductor
