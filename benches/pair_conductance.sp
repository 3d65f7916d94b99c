* zantank pair alone: differential small-signal conductance at the tank nodes, 2.44 GHz

VDD vdd 0 {vdd}

* tail bias from one unit of the mirror, 50 uA drawn through a real source impedance
XMB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
IBIAS vbp 0 50u
RIBIAS vbp 0 1meg
CVBP vbp vdd 20p

XPAIR vdd 0 vbp ap an zt_pair

* the tank inductor as a DC path: 2.33 nH with 7.00 ohm
LT ap mid 2.33n
RT mid an 7.00

* differential test current, 1 A into ap and out of an
IIN an ap dc 0 ac 1

.nodeset v(ap)=0.65 v(an)=0.65
.option reltol=1e-5

.control
ac lin 3 2.43e9 2.45e9 2.44e9
let omega = 2*pi*frequency
let yload = 1/(7.00 + j(omega*2.33e-9))
let ypair = 1/(v(ap)-v(an)) - yload
let gneg = -real(ypair)*1000
let cpair = imag(ypair)/omega*1e15
meas ac gneg_ms find gneg at=2.44e9
meas ac cpair_ff find cpair at=2.44e9
op
print v(ap) v(an) i(vdd)
.endc
.end
