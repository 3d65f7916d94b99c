* zantank complementary cross-coupled pair with PMOS tail
.subckt zt_pair VDD VSS VBP AP AN

* tail, 1600 um: about 107 of the bias diode (pfet_01v8_lvt W=15 L=0.5 nf=4), 5.3 mA
* The kit's bins stop at W = 1010 um, so the tail is two halves.
XMT1 tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=800 L=0.5 nf=160 ad=116 as=117.4 pd=846.4 ps=857
XMT2 tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=800 L=0.5 nf=160 ad=116 as=117.4 pd=846.4 ps=857

* PMOS pair, body on the tail node
* 200 um keeps the Vsg near 0.77 V at ss and -40 C, so the tail keeps its Vdsat
XMP1 AP AN tail tail sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
XMP2 AN AP tail tail sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* NMOS pair
* Most of the gain. Its overlap capacitance sits across the tank four times over, so at 320 um
* the pair was 0.69 pF at ff, about half the tank at code 0. At 256 um the loop gain at ss and 85 C
* was 2.65 on the schematic without mismatch, against 2.60 with the PMOS cut instead. On the
* extracted core it is 2.23 without mismatch, at code 15 and VTUNE 1.5 V (loopgain bench).
XMN1 AP AN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=256 L=0.15 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14
XMN2 AN AP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=256 L=0.15 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14
.ends zt_pair
