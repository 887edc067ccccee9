converter: output converters behind a tank buffer, both modes
* ==============================================================================
* converter.sp  Output converter swing, edges, phase and power
* ==============================================================================

* ------------------------------------------------------------------------------
* Models and cells for hand runs
* ------------------------------------------------------------------------------

* signoff drops these lines and supplies the corner, the sample and the cells.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

.include ../circuits/tank_buffer.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/cml_div2_load.sp

.option method=trap

* ------------------------------------------------------------------------------
* Port stimulus
* ------------------------------------------------------------------------------

* A ring port of the free-running QVCO (0.5 V common mode, 0.33 V peak on each
* side) through 100 ohm, with the slow step that every injection pulse leaves
* behind. At port 1 of a locked transistor run at tt the step reached about
* 40 mV common mode and 30 mV differential, rose over 0.5 ns and decayed over
* about 2 ns. The bench applies 1.5 times the common-mode step and repeats it
* every reference period.
.param freq   = 6.0g
.param amp    = 0.33
.param common = 0.06
.param split  = 0.03
.param dip    = 0
.param dipat  = 8n

Vcm      cm    0     pwl(0 0  1n 0  1.5n {common}  2n {0.6*common}  2.5n {0.35*common}
+                       3n {0.2*common}  4n {0.05*common}  5n 0) r=1n
Vdp      dp    cm    pwl(0 0  1n 0  1.5n {split}   2n {0.6*split}   2.5n {0.35*split}
+                       3n {0.2*split}   4n {0.05*split}   5n 0) r=1n
Vdn      dn    cm    pwl(0 0  1n 0  1.5n {-split}  2n {-0.6*split}  2.5n {-0.35*split}
+                       3n {-0.2*split}  4n {-0.05*split}  5n 0) r=1n
Vsp      sq    dp    sin(0.5  {amp} {freq} 0 0 0)
Vsn      sm    dn    sin(0.5  {amp} {freq} 0 0 180)

* The amplitude dip that each injection pulse leaves on port 1: two sines
* that start on a zero crossing and cancel each other after four cycles.
Vdipsp   sr    sq    sin(0 {-dip} {freq} {dipat} 0 0)
Vdipsn   so    sm    sin(0 {-dip} {freq} {dipat} 0 180)
Vbacksp  sp    sr    sin(0 {dip}  {freq} {dipat + 4/freq} 0 0)
Vbacksn  sn    so    sin(0 {dip}  {freq} {dipat + 4/freq} 0 180)
Rsp      sp    pp    100
Rsn      sn    pn    100

* ------------------------------------------------------------------------------
* Buffer and converters
* ------------------------------------------------------------------------------

Vbuffer  vdb   0     {vdd}
Vconv    vdc   0     {vdd}
Vload    vdl   0     {vdd}
Iib      vdb   ib    dc 50u
Iibl     vdl   ibl   dc 50u
Vlow     lowd  0     0
Rswap    lowd  swap  1k

XTB      pp pn bp bn ib vdb 0                tank_buffer
XOUT     bp bn swap clk vdc 0                cml2cmos
XOUTB    bn bp swap clkb vdc 0               cml2cmos
XDIVL    bp bn ibl vdl 0                     cml_div2_load

* Port wiring, and the wire to the converters as in the analog top
XWPP     pp    0     cparasitic  c=10f
XWPN     pn    0     cparasitic  c=10f
XWBP     bp    0     cparasitic  c=8f
XWBN     bn    0     cparasitic  c=8f

* Spine load, and the sense flop's input pin
XLO      clk   0     cparasitic  c=55f
XLOB     clkb  0     cparasitic  c=55f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set filetype=binary

* Each mode: a steady clock for swing, phase and power, the same clock with
* the injection step for lost edges, and a port swing that dips from 0.70 to
* 0.44 V for four cycles for the phase it moves
foreach high 1 0
  if $high
    alterparam freq = 6.0g
    set mode = high
    set step = 3.333p
  else
    alterparam freq = 4.5g
    set mode = low
    set step = 4.444p
  end
  alterparam common = 0
  alterparam split = 0
  reset
  tran $step 21n 0 $step
  write converter_{$mode}.raw v(pp) v(pn) v(bp) v(bn) v(clk) v(clkb) i(vconv)

  alterparam common = 0.06
  alterparam split = 0.03
  reset
  tran $step 21n 0 $step
  write converter_{$mode}_step.raw v(pp) v(pn) v(clk) v(clkb) i(vconv)

  alterparam common = 0
  alterparam split = 0
  alterparam amp = 0.35
  alterparam dip = 0.13
  reset
  tran $step 14n 0 $step
  write converter_{$mode}_dip.raw v(pp) v(pn) v(clk) v(clkb) i(vconv)
  alterparam amp = 0.33
  alterparam dip = 0
end
.endc

.end
