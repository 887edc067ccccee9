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
     - Built in qvco_core, inj_switch and pulse_gen. Bench ``blocks``
       (injection bandwidth, every corner), the QVCO bench's stress row at
       every corner (1.363 V at ff) and the crossings run.
   * - R2
     - A short at one port of four moves the ring phase by at most a quarter
       of that port's correction, so β stays under 0.25 (11.4 MHz) even for an
       ideal switch, and a real switch at a weak corner falls under 10 MHz.
     - high
     - Both ports of T1 are injected. The port 2 pulse has its own delay
       (s[2:0]), set for each mode and sense, because port 2 crosses 8 to
       11 ps away from port 1. Ports 3 and 4 carry dummy switches.
     - Bench ``blocks`` prints β with one and with two driven ports for
       every width code (two ports give 1.6 to 2.0 times one port at width 1,
       tt).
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
     - Logic bench cases divider_states_high and divider_states_low, from
       every divider state and both crossings around the model. The
       transistor run started one state off is not run yet.
   * - R4
     - Counting divided 250 MHz edges needs about 1300 edges (5 µs) for each
       bit of the band search to resolve ±0.15 %, so the search takes 32 µs,
       and shorter windows leave about half of the targets outside the lock
       range.
     - high
     - freq_counter counts the cml_div2 output through a gated TSPC ripple
       counter over equal windows timed by the reference, about 0.5 µs a bit,
       landing within the PLL step's pull-in range (±0.3 %).
     - Logic bench cases across_coarse_step, inside_*_edge_0p2pct and
       beyond_*_end in both modes.
   * - R5
     - The correction of a differential short repeats every half period and
       is close to (β/2)·sin 2e, so the lock range is β·fref/4π (6 MHz,
       ±0.1 %, at β = 0.3), not ±0.3 %.
     - medium
     - The lock range is budgeted from β·fref/4π, and acquisition relies on
       the PLL step, whose pull-in is about ±24 MHz.
     - Bench ``blocks`` prints the lock range at every corner and mode
       (5.5 and 3.9 MHz at tt). The model's lock range equals β·fref/4π within
       3 % (tests/test_model.py).
   * - R6
     - Injection aligns the ring to the pulse centre, which follows ref_clk by
       the pulse_gen delay plus half the width. A CMOS path of about 100 ps
       moves by +35 % at ss and −26 % at ff, and the loop then holds a
       residual error of up to 15.8 MHz, a spur of −24 to −31 dBc.
     - high
     - ref_delay contains a copy of pulse_gen with the same width code and
       gate load, followed by a replica of the divider path and a 4-bit trim
       that is set at each lock.
     - Benches ``ref_delay`` and ``blocks`` print the skew at every corner
       and width code. Open: the divider replica (L5). The spur bench starts
       at the largest β of the budget.
   * - R7
     - The port 1 buffer drives cml_div2 and the sense detector besides its
       outputs, 15 to 20 fF more than port 3's. Into about 400 Ω that is 4 ps,
       9 to 14° at 6 GHz.
     - high
     - Every tank_buffer drives the same loads. The ports without a divider
       carry cml_div2_load, and each sense pin has a dummy on the
       complementary output.
     - Built in the top level for ports 1 and 3. Ports 2 and 4 feed no
       output and carry 29 fF capacitors in place of the same loads. The quad
       bench with real and dummy loads, every corner and 10 samples.
   * - R8
     - At 200 kHz or less the slow gear needs about 50 decisions for each fine
       step. After a hand-off a few steps of error leave the detector
       one-sided for over 100 decisions, and a lock detector that counts
       one-sided runs drops lock while injection holds.
     - high
     - Loss of lock comes from a wrong count of divided edges or from both
       codes at an end, never from a one-sided run of decisions.
     - Logic bench case handoff_drift (register 3 codes off, lock held),
       drift_past_band_high and missing_edge_high.
   * - R9
     - clk_ctl is the reference divided by 4, so the logic stops with the
       reference and lock stays high while the ring free-runs.
     - medium
     - A watchdog clocked by div_clk clears lock and sets err = 2 after 8
       divided edges without clk_ctl, and the sequence restarts from the
       sense step when the reference returns.
     - Logic bench cases reference_stop_high and reference_stop_low: lock
       low 40 ns after the stop, err = 2, relock afterwards.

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
     - Logic bench cases pll_step_high and pll_step_low, and bench ``spur``
       (see L12).
   * - S2
     - The quadrature rows are held in the high mode only. For one resonance
       mismatch between T1 and T2 the error varies as 1/sin² of the angle
       between a transformer's ports, so the low mode was argued to be about
       2.8 times as sensitive. Its error was also argued to settle with about
       13 ns, so a 20 ns run would under-read it.
     - high
     - The quad bench runs the low mode too, for at least 70 ns, and holds
       it to 4° in a row of its own. k and Cc/C are chosen with that result.
     - The quad bench runs both modes for 70 ns with rows of the low mode's
       own (see L11 and V3). Before the ring was changed, hand runs of the
       QVCO deck at tt, codes 32 and 32, 60 ns at 100 steps a cycle, with
       9.5 fF (1 % of the capacitance) added to each T2 port of the ring at
       k = 0.20 and Cc/C = 0.25, gave a quadrature error of 4.05° in the high
       mode and 27.9° in the low mode, a ratio of 6.9, so the 1/sin² argument
       understates the low mode. It settled in about 3 ns (high) and 7 ns
       (low), and a 20 ns run read 0.1° and 1.0° under the 60 ns figure. The
       case held. The ring of k 0.135 and Cc/C 0.33 gives 4.43° at the ports
       and 0.54° at the outputs in the low mode for the same 1 % (quad bench
       at tt), but the low mode still misses 4° under mismatch (row
       quadrature_low_mismatch).

3 Invariant of the ring
=======================

No transistor may connect a port of T1 to a port of T2, through its channel
or from its gate. tests/test_tank_coupling.py flattens the ring's own cells
(qvco, qvco_core, transformer, the two banks and inj_switch) and follows every
transistor path from the T1 ports. It finds the coupling device of
tests/cases/ring_coupled.sp and the shared tail of
tests/cases/ring_shared_tail.sp, and passes tests/cases/ring_ok.sp and the
ring of circuits/.

4 Review of the first loop
==========================

The first loop was read as a design review would read it (netlists, benches,
the tt loop run and a clean-clone CI run), and the revised plan was given to
one reviewer with only the specification and the plan. Rows L1 to L13 come
from the reading and V1 to V5 from the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - On a fresh clone ``make test`` and ``make loop`` stopped with error
       127, because .venv/bin/python existed only after .ci/run.
     - high
     - The Makefile makes .venv from requirements.txt when it is missing or
       older than that file, and .ci/run calls the same target.
     - Both commands on a fresh clone with an empty HOME.
   * - L2
     - In lock at tt clk_i led clk_q by 84.1° on average, 5.9° of error with
       no mismatch. Port 3's lag on port 1 fell from 88° to 66° within four
       ring cycles of each injection and recovered over about fifteen.
     - high
     - Fixed at its causes (V1, V2, L13 and the converters of L3). The
       in-lock error is held to 4° in rows of the project's own, both modes,
       every corner.
     - Benches ``spur`` and ``spur_low`` print the in-lock error of the four
       outputs cycle by cycle (rows quadrature_lock_high and
       quadrature_lock_low). Open: 7.53° at tt and 11.91° at ss in the high
       mode (runs/benchtime/new_tt_high, new_ss_high), 3.75° (ff, high) and
       5.57° (tt, low, runs/benchtime/new_tt_low), set by the pulse's
       energy and the converters (V2).
   * - L3
     - At ss cml2cmos gave 0.47 to 0.67 V at 6 GHz, so the loop had no CMOS
       clock at ss, and the converters' phase spread was 3.3° σ over 10
       seeds.
     - high
     - Open. An NMOS input pair with its own bias now leads the AC-coupled
       inverters, which meets the step rows at tt and ff within 1.97 mW. No
       static CMOS design tried gives full swing at ss within 2 mW (Design
       failures, section 3).
     - Converter bench (swing, step, amplitude dip, power and 10 mismatch
       samples) and the quad bench at every corner. At ss the swing is 0.148
       of vdd at 6 GHz and 0.477 at 4.5 GHz (runs/converter/v6_ss). With
       the seventh design's AC-coupled driver the pair spread is 3.83° σ at
       tt, read against the buffer's crossings about its mean (7.31° σ for
       the sixth on the raw crossings, runs/converter7/v7_tt, base_tt).
   * - L4
     - cml_div2 did not divide at ff, 125 °C and 1.14 V at 6 GHz, nor at ss
       and 4.5 GHz with 0.3 V at the port.
     - high
     - Wider hold pairs, larger latch tails and mux current. Open at ss,
       where the cell misses 7.2 and 7.5 GHz at 125 °C and divides only up
       to 6.0 GHz at −40 °C. A clock stage between the mux and the latch
       clock pairs meets the range at ss, tt and ff, but it was not
       adopted, because ref_delay's divider replica copies the present
       input stage and needs the clock stage and a ref_delay run at every
       corner first (Design failures, section 6, item 22).
     - Dividers bench at every corner (row cml_div2_range) and at the two
       crossings (rows cml_div2_slow_cold and cml_div2_fast_hot), from 0.3 V
       at the port: runs/divider/base_ss for the cell in the tree, and
       runs/divider/a1_ss, a1_ff and a1_tt (tt deck run outside signoff)
       for the clock stage, which reaches 7.2 GHz at −40 °C.
   * - L5
     - ref_delay had no divider replica, so the skew of ref_late against the
       divided edge was set only by a trim preset and moved with the corner.
     - high
     - A replica of the divider path behind the ref_delay detector, with a
       stand-in for the converter (an edge slowed by rsil and squared), a
       MIM switched in by mode_high, width-coded loads and a trim step of
       1.1 ps (ff) to 1.9 ps (ss). Open at three of the four corner
       crossings.
     - Bench ``ref_delay`` (row ref_delay_skew): 0.55 ps (tt), 0.94 ps (ss)
       and 0.53 ps (ff) after trim with five trim units always on
       (runs/refdelay/a3_tt, a3_ss, a3_ff).
       At the crossings 31.6 ps remain at ss with bcs passives and 23.0 ps at
       ff with wcs passives, and at ss and −40 °C the bench stops
       (runs/ref_delay/crossings). The blocks bench prints the skew of the
       high mode at every corner and width code.
   * - L6
     - bbpd was an arbiter of edge order, not the sampling flop that the
       specification asks for.
     - medium
     - bbpd is a sense-amplifier flop with an SR latch, used for the phase
       and the sense detector. Wider NMOS in the first inverters and a wider
       input pair let the sense use resolve at 6 GHz at every corner. Open:
       at ss and −40 °C the sense run settles late, and the latch does not follow a change
       of input order from 0 to 1 (Design failures, section 2, items 25 and
       26).
     - Bench ``bbpd`` at every corner, both input orders (rows bbpd_resolved,
       bbpd_order, bbpd_hysteresis and bbpd_sense), bbpd_sense met
       (runs/sense/a1_tt, a1_ss, a1_ff), and at the crossings
       (runs/sense/crossings). No bench yet runs the latch into the
       opposite order.
   * - L7
     - One loop corner took about 31 minutes alone, and a clean-clone CI took
       74 minutes. The start error fell to 6.1 ps at ff, because the probe
       enabled injection up to three periods before the logic did.
     - high
     - Bench ``loop`` has the specification's two-run form: a check run of ten
       reference periods on transistors with a 20 ps step of each sign, and a
       settling run on a behavioural ring and divider fitted at the corner.
       The whole run is ``make loop CORNER=...``, and its probe runs the
       logic. The check run takes its skew code from the measured shift of
       every code at the corner.
     - Loop bench at tt, ss and ff, locked at each (runs/model/loop_tt2,
       runs/agreement/loop_ss, loop_ff and loop_ff2). With the climb run at
       20 steps a cycle and the skew timing run near the port 2 offset the
       bench took 17.6 CPU minutes at ss and 19.2 at ff
       (runs/agreement/loop_ss, loop_ff2), against 26.5 before at ff on a
       more loaded machine (runs/agreement/loop_ff). Open against the
       15 minutes of the budget. Whole run at tt, start error 33.3 ps for
       an aim of 30 ps.
   * - L8
     - Block benches were decks built as Python strings.
     - medium
     - The block benches are plain ngspice decks with post scripts (qvco,
       quad, pulse, dividers, tspc_counter, bbpd, ref_delay, converter).
       Python writes decks only for blocks, loop, spur and logic, which need
       an earlier result at the same corner.
     - Reading of benches/.
   * - L9
     - Most PMOS in cml2cmos and ref_buffer, and the port 2 copy in
       pulse_gen, carried no size reason.
     - medium
     - Every device line carries its reason, or a bare label naming the
       device it copies.
     - Reading of circuits/.
   * - L10
     - Width codes 2 and 3 gave 62 and 71 ps at the gate against 30 to
       60 ps, most of the 83 ps half period at 6 GHz.
     - medium
     - Smaller width steps with the NOR kept as the timing element: 42.8 to
       54.1 ps at tt and 33.0 to 40.3 ps at ff. Open: 59.2 to 77.1 ps at ss,
       and the widest code gives −33.0 dBc at tt. A stronger gate drive held
       30.4 to 59.4 ps at every corner but lowered β at code 1 from 0.275 to
       0.209 (tt, high), so it was not kept.
     - Bench ``pulse`` (rows pulse_width_min and pulse_width_max,
       runs/injection/pulse_tt_base, and pulse_tt_g, pulse_ss_g and
       pulse_ff_g for the stronger drive) and the spur bench at width code
       3.
   * - L11
     - As S2.
     - high
     - k 0.135 and Cc/C 0.33, which keep 4:3 at one bank setting and give
       4.0° (low) and 0.67° (high) for 1 % on T2 at the ports.
     - Candidate runs in Design failures, section 1, item 8. The quad bench
       holds the low mode in rows of its own (quadrature_low_mismatch,
       quadrature_low_corners, quadrature_t2_low).
   * - L12
     - As S1.
     - high
     - One-code proportional gear until the integral spread is under one
       code, integral frozen through the trim and skew walks. The spur bench
       starts from the zero-drift code plus the drift a 1 ps skew holds.
     - Logic bench cases pll_step_high and pll_step_low (0.59 codes at
       most with the budget parameters). Bench ``spur``.
   * - L13
     - The QVCO sweep's codes (5.99989 GHz) gave 6.00445 GHz in the loop,
       about 9 fine steps and 77 % of the lock range, so the lock leaned on a
       large static phase.
     - high
     - The QVCO bench and the loop's preset sweep load the ring exactly as
       circuits/qclk.sp does (bias, resting pulse_gen, tank buffers,
       converters, divider and dummies). The ring's own climb after start,
       about 4 ppm/ns, is run beside the check run and given to the model.
     - Loop bench figures free_loop_ghz, free_qvco_ghz and free_offset_ppm:
       −24.5, −14.8 and −90.6 ppm at tt, ss and ff (runs/model/loop_tt2,
       loop_ss2, loop_ff), read 4 to 7 ns after start. The climb is
       150 ppm at tt and 158 ppm at ss from 6 to 45 ns
       (runs/model/drift_tt, drift_ss).
   * - V1
     - The port 2 pulse moved in steps of about 8.2 ps while port 2 crosses
       24.6 ps (high) and 22.8 ps (low) from port 1, which left up to
       ±4.1 ps (±8.9°), and a fixed code does not follow the corners.
     - high
     - A 5-bit ramp skew over at least ±36 ps, set at each lock against the
       bbpd with port 2 alone. Open: the step is 2.6 ps (ff) to 4.6 ps (ss),
       over 2 ps.
     - Bench ``pulse`` (rows pulse_skew_range and pulse_skew_step), 3.48 ps
       at tt (runs/injection/pulse_tt_base). The blocks bench prints the
       port 2 residual at the best code, 0.46 to 1.31 ps over the corners
       (runs/drift/blocks_tt, blocks_ss, blocks_ff). At ss the loop's code
       −8 moves the port 2 pulse by −33.5 ps against port 2's crossing at
       −32.7 ps (runs/model/loop_ss2).
   * - V2
     - Injecting T1 alone excites the other rotation sense in every period.
       A behavioural ring at β ≈ 0.31 gave 3.4° (high) and 3.6° (low) of peak
       error with no detuning, and about 6° at +200 ppm.
     - high
     - Measured. All four ports injected gave 32.2° against 9.1°, and the
       zero-drift code moved the error by under 1°. At width code 1 both
       pulses sit within 0.5 ps of their crossings and port 1 dips 3 %. A
       narrower pulse lowered the spur only as far as it lowered β. Open: a pulse that takes less energy for the same
       correction, and less AM-to-PM in the converters.
     - Spur bench candidate runs at tt, width 0, and benches ``spur`` and
       ``spur_low`` (runs/injection/spur_tt_base, spur_tt_a and
       spur_tt_g).
   * - V3
     - At 27.9° per 1 % of T1/T2 mismatch the low-mode quadrature budget does
       not close (MIM mismatch 2.5° at 3σ, 1 fF of layout asymmetry about
       2.8°, mode-cell current in quadrature, converters at 0.7° σ), 4.85°
       before layout and in-lock terms.
     - high
     - As L11. Each converter is held to 0.45° σ on the converter bench
       (open: 3.83° σ between the two converters of a port, against 0.64°,
       runs/converter7/v7_tt).
     - Quad bench rows quadrature_t2_high and quadrature_t2_low, 2.44° and
       0.548° at the outputs at tt with the 30 ns deck and the earlier
       converter (runs/drift/quad_new_tt), and the 10 mismatch samples.
   * - V4
     - Biased dummy divider inputs on three ports would add about 7 mW.
     - medium
     - One biased dummy (port 3) and passive loads on ports 2 and 4, as
       built. The power was measured again after the converter rework.
     - Loop bench check run: 30.49 mW at tt (runs/converter/v6_loop_tt).
       Converters 1.97 mW each (runs/converter/v6_tt), tank buffers 1.08 mW
       each against 0.9.
   * - V5
     - The benches with their samples and faults add to about 280
       CPU-minutes.
     - medium
     - Spur runs of at most 10 reference cycles after settling, quad runs of
       about 3 minutes, faults on the shortest benches. The spur bench's
       preset search only finds the band in three runs, and it warms up for
       7 periods. The quad bench runs 25 ns a mode with a step of 1/30.41
       of the period.
     - CI time in the README. Open: the spur bench took 11.6 CPU minutes at
       tt and 11.1 at ss in the high mode and 12.6 at tt in the low mode,
       against 18.2 before at tt (runs/benchtime/new_tt_high, new_ss_high,
       new_tt_low, before_tt_high) and 8 in the budget. The quad bench's
       nominal run takes 4.8 CPU minutes at tt on a loaded machine
       (runs/quad/quad_tt_after2_paired). The later figures of every bench
       are in row M16.

5 Review of the logic, model and corners
========================================

The landed logic, model and corners were read as a design review would read
them (netlists, benches, RTL, model, the pending list and the failures), with
a clean-clone CI run, one spur run at tt taken apart cycle by cycle, a
measurement of the kit's static-CMOS limit at 6 GHz, and one reviewer each for
the benches' figures and for the logic and model. Rows M1 to M16 come from the
reading. The revised plan was then read by one reviewer hunting failures
between the parts, which gave W1 to W5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - FO4 is 93.7 ps at ss against an 83 ps half period at 6 GHz, a
       self-biased inverter gains about 1 there, and cml2cmos chains five
       AC-coupled stages of gain about 1. The converters give 0.150 of vdd
       at ss, 3.83° σ a pair, and a 6.9 ps step at the port moves clk_i by
       up to 19.2 ps.
     - high
     - Open. The output path is to be designed from a stage-by-stage budget,
       with large-signal regeneration from at least 0.9 V peak to peak at the
       first CMOS gate at ss and at most three CMOS stages of fanout 1.5 or
       less (architecture, section 3).
     - The output path step. Converter bench (swing, step, dip, pair spread,
       every corner) and quad bench.
   * - M2
     - Each injection pulse dips port 1 by 7.5 %, port 2 by 8.4 % and port 3
       by 5.1 % at tt. The ports alone carry 4.59° of in-lock error and
       −39.95 dBc through an ideal limiter, because the 46.5 ps gate pulse
       takes energy as the cube of its window and corrects as its first
       power.
     - high
     - Open in the circuit. A conduction window of at most about 30 ps at its
       base with about 32 mS at its peak, or the correction spread over all
       four ports, is taken by the injection step. The spur bench now prints
       each port's dip, the ports' in-lock error and port 1's spur through
       an ideal limiter.
     - The injection step. Spur bench figures: at ss the driven ports dip 8.7
       to 9.0 % after each pulse, the ports alone carry 5.01° of in-lock error
       and port 1 reads −41.73 dBc through an ideal limiter, against 8.95° and
       −37.63 dBc at the outputs (runs/spur/two_pass_ss_high).
   * - M3
     - HANDOFF reset to 30 fine codes against a measured 48.2 (high) and 48.6
       (low) a coarse step at tt, so each hand-off landed about 18 codes off
       (8.5 MHz against a 5.5 MHz lock range).
     - high
     - HANDOFF resets to 48. The blocks bench prints the ratio of each mode
       at each corner, and the row handoff_preset holds the reset within
       ±3 codes of it.
     - Blocks bench, every corner: 48.35 and 48.52 fine codes a coarse step at
       tt, 48.74 and 48.80 at ss, so the reset lies 0.52 and 0.80 codes off
       (runs/blocks/gen2_tt, v5_ss).
   * - M4
     - In the fast PLL step the integral passed a fine-range end and handed
       the coarse code back and forth (27, 28, 27), stretching the step to
       about 14 µs.
     - medium
     - Hand-offs only in the slow gear, the PLL step saturates at the fine
       ends, and the hand-off lands HANDOFF codes back, far from the other
       end (changed with W3).
     - Logic bench: a target half-way across a coarse step now locks at 15.40
       µs (high) and 15.99 µs (low), where it took 23.03 µs and did not lock
       within 24 µs before (runs/logic/bench0, bench2). tests/rtl/tb_drift
       holds hand-offs at least 256 cycles apart.
   * - M5
     - lock_time_* came from one favourable start. The bench's own cases gave
       23.0 µs at a mid-step target (high) and no lock within 24 µs (low).
     - high
     - The figure is the largest over targets at four places across a coarse
       step, both band edges and every divider state.
     - Blocks bench at every corner, through the logic bench's lock-time
       sweep: 21.96 µs at tt, 17.88 µs at ss and no lock within 24 µs at ff in
       the high mode, and no lock in the low mode at any corner (clean-clone CI
       of fc320b5). Open in the pending list, with the late skew that the trim
       cannot reach as the suspected cause.
   * - M6
     - A planted removal of the edge-count loss of lock gave a case MISS
       while the judged figures passed and the bench exited 0.
     - high
     - The logic bench prints the number of its misses not listed in the
       pending list, held at 0 by a row of its own. Each listed miss stays
       printed.
     - Logic bench row logic_unlisted_misses, and the logic fault: 68 unlisted
       misses on the generated tt parameters, because the low mode does not
       lock on them (clean-clone CI of fc320b5), and 0 on the earlier recorded
       parameters (runs/lockgear/listed). Open in the pending list.
   * - M7
     - The fine code was the integer part of the integral, so in lock it
       toggled on 27 to 61 % of the 62.5 MHz updates, inside the injection
       bandwidth. The 200 kHz row was read at one fine code of drift only.
     - high
     - Hysteresis of a quarter code on the fine code in the slow gear, which
       the model's filter copies bit for bit. The drift bandwidth is the
       largest at 0.25, 0.5 and 1 code of drift, and the model prints the
       in-lock phase error that the code's movement leaves.
     - RTL against model test, blocks bench: tests/test_model.py replays 20000
       cycles through qclk_drift and the model. The quarter-code reading gave
       478 to 523 kHz at shift 7, so a lock gear tracks at shift 9 once locked
       (118 and 159 kHz on the recorded parameters, runs/lockgear/drift). The
       clean-clone CI of fc320b5 reads 168.0 kHz (tt), 189.9 kHz (ss) and 124.3
       kHz (ff). The code's movement leaves 0.44 to 0.79 ps rms
       (runs/blocks/merged).
   * - M8
     - model_error_pct was judged with a β fitted to the same run, the
       blocks bench's β was never compared with transistors, and the check
       ran at width code 2 while the logic presets 1.
     - high
     - The loop bench measures the injection strength at the check run's
       width itself and runs the model on it. The fitted β is a printed
       diagnostic, and the check run uses the logic's width preset.
     - Loop bench at every corner: 6.34 % (tt), 9.26 % (ss) and 6.22 % (ff)
       against the model run on the bench's own block parameters at width code
       1, with β 0.273, 0.207 and 0.392 against 0.285, 0.220 and 0.385 fitted
       (runs/loop/final_tt, final_ss, final_ff2).
   * - M9
     - The blocks bench fed the ring, buffers and cml_div2 from ideal 50 µA
       sources without ``bias`` or ``cml_div2_load``, and the spur benches
       put gate capacitances in place of the divider chain and detectors.
     - medium
     - The blocks bench takes every current from the bias cell and drives
       cml_div2_load from port 3's buffer. The spur bench runs the top as qclk
       connects it, with the divider chain, ref_delay and the detectors. Only
       freq_counter is left out of the spur bench, with the reason in the
       configuration, because in lock its window is closed.
     - Blocks and spur benches: runs/blocks/v5_ss and
       runs/spur/two_pass_ss_high. The blocks bench reads the divided edge 10
       to 28 ps later against ref_late than the ref_delay bench does, which is
       open (pending row blocks_late_skew).
   * - M10
     - qvco_post printed band ends from a run in the wrong mode, which read
       about 25 % low (high) or 33 % high (low) and passed the band rows.
     - medium
     - A band end from a run whose frequency lies nearer the other mode, or
       from a ring that did not oscillate, is left out, and the reason is
       printed.
     - tests/test_qvco_post.py with a wrong-mode record and a record with no
       oscillation.
   * - M11
     - The logic bench ran on model parameters recorded before ref_delay,
       the mode switches and the bbpd changed.
     - medium
     - The parameters are a generated file, benches/logic/params_high.json
       and params_low.json, written by ``benches/blocks.py --params-out`` at
       tt. The blocks bench also runs the lock cases with each corner's own
       parameters, held by rows of its own.
     - Blocks bench rows lock_cases_unlisted_*: the files come from
       runs/blocks/gen2_tt. On them the low mode does not lock (18 cases miss
       at tt, 9 at ss), open in the pending list.
   * - M12
     - Injection, mode and lock changed on one control-clock edge, so the
       ring ran one cycle in the new mode on the old codes.
     - medium
     - Injection is turned off first, then mode and codes change together.
     - Logic bench case mode_change and the RTL tests: tests/rtl/tb_ctrl checks
       that injection falls one edge before the mode and that the fine code
       changes on the mode's edge. The case mode_change locks again after 11.55
       µs (runs/lockgear/gear).
   * - M13
     - ``sense`` entered the sequencer without a synchroniser.
     - low
     - Two flops.
     - RTL test and reading: tests/rtl/tb_ctrl counts exactly two flops on
       sense. bbpd keeps one flop, because it settles half a reference period
       before the sampling edge.
   * - M14
     - README section 4 gave the sixth converter's figures beside the
       seventh's in section 2, and the latch check of the synthesis ran in no
       CI target.
     - low
     - One set of figures, and ``make test`` runs the synthesis.
     - README, and ``make test`` inside .ci/run.
   * - M15
     - In the tt spur deck the free-running offset climbed from +0.7 MHz at
       15 ns to +1.9 MHz at 80 ns, and the sawtooth it left set port 1's
       sideband within 0.5 to 1 dB.
     - high
     - The cause is the coarse banks' switch plates and divider taps, kicked by
       up to 70 mV as the swing builds and settling with time constants of 3.5
       to 94 ns by bit (runs/qvco/climb_tt, e1_coarse_fast_tt). The spur bench
       starts each of the 80 bank nodes offset by the kick it is about to take,
       read in two short start-up runs.
     - Spur bench prints the residual Δf and the drift over the record:
       +0.589 MHz and −0.085 MHz at ss, +0.482 MHz and −0.804 MHz at tt
       (runs/spur/final_ss_high, final_tt_high). The drift is read 8 to 24 ns
       after the start, where nodes outside the banks still move, so the record
       itself is not yet shown settled (pending row spur_ring_drift).
   * - M16
     - A clean-clone CI with other simulations beside it took 87 minutes,
       and the qvco bench at tt timed out after 20 minutes.
     - medium
     - The qvco bench's carries and start runs were shortened (13.6 CPU minutes
       at ss), the quad bench runs 25 ns a mode (4.8 a run at tt), the loop
       bench's preset sweep was cut, and the blocks bench injects at the preset
       width alone. The added measurements outweigh the cuts, so the spur, qvco
       and loop benches remain over half of their earlier time-outs, and the
       qvco and spur time-outs were raised to 30 and 60 minutes so that a
       loaded run does not void their rows.
     - CI time and each bench's CPU time in the README: the clean-clone CI of
       fc320b5 took 70.4 minutes on 8 cores (spec rows 3244 s, faults 864 s),
       over the 60-minute aim. Open.
   * - W1
     - A complementary stage at mid-rail has an inverter's gain, and the
       first CMOS stage's own threshold spread is about 3.6° σ at ss and 2° σ
       at tt against the 0.45° σ line.
     - high
     - Open. The output path step designs it from a stage-by-stage budget
       first, with a differential first decision and the two outputs of a
       port held 180° apart, or records the analysis that shows the row out
       of reach.
     - The output path step. Converter bench at ss and at ss, −40 °C from
       the tank buffer's real swing.
   * - W2
     - The tt loop measured 31.98 mW against 32, while the budget lines
       added to 28.3 mW.
     - high
     - The loop bench prints each block's supply power and the margin. The
       budget lines are now the measured ones. Each later step names its cut
       before it adds.
     - Loop bench check run at tt: 32.02 mW at width code 1, 0.02 mW over the
       limit, and the block lines add up to the total within 0.0001 mW
       (runs/loop/final_tt). Open in the pending list.
   * - W3
     - At 48 fine codes a coarse step the fine bank spans 1.33 steps, while
       the lower-bound search left the target up to a full step above the
       returned code. With hand-offs barred in the fast gear a target 0.8
       step above pins the fine code at 63 with 2.3 MHz left.
     - high
     - The search ends with a nearest-of-two comparison. The PLL step may
       re-centre once when it pins at a fine end with one-sided decisions,
       and hand-offs carry hysteresis.
     - Logic bench cases at 0.6, 0.8 and 0.95 of a step above and below a
       code, ratios 44 and 52, the counter window's phase swept: all 96 cases
       lock in 10.23 to 19.69 µs on the recorded parameters
       (runs/logicbench/final).
   * - W4
     - One ±28 ps delay serves port 2 alone, and a skew set with one port
       injecting alone absorbs the residual Δf's static phase (1.1 ps on
       port 2 at one fine step).
     - high for four ports, medium now
     - Open. The injection step calibrates each port alone against port 1
       alone and adds a fixed quarter-period delay a mode for four ports.
     - The injection step. Model and blocks bench with Δf preset at ±0.5 and
       ±1.2 MHz.
   * - W5
     - The window was specified at tt, while an edge-set window widens with
       the edges at ss to 42 to 50 ps, 4.3 to 5.5° at the ports.
     - high
     - Open. The window is specified at ss with the ports' in-lock error at
       most 2° at every corner. The jitter line carries the fine code's
       movement at its measured size.
     - The injection step and the noise bench. The spur bench's ports' error
       is printed now: 5.01° at ss and 4.00° at tt against 2°
       (runs/spur/two_pass_ss_high, final_tt_high).
   * - W6
     - Only the first sideband pair was read, so the low mode's tone at
       f0 − 6 fref went unseen (−22.6 dBc, port 2's pulse 32 ps off).
     - high
     - All sidebands to k = ±23 read. Three mends recorded.
     - Bench ``spur``, Design failures 10.21 to 10.24.
