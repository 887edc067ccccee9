qclk behavioural loop
* ==============================================================================
* loop.sp  Loop on a phase-domain ring and behavioural dividers
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

* benches/loop.py replaces each value by the figure it measured on transistors
* at the corner of the run. The values here are those of the first tt loop run.
.param vdd          = 1.2
.param fring        = 6.00445g
.param finegain     = -0.5meg
.param coarsegain   = -15meg
.param finepreset   = 29
.param coarsepreset = 29
.param beta         = 0.35
.param tpulse       = 331p
.param tlate        = 470p
.param tdiv         = 300p
.param phase0       = 0
.param tref         = 2n
.param injection    = 1

* pulse window and amplitude control
.param width        = 40p
.param pull         = {injection*(-ln(1-beta))/width}
.param settle       = 2g

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* 100 ps between 20 and 80 % is 166 ps from 0 to 100 % on a linear ramp.
vref ref_src 0 pulse(0 {vdd} {tref-83p} 166p 166p {2n-166p} 4n)
rref ref_src ref_in 50
cref ref_in 0 20f

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

* The ring phase is the angle of the unit phasor (x, y). A short at a port
* crossing turns the phasor towards the nearest crossing of x at pull times
* the angle past that crossing, so one pulse of area width leaves (1 - beta)
* of the error at any size, as the transistor ring does up to 20 ps. Each
* port carries half of the pull, at the port 1 crossing, since the port 2
* pulse sits at its own crossing. The amplitude term holds the phasor on the
* unit circle.
bfcode fcode 0 v={(v(f0)+2*v(f1)+4*v(f2)+8*v(f3)+16*v(f4)+32*v(f5))/vdd}
bccode ccode 0 v={(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5))/vdd}
bomega omega 0 v={(fring+finegain*(v(fcode)-finepreset)+coarsegain*(v(ccode)-coarsepreset))/1g}

cx x 0 1p
cy y 0 1p
.func radius() {sqrt(v(x)*v(x)+v(y)*v(y))}
.func past() {-asin(max(min(v(x)/radius(),1),-1))*tanh(v(y)/0.02)}
.func turn() {6.283185307g*v(omega)-pull*(v(g1)+v(g2))/(2*vdd)*past()}
.func hold() {settle*(1-v(x)*v(x)-v(y)*v(y))}
bx 0 x i={1p*(hold()*v(x)-turn()*v(y))}
by 0 y i={1p*(hold()*v(y)+turn()*v(x))}
.ic v(x)={cos(phase0)} v(y)={sin(phase0)}

* port 1 crossings, and outputs with y a quarter cycle behind x
bport p1p 0 v={v(x)}
bclk_i clk_i 0 v={vdd/2*(1+tanh(v(x)/0.1))}
bclk_q clk_q 0 v={vdd/2*(1+tanh(v(y)/0.1))}

* ------------------------------------------------------------------------------
* Digital blocks
* ------------------------------------------------------------------------------

.model threshold adc_bridge(in_low={vdd/2-10m} in_high={vdd/2+10m} rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p)

vpor por_n 0 pwl(0 0 1n 0 1.1n {vdd})
vlow low 0 0
vhigh high 0 {vdd}
ainputs [ref_in clk_i por_n low high] [ref_d clk_d por_d low_d high_d] threshold

* pulse_gen window, centred tpulse after the reference
astart ref_d start_d start
.model start d_buffer(rise_delay={tpulse-width/2} fall_delay={tpulse-width/2})
astop ref_d stop_d stop
.model stop d_buffer(rise_delay={tpulse+width/2} fall_delay={tpulse+width/2})
astop_n stop_d stop_n invert
awindow1 [start_d stop_n inj_en1_d] window1_d window
awindow2 [start_d stop_n inj_en2_d] window2_d window
.model window d_and(rise_delay=1p fall_delay=1p)

* ref_delay
alate ref_d late_d late
.model late d_buffer(rise_delay={tlate} fall_delay={tlate})

* cml_div2 and tspc_div as one divide-by-24 with the path delay
adivide clk_d div_d divide
.model divide d_fdiv(div_factor=24 high_cycles=12 i_count=0 rise_delay={tdiv} fall_delay={tdiv})

* bbpd samples the divided clock on ref_late
abbpd div_d late_d NULL NULL bbpd_d NULL flop
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0)

* clk_ctl, ref/4 from the falling edge
aref_n ref_d ref_n invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
actl ref_n ctl_d quarter
.model quarter d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1p fall_delay=1p)

* analog copies for the codes and the measurements
aanalog [window1_d window2_d late_d div_d ctl_d inj_en1_d c0_d c1_d c2_d c3_d c4_d c5_d
+        f0_d f1_d f2_d f3_d f4_d f5_d]
+       [g1 g2 ref_late div_clk clk_ctl inj_en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5] drive

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* logic.inc holds the d_cosim instance in the vector order of rtl/qclk_cosim.sv.
.include logic.inc

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.option method=trap
.control
tran 0.5p 160n 0 0.5p uic
write loop.raw v(ref_in) v(clk_i) v(clk_q) v(inj_en) v(g1) v(ref_late) v(p1p) v(div_clk)
+ v(clk_ctl) v(por_n) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
.endc

.end
