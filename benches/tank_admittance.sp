* zantank tank alone: differential capacitance and Q at codes 0 and 15, 2.44 GHz, VTUNE 0.9 V

VDD vdd 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
VSETTLE settle_src 0 {vdd}
RSETTLE settle_src settle_n 1k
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

XTANK vdd 0 en settle_n tp tn vtune b0 b1 b2 b3 zt_tank

* tank common mode at the NMOS gate-source voltage, through 100 kohm a side
VCM cm 0 0.65
RCMP cm tp 100k
RCMN cm tn 100k

* differential test current, 1 A into tp and out of tn
IIN tn tp dc 0 ac 1

* the varactor gates and bias chain start near their values: at ss, 85 C the operating point
* overflowed the kit varactor's cosh during gmin stepping from zero
.nodeset v(xtank.gp)=1.2 v(xtank.gn)=1.2 v(xtank.vb)=1.2 v(xtank.mid)=0.9

.option reltol=1e-5
.csparam vsup = {vdd}

.control
let omega = 2*pi*2.44e9

* code 0
ac lin 3 2.43e9 2.45e9
let ytank = 1/(v(tp)-v(tn)) - 1/200k
let cdiff = imag(ytank)/(2*pi*frequency)*1e15
let qtank = imag(ytank)/real(ytank)
meas ac c_code0_ff find cdiff at=2.44e9
meas ac q_code0 find qtank at=2.44e9

* code 15
alter VB0 dc = vsup
alter VB1 dc = vsup
alter VB2 dc = vsup
alter VB3 dc = vsup
ac lin 3 2.43e9 2.45e9
let ytank = 1/(v(tp)-v(tn)) - 1/200k
let cdiff = imag(ytank)/(2*pi*frequency)*1e15
let qtank = imag(ytank)/real(ytank)
meas ac c_code15_ff find cdiff at=2.44e9
meas ac q_code15 find qtank at=2.44e9
.endc
.end
