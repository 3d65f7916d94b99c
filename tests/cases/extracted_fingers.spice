* two devices of two fingers each, one finger turned round, a shorted dummy, three varactors
.subckt cell A B G VSS VT
X0 A G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=5.2 as=0.8 ps=6.4 w=5 l=0.15
X1 VSS G A VSS sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=6.4 as=0.5 ps=5.2 w=5 l=0.15
X2 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=5.2 as=0.8 ps=6.4 w=5 l=0.15
X3 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=5.2 as=0.8 ps=6.4 w=5 l=0.15
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=5.2 as=0.8 ps=6.4 w=5 l=0.15
X5 VT A VSS sky130_fd_pr__cap_var_lvt w=2 l=0.18
X6 VT A VSS sky130_fd_pr__cap_var_lvt w=2 l=0.18
X7 VT B VSS sky130_fd_pr__cap_var_lvt w=2 l=0.18
X8 VSS VSS VSS sky130_fd_pr__cap_var_lvt w=2 l=0.18
C0 A B 1.5e-15
.ends
