* a finger with a parameter that has no value
.subckt cell A G VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd pd=5.2 as=0.8 ps=6.4 w=5 l=0.15
.ends
