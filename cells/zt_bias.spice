* zt_bias: tail and divider bias, filtered tail gate with an enable-timed fast charge

.subckt zt_bias VDD VSS EN IBIAS VBP VBN SETTLE_N

* enable buffer
Xen_inv_n enable_n EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
Xen_inv_p enable_n EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xen_buf_n enable enable_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen_buf_p enable enable_n VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference pin, opened in power-down
* With EN low the microcontroller's reference still pulls on the pin, so the diode is cut
* off from it, and the filter with it, which would otherwise pass VDD over 1 Mohm.
Xpin_n IBIAS enable reference VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpin_p IBIAS enable_n reference VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
Xreference_off reference enable VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel, leaks into the diode

* reference diode
Xdiode reference reference VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=0.5 nf=4 ad=2.175 as=3.2625 pd=16.16 ps=24.24 $ the 1600 um tail is 107 of these, 5.3 mA

* tail gate filter
* R is far above 1/gm of the diode, so above the pole its own noise current into the gate
* capacitance sets the tail noise at 1 MHz, and that noise falls as R and C grow. With the
* varactor gates following the tank's common mode, the tail pushes the band harder than it did,
* and at 500 kohm the vbp line was the largest share of the phase noise at tt (-120.9 dBc/Hz of
* -116.8), so R is 1 Mohm. The pole is near 6.5 kHz.
Xfilter_r reference VBP VSS sky130_fd_pr__res_high_po W=0.35 L=1000 $ about 1 Mohm at 1 kohm/um
Xfilter_c VBP VDD sky130_fd_pr__cap_mim_m3_1 W=100 L=100 $ about 20 pF, 24 pF with the tail gate

* tail off in power-down
* Any leakage into VBP flows through the 1 Mohm filter resistor, so this
* pull-up is long. At W=2 L=0.15 it leaked 14 nA at ff 85 C, a 5% tail error.
Xvbp_off VBP enable VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel for pA leakage

* divider bias leg
* The leg is switched at its gate, since a series switch costs headroom at ss and -40 C.
* The gate switches pass the diode's voltage, about VDD - 0.8 V, so they are low-threshold.
Xleg_gate_n reference enable leg_gate VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current
Xleg_gate_p reference enable_n leg_gate VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xleg_off leg_gate enable VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel, leaks into the diode
Xleg_mirror VBN leg_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=0.5 nf=4 ad=2.175 as=3.2625 pd=16.16 ps=24.24 $ unit copy, 50 uA
Xvbn_diode VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ divider tail unit
Xvbn_off VBN enable_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* window delays
* The short delay ends the boost phase and the long one ends the bypass.
* The reset devices clear both ramps at once when EN falls.
Xfast_r enable ramp_fast VSS sky130_fd_pr__res_high_po W=0.35 L=100 $ about 100 kohm, boost ends near 70 ns at tt
Xfast_c ramp_fast VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ about 1 pF
Xfast_reset ramp_fast enable_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xslow_r enable ramp_slow VSS sky130_fd_pr__res_high_po W=0.35 L=400 $ about 400 kohm, bypass ends near 270 ns at tt
Xslow_c ramp_slow VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ about 1 pF
Xslow_reset ramp_slow enable_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xfast_inv_n fast_open ramp_fast VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfast_inv_p fast_open ramp_fast VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfast_done_n fast_done fast_open VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfast_done_p fast_done fast_open VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xslow_inv_n slow_open ramp_slow VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xslow_inv_p slow_open ramp_slow VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tank settling window, low from enable until the slow ramp trips
Xsettle_na SETTLE_N enable settle_mid VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsettle_nb settle_mid slow_open VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsettle_pa SETTLE_N enable VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsettle_pb SETTLE_N slow_open VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost = enable and fast_open
* boost_n and boost drive the wide T-switch below, about 1 pF of gate each, in a few ns
Xboost_na boost_n enable boost_mid VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xboost_nb boost_mid fast_open VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xboost_pa boost_n enable VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xboost_pb boost_n fast_open VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xboost_inv_n boost boost_n VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboost_inv_p boost boost_n VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* bypass = enable and fast_done and slow_open
Xbypass_na bypass_n enable bypass_m1 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbypass_nb bypass_m1 fast_done bypass_m2 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbypass_nc bypass_m2 slow_open VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbypass_pa bypass_n enable VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbypass_pb bypass_n fast_done VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbypass_pc bypass_n slow_open VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbypass_inv_n bypass bypass_n VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbypass_inv_p bypass bypass_n VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* boost phase
* The sink mirrors VBN, which comes from the small diode node, so it keeps
* pulling while VBP is dragged down from VDD. Driving VBP from the diode node
* instead would collapse VBN through charge sharing.
Xboost_diode boost_node boost_node VDD VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8 $ 25 units
Xboost_sink sink VBN VSS VSS sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.42 $ 24 units, makes up for the low sink drain at ss
Xboost_sink_sw boost_node boost sink VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ small drop at 1 mA
* T-switch to VBP, low threshold so that it passes VDD - 0.8 V at ss and -40 C.
* Mid-rail with body effect both halves are weak there: at W=20/40 the switch was about
* 1.8 kohm and VBP lagged the boost node by a 45 ns time constant on 24 pF, so it is five
* times wider.
* Off, its middle sits on the diode node, so the half on VBP sees no voltage and leaks
* nothing into the 1 Mohm filter. One low-threshold switch put 0.1 V on VBP at ff, 85 C.
Xboost_tg1_n boost_node boost boost_mid_sw VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xboost_tg1_p boost_node boost_n boost_mid_sw VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
Xboost_tg2_n boost_mid_sw boost VBP VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xboost_tg2_p boost_mid_sw boost_n VBP VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
Xboost_park_n boost_mid_sw boost_n reference VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboost_park_p boost_mid_sw boost reference VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bypass phase
* The boost ratio is only good to a few percent, so for the rest of the window
* the filter resistor is shorted and VBP settles onto the diode itself. The switch is
* sized near the diode's own 1/gm (about 2 kohm), so the diode sets the settling.
Xbypass_tg_n reference bypass VBP VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ low threshold, since the diode sits mid-rail
Xbypass_tg_p reference bypass_n VBP VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

.ends zt_bias
