.. ==============================================================================
.. design_review.rst  Findings against the plan and their cover
.. ==============================================================================

==============================
Design review of the plan
==============================

1 Findings
==========

The plan was worked through by reviewers who had no part in it, with concrete
cases at the worst corner and with real loads, before any circuit was drawn.
Each finding below was shown with a failing case. The plan was changed for
every finding, and the last column names the test or run that shows the fix,
or the step of the work that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With tail-fed NMOS cells the coil taps, and so both port nodes, sit at
       vdd at each zero crossing. A gate pulse that reaches only vdd gives the
       injection switch no Vgs when the short is wanted, and at ff the drains
       reach 1.26 V plus the swing, beyond the 1.45 V stress rule.
     - high
     - PMOS sources feed the coil taps, so each port rests near the Vgs of its
       cross-coupled pair (about 0.6 V). The pulse reaches each switch gate
       through a MIM, with the rest level set by resistors.
     - Built in qvco_core, inj_switch and pulse_gen. Closed-loop run at tt
       (bench ``loop``). The stress figure at ff and the run at slow and cold
       come with the QVCO bench.
   * - R2
     - A short at one port of four moves the ring phase by at most a quarter
       of that port's correction, so β stays under 0.25 (11.4 MHz) even for an
       ideal switch, and a real switch at a weak corner falls under 10 MHz.
     - high
     - Both ports of T1 are injected. The port 2 pulse has its own delay
       (s[2:0]), set for each mode and sense, because port 2 crosses 8 to
       11 ps away from port 1. Ports 3 and 4 carry dummy switches.
     - Built in pulse_gen and qvco. β with one and with two driven ports
       comes with the blocks bench.
   * - R3
     - After a free-running search the divider can be in any of 24 (18)
       states, and the differential short locks either crossing, so the
       divided edge can land at 48 (36) places 83 ps apart. For all but one
       the detector stays one-sided and lock is never declared.
     - high
     - After the search a bang-bang PLL from the detector to the fine code
       runs with injection off until its decisions are mixed. This aligns the
       divided edge to ref_late and so selects the divider state and the
       crossing before injection is enabled.
     - The PLL step is not built yet. The logic bench and the model will
       start from every divider state and both crossings, and one transistor
       run will start one state off.
   * - R4
     - Counting divided 250 MHz edges needs about 1300 edges (5 µs) for each
       bit of the band search to resolve ±0.15 %, so the search takes 32 µs,
       and shorter windows leave about half of the targets outside the lock
       range.
     - high
     - freq_counter counts the cml_div2 output through a gated TSPC ripple
       counter over equal windows timed by the reference, about 0.5 µs a bit,
       landing within the PLL step's pull-in range (±0.3 %).
     - freq_counter is built. The band search and the logic bench with
       targets across a coarse step, near band edges and beyond the end codes
       come with the logic bench.
   * - R5
     - The correction of a differential short repeats every half period and
       is close to (β/2)·sin 2e, so the lock range is β·fref/4π (6 MHz,
       ±0.1 %, at β = 0.3), not ±0.3 %.
     - medium
     - The lock range is budgeted from β·fref/4π, and acquisition relies on
       the PLL step, whose pull-in is about ±24 MHz.
     - Lock range at every corner and mode against the model comes with the
       blocks bench.
   * - R6
     - Injection aligns the ring to the pulse centre, which follows ref_clk by
       the pulse_gen delay plus half the width. A CMOS path of about 100 ps
       moves by +35 % at ss and −26 % at ff, and the loop then holds a
       residual error of up to 15.8 MHz, a spur of −24 to −31 dBc.
     - high
     - ref_delay contains a copy of pulse_gen with the same width code and
       gate load, followed by a replica of the divider path and a 4-bit trim
       that is set at each lock.
     - Built in ref_delay. The skew at every corner and width code comes with
       the blocks bench, and the spur bench starts at the largest β.
   * - R7
     - The port 1 buffer drives cml_div2 and the sense detector besides its
       outputs, 15 to 20 fF more than port 3's. Into about 400 Ω that is 4 ps,
       9 to 14° at 6 GHz.
     - high
     - Every tank_buffer drives the same loads. The ports without a divider
       carry cml_div2_load, and each sense pin has a dummy on the
       complementary output.
     - Built in the top level for ports 1 and 3. Ports 2 and 4 feed no
       output and carry 29 fF capacitors in place of the same loads. The
       quadrature bench with real and dummy loads at every corner and 10
       samples comes with the quad bench.
   * - R8
     - At 200 kHz or less the slow gear needs about 50 decisions for each fine
       step. After a hand-off a few steps of error leave the detector
       one-sided for over 100 decisions, and a lock detector that counts
       one-sided runs drops lock while injection holds.
     - high
     - Loss of lock comes from a wrong count of divided edges or from both
       codes at an end, never from a one-sided run of decisions.
     - The drift filter's hand-off is built and tested in Icarus. Lock
       detection and the bench that drifts through a fine-range end with the
       hand-off register 3 steps off come with the logic bench.
   * - R9
     - clk_ctl is the reference divided by 4, so the logic stops with the
       reference and lock stays high while the ring free-runs.
     - medium
     - A watchdog clocked by div_clk clears lock and sets err = 2 after 8
       divided edges without clk_ctl, and the sequence restarts from the
       sense step when the reference returns.
     - The watchdog is not built yet. A cocotb case stops the reference for
       2 µs while locked.

2 Second review
===============

A second reading of the plan and the specification, with no simulation,
raised two more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The PLL step may have to remove 2 ns in 1.5 µs, so it takes large
       proportional steps. With a step of 8 fine codes and the integral path
       6 codes (3 MHz) off, about 7 decisions in 8 agree, so they count as
       mixed and injection is enabled. At β = 0.3 the residual error moves the
       edge by up to 6.7 ps, the detector turns one-sided, and the trim
       removes it as if it were skew. The drift filter then holds the 3 MHz
       error, a spur of −38.4 dBc.
     - high
     - Before injection the proportional step falls to one code, and
       injection waits until the averaged integral path has settled within
       one code. The integral path is frozen while the trim runs. The spur
       bench starts from the code and trim that the logic reaches, not from
       the zero-drift code.
     - The PLL step and the trim are not built yet, so the case is listed as
       pending. The logic bench and the spur bench will carry it.
   * - S2
     - The quadrature rows are held in the high mode only. For one resonance
       mismatch between T1 and T2 the error varies as 1/sin² of the angle
       between a transformer's ports, so the low mode was argued to be about
       2.8 times as sensitive. Its error was also argued to settle with about
       13 ns, so a 20 ns run would under-read it.
     - high
     - The quad bench runs the low mode too, for at least 70 ns, and holds
       it to 4° in a row of its own. k and Cc/C are chosen with that result.
     - The quad bench is not built yet, so the case is listed as pending.
       Hand runs of the QVCO deck at tt, codes 32 and 32, 60 ns at 100 steps
       a cycle, with 9.5 fF (1 % of the capacitance) added to each T2
       port of the ring at k = 0.20 and Cc/C = 0.25, gave a quadrature
       error of 4.05° in the high mode and 27.9° in the low mode, a ratio of
       6.9, so the 1/sin² argument understates the low mode. It settled in
       about 3 ns (high) and 7 ns (low), and a 20 ns run read 0.1° and 1.0°
       under the 60 ns figure. The low mode is far outside 4° at this
       mismatch, so the case held and is still open.

3 Invariant of the ring
=======================

No transistor may connect a port of T1 to a port of T2, through its channel
or from its gate. tests/test_tank_coupling.py flattens the ring's own cells
(qvco, qvco_core, transformer, the two banks and inj_switch) and follows every
transistor path from the T1 ports. It finds the coupling device of
tests/cases/ring_coupled.sp and the shared tail of
tests/cases/ring_shared_tail.sp, and passes tests/cases/ring_ok.sp and the
ring of circuits/.
