* zantank tank: varactors coupled to the tank, band bank and their biases
.subckt zt_tank VDD VSS EN SETTLE_N TP TN VTUNE BAND0 BAND1 BAND2 BAND3

* varactors, wells on VTUNE and gates coupled to the tank
* With the wells on the tank, the well junction was the largest parasitic across it, and the
* kit's two models of that junction disagree twentyfold on its edge. On VTUNE it is off the
* tank. The gates then sit at VB, set apart from the tank's common mode, so the C-V step is
* centred in 0.3 to 1.5 V and the frequency rises with VTUNE. vm is the kit model's own count
* of parallel devices. LVS compares the drawn devices with cells/varactors.py's copy of this
* file, in which each vm is typed out.
XCVP GP VTUNE VSS sky130_fd_pr__cap_var_lvt W=2 L=0.18 vm=520
XCVN GN VTUNE VSS sky130_fd_pr__cap_var_lvt W=2 L=0.18 vm=520

* coupling capacitors, bottom plate on the tank
* About 10 pF against the varactors' 0.6 to 1.6 pF keeps most of their range. The bottom plate's
* capacitance to the substrate then loads the tank, not the gate.
XCCP GP TP sky130_fd_pr__cap_mim_m3_1 W=70 L=70
XCCN GN TN sky130_fd_pr__cap_mim_m3_1 W=70 L=70

* gate bias
* The gates' own capacitance to the tank and VTUNE, near 11 pF, filters each resistor's noise
* above 15 kHz. At 1 Mohm its share at 1 MHz is near -133 dBc/Hz a side at the steepest tuning
* gain, and the time constant is 11 us, so SETTLE_N brings the gates to VB after enable.
XRGP VB GP VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XRGN VB GN VSS sky130_fd_pr__res_high_po W=0.35 L=1000

* varactor wells to the substrate
* The varactor model has no n-well junction. layout/well_junctions.py puts the drawn well's
* junction on the extraction, and this line gives the schematic the same drawn area (um2) and
* edge (um), one well of 113.6 by 35.4 um. The kit's RF model of it leaves the edge out, so the
* rows that must also hold with the plain junction swap it in (benches/spice_run.py).
XWELL VSS VTUNE sky130_fd_pr__model__parasitic__rf_diode_ps2nw area=4018.81 perim=297.94

* bias chain: VB at 2/3, MID at 1/2 and LOW at 1/12 of VDD
* Six equal high_po units (the last in two halves for LOW), so the taps hold their ratio over
* process and temperature whatever each unit's end resistance. The chain is cut at the top in
* power-down, which holds VB, MID and LOW at VSS.
Xen_n en_n EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen_p en_n EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xchain_head chain_top en_n VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCHAIN1 chain_top chain1 VSS sky130_fd_pr__res_high_po W=0.35 L=100 $ about 100 kohm a unit, 3 uA at 1.8 V
XRCHAIN2 chain1 VB VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRCHAIN3 VB MID VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRCHAIN4 MID chain4 VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRCHAIN5 chain4 chain5 VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRCHAIN6 chain5 LOW VSS sky130_fd_pr__res_high_po W=0.35 L=50
XRCHAIN7 LOW VSS VSS sky130_fd_pr__res_high_po W=0.35 L=50
XCMID MID VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 200 fF, holds MID against the plates' common mode

* fast chain, on while SETTLE_N is low after enable
* The same six units at a five-hundredth of the resistance bring the gates to VB and MID to
* mid-rail within the window, and hand over to the bias chain at the same ratio. The head's drop
* would pull fast_vb low and the foot's lifts it, so the foot has about twice the head's
* resistance and fast_vb lands within 5 mV of VB at tt, ss and ff. The head is long: at
* L = 0.15 um it leaked 9.5 uA at ff and 85 C, more than the foot, so the idle chain floated up
* to VDD and the precharge switches leaked 66 nA into the gates, 66 mV over VB. At L = 0.35 um
* it leaks 0.03 nA and the foot's 2.6 nA holds the idle chain low.
Xsettle_inv_n settle SETTLE_N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsettle_inv_p settle SETTLE_N VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfast_head fast_top SETTLE_N VDD VDD sky130_fd_pr__pfet_01v8 W=600 L=0.35 nf=120 ad=87 as=88.45 pd=634.8 ps=645.2
XRFAST1 fast_top fast1 VSS sky130_fd_pr__res_high_po W=2.85 L=1.5 $ about 0.2 kohm a unit, 1.6 mA at 1.8 V
XRFAST2 fast1 fast_vb VSS sky130_fd_pr__res_high_po W=2.85 L=1.5
XRFAST3 fast_vb fast_mid VSS sky130_fd_pr__res_high_po W=2.85 L=1.5
XRFAST4 fast_mid fast4 VSS sky130_fd_pr__res_high_po W=2.85 L=1.5
XRFAST5 fast4 fast5 VSS sky130_fd_pr__res_high_po W=2.85 L=1.5
XRFAST6 fast5 fast_low VSS sky130_fd_pr__res_high_po W=2.85 L=0.75
XRFAST7 fast_low fast_foot VSS sky130_fd_pr__res_high_po W=2.85 L=0.75
Xfast_foot fast_foot settle VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* gate precharge, a resistor and a switch from each gate to fast_vb
* The gates swing with the tank, and a switch on a gate rectified that swing and parked it
* 0.17 V low. With 3 kohm between the gate and its switch, the switch sees about 30 mV of the
* swing. The pair of paths is a 6 kohm differential load on the gates while on, near 1.6% of
* the loop gain. Off, each switch is held well below threshold by VDD on its gate.
XRPRE_P GP pre_p VSS sky130_fd_pr__res_high_po W=0.35 L=3
XRPRE_N GN pre_n VSS sky130_fd_pr__res_high_po W=0.35 L=3
Xpre_p pre_p SETTLE_N fast_vb VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=0.35 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xpre_n pre_n SETTLE_N fast_vb VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=0.35 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xpre_mid fast_mid SETTLE_N MID VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpre_low fast_low settle LOW VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit drivers, for the plates' off bias
* BANDB is mid-rail for an off bit and LOW for an on bit. The pull-ups are low-threshold,
* since their gate drive is only the mid-rail at ss and -40 C. An on bit's plates follow the
* tank's common-mode ripple, and with them at 0 V they dipped 80 mV below ground as the
* oscillation started at ff, 1.98 V, which put 2.03 V across the switch from its gate.
XIP0 BANDB0 BAND0 MID VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN0 BANDB0 BAND0 LOW VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 BANDB1 BAND1 MID VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN1 BANDB1 BAND1 LOW VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 BANDB2 BAND2 MID VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 BANDB2 BAND2 LOW VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3 BANDB3 BAND3 MID VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN3 BANDB3 BAND3 LOW VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band bank, 2^k repeated units for bit k
XU0_0 TP TN BAND0 BANDB0 LOW zt_bank_unit
XU1_0 TP TN BAND1 BANDB1 LOW zt_bank_unit
XU1_1 TP TN BAND1 BANDB1 LOW zt_bank_unit
XU2_0 TP TN BAND2 BANDB2 LOW zt_bank_unit
XU2_1 TP TN BAND2 BANDB2 LOW zt_bank_unit
XU2_2 TP TN BAND2 BANDB2 LOW zt_bank_unit
XU2_3 TP TN BAND2 BANDB2 LOW zt_bank_unit
XU3_0 TP TN BAND3 BANDB3 LOW zt_bank_unit
XU3_1 TP TN BAND3 BANDB3 LOW zt_bank_unit
XU3_2 TP TN BAND3 BANDB3 LOW zt_bank_unit
XU3_3 TP TN BAND3 BANDB3 LOW zt_bank_unit
XU3_4 TP TN BAND3 BANDB3 LOW zt_bank_unit
XU3_5 TP TN BAND3 BANDB3 LOW zt_bank_unit
XU3_6 TP TN BAND3 BANDB3 LOW zt_bank_unit
XU3_7 TP TN BAND3 BANDB3 LOW zt_bank_unit
.ends zt_tank

* one LSB: 31 fF on and 4.3 fF off, differential, at tt and 2.44 GHz, off plates at mid-rail
* A 40 fF step moved code 15 down to where the inductor's loss is highest, which cost loop gain.
.subckt zt_bank_unit TP TN ON OFF LOW
* two 61 fF plates in series
XCP TP bp sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4
XCN TN bn sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4
* floating switch between the plates, a Q of 54 when on
* The switch sits in a p-well isolated by deep n-well and tied to LOW, because the plates' ripple
* rides on its gate at VDD and over a bulk at VSS put more than 1.98 V across the oxide at ff.
XMS bp ON bn LOW sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
* plates to LOW when on, to mid-rail when off so that the switch junctions are reverse biased
* 20 kohm keeps them off the tank at 2.4 GHz. The resistors lie in the same p-well.
XRP bp OFF LOW sky130_fd_pr__res_high_po W=0.35 L=20
XRN bn OFF LOW sky130_fd_pr__res_high_po W=0.35 L=20
.ends zt_bank_unit

