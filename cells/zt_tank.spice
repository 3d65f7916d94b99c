* zantank tank: varactors, band bank and fixed capacitor
.subckt zt_tank VDD VSS TP TN VTUNE BAND0 BAND1 BAND2 BAND3

* varactors, gates on VTUNE and wells on the tank
* Short gates keep the Q near 13 at mid-tune (about 3 at L = 0.5 um). vm is the kit model's
* own count of parallel devices, with its mismatch scaled to match; 200 give about 0.5 pF of
* range on each side.
XCVP VTUNE TP VSS sky130_fd_pr__cap_var_lvt W=2 L=0.18 vm=320
XCVN VTUNE TN VSS sky130_fd_pr__cap_var_lvt W=2 L=0.18 vm=320

* fixed capacitor, sets code 0 near 2.70 GHz at VTUNE 0.9 V
XCF TP TN sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* bit drivers, for the plates' off bias
XIP0 BANDB0 BAND0 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN0 BANDB0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 BANDB1 BAND1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN1 BANDB1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 BANDB2 BAND2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 BANDB2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3 BANDB3 BAND3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN3 BANDB3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band bank, 2^k repeated units for bit k
XU0_0 TP TN BAND0 BANDB0 VSS zt_bank_unit
XU1_0 TP TN BAND1 BANDB1 VSS zt_bank_unit
XU1_1 TP TN BAND1 BANDB1 VSS zt_bank_unit
XU2_0 TP TN BAND2 BANDB2 VSS zt_bank_unit
XU2_1 TP TN BAND2 BANDB2 VSS zt_bank_unit
XU2_2 TP TN BAND2 BANDB2 VSS zt_bank_unit
XU2_3 TP TN BAND2 BANDB2 VSS zt_bank_unit
XU3_0 TP TN BAND3 BANDB3 VSS zt_bank_unit
XU3_1 TP TN BAND3 BANDB3 VSS zt_bank_unit
XU3_2 TP TN BAND3 BANDB3 VSS zt_bank_unit
XU3_3 TP TN BAND3 BANDB3 VSS zt_bank_unit
XU3_4 TP TN BAND3 BANDB3 VSS zt_bank_unit
XU3_5 TP TN BAND3 BANDB3 VSS zt_bank_unit
XU3_6 TP TN BAND3 BANDB3 VSS zt_bank_unit
XU3_7 TP TN BAND3 BANDB3 VSS zt_bank_unit
.ends zt_tank

* one LSB: 40 fF on and 5 fF off, differential, at tt and 2.44 GHz
.subckt zt_bank_unit TP TN ON OFF VSS
* two 81 fF plates in series
XCP TP bp sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2
XCN TN bn sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2
* floating switch between the plates, a Q of 55 when on
XMS bp ON bn VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* plates to VSS when on, to VDD when off so that the switch junctions are reverse biased
* 20 kohm keeps them off the tank at 2.4 GHz
XRP bp OFF VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRN bn OFF VSS sky130_fd_pr__res_high_po W=0.35 L=20
.ends zt_bank_unit
