* zantank small-signal loop gain at every band code and three tuning voltages
.include cells/zantank.spice

VDD vdd 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
IBIAS ibias 0 50u
RIBIAS ibias 0 1meg
CIBIAS ibias 0 500f
VTUNE vtune_src 0 0.9
RTUNE vtune_src vtune 2k
VB0 b0_src 0 0
VB1 b1_src 0 0
VB2 b2_src 0 0
VB3 b3_src 0 0
RB0 b0_src b0 1k
RB1 b1_src b1 1k
RB2 b2_src b2 1k
RB3 b3_src b3 1k

XVCO vdd vdd vdd vdd 0 en ibias vtune b0 b1 b2 b3 ap an tp tn lo_p lo_n vbn zantank_vco
* The divider's second buffer and TSPC stage are held in power-down, two stages behind the
* tank. Enabled, their dynamic nodes sent the operating point to gmin stepping, where the
* varactor's cosh overflowed on some mismatch samples at ss, -40 C.
XDIV vdd vdd vdd 0 0 vbn lo_p lo_n div4 zantank_div
CLOP lo_p 0 20f
CLON lo_n 0 20f
CDIV4 div4 0 15f

* ammeters between the pair and the tank
VAP tp ap 0
VAN tn an 0

* differential test current, 1 A differential (half the difference of the two)
IINP 0 tp dc 0 ac 1
IINN 0 tn dc 0 ac 1 180

* a start near the tank's common mode keeps the operating point search off the varactor's cosh overflow
.nodeset v(tp)=0.65 v(tn)=0.65 v(ap)=0.65 v(an)=0.65
* The varactor gates sit on 1 Mohm, and an operating point that starts them far from VB
* overflowed the kit varactor's cosh at ss, -40 C, so they start at VB's typical value.
.nodeset v(xvco.xtank.gp)=1.2 v(xvco.xtank.gn)=1.2 v(xvco.xtank.vb)=1.2 v(xvco.xtank.mid)=0.9

* At the default reltol the pair's conductance moved by 0.6% with the solver's path
.option reltol=1e-5

.csparam vsup = {vdd}

.control
let gain_min = 1e9
let worst_code = -1
let worst_vtune = -1
let worst_mhz = -1
foreach vt 0.3 0.9 1.5
  alter VTUNE dc = $vt
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let c = $code
    alter VB0 dc = vsup*(floor(c/1)%2)
    alter VB1 dc = vsup*(floor(c/2)%2)
    alter VB2 dc = vsup*(floor(c/4)%2)
    alter VB3 dc = vsup*(floor(c/8)%2)
    ac lin 801 1.6e9 3.6e9
    let vd = v(tp)-v(tn)
    let ypair = (i(vap)-i(van))/2/vd
    let ytotal = 1/vd
    let bt = imag(ytotal)
    let gp = real(ypair)
    let gr = real(ytotal-ypair)
    meas ac fzero when bt=0
    meas ac gpair find gp at=fzero
    meas ac grest find gr at=fzero
    let gain = -gpair/grest
    echo "code $code vtune $vt mhz $&fzero gpair_ms $&gpair gload_ms $&grest gain $&gain"
    if gain < gain_min
      let gain_min = gain
      let worst_code = c
      let worst_vtune = $vt
      let worst_mhz = fzero/1e6
    end
    destroy ac1
  end
end
echo "gain_min = $&gain_min"
echo "worst_code = $&worst_code"
echo "worst_vtune_v = $&worst_vtune"
echo "worst_mhz = $&worst_mhz"
.endc
.end
