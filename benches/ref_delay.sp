ref_delay: ref_late against the divided edge, before and after trim
* ==============================================================================
* ref_delay.sp  Skew of ref_late against the divider path
* ==============================================================================

.include sg13g2_stdcell.spice

* The 1 Gohm shunt on every node lets the operating point of the dynamic
* TSPC nodes converge at ss and -40 C, and leaks only 1 nA.
.option method=trap rshunt=1e9

vvdd  vdd  0  {vdd}
vvdc  vdc  0  {vdd}
ren   vdd  en  1k
xbias en por_n ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vdd 0  bias

* ------------------------------------------------------------------------------
* Reference path
* ------------------------------------------------------------------------------

* 250 MHz from 50 ohm with 100 ps (20 to 80 %) edges, first rise centred at 1 ns
vref  ref_src  0  pulse(0 {vdd} 0.917n 166p 166p 1.834n 4n)
rref  ref_src  ref_in  50
xrb   ref_in ref_clk clk_ctl vdd 0  ref_buffer
xwref ref_clk 0  cparasitic c=15f
xwc   clk_ctl 0  cparasitic c=10f

* injection pulses into switches on ports held at their common mode
xpg   ref_clk vdd vdd w0 w1 0 0 0 0 0 g1 g2 vdd 0  pulse_gen
xsw1  p1p p1n g1 vdd 0  inj_switch
xsw2  p2p p2n g2 vdd 0  inj_switch
vpc   pc  0  0.6
rp1p  pc p1p 100
rp1n  pc p1n 100
rp2p  pc p2p 100
rp2n  pc p2n 100

* ref_late into the bbpd clk pin and 50 um of wire
xlate ref_clk w0 w1 t0 t1 t2 t3 mode_high ref_late vdd 0  ref_delay
xwl   ref_late 0  cparasitic c=8f
xpdr  div_clk ref_late bbpd_q vdd 0  bbpd

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------

* Edge k rises at 1 + 4k ns and its codes are set at 3.5 + 4(k - 1) ns, in
* the low half before it. Edges 1 to 4 step the width through 0 to 3 at trim
* 8, edges 5 and 6 take width 1 at trim 0 and 15. Edge 0 settles. Each source
* drives its pin through a kit inverter, so it carries the inverse.
vw0  nw0  0  pwl(0 {vdd}  7.5n {vdd} 7.55n 0  11.5n 0 11.55n {vdd}  15.5n {vdd} 15.55n 0  19.5n 0 19.55n {vdd})
vw1  nw1  0  pwl(0 {vdd}  11.5n {vdd} 11.55n 0  19.5n 0 19.55n {vdd})
vt0  nt0  0  pwl(0 {vdd}  23.5n {vdd} 23.55n 0)
vt1  nt1  0  pwl(0 {vdd}  23.5n {vdd} 23.55n 0)
vt2  nt2  0  pwl(0 {vdd}  23.5n {vdd} 23.55n 0)
vt3  nt3  0  pwl(0 0  19.5n 0 19.55n {vdd}  23.5n {vdd} 23.55n 0)
xw0  w0  nw0  vdc 0  sg13g2_inv_1
xw1  w1  nw1  vdc 0  sg13g2_inv_1
xt0  t0  nt0  vdc 0  sg13g2_inv_1
xt1  t1  nt1  vdc 0  sg13g2_inv_1
xt2  t2  nt2  vdc 0  sg13g2_inv_1
xt3  t3  nt3  vdc 0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Divider path
* ------------------------------------------------------------------------------

* 0.3 V differential peak at the port from 100 ohm a side, as in the divider
* bench, with the loads of qclk.
vpp   pp_source  0  sin(0.6  0.15 6e9 0 0 0)
vpn   pn_source  0  sin(0.6 -0.15 6e9 0 0 0)
rpp   pp_source  q1p  100
rpn   pn_source  q1n  100
xtb1  q1p q1n b1p b1n ib1 vdd 0  tank_buffer
xouti b1p b1n 0 clk_i  vdd 0     cml2cmos
xoutb b1n b1p 0 clk_ib vdd 0     cml2cmos
xwb1p b1p 0  cparasitic c=8f
xwb1n b1n 0  cparasitic c=8f
xdiv2 b1p b1n 0 h1p h1n ib5 vdd 0  cml_div2
xhalf h1p h1n 0 half vdd 0       cml2cmos
xtspc half mode_high div_clk vdd 0  tspc_div
xcnt  half 0 0 c0 c1 c2 c3 c4 c5 c6 c7 vdd 0  freq_counter
xwdiv div_clk 0  cparasitic c=23f
rmode_hi  vdd mode_high  1k
rmode_lo  mode_high 0    1e9

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* The high mode at 6 GHz, then the low mode at 4.5 GHz, each with the whole
* code sequence, because ref_delay's delay depends on the mode. The post script
* takes the skews.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(g1) v(ref_late) v(q1p) v(q1n) v(div_clk)

tran 1p 28n 0 4.17p
let port = v(q1p) - v(q1n)
wrdata skew_high.txt v(g1) v(ref_late) port v(div_clk)

alter rmode_hi = 1e9
alter rmode_lo = 1k
alter @vpp[sin] = [ 0.6  0.15 4.5e9 0 0 0 ]
alter @vpn[sin] = [ 0.6 -0.15 4.5e9 0 0 0 ]
tran 1p 28n 0 5.56p
let port = v(q1p) - v(q1n)
wrdata skew_low.txt v(g1) v(ref_late) port v(div_clk)
.endc

.end
