* zantank power-down current with EN low, IBIAS included
.include cells/zantank.spice

* the macro's own supply, apart from the reference's
VDD vdd 0 {vdd}
VREF vref 0 {vdd}

* enable pulsed high for 40 ns, so that power-down is also reached through a falling edge
* Starting enabled sent the operating point at ff, -40 C, 1.98 V into gmin stepping, where
* the varactor model overflowed, so the run starts in power-down.
VEN en_src 0 pulse(0 {vdd} 20n 100p 100p 40n 10u)
REN en_src en 1k

* the microcontroller's reference: a kit mirror fed by a bench current
* It sinks 50 uA only while the pin gives it the mirror's Vdsat, so an opened pin draws
* nothing, as it would on the chip.
IREFIN vref ref_diode 50u
XREFD ref_diode ref_diode 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XREFM ref_out ref_diode 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
VPIN ibias ref_out 0
CIBIAS ibias 0 500f

VTUNE vtune_src 0 0.9
RTUNE vtune_src vtune 2k
VB0 b0_src 0 0
VB1 b1_src 0 0
VB2 b2_src 0 0
VB3 b3_src 0 0
RB0 b0_src b0 1k
RB1 b1_src b1 1k
RB2 b2_src b2 1k
RB3 b3_src b3 1k

XVCO vdd vdd vdd vdd 0 en ibias vtune b0 b1 b2 b3 tp tn tp tn lo_p lo_n vbn zantank_vco
XDIV vdd vdd vdd 0 en vbn lo_p lo_n div4 zantank_div
CLOP lo_p 0 20f
CLON lo_n 0 20f
CDIV4 div4 0 15f

* powered down, the pair and tank settle near ground
.nodeset v(tp)=0.05 v(tn)=0.05 v(xvco.xtank.gp)=0 v(xvco.xtank.gn)=0
.csparam vsup = {vdd}

.control
* The current is taken from a transient, because a failed operating point would silently
* become a transient one. The bias filter's 10 us constant no longer matters once VBP is
* pulled up, so 3 us is enough to settle.
save i(vdd) i(vpin) v(ibias) v(xvco.vbp) v(xvco.xpair.tail)
tran 1n 3u 0 10n
meas tran idd avg i(vdd) from=2.5u to=3u
meas tran ipin avg i(vpin) from=2.5u to=3u
meas tran vpin avg v(ibias) from=2.5u to=3u
meas tran vbp avg v(xvco.vbp) from=2.5u to=3u
meas tran vtail avg v(xvco.xpair.tail) from=2.5u to=3u
let idd_ua = -idd*1e6
let ibias_pin_ua = ipin*1e6
let vbp_below_vdd_mv = (vsup - vbp)*1e3
echo "idd_ua = $&idd_ua"
echo "ibias_pin_ua = $&ibias_pin_ua"
echo "ibias_pin_v = $&vpin"
echo "vbp_below_vdd_mv = $&vbp_below_vdd_mv"
echo "tail_v = $&vtail"
.endc
.end
