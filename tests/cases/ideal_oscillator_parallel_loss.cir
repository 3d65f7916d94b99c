* Ideal oscillator with an 80 mS noiseless common-mode load and a loss from each tank node to ground
.param ind=3n res=9 cap=1.366p pair_current=2.97m pair_voltage=0.25 common_mode_conductance=80m parallel_res=300
.temp 27

.subckt series_inductor p n
L1 p mid {ind}
R1 mid n {res}
.ends series_inductor

XIND outp outn series_inductor
C1 outp outn {cap}
RLOSSP outp 0 {parallel_res}
RLOSSN outn 0 {parallel_res}

* noiseless pair, and a common-mode path to ground for the operating point
BPAIR outn outp I = {pair_current}*tanh((v(outp)-v(outn))/{pair_voltage})
BCMP outp 0 I = {common_mode_conductance}*(v(outp)+v(outn))/2
BCMN outn 0 I = {common_mode_conductance}*(v(outp)+v(outn))/2

* start kick, the same in every run
IKICK outn outp pwl(0 0 50p 1m 150p 1m 200p 0)
