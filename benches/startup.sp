* zantank start-up: enable to 90% of the settled differential amplitude
* startup_post.py holds the amplitude and the tail current (two 1 ns running means) of the
* enable run against their values in the settled run.
.include cells/zantank.spice

* supplies, with the pair's own supply measured apart
VDD vdd 0 {vdd}
VPAIR vdd vdd_pair 0

* enable and reference current, both switched on at ten (worst case: the filter starts empty)
* the settled run holds both on from its operating point
.param en_low = 0
.param ibias_low = 0
VEN en_src 0 pulse({en_low} {vdd} 5n 100p 100p 1 2)
REN en_src en 1k
IREF ibias_on 0 pulse({ibias_low} 50u 5n 1n 1n 1 2)
RIREF ibias_on ibias 1
RIBIAS ibias 0 1meg
CIBIAS ibias 0 500f

* band code 15 and VTUNE 0.3 V: the smallest tank resistance, where the loop gain is lowest
VTUNE vtune_src 0 0.3
RTUNE vtune_src vtune 2k
VB0 b0 0 {vdd}
VB1 b1 0 {vdd}
VB2 b2 0 {vdd}
VB3 b3 0 {vdd}

XVCO vdd vdd_pair vdd vdd 0 en ibias vtune b0 b1 b2 b3 tp tn tp tn lo_p lo_n vbn zantank_vco
XDIV vdd vdd vdd 0 en vbn lo_p lo_n div4 zantank_div
CLOP lo_p 0 20f
CLON lo_n 0 20f
CDIV4 div4 0 15f

* seed: differential noise current into the tank, 10 ps steps with a fixed seed.
* Its density is set from the tank's own thermal noise, found by .noise below.
* The steps start 3 ps late: a step on the enable edge's breakpoint stopped the varactor's charge node.
.param seed_amp = 1u
.param seed_step = 10p
VSEED seed 0 trrandom(2 {seed_step} 3p 1 0)
GSEEDP 0 tp seed 0 {seed_amp}
GSEEDN tn 0 seed 0 {seed_amp}
INOISE tn tp dc 0 ac 1

* kick for the settled run only: 2 uA across the tank for its first 2 ns. The settled
* oscillation does not depend on how it began, and the seed's steps would hold the time step
* near 2 ps for the whole run.
.param kick_amp = 0
VKICK kick 0 PWL(0 0 0.1n 1 2n 1 2.1n 0)
GKICKP 0 tp kick 0 {kick_amp}
GKICKN tn 0 kick 0 {kick_amp}

* a start near the tank's common mode keeps the operating point search off the varactor's cosh overflow
.nodeset v(tp)=0.65 v(tn)=0.65
* The varactor gates sit on 1 Mohm, and an operating point that starts them far from VB
* overflowed the kit varactor's cosh at ss, -40 C, so they start at VB's typical value.
.nodeset v(xvco.xtank.gp)=1.2 v(xvco.xtank.gn)=1.2 v(xvco.xtank.vb)=1.2 v(xvco.xtank.mid)=0.9

.csparam vsup = {vdd}

.control
* tank noise with the pair still off: gaussian steps of 10 ps give a band of 50 GHz
op
noise v(tp,tn) INOISE dec 5 2e9 3e9
setplot noise1
let density = mean(inoise_spectrum)
setplot const
let sigma = noise1.density*sqrt(50e9)
let seed_ua = sigma*1e6
echo "seed_ua = $&seed_ua"
save v(tp) v(tn) i(vpair)

* settled run: enable and bias at their operating point from the start, started by the kick
* with the seed off and its steps 1 us apart; read over its last 10 ns
alterparam en_low = $&vsup
alterparam ibias_low = 50u
alterparam seed_amp = 0
alterparam seed_step = 1u
alterparam kick_amp = 2u
reset
tran 4p 100n 0 4p
set wr_singlescale
set wr_vecnames
wrdata settled.dat v(tp) v(tn) i(vpair)

* start-up from the enable edge and the tank's own noise, 245 ns after the edge: longer than
* the 200 ns that the start-up row allows
alterparam en_low = 0
alterparam ibias_low = 0
alterparam seed_amp = $&sigma
alterparam seed_step = 10p
alterparam kick_amp = 0
reset
tran 10p 250n 0 10p
wrdata startup.dat v(tp) v(tn) i(vpair)
.endc
.end
