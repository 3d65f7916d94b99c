* zantank tank inductor, lumped, off core
.subckt zt_inductor P N
* 3.0 nH with 9.0 ohm in series: Q of 5.65 at 2.7 GHz
L1 P mid 3.0n
R1 mid N 9.0
.ends zt_inductor
