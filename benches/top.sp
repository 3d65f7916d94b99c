* zantank whole circuit: oscillator, buffer and divide-by-4 on transistors
.include cells/zantank.spice

* each block's supply through its own ammeter
VDD vdd 0 {vdd}
VBIAS vdd vdd_bias 0
VPAIR vdd vdd_pair 0
VTANK vdd vdd_tank 0
VBUF vdd vdd_buf 0
VCML vdd vdd_cml 0
VBUF2 vdd vdd_buf2 0
VTSPC vdd vdd_tspc 0

VEN en_src 0 {vdd}
REN en_src en 1k
IREF ibias 0 50u
RIBIAS ibias 0 1meg
CIBIAS ibias 0 500f

VTUNE vtune_src 0 1.5
RTUNE vtune_src vtune 2k
VB0 b0_src 0 0
VB1 b1_src 0 0
VB2 b2_src 0 0
VB3 b3_src 0 0
RB0 b0_src b0 1k
RB1 b1_src b1 1k
RB2 b2_src b2 1k
RB3 b3_src b3 1k

XVCO vdd_bias vdd_pair vdd_tank vdd_buf 0 en ibias vtune b0 b1 b2 b3 outp outn outp outn lo_p lo_n vbn
+ zantank_vco
XDIV vdd_cml vdd_buf2 vdd_tspc 0 en vbn lo_p lo_n div4 zantank_div

* the radio's LO inputs and the trim counter's DIV4 input
CLOP lo_p 0 20f
CLON lo_n 0 20f
CDIV4 div4 0 15f

* kick: 2 uA across the tank for the first 2 ns of each run, so both start from the same state.
* This bench reads the settled circuit; the start-up bench starts from the tank's own noise. A
* noise seed here would hold the time step near 2 ps for the whole run.
VKICK kick 0 PWL(0 0 0.1n 1 2n 1 2.1n 0)
GKICKP 0 outp kick 0 2u
GKICKN outn 0 kick 0 2u

* a start near the tank's common mode keeps the operating point search off the varactor's cosh overflow
.nodeset v(outp)=0.65 v(outn)=0.65
* The varactor gates sit on 1 Mohm, and an operating point that starts them far from VB
* overflowed the kit varactor's cosh at ss, -40 C, so they start at VB's typical value.
.nodeset v(xvco.xtank.gp)=1.2 v(xvco.xtank.gn)=1.2 v(xvco.xtank.vb)=1.2 v(xvco.xtank.mid)=0.9

.csparam vsup = {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(lo_p) v(div4) i(vdd) i(vbias) i(vpair) i(vtank) i(vbuf) i(vcml) i(vbuf2) i(vtspc)

* code 0 at VTUNE 1.5 V (fastest) and code 15 at 0.3 V (slowest)
foreach case 0 15
  if $case = 15
    alter VTUNE dc = 0.3
    alter VB0 dc = vsup
    alter VB1 dc = vsup
    alter VB2 dc = vsup
    alter VB3 dc = vsup
  end
  * 4 ps steps, about 100 a cycle of the tank; the oscillation and the divider have settled by 60 ns
  tran 4p 100n 0 4p
  meas tran idd avg i(vdd) from=60n to=100n
  meas tran ibias_blk avg i(vbias) from=60n to=100n
  meas tran ipair avg i(vpair) from=60n to=100n
  meas tran itank avg i(vtank) from=60n to=100n
  meas tran ibuf avg i(vbuf) from=60n to=100n
  meas tran icml avg i(vcml) from=60n to=100n
  meas tran ibuf2 avg i(vbuf2) from=60n to=100n
  meas tran itspc avg i(vtspc) from=60n to=100n
  let idd_ma = -idd*1e3
  echo "idd_ma = $&idd_ma"
  let x = ipair*1e3
  echo "idd_pair_ma = $&x"
  let x = ibias_blk*1e3
  echo "idd_bias_ma = $&x"
  let x = itank*1e3
  echo "idd_tank_ma = $&x"
  let x = ibuf*1e3
  echo "idd_buffer_ma = $&x"
  let x = icml*1e3
  echo "idd_div2_cml_ma = $&x"
  let x = ibuf2*1e3
  echo "idd_buffer2_ma = $&x"
  let x = itspc*1e3
  echo "idd_div2_tspc_ma = $&x"
  wrdata top_code_$case v(lo_p) v(div4)
end
.endc
.end
