* zantank top level, with the estimated wire and junction loads of the schematic

* oscillator with its bias and tank buffer
* AP/AN (pair) and TP/TN (tank) are joined by the level above, or by a bench's ammeters.
* Each block has its own supply port so that a bench can measure it; the macro joins them.
.subckt zantank_vco VDDBIAS VDDPAIR VDDTANK VDDBUF VSS EN IBIAS VTUNE BAND0 BAND1 BAND2 BAND3
+ AP AN TP TN LO_P LO_N VBN
XBIAS VDDBIAS VSS EN IBIAS VBP VBN SETTLE_N zt_bias
XPAIR pair_supply VSS VBP AP AN zt_pair
XTANK VDDTANK VSS EN SETTLE_N TP TN VTUNE BAND0 BAND1 BAND2 BAND3 zt_tank
XIND inductor_p inductor_n zt_inductor

* route from the tank nodes to the inductor ports
* Extraction is of capacitance only, so the top-metal trunks' resistance, which layout/route.py
* computes from the drawn core, is put in series with the inductor here.
RROUTEP TP inductor_p {route_r/2}
RROUTEN TN inductor_n {route_r/2}
XBUF VDDBUF VSS EN TP TN LO_P LO_N zt_buffer

* pair supply, cut in power-down
* With its gate at VDD the LVT tail still leaked 26 uA at ff and 85 C, so the pair's supply
* is switched off with EN. The switch's drop reaches the tail as a gate error against the
* bias diode, so it is wide enough to keep that drop near a millivolt.
Xheader_inv_n header_gate EN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
Xheader_inv_p header_gate EN VDDPAIR VDDPAIR sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xheader1 pair_supply header_gate VDDPAIR VDDPAIR sky130_fd_pr__pfet_01v8 W=500 L=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.8
Xheader2 pair_supply header_gate VDDPAIR VDDPAIR sky130_fd_pr__pfet_01v8 W=500 L=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.8
Xheader3 pair_supply header_gate VDDPAIR VDDPAIR sky130_fd_pr__pfet_01v8 W=500 L=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.8
Xheader4 pair_supply header_gate VDDPAIR VDDPAIR sky130_fd_pr__pfet_01v8 W=500 L=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.8
Xheader5 pair_supply header_gate VDDPAIR VDDPAIR sky130_fd_pr__pfet_01v8 W=500 L=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.8
Xheader6 pair_supply header_gate VDDPAIR VDDPAIR sky130_fd_pr__pfet_01v8 W=500 L=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.8
Xheader7 pair_supply header_gate VDDPAIR VDDPAIR sky130_fd_pr__pfet_01v8 W=500 L=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.8
Xheader8 pair_supply header_gate VDDPAIR VDDPAIR sky130_fd_pr__pfet_01v8 W=500 L=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.8

* wire estimates beyond the core edge: tank to the off-core inductor and the buffer, bias lines
CWTP TP VSS 12f
CWTN TN VSS 12f
CWVBP VBP VDDPAIR 20f
CWVBN VBN VSS 20f
CWVT VTUNE VSS 10f
.ends zantank_vco

* divide-by-4
.subckt zantank_div VDDCML VDDBUF VDDTSPC VSS EN VBN LO_P LO_N DIV4
XDIV2 VDDCML VSS VBN LO_P LO_N D2P D2N zt_div2_cml
XBUF2 VDDBUF VSS EN D2P D2N CK2P CK2N zt_buffer
XDIV4 VDDTSPC VSS EN CK2P DIV4 zt_div2_tspc

* wire estimates
CWLOP LO_P VSS 10f
CWLON LO_N VSS 10f
CWD2P D2P VSS 6f
CWD2N D2N VSS 6f
CWCK2P CK2P VSS 6f
CWCK2N CK2N VSS 6f
CWDIV4 DIV4 VSS 10f
.ends zantank_div

* the macro
.subckt zantank VDD VSS EN IBIAS VTUNE BAND0 BAND1 BAND2 BAND3 LO_P LO_N DIV4
XVCO VDD VDD VDD VDD VSS EN IBIAS VTUNE BAND0 BAND1 BAND2 BAND3 OUTP OUTN OUTP OUTN LO_P LO_N VBN
+ zantank_vco
XDIVIDER VDD VDD VDD VSS EN VBN LO_P LO_N DIV4 zantank_div
.ends zantank
