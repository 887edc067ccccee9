divider path: tank buffer, cml_div2, cml2cmos, tspc_div and freq_counter
* ==============================================================================
* dividers.sp  Divider path and counter from the smallest port swing
* ==============================================================================

* The 1 Gohm shunt on every node lets the operating point of the dynamic
* TSPC and counter nodes converge at ss and -40 C. It leaks 1 nA, which moves
* a dynamic node by under 10 mV over the 18 ns of a run.
.option method=trap rshunt=1e9

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* cml_div2 has a supply of its own, so its power can be read alone.
vvdd      vdd      0  {vdd}
vdiv      vdd_div  0  {vdd}
ren       vdd      en  1k
xbias     en por_n ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vdd 0  bias

* ------------------------------------------------------------------------------
* Ring port
* ------------------------------------------------------------------------------

* 0.3 V differential peak at the port, the smallest port swing of the ring,
* from 100 ohm a side. The frequency is set for each run below.
vpp       pp_source  0  sin(0.6  0.15 6e9 0 0 0)
vpn       pn_source  0  sin(0.6 -0.15 6e9 0 0 0)
rpp       pp_source  p1p  100
rpn       pn_source  p1n  100

* ------------------------------------------------------------------------------
* Divider path as in qclk
* ------------------------------------------------------------------------------

xtb1      p1p p1n b1p b1n ib1 vdd 0                  tank_buffer
xouti     b1p b1n 0 clk_i  vdd 0                     cml2cmos
xoutib    b1n b1p 0 clk_ib vdd 0                     cml2cmos
xwb1p     b1p 0  cparasitic c=8f
xwb1n     b1n 0  cparasitic c=8f

xdiv2     b1p b1n flip h1p h1n ib5 vdd_div 0         cml_div2
xhalf     h1p h1n 0 half vdd 0                       cml2cmos
xtspc     half mode_high div_clk vdd 0               tspc_div
xcount    half gate clr q0 q1 q2 q3 q4 q5 q6 q7 vdd 0  freq_counter

* div_clk load: bbpd d pin, logic input and 150 um of wire
xpd       div_clk ref_late bbpd_q vdd 0              bbpd
xwdiv     div_clk 0  cparasitic c=23f
rlate     ref_late 0  1k

* counter bits into the logic
xl0       q0 0  cparasitic c=3f
xl1       q1 0  cparasitic c=3f
xl2       q2 0  cparasitic c=3f
xl3       q3 0  cparasitic c=3f
xl4       q4 0  cparasitic c=3f
xl5       q5 0  cparasitic c=3f
xl6       q6 0  cparasitic c=3f
xl7       q7 0  cparasitic c=3f

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* mode_high is set by which of the two resistors is closed, flip stays low.
rmode_hi  vdd mode_high  1k
rmode_lo  mode_high 0    1e9
rflip     flip 0  1k

* clr until 1.5 ns, then a window of exactly 8 ns from 3 ns, 100 ps edges
vclr      clr_source  0  pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
rclr      clr_source  clr  1k
vgate     gate_source 0  pwl(0 0 3n 0 3.1n {vdd} 11n {vdd} 11.1n 0)
rgate     gate_source gate 1k

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* One run a grid frequency, 40 steps an input cycle. The ends of the range run
* 6 ns for cml_div2 alone; the others run 18 ns for three whole divided
* periods after the start-up and the counter window. 5.4 and 7.2 GHz put the first TSPC cell at 1.2 times
* its input in each mode.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(p1p) v(p1n) v(h1p) v(h1n) v(half) v(div_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdiv)

alter @vpp[sin] = [ 0.6  0.15 3.5e9 0 0 0 ]
alter @vpn[sin] = [ 0.6 -0.15 3.5e9 0 0 0 ]
tran 1p 6n 0 7.14p
let din = v(p1p) - v(p1n)
let dout = v(h1p) - v(h1n)
wrdata run_3p5_high.txt din dout v(half) v(div_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdiv)

alter @vpp[sin] = [ 0.6  0.15 7.5e9 0 0 0 ]
alter @vpn[sin] = [ 0.6 -0.15 7.5e9 0 0 0 ]
tran 1p 6n 0 3.33p
let din = v(p1p) - v(p1n)
let dout = v(h1p) - v(h1n)
wrdata run_7p5_high.txt din dout v(half) v(div_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdiv)

alter @vpp[sin] = [ 0.6  0.15 6e9 0 0 0 ]
alter @vpn[sin] = [ 0.6 -0.15 6e9 0 0 0 ]
tran 1p 18n 0 4.17p
let din = v(p1p) - v(p1n)
let dout = v(h1p) - v(h1n)
wrdata run_6p0_high.txt din dout v(half) v(div_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdiv)

alter @vpp[sin] = [ 0.6  0.15 7.2e9 0 0 0 ]
alter @vpn[sin] = [ 0.6 -0.15 7.2e9 0 0 0 ]
tran 1p 18n 0 3.47p
let din = v(p1p) - v(p1n)
let dout = v(h1p) - v(h1n)
wrdata run_7p2_high.txt din dout v(half) v(div_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdiv)

alter rmode_hi = 1e9
alter rmode_lo = 1k

alter @vpp[sin] = [ 0.6  0.15 4.5e9 0 0 0 ]
alter @vpn[sin] = [ 0.6 -0.15 4.5e9 0 0 0 ]
tran 1p 18n 0 5.56p
let din = v(p1p) - v(p1n)
let dout = v(h1p) - v(h1n)
wrdata run_4p5_low.txt din dout v(half) v(div_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdiv)

alter @vpp[sin] = [ 0.6  0.15 5.4e9 0 0 0 ]
alter @vpn[sin] = [ 0.6 -0.15 5.4e9 0 0 0 ]
tran 1p 18n 0 4.63p
let din = v(p1p) - v(p1n)
let dout = v(h1p) - v(h1n)
wrdata run_5p4_low.txt din dout v(half) v(div_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdiv)

echo "dividers_supply = $&@vvdd[dc]"
.endc

.end
