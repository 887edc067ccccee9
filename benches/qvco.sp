qvco: bands, coarse carries, unwanted mode and device stress of the loaded ring
* ==============================================================================
* qvco.sp  QVCO bands, overlap, unwanted mode and stress
* ==============================================================================

* ------------------------------------------------------------------------------
* Models and cells for hand runs
* ------------------------------------------------------------------------------

* signoff drops these lines and supplies the corner, the sample and the cells.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include sg13g2_stdcell.spice

.include ../circuits/transformer.sp
.include ../circuits/qvco_core.sp
.include ../circuits/bank_coarse.sp
.include ../circuits/bank_fine.sp
.include ../circuits/inj_switch.sp
.include ../circuits/tank_buffer.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/cml_div2.sp
.include ../circuits/cml_div2_load.sp
.include ../circuits/bias.sp
.include ../circuits/pulse_gen.sp
.include ../circuits/qvco.sp

.option method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vring    vdq   0  {vdd}
Vbuffer  vdb   0  {vdd}
Vconv    vdc   0  {vdd}
Vload    vdl   0  {vdd}
Vbias    vdi   0  {vdd}
Vlogic   vdg   0  {vdd}

* ------------------------------------------------------------------------------
* Bias and gate rest levels, as in the analog top
* ------------------------------------------------------------------------------

XBIAS    bias_en por_n ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vdi 0  bias
XWPOR    por_n 0  cparasitic  c=10f

* Injection off and the reference held low, so pulse_gen holds g1 and g2 at
* their rest level as it does before the logic enables injection.
XPULSE   ref_clk lo lo lo lo lo lo lo lo lo g1 g2 vdi 0  pulse_gen
XWREF    ref_clk 0  cparasitic  c=15f

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* The control block sets these between runs with alterparam. The fine code
* steps from fine_first to fine_last at tfine, and the mode from mode_first
* to mode_last at tswitch.
.param coarse     = 0
.param fine_first = 0
.param fine_last  = 0
.param tfine      = 1
.param mode_first = 1
.param mode_last  = 1
.param tswitch    = 1
.param khigh      = 0
.param klow       = 0
.param tedge      = 50p

.param cb0 = {floor(coarse/1)      - 2*floor(coarse/2)}
.param cb1 = {floor(coarse/2)      - 2*floor(coarse/4)}
.param cb2 = {floor(coarse/4)      - 2*floor(coarse/8)}
.param cb3 = {floor(coarse/8)      - 2*floor(coarse/16)}
.param cb4 = {floor(coarse/16)     - 2*floor(coarse/32)}
.param cb5 = {floor(coarse/32)     - 2*floor(coarse/64)}
.param fa0 = {floor(fine_first/1)  - 2*floor(fine_first/2)}
.param fa1 = {floor(fine_first/2)  - 2*floor(fine_first/4)}
.param fa2 = {floor(fine_first/4)  - 2*floor(fine_first/8)}
.param fa3 = {floor(fine_first/8)  - 2*floor(fine_first/16)}
.param fa4 = {floor(fine_first/16) - 2*floor(fine_first/32)}
.param fa5 = {floor(fine_first/32) - 2*floor(fine_first/64)}
.param fz0 = {floor(fine_last/1)   - 2*floor(fine_last/2)}
.param fz1 = {floor(fine_last/2)   - 2*floor(fine_last/4)}
.param fz2 = {floor(fine_last/4)   - 2*floor(fine_last/8)}
.param fz3 = {floor(fine_last/8)   - 2*floor(fine_last/16)}
.param fz4 = {floor(fine_last/16)  - 2*floor(fine_last/32)}
.param fz5 = {floor(fine_last/32)  - 2*floor(fine_last/64)}

* Each source holds the complement of its pin, which a kit inverter restores,
* as the logic's bridge does in the loop.
Vc0      n_c0       0  {vdd*(1 - cb0)}
Vc1      n_c1       0  {vdd*(1 - cb1)}
Vc2      n_c2       0  {vdd*(1 - cb2)}
Vc3      n_c3       0  {vdd*(1 - cb3)}
Vc4      n_c4       0  {vdd*(1 - cb4)}
Vc5      n_c5       0  {vdd*(1 - cb5)}
Vf0      n_f0       0  pwl(0 {vdd*(1 - fa0)} {tfine} {vdd*(1 - fa0)} {tfine + tedge} {vdd*(1 - fz0)})
Vf1      n_f1       0  pwl(0 {vdd*(1 - fa1)} {tfine} {vdd*(1 - fa1)} {tfine + tedge} {vdd*(1 - fz1)})
Vf2      n_f2       0  pwl(0 {vdd*(1 - fa2)} {tfine} {vdd*(1 - fa2)} {tfine + tedge} {vdd*(1 - fz2)})
Vf3      n_f3       0  pwl(0 {vdd*(1 - fa3)} {tfine} {vdd*(1 - fa3)} {tfine + tedge} {vdd*(1 - fz3)})
Vf4      n_f4       0  pwl(0 {vdd*(1 - fa4)} {tfine} {vdd*(1 - fa4)} {tfine + tedge} {vdd*(1 - fz4)})
Vf5      n_f5       0  pwl(0 {vdd*(1 - fa5)} {tfine} {vdd*(1 - fa5)} {tfine + tedge} {vdd*(1 - fz5)})
Vmode    n_mode     0  pwl(0 {vdd*(1 - mode_first)} {tswitch} {vdd*(1 - mode_first)}
+                          {tswitch + tedge} {vdd*(1 - mode_last)})
Ven      n_osc_en   0  0
Vbiasen  n_bias_en  0  0
Vlow     n_lo       0  {vdd}
Vref     n_ref_clk  0  {vdd}

XIC0     c0         n_c0         vdg 0  sg13g2_inv_1
XIC1     c1         n_c1         vdg 0  sg13g2_inv_1
XIC2     c2         n_c2         vdg 0  sg13g2_inv_1
XIC3     c3         n_c3         vdg 0  sg13g2_inv_1
XIC4     c4         n_c4         vdg 0  sg13g2_inv_1
XIC5     c5         n_c5         vdg 0  sg13g2_inv_1
XIF0     f0         n_f0         vdg 0  sg13g2_inv_1
XIF1     f1         n_f1         vdg 0  sg13g2_inv_1
XIF2     f2         n_f2         vdg 0  sg13g2_inv_1
XIF3     f3         n_f3         vdg 0  sg13g2_inv_1
XIF4     f4         n_f4         vdg 0  sg13g2_inv_1
XIF5     f5         n_f5         vdg 0  sg13g2_inv_1
XIMODE   mode_high  n_mode       vdg 0  sg13g2_inv_1
XIEN     osc_en     n_osc_en     vdg 0  sg13g2_inv_1
XIBIAS   bias_en    n_bias_en    vdg 0  sg13g2_inv_1
XILOW    lo         n_lo         vdg 0  sg13g2_inv_1
XIREF    ref_clk    n_ref_clk    vdg 0  sg13g2_inv_1
XILOW2   swap_low   n_lo         vdg 0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

Xqvco    p1p p1n p2p p2n p3p p3n p4p p4n g1 g2
+        c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 mode_high osc_en ib0 vdq 0  qvco

* Decaying current bursts in the phases of each mode, for the rotation in which
* port 3 lags port 1 (phases of the lossless ring plus 90 degrees). khigh and
* klow choose the start pattern.
Ik1h     p1n p1p  sin(0 {khigh} 6.0g 0 2e9 90)
Ik2h     p2n p2p  sin(0 {khigh} 6.0g 0 2e9 -21.8)
Ik3h     p3n p3p  sin(0 {khigh} 6.0g 0 2e9 0)
Ik4h     p4n p4p  sin(0 {khigh} 6.0g 0 2e9 248.2)
Ik1l     p1n p1p  sin(0 {klow}  4.5g 0 2e9 90)
Ik2l     p2n p2p  sin(0 {klow}  4.5g 0 2e9 144.6)
Ik3l     p3n p3p  sin(0 {klow}  4.5g 0 2e9 0)
Ik4l     p4n p4p  sin(0 {klow}  4.5g 0 2e9 54.6)

* ------------------------------------------------------------------------------
* Tank buffers and their loads, as in the analog top
* ------------------------------------------------------------------------------

XTB1     p1p p1n b1p b1n ib1 vdb 0                  tank_buffer
XTB2     p2p p2n b2p b2n ib2 vdb 0                  tank_buffer
XTB3     p3p p3n b3p b3n ib3 vdb 0                  tank_buffer
XTB4     p4p p4n b4p b4n ib4 vdb 0                  tank_buffer

XOUTI    b1p b1n swap_low clk_i vdc 0               cml2cmos
XOUTIB   b1n b1p swap_low clk_ib vdc 0              cml2cmos
XOUTQ    b3p b3n swap_low clk_q vdc 0               cml2cmos
XOUTQB   b3n b3p swap_low clk_qb vdc 0              cml2cmos

XDIV2    b1p b1n swap_low h1p h1n ib5 vdl 0         cml_div2
XDIVL3   b3p b3n ib6 vdl 0                          cml_div2_load
XHALF    h1p h1n swap_low half vdl 0                cml2cmos

* The sense detector and its dummy load each output with one bbpd pin, 5 fF.
XPSI     clk_i   0  cparasitic  c=5f
XPSQ     clk_q   0  cparasitic  c=5f
XPSIB    clk_ib  0  cparasitic  c=5f
XPSQB    clk_qb  0  cparasitic  c=5f

* Dummy loads of ports 2 and 4
XD2P     b2p   0  cparasitic  c=29f
XD2N     b2n   0  cparasitic  c=29f
XD4P     b4p   0  cparasitic  c=29f
XD4N     b4n   0  cparasitic  c=29f

* Estimated wire loads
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
set burst = 2m

* Steps a cycle: 25 in the start runs, whose band ends the post script takes
* back through the trapezoidal warp (0.53 % slow at 25 steps, 0.21 % at 40),
* and 25 for the carries, whose overlap is a difference of neighbouring bands,
* so the warp cancels in it to 1 % of a fine range. The low mode's takeover
* from the high mode at code 0 runs at 40 steps, because at 25 it ends about
* 1.5 dB higher at ss and the unwanted row has about 1 dB to spare there.
set steps_end = 25
set steps_takeover = 40
set steps_carry = 25

* Start runs, one at each end code of each mode: started in the unwanted
* mode's own pattern, or in the other mode and switched at 4 ns. The low mode
* takes longest to take over from the high mode at code 0, so that run is the
* longest. Each run writes its last 5 ns, and the runs at code 0, where every
* bank switch is open, write every node for the stress figure.
foreach run 1 2 3 4
  if $run = 1
    set name = high_unwanted_c0
    set fnom = 6.0e9
    set high = 1
    set code = 0
    set swap = 0
  end
  if $run = 2
    set name = high_switched_c63
    set fnom = 6.0e9
    set high = 1
    set code = 63
    set swap = 1
  end
  if $run = 3
    set name = low_unwanted_c63
    set fnom = 4.5e9
    set high = 0
    set code = 63
    set swap = 0
  end
  if $run = 4
    set name = low_switched_c0
    set fnom = 4.5e9
    set high = 0
    set code = 0
    set swap = 1
    set steps = $steps_takeover
  else
    set steps = $steps_end
  end
  if $swap = 1
    let first = 1 - $high
    set first = "$&first"
    set tswitch = 4n
    if $high = 1
      set stop = 20n
    else
      set stop = 40n
    end
  else
    set first = $high
    set tswitch = 1
    if $high = 1
      set stop = 12n
    else
      set stop = 16n
    end
  end
  let keep = $stop - 5n
  set keep = "$&keep"
  let step = 1/($fnom*$steps)
  set step = "$&step"

  * Either way the burst is in the other mode's pattern.
  if $high = 1
    alterparam khigh = 0
    alterparam klow = $burst
  else
    alterparam khigh = $burst
    alterparam klow = 0
  end
  alterparam coarse = $code
  alterparam fine_first = $code
  alterparam fine_last = $code
  alterparam tfine = 1
  alterparam mode_first = $first
  alterparam mode_last = $high
  alterparam tswitch = $tswitch
  reset
  if $code = 0
    save all
  else
    save v(p1p) v(p1n) v(p2p) v(p2n) v(p3p) v(p3n) v(p4p) v(p4n) i(vring)
  end
  tran $step $stop $keep $step
  write start_{$name}.raw
  destroy all
  delete all
end

* Carries: band c from fine 63 down to fine 0 in one run, then band c + 1 at
* fine 0 in a run of its own. The fine code only steps down, so every fine
* switch that changes opens, and its nodes float up to their bias without
* the switch ever conducting.
foreach high 1 0
  if $high = 1
    set name = high
    set fnom = 6.0e9
    alterparam khigh = $burst
    alterparam klow = 0
  else
    set name = low
    set fnom = 4.5e9
    alterparam khigh = 0
    alterparam klow = $burst
  end
  let step = 1/($fnom*$steps_carry)
  set step = "$&step"
  alterparam mode_first = $high
  alterparam mode_last = $high
  alterparam tswitch = 1

  foreach lower 1 3 7 15 31
    let upper = $lower + 1
    set upper = "$&upper"

    alterparam coarse = $lower
    alterparam fine_first = 63
    alterparam fine_last = 0
    alterparam tfine = 4n
    reset
    save v(p1p) v(p1n)
    tran $step 8n 2n $step
    write carry_{$name}_c{$lower}.raw
    destroy all
    delete all

    alterparam coarse = $upper
    alterparam fine_first = 0
    alterparam fine_last = 0
    alterparam tfine = 1
    reset
    save v(p1p) v(p1n)
    tran $step 4n 2n $step
    write carry_{$name}_c{$upper}.raw
    destroy all
    delete all
  end
end
.endc

.end
