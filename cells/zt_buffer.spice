* zt_buffer: AC-coupled self-biased inverter pair with CMOS drivers

.subckt zt_buffer VDD VSS EN INP INN OUTP OUTN

* enable inverter
XENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input coupling, positive side
* 53 fF against about 10 fF at the gate keeps the signal loss near 16 %
XCP INP gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* gated feedback, positive side
* Two 25 kohm halves with a transmission gate between them, so the gate capacitance
* stays off the input node. With EN low the gate opens and the input is parked low.
XRP1 ap fp VSS sky130_fd_pr__res_high_po w=0.35 l=25
XRP2 hp gp VSS sky130_fd_pr__res_high_po w=0.35 l=25
XTNP fp EN hp VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPP fp enb hp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPKP gp enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* positive side stages
* The three stages are DC coupled, so their trip points must agree with the one the first
* stage biases itself to. The kit's bins do not track with finger count (W=4 nf=4 trips
* 0.2 V high at ff and stops ngspice at ss), so each size is one whose self-biased point
* lands within 15 mV of the others at tt, ss and ff.
* a wide first stage keeps its gain up at ss and 3 GHz
XN1P ap gp VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1P ap gp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN2P bp ap VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2P bp ap VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drives 20 fF plus the divider clock gates
XN3P OUTN bp VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XP3P OUTN bp VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* input coupling, negative side
XCN INN gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* gated feedback, negative side
XRN1 an fn VSS sky130_fd_pr__res_high_po w=0.35 l=25
XRN2 hn gn VSS sky130_fd_pr__res_high_po w=0.35 l=25
XTNN fn EN hn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPN fn enb hn VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPKN gn enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* negative side stages
XN1N an gn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1N an gn VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN2N bn an VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2N bn an VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3N OUTP bn VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XP3N OUTP bn VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

.ends zt_buffer
