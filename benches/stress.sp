* zantank core stress: largest terminal-to-terminal voltage of the pair, tail, varactors and two bank
* switches over the enable edge and a settled cycle; no other device is read
.include cells/zantank.spice

* band code 0 (every bank switch off, the largest swing) or 15 (every switch on)
.param stress_code = 0

VDD vdd 0 {vdd}

* enable and reference current switched on at 5 ns from power-down; the settled run holds both
.param en_low = 0
.param ibias_low = 0
VEN en_src 0 pulse({en_low} {vdd} 5n 100p 100p 1 2)
REN en_src en 1k
IREF ibias_on 0 pulse({ibias_low} 50u 5n 1n 1n 1 2)
RIREF ibias_on ibias 1
RIBIAS ibias 0 1meg
CIBIAS ibias 0 500f

VTUNE vtune_src 0 0.3
RTUNE vtune_src vtune 2k
VB0 b0_src 0 {vdd*stress_code/15}
VB1 b1_src 0 {vdd*stress_code/15}
VB2 b2_src 0 {vdd*stress_code/15}
VB3 b3_src 0 {vdd*stress_code/15}
RB0 b0_src b0 1k
RB1 b1_src b1 1k
RB2 b2_src b2 1k
RB3 b3_src b3 1k

XVCO vdd vdd vdd vdd 0 en ibias vtune b0 b1 b2 b3 outp outn outp outn lo_p lo_n vbn zantank_vco
XDIV vdd vdd vdd 0 en vbn lo_p lo_n div4 zantank_div
CLOP lo_p 0 20f
CLON lo_n 0 20f
CDIV4 div4 0 15f

* seed, 10 ps gaussian steps with a fixed seed
VSEED seed 0 trrandom(2 10p 3p 1 0)
GSEEDP 0 outp seed 0 2u
GSEEDN outn 0 seed 0 2u
.nodeset v(outp)=0.65 v(outn)=0.65
* The varactor gates sit on 1 Mohm, and an operating point that starts them far from VB
* overflowed the kit varactor's cosh at ss, -40 C, so they start at VB's typical value.
.nodeset v(xvco.xtank.gp)=1.2 v(xvco.xtank.gn)=1.2 v(xvco.xtank.vb)=1.2 v(xvco.xtank.mid)=0.9

.csparam vsup = {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(outp) v(outn) v(vtune) v(b0) v(b3) v(xvco.vbp) v(xvco.xpair.tail)
+ v(xvco.xtank.gp) v(xvco.xtank.gn) v(xvco.xtank.mid) v(xvco.xtank.low) v(xvco.xtank.bandb0) v(xvco.xtank.bandb3)
+ v(xvco.xtank.xu0_0_bp) v(xvco.xtank.xu0_0_bn) v(xvco.xtank.xu3_0_bp) v(xvco.xtank.xu3_0_bn)

* from power-down through the enable edge, past the end of the settling window, at VTUNE 0.3 V
* where the varactor gates swing highest above their wells
tran 10p 400n 0 10p
wrdata stress_enable v(vdd) v(outp) v(outn) v(vtune) v(b0) v(b3) v(xvco.vbp) v(xvco.xpair.tail)
+ v(xvco.xtank.gp) v(xvco.xtank.gn) v(xvco.xtank.mid) v(xvco.xtank.low) v(xvco.xtank.bandb0) v(xvco.xtank.bandb3)
+ v(xvco.xtank.xu0_0_bp) v(xvco.xtank.xu0_0_bn) v(xvco.xtank.xu3_0_bp) v(xvco.xtank.xu3_0_bn)
destroy all

* settled, from the operating point, at VTUNE 1.5 V, the top of the band
alterparam en_low = $&vsup
alterparam ibias_low = 50u
reset
alter VTUNE dc = 1.5
tran 5p 100n 70n 5p
wrdata stress_settled v(vdd) v(outp) v(outn) v(vtune) v(b0) v(b3) v(xvco.vbp) v(xvco.xpair.tail)
+ v(xvco.xtank.gp) v(xvco.xtank.gn) v(xvco.xtank.mid) v(xvco.xtank.low) v(xvco.xtank.bandb0) v(xvco.xtank.bandb3)
+ v(xvco.xtank.xu0_0_bp) v(xvco.xtank.xu0_0_bn) v(xvco.xtank.xu3_0_bp) v(xvco.xtank.xu3_0_bn)
.endc
.end
