* zantank headroom of the pair and tail at the balanced operating point
.include cells/zantank.spice

VDD vdd 0 {vdd}
VPAIR vdd vdd_pair 0
VEN en_src 0 {vdd}
REN en_src en 1k
IREF ibias 0 50u
RIBIAS ibias 0 1meg
CIBIAS ibias 0 500f
VTUNE vtune 0 0.9
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
XVCO vdd vdd_pair vdd vdd 0 en ibias vtune b0 b1 b2 b3 outp outn outp outn lo_p lo_n vbn zantank_vco
XDIV vdd vdd vdd 0 en vbn lo_p lo_n div4 zantank_div
.nodeset v(outp)=0.65 v(outn)=0.65
* The varactor gates sit on 1 Mohm, and an operating point that starts them far from VB
* overflowed the kit varactor's cosh at ss, -40 C, so they start at VB's typical value.
.nodeset v(xvco.xtank.gp)=1.2 v(xvco.xtank.gn)=1.2 v(xvco.xtank.vb)=1.2 v(xvco.xtank.mid)=0.9

.control
op
let nmos_vgs_v = v(outp)
let pmos_vsg_v = v(xvco.xpair.tail) - v(outp)
let header_drop_v = v(vdd) - v(xvco.pair_supply)
let tail_vsd_v = v(xvco.pair_supply) - v(xvco.xpair.tail)
let tail_vdsat_v = @m.xvco.xpair.xmt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let tail_ma = i(vpair)*1e3
let margin_v = tail_vsd_v - tail_vdsat_v
let sum_v = nmos_vgs_v + pmos_vsg_v + tail_vdsat_v + header_drop_v + 0.05
let sum_margin_v = v(vdd) - sum_v
echo "nmos_vgs_v = $&nmos_vgs_v"
echo "pmos_vsg_v = $&pmos_vsg_v"
echo "header_drop_v = $&header_drop_v"
echo "tail_vsd_v = $&tail_vsd_v"
echo "tail_vdsat_v = $&tail_vdsat_v"
echo "tail_margin_v = $&margin_v"
echo "tail_ma = $&tail_ma"
echo "headroom_sum_v = $&sum_v"
echo "headroom_sum_margin_v = $&sum_margin_v"
.endc
.end
