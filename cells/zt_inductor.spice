* zantank tank inductor, lumped, off core
.subckt zt_inductor P N
* 2.33 nH with 7.00 ohm in series: Q of 5.65 at 2.7 GHz
* The drawn core adds about 0.5 pF across the tank, which pulled the band 15% low on 3.0 nH,
* so L went to 2.2 nH. The kit's RF junction of the varactor wells then gave them about a third
* of the capacitance that Magic extracts, which raised the band 2.9%, and L went back up by
* 2.9% squared to 2.33 nH. At a fixed Q the series loss scales with L, so at a fixed frequency
* a larger L is a smaller tank conductance.
* The resistance is a parameter so that a crossing can heat the inductor. Its 7.00 ohm
* default is set by the [spice] include of signoff/zantank.toml.
L1 P mid 2.33n
R1 mid N {inductor_r}
.ends zt_inductor
