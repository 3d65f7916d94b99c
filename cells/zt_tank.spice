* zantank tank: varactors, band bank and fixed capacitor
.subckt zt_tank VDD VSS EN TP TN VTUNE BAND0 BAND1 BAND2 BAND3

* varactors, gates on VTUNE and wells on the tank
* Short gates keep the Q near 13 at mid-tune (about 3 at L = 0.5 um). A code must span the
* band, the drift from test to use and one code step, so 400 a side, where 320 spanned only
* 213 MHz at ss. vm is the kit model's own count of parallel devices. LVS compares the drawn
* devices with cells/varactors.py's copy of this file, in which each vm is typed out.
XCVP VTUNE TP VSS sky130_fd_pr__cap_var_lvt W=2 L=0.18 vm=400
XCVN VTUNE TN VSS sky130_fd_pr__cap_var_lvt W=2 L=0.18 vm=400

* varactor wells to the substrate
* The varactor model has no n-well junction. Each varactor has its own drawn well of 1.51 by
* 3.25 um, 400 on a node, which the kit's RF model of that junction takes as a substrate
* resistance (about 155 kohm a well) in series with the well's area junction. One instance of
* the summed area and perimeter, 1963 um2 and 3808 um a node, gives the admittance of the 400
* within 0.1% at 2.44 GHz: near 79 fF and 0.8 mS, a Q of 2.4. Magic does not extract this
* junction as a device, so the LVS copy leaves these two lines out, and
* layout/well_junctions.py puts the same on the extraction from the drawn wells.
XWELL_TP VSS TP sky130_fd_pr__model__parasitic__rf_diode_ps2nw area=1963 perim=3808
XWELL_TN VSS TN sky130_fd_pr__model__parasitic__rf_diode_ps2nw area=1963 perim=3808

* mid-rail for the off plates
* An off plate follows the tank through its MIM. Parked at VDD it swung to 2.5 V at ff and
* 1.98 V, so off plates sit near mid-rail and no switch terminal pair sees more than the rails.
* The plates draw no DC, so the divider is weak, and it is cut in power-down.
XRMID_TOP VDD MID VSS sky130_fd_pr__res_high_po W=0.35 L=250 $ about 250 kohm, 3.6 uA at 1.8 V
XRMID_BOT MID MID_FOOT VSS sky130_fd_pr__res_high_po W=0.35 L=250
XMID_EN MID_FOOT EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCMID MID VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 200 fF, holds MID against the plates' common mode

* bit drivers, for the plates' off bias
* BANDB is mid-rail for an off bit and 0 V for an on bit. The pull-ups are low-threshold,
* since their gate drive is only the mid-rail at ss and -40 C.
XIP0 BANDB0 BAND0 MID VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN0 BANDB0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 BANDB1 BAND1 MID VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN1 BANDB1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 BANDB2 BAND2 MID VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 BANDB2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3 BANDB3 BAND3 MID VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* one LSB: 31 fF on and 4.3 fF off, differential, at tt and 2.44 GHz, off plates at mid-rail
* A 40 fF step moved code 15 down to where the inductor's loss is highest, which cost loop gain.
.subckt zt_bank_unit TP TN ON OFF VSS
* two 61 fF plates in series
XCP TP bp sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4
XCN TN bn sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4
* floating switch between the plates, a Q of 54 when on
XMS bp ON bn VSS sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
* plates to VSS when on, to mid-rail when off so that the switch junctions are reverse biased
* 20 kohm keeps them off the tank at 2.4 GHz
XRP bp OFF VSS sky130_fd_pr__res_high_po W=0.35 L=20
XRN bn OFF VSS sky130_fd_pr__res_high_po W=0.35 L=20
.ends zt_bank_unit
