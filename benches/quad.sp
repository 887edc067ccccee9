quad: free-running quadrature of the four outputs in both modes
* ==============================================================================
* quad.sp  Quadrature of the four output phases, both modes
* ==============================================================================

* ------------------------------------------------------------------------------
* Models and cells for hand runs
* ------------------------------------------------------------------------------

* signoff drops these lines and supplies the corner, the sample and the cells.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

.include ../circuits/transformer.sp
.include ../circuits/qvco_core.sp
.include ../circuits/bank_coarse.sp
.include ../circuits/bank_fine.sp
.include ../circuits/inj_switch.sp
.include ../circuits/tank_buffer.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/cml_div2.sp
.include ../circuits/cml_div2_load.sp
.include ../circuits/bbpd.sp
.include ../circuits/qvco.sp

* KLU reads the same figures as the default solver to 1e-4 deg. Short runs
* took 12 to 30 % less CPU with it, and whole runs showed no clear gain.
.option method=trap klu

* ------------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------------

* The codes, the mode and the start-up kick are parameters, so that the
* control block can set them between runs with alterparam.
.param mode    = 1
.param coarse  = 32
.param fine    = 32
.param khigh   = 2m
.param klow    = 0
.param t2share = 0
.param added   = 0
.param extra   = 0
.csparam t2share = {t2share}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* Separate rails for the ring, the tank buffers, the output converters and
* the other loads, so that each block's power can be read.
Vring    vdq   0  {vdd}
Vbuffer  vdb   0  {vdd}
Vconv    vdc   0  {vdd}
Vload    vdl   0  {vdd}

* Bias currents of the ring, the buffers and the divider and its dummy, each
* 50 uA as from one output of the bias cell. The bias cell itself is left out
* to save its 66 devices at every step.
Iib0     vdq   ib0  dc 50u
Iib1     vdb   ib1  dc 50u
Iib2     vdb   ib2  dc 50u
Iib3     vdb   ib3  dc 50u
Iib4     vdb   ib4  dc 50u
Iib5     vdl   ib5  dc 50u
Iib6     vdl   ib6  dc 50u

* ------------------------------------------------------------------------------
* Static controls
* ------------------------------------------------------------------------------

* Each bit comes through 1 k, the output impedance of a register driver.
.param cb0 = {floor(coarse/1)  - 2*floor(coarse/2)}
.param cb1 = {floor(coarse/2)  - 2*floor(coarse/4)}
.param cb2 = {floor(coarse/4)  - 2*floor(coarse/8)}
.param cb3 = {floor(coarse/8)  - 2*floor(coarse/16)}
.param cb4 = {floor(coarse/16) - 2*floor(coarse/32)}
.param cb5 = {floor(coarse/32) - 2*floor(coarse/64)}
.param fb0 = {floor(fine/1)    - 2*floor(fine/2)}
.param fb1 = {floor(fine/2)    - 2*floor(fine/4)}
.param fb2 = {floor(fine/4)    - 2*floor(fine/8)}
.param fb3 = {floor(fine/8)    - 2*floor(fine/16)}
.param fb4 = {floor(fine/16)   - 2*floor(fine/32)}
.param fb5 = {floor(fine/32)   - 2*floor(fine/64)}

Vc0      c0d   0  {vdd*cb0}
Vc1      c1d   0  {vdd*cb1}
Vc2      c2d   0  {vdd*cb2}
Vc3      c3d   0  {vdd*cb3}
Vc4      c4d   0  {vdd*cb4}
Vc5      c5d   0  {vdd*cb5}
Vf0      f0d   0  {vdd*fb0}
Vf1      f1d   0  {vdd*fb1}
Vf2      f2d   0  {vdd*fb2}
Vf3      f3d   0  {vdd*fb3}
Vf4      f4d   0  {vdd*fb4}
Vf5      f5d   0  {vdd*fb5}
Vmode    moded 0  {vdd*mode}
Ven      osd   0  {vdd}
Vlow     lowd  0  0

Rc0      c0d   c0        1k
Rc1      c1d   c1        1k
Rc2      c2d   c2        1k
Rc3      c3d   c3        1k
Rc4      c4d   c4        1k
Rc5      c5d   c5        1k
Rf0      f0d   f0        1k
Rf1      f1d   f1        1k
Rf2      f2d   f2        1k
Rf3      f3d   f3        1k
Rf4      f4d   f4        1k
Rf5      f5d   f5        1k
Rmode    moded mode_high 1k
Ren      osd   osc_en    1k
Rswap    lowd  iq_swap   1k
Rflip    lowd  div_flip  1k

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

Xqvco    p1p p1n p2p p2n p3p p3n p4p p4n g1 g2
+        c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 mode_high osc_en ib0 vdq 0  qvco

* The coupling MIMs of pulse_gen hold g1 and g2, their drivers resting low.
XCG1     g1    0  cap_cmim  w=13.4u  l=13.4u
XCG2     g2    0  cap_cmim  w=13.4u  l=13.4u

* A share t2share more capacitance on every T2 port node, for the T1/T2
* mismatch runs. The node capacitance comes from the frequency shift that 10 fF
* on every port node gives in the high mode, where the ring capacitors add
* least to it, and serves both modes. These are zero in every other run.
Ca1p     p1p   0  {added}
Ca1n     p1n   0  {added}
Ca2p     p2p   0  {added}
Ca2n     p2n   0  {added}
Ca3p     p3p   0  {added + extra}
Ca3n     p3n   0  {added + extra}
Ca4p     p4p   0  {added + extra}
Ca4n     p4n   0  {added + extra}

* Decaying current bursts in the phases of the wanted mode, so that the ring
* starts in one rotation sense with port 3 lagging port 1
Ik1h     p1n p1p  sin(0 {khigh} 6.0g 0 2e9 90)
Ik2h     p2n p2p  sin(0 {khigh} 6.0g 0 2e9 -36.9)
Ik3h     p3n p3p  sin(0 {khigh} 6.0g 0 2e9 0)
Ik4h     p4n p4p  sin(0 {khigh} 6.0g 0 2e9 233.1)
Ik1l     p1n p1p  sin(0 {klow}  4.5g 0 2e9 90)
Ik2l     p2n p2p  sin(0 {klow}  4.5g 0 2e9 126.9)
Ik3l     p3n p3p  sin(0 {klow}  4.5g 0 2e9 0)
Ik4l     p4n p4p  sin(0 {klow}  4.5g 0 2e9 36.9)

* ------------------------------------------------------------------------------
* Tank buffers and their loads, as in the analog top
* ------------------------------------------------------------------------------

XTB1     p1p p1n b1p b1n ib1 vdb 0                  tank_buffer
XTB2     p2p p2n b2p b2n ib2 vdb 0                  tank_buffer
XTB3     p3p p3n b3p b3n ib3 vdb 0                  tank_buffer
XTB4     p4p p4n b4p b4n ib4 vdb 0                  tank_buffer

XOUTI    b1p b1n 0 clk_i vdc 0                      cml2cmos
XOUTIB   b1n b1p 0 clk_ib vdc 0                     cml2cmos
XOUTQ    b3p b3n iq_swap clk_q vdc 0                cml2cmos
XOUTQB   b3n b3p iq_swap clk_qb vdc 0               cml2cmos

XDIV2    b1p b1n div_flip h1p h1n ib5 vdl 0         cml_div2
XDIVL3   b3p b3n ib6 vdl 0                          cml_div2_load
XHALF    h1p h1n 0 half vdl 0                       cml2cmos

XSENSE   clk_q clk_i sense_q vdl 0                  bbpd
XSENSED  clk_qb clk_ib sense_dummy vdl 0            bbpd

* Dummy loads of ports 2 and 4
XD2P     b2p   0  cparasitic  c=29f
XD2N     b2n   0  cparasitic  c=29f
XD4P     b4p   0  cparasitic  c=29f
XD4N     b4n   0  cparasitic  c=29f

* Estimated wire loads, as in the analog top
XWB1P    b1p   0  cparasitic  c=8f
XWB1N    b1n   0  cparasitic  c=8f
XWB2P    b2p   0  cparasitic  c=8f
XWB2N    b2n   0  cparasitic  c=8f
XWB3P    b3p   0  cparasitic  c=8f
XWB3N    b3n   0  cparasitic  c=8f
XWB4P    b4p   0  cparasitic  c=8f
XWB4N    b4n   0  cparasitic  c=8f

* The divided clock drives tspc_div and freq_counter, about 12 fF of gates.
XWHALF   half  0  cparasitic  c=12f

* Output loads of the clock spine
XLI      clk_i   0  cparasitic  c=50f
XLQ      clk_q   0  cparasitic  c=50f
XLIB     clk_ib  0  cparasitic  c=50f
XLQB     clk_qb  0  cparasitic  c=50f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set filetype=binary

* At 30 steps a cycle the errors came within 0.06 deg of a run at 60 steps
* over the same window at tt, in half the time a nanosecond. The extra 0.41
* step keeps the time grid sliding along the ring's cycle, because a grid
* locked to it gave crossing errors that beat with the ring's offset from
* the target (0.15 deg over 14 ns, low mode, tt). Each mode stops 7.5 ns
* after the start of its window in the post script.
set steps      = 30.41
set probe_stop = 4.5n
set run_stop   = 25n

* Each mode: two short probes at coarse 16 and 48 give 1/f^2 against the code,
* which is linear in the port capacitance, and the code nearest the target is
* taken with the fine code at mid range. The main run then writes the raw file
* that the post script reads. Values are kept in variables, because vectors
* stay behind in the plot of the run that made them.
foreach high 1 0
  if $high
    set name = high
    set rawfile = quad_high.raw
    set target = 6.0e9
    alterparam mode = 1
    alterparam khigh = 2m
    alterparam klow = 0
  else
    set name = low
    set rawfile = quad_low.raw
    set target = 4.5e9
    alterparam mode = 0
    alterparam khigh = 0
    alterparam klow = 2m
  end
  let step = 1/($target*$steps)
  alterparam extra = 0
  set step = "$&step"

  alterparam coarse = 16
  reset
  tran $step $probe_stop 0 $step
  let port = v(p1p) - v(p1n)
  meas tran tfirst when port=0 rise=1 from=2n
  meas tran tlast when port=0 rise=9 from=2n
  let frequency = 8/(tlast - tfirst)
  set f16 = "$&frequency"

  alterparam coarse = 48
  reset
  tran $step $probe_stop 0 $step
  let port = v(p1p) - v(p1n)
  meas tran tfirst when port=0 rise=1 from=2n
  meas tran tlast when port=0 rise=9 from=2n
  let frequency = 8/(tlast - tfirst)
  set f48 = "$&frequency"

  let share = (1/$target^2 - 1/$f16^2)/(1/$f48^2 - 1/$f16^2)
  let code = floor(16 + 32*share + 0.5)
  if code < 0
    let code = 0
  end
  if code > 63
    let code = 63
  end
  set code = "$&code"
  echo "$name mode probes: $f16 Hz at coarse 16, $f48 Hz at 48, coarse $code taken"
  echo {$name}_coarse = $code
  alterparam coarse = $code

  if t2share > 0 and $high
    foreach load 0 10f
      alterparam added = $load
      reset
      tran $step $probe_stop 0 $step
      let port = v(p1p) - v(p1n)
      meas tran tfirst when port=0 rise=1 from=2n
      meas tran tlast when port=0 rise=9 from=2n
      let frequency = 8/(tlast - tfirst)
      set f$load = "$&frequency"
    end
    let node = 10f/((1/$f10f^2)/(1/$f0^2) - 1)
    let extra = t2share*node
    set extra = "$&extra"
    echo "$name mode node capacitance $&node F, $extra F added on T2"
    alterparam added = 0
  end
  if t2share > 0
    alterparam extra = $extra
  end
  reset
  tran $step $run_stop 0 $step
  write $rawfile v(clk_i) v(clk_q) v(clk_ib) v(clk_qb) v(p1p) v(p1n) v(p3p) v(p3n) i(vconv) i(vbuffer)
end
.endc

.end
