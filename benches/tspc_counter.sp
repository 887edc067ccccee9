tspc_counter: tspc_div and freq_counter from a CMOS clock at 1.0 and 1.2 times
* ==============================================================================
* tspc_counter.sp  tspc_div and freq_counter on a clean CMOS clock
* ==============================================================================

* The 1 Gohm shunt on every node lets the operating point of the dynamic
* TSPC and counter nodes converge at ss and -40 C. It leaks 1 nA, which moves
* a dynamic node by under 10 mV over the 18 ns of a run.
.option method=trap rshunt=1e9

vvdd      vdd  0  {vdd}

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

* A square wave from 50 ohm with edges of a fifth of the period, squared up
* by a copy of the cml2cmos output stage. The frequency is set for each run.
vck       ck_source  0  pulse(0 {vdd} 0.2n 67p 67p 100p 333.3p)
rck       ck_source  ck_gate  50
xcp1      ck_mid  ck_gate  vdd  vdd  sg13_lv_pmos w=4u   l=0.13u
xcn1      ck_mid  ck_gate  0    0    sg13_lv_nmos w=2u   l=0.13u
xcp2      half    ck_mid   vdd  vdd  sg13_lv_pmos w=20u  l=0.13u ng=4
xcn2      half    ck_mid   0    0    sg13_lv_nmos w=10u  l=0.13u ng=4

* ------------------------------------------------------------------------------
* Blocks as in qclk
* ------------------------------------------------------------------------------

xtspc     half mode_high div_clk vdd 0               tspc_div
xcount    half gate clr q0 q1 q2 q3 q4 q5 q6 q7 vdd 0  freq_counter
xpd       div_clk ref_late bbpd_q vdd 0              bbpd
xwdiv     div_clk 0  cparasitic c=23f
rlate     ref_late 0  1k
xl0       q0 0  cparasitic c=3f
xl1       q1 0  cparasitic c=3f
xl2       q2 0  cparasitic c=3f
xl3       q3 0  cparasitic c=3f
xl4       q4 0  cparasitic c=3f
xl5       q5 0  cparasitic c=3f
xl6       q6 0  cparasitic c=3f
xl7       q7 0  cparasitic c=3f

rmode_hi  vdd mode_high  1k
rmode_lo  mode_high 0    1e9

* clr until 1.5 ns, then a window of exactly 8 ns from 3 ns, 100 ps edges
vclr      clr_source  0  pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
rclr      clr_source  clr  1k
vgate     gate_source 0  pwl(0 0 3n 0 3.1n {vdd} 11n {vdd} 11.1n 0)
rgate     gate_source gate 1k

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* f/2 of each mode and 1.2 times it, 40 steps a clock cycle, 18 ns each. The
* source drives its inverse, so it starts high.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let vs = @vvdd[dc]
set supply = "$&vs"
save v(half) v(div_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

alter @vck[pulse] = [ $supply 0 0.2e-9 66.7e-12 66.7e-12 100e-12 333.3e-12 ]
tran 1p 18n 0 8.33p
wrdata clock_3p0_high.txt v(half) v(div_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

alter @vck[pulse] = [ $supply 0 0.2e-9 55.6e-12 55.6e-12 83.3e-12 277.8e-12 ]
tran 1p 18n 0 6.94p
wrdata clock_3p6_high.txt v(half) v(div_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

alter rmode_hi = 1e9
alter rmode_lo = 1k

alter @vck[pulse] = [ $supply 0 0.2e-9 88.9e-12 88.9e-12 133.3e-12 444.4e-12 ]
tran 1p 18n 0 11.1p
wrdata clock_2p25_low.txt v(half) v(div_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

alter @vck[pulse] = [ $supply 0 0.2e-9 74.1e-12 74.1e-12 111.1e-12 370.4e-12 ]
tran 1p 18n 0 9.26p
wrdata clock_2p7_low.txt v(half) v(div_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc

.end
