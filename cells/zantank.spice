* zantank top level, with the estimated wire and junction loads of the schematic

* oscillator with its bias and tank buffer
* AP/AN (pair) and TP/TN (tank) are joined by the level above, or by a bench's ammeters.
* Each block has its own supply port so that a bench can measure it; the macro joins them.
.subckt zantank_vco VDDBIAS VDDPAIR VDDTANK VDDBUF VSS EN IBIAS VTUNE BAND0 BAND1 BAND2 BAND3
+ AP AN TP TN LO_P LO_N VBN
XBIAS VDDBIAS VSS EN IBIAS VBP VBN zt_bias
XPAIR VDDPAIR VSS VBP AP AN zt_pair
XTANK VDDTANK VSS EN TP TN VTUNE BAND0 BAND1 BAND2 BAND3 zt_tank
XIND TP TN zt_inductor
XBUF VDDBUF VSS EN TP TN LO_P LO_N zt_buffer

* The varactor n-wells and the pair-to-tank wiring come with the core's extraction, which
* carries each well's capacitance to the substrate (about 0.8 fF a well) but not its loss.

* wire estimates beyond the core edge: tank to the off-core inductor and the buffer, bias lines
CWTP TP VSS 12f
CWTN TN VSS 12f
CWVBP VBP VDDPAIR 20f
CWVBN VBN VSS 20f
CWVT VTUNE VSS 10f
.ends zantank_vco

* divide-by-4
.subckt zantank_div VDDCML VDDBUF VDDTSPC VSS EN VBN LO_P LO_N DIV4
XDIV2 VDDCML VSS VBN LO_P LO_N D2P D2N zt_div2_cml
XBUF2 VDDBUF VSS EN D2P D2N CK2P CK2N zt_buffer
XDIV4 VDDTSPC VSS EN CK2P DIV4 zt_div2_tspc

* wire estimates
CWLOP LO_P VSS 10f
CWLON LO_N VSS 10f
CWD2P D2P VSS 6f
CWD2N D2N VSS 6f
CWCK2P CK2P VSS 6f
CWCK2N CK2N VSS 6f
CWDIV4 DIV4 VSS 10f
.ends zantank_div

* the macro
.subckt zantank VDD VSS EN IBIAS VTUNE BAND0 BAND1 BAND2 BAND3 LO_P LO_N DIV4
XVCO VDD VDD VDD VDD VSS EN IBIAS VTUNE BAND0 BAND1 BAND2 BAND3 OUTP OUTN OUTP OUTN LO_P LO_N VBN
+ zantank_vco
XDIVIDER VDD VDD VDD VSS EN VBN LO_P LO_N DIV4 zantank_div
.ends zantank
