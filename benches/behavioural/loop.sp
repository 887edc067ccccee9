qclk behavioural loop
* ==============================================================================
* loop.sp  Injection-locked loop on behavioural stand-ins
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vdd     = 1.2
.param swing   = 0.8
.param wring   = {2*3.14159265*6g}

* ring, high mode at 6.0 GHz with Cc/C = 0.1
.param kcoil   = 0.27
.param lcoil   = 1.1165n
.param rcoil   = 3.826
.param cring   = 80f
.param gneg    = 3m
.param gmode   = 4m
.param vlim    = 0.42

* Port capacitance at coarse and fine code 32, trimmed so that the free ring
* runs within half a fine step of 6.0 GHz.
.param cport   = 787.09f
.param ccoarse = 4.240f
.param cfine   = 0.1408f

* injection
.param gon     = 60m
.param width   = 45p
.param tpulse  = 20p
.param skew2   = -10.9p

* First reference edge, placed so that the ring meets its first pulse about
* 30 ps early.
.param tref    = 0.983n

* ref_late sits on the locked divided edge: pulse centre plus divider path.
.param tlate   = 161p

* block budgets less the output loads
.param pbudget = 26.6m

.func on(x) {0.5*(1+tanh((x-vdd/2)/20m))}

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
vcm vcm 0 0.6

* The output stand-ins draw the charge of their 50 fF loads from vdd
* themselves, so the budget current leaves them out.
bbudget vdd 0 i={pbudget/vdd}

* ------------------------------------------------------------------------------
* Reference and ref_buffer
* ------------------------------------------------------------------------------

* 100 ps between 20 and 80 % is 167 ps from 0 to 100 % on a linear ramp.
vref ref_src 0 pulse(0 {vdd} {tref} 166.7p 166.7p {2n-166.7p} 4n)
rref ref_src ref_in 50
cref ref_in 0 20f

bref ref_drive 0 v={vdd*on(v(ref_in))}
rref_clk ref_drive ref_clk 100
cref_clk ref_clk 0 50f

* ------------------------------------------------------------------------------
* pulse_gen
* ------------------------------------------------------------------------------

* Each delay is a matched lossless line, so its far end carries half the swing.
.subckt delay in out td=10p
bcopy copy 0 v={v(in)}
rsource copy near 50
tline near 0 out 0 z0=50 td={td}
rload out 0 50
.ends delay

xstart1 ref_clk start1 delay td={tpulse-skew2}
xstop1  ref_clk stop1  delay td={tpulse-skew2+width}
xstart2 ref_clk start2 delay td={tpulse}
xstop2  ref_clk stop2  delay td={tpulse+width}

bg1 g1_drive 0 v={vdd*on(v(inj_en))*on(2*v(start1))*(1-on(2*v(stop1)))}
rg1 g1_drive g1 100
cg1 g1 0 50f
bg2 g2_drive 0 v={vdd*on(v(inj_en))*on(2*v(start2))*(1-on(2*v(stop2)))}
rg2 g2_drive g2 100
cg2 g2 0 50f

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

.subckt port p n g f c vcm
cp p 0 {2*cport}
cn n 0 {2*cport}
rp p vcm 5k
rn n vcm 5k
bneg p n i={-gneg*vlim*tanh(v(p,n)/vlim)}
bswitch p n i={gon*v(g)/vdd*v(p,n)}
* Only the step away from mid code goes through ddt, which damps a little.
bbank p n i={ddt((ccoarse*(v(c)-32)+cfine*(v(f)-32))*v(p,n))}
.ends port

* ports 3 and 4 carry the dummy switches
xport1 p1p p1n g1   fcode ccode vcm port
xport2 p2p p2n g2   fcode ccode vcm port
xport3 p3p p3n 0    fcode ccode vcm port
xport4 p4p p4n 0    fcode ccode vcm port

* transformers
lt1a p1p t1a {lcoil}  ic={ 0.1164*swing/(wring*lcoil)}
rt1a t1a p1n {rcoil}
lt1b p2p t1b {lcoil}  ic={-0.4310*swing/(wring*lcoil)}
rt1b t1b p2n {rcoil}
kt1  lt1a lt1b {kcoil}
lt2a p3p t2a {lcoil}  ic={-1.3456*swing/(wring*lcoil)}
rt2a t2a p3n {rcoil}
lt2b p4p t2b {lcoil}  ic={ 1.2800*swing/(wring*lcoil)}
rt2b t2b p4n {rcoil}
kt2  lt2a lt2b {kcoil}

* Mode cells sense one coil of a transformer and drive the other, with the
* sign that gives gain where the two coils swing in opposite phase.
bmode12 p2p p2n i={gmode*vlim*tanh(v(p1p,p1n)/vlim)}
bmode21 p1p p1n i={gmode*vlim*tanh(v(p2p,p2n)/vlim)}
bmode34 p4p p4n i={gmode*vlim*tanh(v(p3p,p3n)/vlim)}
bmode43 p3p p3n i={gmode*vlim*tanh(v(p4p,p4n)/vlim)}

* ring capacitors, port 4 to port 1 crossed
cring23p p2p p3p {2*cring}
cring23n p2n p3n {2*cring}
cring41p p4p p1n {2*cring}
cring41n p4n p1p {2*cring}

* Start in the high mode with I leading Q: port 3 lags port 1 by 90 deg and
* port 2 lags it by 156.45 deg. The coil currents above are part of that
* state. Port voltages alone would start both rotation senses equally.
.ic v(p1p)={0.6+swing/2}           v(p1n)={0.6-swing/2}
.ic v(p2p)={0.6-swing/2*0.9167}    v(p2n)={0.6+swing/2*0.9167}
.ic v(p3p)=0.6                     v(p3n)=0.6
.ic v(p4p)={0.6-swing/2*0.3995}    v(p4n)={0.6+swing/2*0.3995}

* ------------------------------------------------------------------------------
* Bank codes
* ------------------------------------------------------------------------------

bfcode fcode 0 v={(v(f0)+2*v(f1)+4*v(f2)+8*v(f3)+16*v(f4)+32*v(f5))/vdd}
bccode ccode 0 v={(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5))/vdd}

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

.subckt output inp inn out vdd
bdrive drive 0 v={vdd/2*(1+tanh(v(inp,inn)/50m))}
bup vdd out i={max(v(drive)-v(out),0)/150}
bdown out 0 i={max(v(out)-v(drive),0)/150}
cload out 0 50f
.ends output

xclk_i  p1p p1n clk_i  vdd output
xclk_ib p1n p1p clk_ib vdd output
xclk_q  p3p p3n clk_q  vdd output
xclk_qb p3n p3p clk_qb vdd output

* ------------------------------------------------------------------------------
* Dividers, ref_delay and bbpd
* ------------------------------------------------------------------------------

.model threshold adc_bridge in_low={vdd/2-10m} in_high={vdd/2+10m} rise_delay=1p fall_delay=1p
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

aclk_i [clk_i ref_clk por_n] [clk_i_d ref_d por_d] threshold

* cml_div2 and tspc_div, started in the state of the aligned divided edge
adiv2  clk_i_d div2    half
adiv12 div2    div_clk twelfth
.model half    d_fdiv div_factor=2  high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p
.model twelfth d_fdiv div_factor=12 high_cycles=6 i_count=8 rise_delay=1p fall_delay=1p

* ref_delay
alate ref_d ref_late late
.model late d_buffer rise_delay={tlate} fall_delay={tlate}

* bbpd
abbpd div_clk ref_late NULL NULL bbpd NULL flop
.model flop d_dff clk_delay=5p set_delay=5p reset_delay=5p ic=0

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

vpor por_n 0 pwl(0 0 1n 0 1.1n {vdd})
vlow low 0 0
vhigh high 0 {vdd}
aconstant [low high] [low_d high_d] threshold

aref_n ref_d ref_n invert
.model invert d_inverter rise_delay=1p fall_delay=1p
actl ref_n clk_ctl quarter
.model quarter d_fdiv div_factor=4 high_cycles=2 i_count=0 rise_delay=1p fall_delay=1p

* Vector order of qclk_cosim, most significant bit first
alogic [clk_ctl por_d bbpd low_d div_clk low_d low_d low_d low_d low_d low_d low_d low_d
+       high_d low_d low_d]
+      [c5_d c4_d c3_d c2_d c1_d c0_d f5_d f4_d f3_d f2_d f1_d f0_d
+       mode_d osc_d bias_d inj_en_d w1_d w0_d s2_d s1_d s0_d t3_d t2_d t1_d t0_d
+       swap_d flip_d gate_d clear_d lock_d err1_d err0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["qclk_cosim.vvp"]

alogic_out [inj_en_d c5_d c4_d c3_d c2_d c1_d c0_d f5_d f4_d f3_d f2_d f1_d f0_d]
+ [inj_en c5 c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0] drive

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.option method=trap
.control
tran 0.4p 210n 0 0.8p uic
write loop.raw v(ref_in) v(clk_i) v(clk_q) v(inj_en)
+ v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) i(vdd)
.endc

.end
