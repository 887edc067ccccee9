.. ==============================================================================
.. registers.rst  Register map and serial port of the control logic
.. ==============================================================================

=======================
Control registers
=======================

1 Serial port
=============

The control logic is written through a three-wire port (csb, sclk, sdi). A
frame is 16 bits, most significant bit first, and is taken on the rising edge
of csb. The logic oversamples the pins with clk_ctl (62.5 MHz, the reference
divided by 4), so sclk may run up to 8 MHz. The port has no read path.

The frame holds these fields.

============ ========= ================================================
Bits         Field     Meaning
============ ========= ================================================
15:12        address   register address
11:8         reserved  must be zero, or the frame is dropped
7:0          data      register value
============ ========= ================================================

A frame of any length other than 16 bits is dropped. A write to an address
that has no register is ignored. sdi must change on the falling edge of sclk.

2 Register map
==============

The registers are listed below with their reset values. Bits above a
register's width are ignored.

======= =========== ====== ======= ==================================================
Address Name        Bits   Reset   Function
======= =========== ====== ======= ==================================================
0x0     CONTROL     1:0    0x3     bit 0 start, bit 1 mode (1 high, ×24; 0 low, ×18)
0x1     COARSE      5:0    32      coarse code held before the band search
0x2     FINE        5:0    32      fine code held during the band search
0x3     WIDTH       1:0    1       pulse width code of pulse_gen and ref_delay
0x4     TRIM        3:0    8       start code of the ref_delay trim
0x5     SKEW_LOW    4:0    0       start code of the port 2 skew, low mode
0x6     SKEW_HIGH   4:0    0       start code of the port 2 skew, high mode
0x7     GAIN_FAST   7:0    0xC3    PLL step: bits 7:4 proportional step, 3:0 shift
0x8     GAIN_SLOW   7:0    0x07    tracking: bits 7:4 proportional step, 3:0 shift
0x9     HANDOFF     5:0    48      fine codes in one coarse step
0xA     WAIT        7:0    7       clk_ctl cycles from ring start to the sense step
======= =========== ====== ======= ==================================================

Every write to CONTROL restarts acquisition from the wait ahead of the sense
step, even with an unchanged value, so a search that ended in an error can be
repeated. Clearing the start bit turns the bias, the ring and injection off
and clears the error code. The skew codes are two's complement in steps of
the pulse_gen skew (2.6 to 4.6 ps over the corners), and a positive code
delays the port 2 pulse.
The skew step walks from the start code towards the port 2 crossing and
converges only from a start within a quarter ring period of it (42 ps in the
high mode). The reset value of zero meets that in either rotation sense. A
start code nearer the crossing shortens the walk, but one on the wrong side
ends at a false code.

The drift filter adds 2^-shift of a fine code to its integral path for each
bbpd decision, and the proportional step moves the fine code by that many
codes in the direction of the decision. The drift bandwidth of the tracking
gear must stay at or below the 200 kHz of the specification, so GAIN_SLOW
should only be raised with the model's drift figure at hand. At the reset
shift of 7 the integral path follows at most 0.49 fine code a microsecond
(about 40 ppm a microsecond in the high mode).

In the tracking gear the fine code carries hysteresis. Its base code F
follows the integer part of the integral I only when I falls below
F − 1/4 or reaches F + 1 + 1/4 (in fine codes, 1/4 being 2^13 of the 15
fraction bits), so an integral that wanders across a code boundary leaves
the code still. The PLL step gears use the integer part of I directly. In
every gear the fine code is the base code plus or minus the proportional
step, clamped to 0 to 63.

The reset value of HANDOFF is the number of fine codes in a coarse step
that the blocks bench measures at tt, rounded. The register should be
rewritten if the measured ratio of a part lies more than a few codes away.

3 Status outputs
================

Two outputs report the state of the loop.

========= ===========================================================
Output    Meaning
========= ===========================================================
lock      high while injection is on and the loop is locked
err[1:0]  0 none, 1 no band covers the target, 2 lock or reference
          lost, 3 no oscillation
========= ===========================================================

Lock is declared when both injection ports are on, the last 128 bbpd
decisions hold both values, and exactly four divided edges fell in each of the
last 128 clk_ctl cycles. A cycle with any other number of divided edges, or
both codes at the same end of their range, clears lock, sets err to 2 and
restarts acquisition from the sense step. A one-sided run of decisions does
not clear lock.

A watchdog clocked by the divided clock clears lock and sets err to 2 when
clk_ctl has not moved for 8 divided edges. In the logic bench of 2026-12-21
lock fell 40 ns after the reference stopped. Acquisition restarts from the sense step when the reference
returns. An error code of 2 is cleared by the next lock. Codes 1 and 3 hold
until a write to CONTROL.

4 Acquisition
=============

After the start bit is set (or at reset, with the reset value of CONTROL) the
sequencer takes these steps.

1. Bias and ring on in the selected mode, injection off, codes from COARSE
   and FINE, then WAIT cycles (112 ns at reset).
2. Three reads of the rotation sense. A sense of 1 toggles iq_swap, so that I
   leads Q. A step with no divided edge ends with err = 3.
3. Binary search of the coarse code, one 512 ns gated count a trial (128
   reference periods), with a last count of the neighbour of the result. The
   nearer of the two is kept, so the target lies within half a coarse step
   and one count of the kept code. A result more than 1/256 of the target
   count away ends with err = 1.
4. PLL step with injection off. The GAIN_FAST gear runs until two 32-cycle
   windows in a row each hold at least four changes of decision. The mean
   fine code of the second window then loads the integral path, and a gear
   with a one-code proportional step and shift 4 runs until a 32-cycle window
   is mixed with the integral path within one code. The two gears give up
   after 32 and 16 windows and the sequence goes on. Both codes at the same
   end of their range for a whole window end the step with err = 1.
5. Port 1 injects alone, with the integral path frozen. While the bbpd reads
   one side, the trim moves one code against it every 8 cycles.
6. Port 2 injects alone and the skew is set the same way, starting from the
   mode's SKEW register (negated when iq_swap is set).
7. Both ports inject, and the drift filter tracks in the GAIN_SLOW gear. At
   either end of the fine range it steps the coarse code and moves the fine
   code back by HANDOFF (to 64 − HANDOFF after a step up, HANDOFF − 1 after
   a step down), so a step back needs 64 − HANDOFF codes of travel. For
   256 cycles after a hand-off the integral clamps at the fine ends instead,
   so two hand-offs are always at least 4.1 µs apart.

Hand-offs happen in the tracking gear only. In the PLL step the integral
clamps at the fine ends. If both of two 32-cycle windows in a row of the
PLL step hold the integral at one fine end with every decision pushing
outwards, the step re-centres once: the coarse code moves one step that way,
the fine code moves back by HANDOFF (to 63 − HANDOFF or to HANDOFF), and the
fast gear starts again. A single such window is not enough, because the
integral path overshoots to an end for about a window from a start far from
the zero-drift code. A zero HANDOFF register turns both the hand-off and the
re-centre off.

A mode change turns injection off on one clk_ctl edge, then sets the new
mode and the preset codes together on the next, and restarts at step 1
without turning the ring off. A write to CONTROL that clears the start bit
turns the ring off at once, mode included.

The sense input passes two flops before the sequencer reads it, and the
top bit of the counter two flops before its falls are counted. The lower
count bits are read three cycles after the gate closes, when they are
still. bbpd passes one flop only, because it changes on ref_late, half a
reference period ahead of the clk_ctl edge that samples it.

5 Verification
==============

The logic bench (``benches/logic.py``, bench ``logic`` of the sign-off
configuration) closes the logic around the z-domain model in cocotb on
Icarus and runs the reset test. Lock times there include the band search and
are counted from the release of por_n.
