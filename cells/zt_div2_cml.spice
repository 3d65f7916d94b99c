* zt_div2_cml: CML master-slave divide-by-2

.subckt zt_div2_cml VDD VSS VBN CKP CKN QP QN

* master loads
* About 1.9 kohm, for a 0.7 V swing at 0.36 mA. The latch gain is set by the poly, so the
* low resistor corner with slow, hot devices is the weakest case. At l=7 the latches never
* regenerated there, l=8 was the shortest that toggled from 1.8 to 3.0 GHz, and l=10 keeps
* a margin over it.
XRMP VDD mp VSS sky130_fd_pr__res_high_po w=2 l=10
XRMN VDD mn VSS sky130_fd_pr__res_high_po w=2 l=10

* master, tracks while CKP is high
XM1 mn QN mt VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM2 mp QP mt VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM3 mn mp mh VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM4 mp mn mh VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM5 mt CKP ms VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM6 mh CKN ms VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 8 bias units, 0.4 mA
* The rail-to-rail clock drags the tail node by about 0.5 V at every crossing, and the latch
* starves while it slews. With 12 units and 0.9 kohm loads the divider never toggled at tt.
XM7 ms VBN VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* slave loads
XRSP VDD QP VSS sky130_fd_pr__res_high_po w=2 l=10
XRSN VDD QN VSS sky130_fd_pr__res_high_po w=2 l=10

* slave, tracks while CKN is high
XS1 QN mp st VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XS2 QP mn st VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XS3 QN QP sh VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XS4 QP QN sh VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XS5 st CKN ss VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS6 sh CKP ss VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS7 ss VBN VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

.ends zt_div2_cml
