.. ==============================================================================
.. failures.rst  Design failures met, with cause and fix
.. ==============================================================================

=====================
Design failures
=====================

Each entry is a failure met while the blocks were designed, with its cause and
the fix. Runs named here were made on the typical corner unless a corner is
given, and the later entries name the folder of each run under runs/. An entry
marked open has no fix yet and is carried in signoff/pending.

1 Ring and banks
================

1. A kick by initial condition seeded both rotation senses. The low mode took
   over 25 ns to settle and its frequency drifted 900 ppm within a 15 ns run.
   The QVCO bench now starts the ring with a decaying current burst in the
   phases of one sense, and the frequency settles within 6 ns.
2. With a 4.7 fF coarse unit the low mode missed its band limits at ff (bottom)
   and at ss (top), because Cc weighs more in the low mode. The coarse unit was
   raised to 6.5 fF, the fine unit to 1.78 fF, and L was centred again.
3. Fixed switch and resistor parasitics made the bank LSBs small, with a DNL of
   +0.63 LSB (coarse) and +0.97 LSB (fine). Each bit's MIM is now sized from
   small-signal runs, which gives 0.002 and 0.15 LSB.
4. In large signal the MSB carry step was 12 % (coarse) and 24 % (fine) above
   its neighbours. The MSB MIMs were made 0.46 fF and 0.43 fF lighter, and the
   coarse carry is now 5 % above its neighbour.
5. Doubling the injection switch (48 to 96 µm) lowered both modes by 1.0 to
   1.4 % and left 0.03 % of margin at the low-mode top at ss. The fixed tank
   MIM was trimmed from 9.42 to 8.93 µm a side.
6. Holding an open coarse switch's nodes at vdd would put more than 1.45 V
   between drain and gate at ff (found by calculation, never simulated). The
   open switch is now held at 2/3 vdd by a divider from the inverted bit.
7. At k = 0.27 and Cc/C = 0.1 a model of the ring lost quadrature lock with 1 %
   more capacitance on T2 than T1. The ring now uses k = 0.20 and Cc/C = 0.25,
   which keeps the modes 4:3 apart and gives 4.05° (high) and 27.9° (low) at
   that mismatch. This departs from the coupling of about 0.28 in the
   specification's description of the oscillator.
8. The low mode was about 7 times as sensitive to T1/T2 mismatch as the high
   mode (26.7° against 4.2° for 1 % more capacitance on T2). Candidates were
   run at tt (30 ns, 50 steps a cycle, port quadrature error for 1 % more
   capacitance on T2, half-width mode cells unless given):

   ====================  =====  =====  =========  =========================
   Candidate             k      Cc/C   Low mode   Outcome
   ====================  =====  =====  =========  =========================
   first ring            0.20   0.25   26.7°      too sensitive
   A                     0.28   0.25   40.2°      worse
   B                     0.20   0.40   7.5°       mode ratio 1.43
   C                     0.20   0.60   2.6°       mode ratio 1.56
   D                     0.10   0.36   0.36°      low mode slow to take over
                                                  with wider cells
   E                     0.15   0.314  6.6°       high mode 0.27°
   F                     0.12   0.342  2.1°       slow recovery at ss, 0.37 V
   G (chosen)            0.135  0.33   4.0°       high mode 0.67°, 4:3 kept
   ====================  =====  =====  =========  =========================

   The larger Cc/C makes the low mode tune less, so the coarse unit was
   raised to 7.3 fF, the fine unit to 1.87 fF, and the fixed tank MIM cut to
   7.90 µm a side. This departs further from the coupling of about 0.28 in
   the specification's description of the oscillator. The G figures were
   taken with the earlier banks.
9. Mode cells at 5/8 of the cross-pair width made the unwanted mode die
   faster but raised the low-mode sensitivity to 5.8°, and at ff and coarse 0
   the ring settled into a standing wave without quadrature (ports 1 and 4
   at a fifth of the swing of ports 2 and 3). The cells are back at half
   width, and the QVCO bench prints the port quadrature of every run.
10. At ss the low mode took over from the high mode at coarse 0 too slowly,
    and the high mode was still at −32.0 dB 31 to 36 ns after the switch
    (QVCO bench at ss, runs/qvco/base_ss). At ss, 125 °C and 1.14 V the high
    mode keeps net gain at coarse 0 with the low cells on. After the switch
    it held at 0.50 V, and the low mode had to grow through it at 1.4 dB/ns
    before the high mode died at 3.6 dB/ns (hand run to 70 ns,
    runs/qvco/hand/base_long). The 32 µm mode switches left the cell sources
    30 mV up at ss, which took current from the cells. The switches are now
    96 µm (11 mV), the low mode grows at 2.2 dB/ns, and the high mode is at
    −41.15 dB in the same window at ss (runs/qvco/e1_ss), −64.74 dB at tt
    (runs/qvco/e1_tt) and −78.95 dB at ff (runs/qvco/e1_ff). The margin at
    ss is 1.15 dB and rests on the seed that the switching edge leaves in
    simulation. The sequencer waits 112 ns after a mode change before the
    sense step, far longer than the 32 ns the ring needs.
11. In one ngspice session a run after ``alter`` started its operating point
    from the previous solution, reached −50 V at the ports, and the ring
    died. The QVCO bench sets every run with alterparam and reset.
12. Low cells at 7/12 of the cross-pair width, with the high cells at half
    and 96 µm switches, made the low mode grow at 3.3 dB/ns and gave
    −51.46 dB at ss (runs/qvco/e2_ss). At ff the low mode then settled in a
    standing wave after the switch, with ports 2 and 3 at a third of the
    swing of ports 1 and 4, so no mode could be told (runs/qvco/e2_ff), as in
    item 9. It was not adopted.
13. Cross pairs narrowed from 24 to 22 µm, with 96 µm switches, made the low
    mode grow at only 2.5 dB/ns and raised its frequency by 0.18 %, which
    cuts into the 0.9 % margin of the low band bottom at ff (hand run at ss,
    runs/qvco/hand/e2b_ss). It was not adopted.
14. Open: at ss and −40 °C the unwanted mode stood at −18.4 dB against the
    −40 dB limit (QVCO bench at the slow and cold crossing,
    runs/crossings/slow_cold). The bench met every row at the other three
    crossings. The cells saved with the QVCO runs at all four crossings hold
    the cml_div2 and cml_div2_load with the clock stage of section 6,
    item 22, which was in the working tree while the crossings ran and was
    not kept, so the ring's buffers drove a divider load that differs from
    the tree's. The cause has not been looked for.
15. The free-running ring climbed about 4 ppm/ns after start (section 8,
    item 12). The cause is the switch plates and divider taps of the coarse
    banks. The two plates of each bit sit behind 44 k to the divider tap, and
    the 100 k / 200 k divider adds 67 k, so their common mode settles through
    about 89 k against 0.1 to 1.1 pF. The time constants are 3.5, 5.9, 10.5,
    20, 39 and 94 ns for bits 0 to 5 at tt (coarse 32, runs/qvco/climb_tt)
    and 4 to 81 ns at ss (coarse 23, runs/qvco/climb_ss). While the swing
    builds, their average drops by up to 70 mV (the open bit 4 from 0.79 to
    0.73 V at tt). As they return to their operating point, the junction
    capacitance of the open switches falls and the ring climbs, with a time
    constant of 41 ns at tt and 63 ns at ss, by about 240 ppm (tt) and
    330 ppm (ss) in all. With the coarse-bank resistors ten times lower the
    climb was gone (−6 to 0 ppm from 6 to 36 ns, runs/qvco/e1_coarse_fast_tt),
    while ten times lower resistors in the fine banks and the injection gate
    dividers left it unchanged (+131 ppm, runs/qvco/e2_others_fast_tt). A run
    that starts these 72 nodes by .ic at twice their operating point less
    their 4 to 6 ns average, read from a short first run, moved by 10 ppm from
    14 to 36 ns at tt and by 4 ppm at ss (runs/qvco/e3_kick_ic_tt,
    e3_kick_ic_ss). The banks were not changed, because time constants three
    times shorter need a divider about ten times lower, about 1 mA more at
    code 0, for which the power row has no room. The QVCO bench reads its
    band ends 12 to 40 ns after start, up to about 250 ppm below the settled
    ring, far inside every band row's margin.
16. The QVCO post script printed each band end whatever mode the ring ran
    in. A ring left in the other mode reads 0.75 (high) or 1.33 (low) of the
    band end and could pass the band rows. Each start run's frequency is now
    compared with its band end at tt, and a run nearer the other mode (past
    the geometric mean of the two, about 15 % away) or one whose port 1
    swings less than 0.1 V leaves out its band end, with the reason on
    stderr. The post test reads a wrong-mode and a no-oscillation record
    from tests/cases.
17. The QVCO bench took 14.6 CPU minutes at ss on a loaded machine
    (runs/qvco/base_bench_ss) against its 20-minute time-out. The high
    takeover now stops at 20 ns and the low kicked run at 16 ns, where the
    unwanted mode stands at −47.9 and −54.3 dB at ss, and three start runs
    step at 25 points a cycle. The trapezoidal rule reads a ring slow by its
    bilinear warp, 0.53 % at 25 steps and 0.21 % at 40, so each band end is
    now taken back through it. The corrected 25-step ends agree with the
    corrected 40-step ends within 20 ppm at ss (runs/qvco/starts25_ss,
    starts_ss), and the band ends read 0.2 to 0.3 % above the uncorrected
    40-step figures. The low mode's takeover at code 0 stays at 40 steps, because at
    25 it ended at −39.66 dB against −41.14 dB at ss (starts25_ss). In a run
    made beside the old one the bench took 13.6 CPU minutes at ss
    (runs/qvco/bench_ss), with the overlap, unwanted mode and stress figures
    unchanged. At tt, on a machine loaded further, it reached its 20-minute
    time-out after 18 of its 24 runs, and the last six carry runs were run by
    hand (about 16 CPU minutes in all, runs/qvco/bench_tt). There the
    shorter high takeover gives the worst start run, −52.75 dB against
    −64.7 dB before. At ff a hand copy of the ss deck took 16.1 CPU minutes
    and met every row, the low band bottom at 4.357 GHz (runs/qvco/bench_ff).
    Open: the bench stays above half its time-out. The
    twenty carry runs take 60 % of the time at about 5 s a simulated ns and
    5 s a run. At 20 and 16 steps a cycle a carry pair took about as long
    (runs/qvco/carry_ss_s25, carry_ss_s20, carry_ss_s16), because each step
    then needs more iterations, and reading the carries 0.5 to 1 ns earlier
    raised the low mode's overlap by 0.6 to 2.7 points at ss, which would
    ease the band_overlap row, so neither was taken.

2 Reference path, bias and detector
===================================

1. Switching the shared gate line of the bias outputs disturbed every output
   for about 100 ns. Each output's drain is switched instead, and a 50 µA
   reference diode lets the gate line settle quickly.
2. During a 1 µs supply ramp por_n rose at about 0.8 V. A supply-slew detector
   now holds the reset timer while vdd rises.
3. During a 1 ns ramp por_n glitched to 0.35 V. Small MIMs on the trigger
   output (to vdd) and on por_n (to vss) remove the glitch.
4. The bias core crept up over about 60 ns because the start-up sense device
   removed the kick too early. That device was made weaker.
5. The bare arbiter of the bbpd moved 4.5 ps with unequal input drivers. Input
   buffers were added, and about 0.7 ps per ps of edge mismatch remains.
6. A multi-stage pulse sensor in ref_delay swallowed 35 to 40 ps gate pulses.
   A single ratioed sensor now sets the latch directly.
7. At ss the latch of ref_delay set at a time that depended on the pulse
   height, an error of 17 to 19 ps between the widest and narrowest pulse. A
   stronger set device and a low-threshold latch inverter bring it under 3 ps.
8. At ss and −40 °C with the narrowest pulse, ref_delay missed the pulse and
   stopped. A backup edge from a delayed ref_clk keeps it running.
9. The detector was rebuilt as a sense-amplifier flop. With its reference
   input at vdd/2 the reference side had too little overdrive, and the
   threshold sat about 80 ps after clk. The reference moved to 0.7 vdd.
10. A NAND latch on the sense-amplifier outputs loaded them according to its
    state and moved the threshold by 2 ps with the previous decision. Dummy
    NAND inputs now equalise the load.
11. As the sense detector at 6 GHz (clk_q sampled on clk_i) the
    sense-amplifier flop did not resolve within a half period at ss, at
    125 °C or at −40 °C (bbpd bench). It resolved at tt and ff. Item 22
    gives the cause and the fix.
12. The ref_delay detector alone put ref_late about 270 ps after the pulse
    centre, against a divider path of 478 ps at tt, 665 ps at ss and 352 ps
    at ff (port crossing to div_clk, high mode), so the skew fell anywhere in
    the fold of half a ring period, and 29 to 41 ps remained after the best
    trim code. A replica of the divider path now follows a shortened
    detector: quarter-current copies of tank_buffer, the cml_div2 input
    stage and one latch, a comparator, and copies of the tspc_div clock
    inverter and the retimer's output stage. The skew after trim is 0.96 ps
    at tt (ref_delay bench).
13. cml2cmos cannot serve as a replica stage. Driven once a reference
    period, its AC-coupled, self-biased chain settles back to its threshold
    and idles at mid-level with crowbar current. A comparator with a mirror
    load converts the replica, and the detector's fixed delay stands in for
    the converter.
14. A ratioed inverter on the latch copy's 0.6 to 1.2 V output never
    switched, because its threshold sat below the low level. It is a
    differential comparator.
15. The low-mode path is about 19 ps shorter than the high mode at tt, and
    with the ramp capacitor removed the trim step fell to 0.48 ps, too fine
    to cover the difference. The trim devices are four times wider, a step
    of 1.9 ps at tt.
16. The detector's fixed delay stood in for the converter and tracked the
    corners only roughly (×1.32 from tt to ss against ×1.38 to ×1.41 for the
    path), and the two modes need different delays, so 17.2 ps (ss) and
    13.5 ps (ff) remained after trim (runs/ref_delay/base_ss, base_ff). An
    edge slowed by 250 Ω of rsil and squared by an inverter now stands in for
    the converter, a MIM switched in by mode_high adds the high mode's longer
    path, and the cml_div2 copies run at half current. The skew
    after trim is 0.73 ps (tt), 0.91 ps (ss) and 0.52 ps (ff) (ref_delay
    bench, runs/ref_delay/v6_tt, v6_ss, v6_ff), with 0.09 ps of margin at ss.
    After a later change of cml2cmos it is 0.65 ps at tt
    (runs/ref_delay/v6_tt_tree0925), and ss and ff were not run again. The
    stand-in was sized on the earlier converter, whose mode difference was
    19 to 39 ps, against about 11 ps (tt and ff) and 28 ps (ss) for the
    current one, so any change of cml2cmos or pulse_gen needs the bench at
    every corner again.
17. The detector's end-of-pulse source turned on only after the sensed node
    had crossed its threshold, so ref_late followed the start of the pulse
    and not its centre. Taller pulses tripped the sensor earlier, and
    ref_late moved 2.5 to 3 ps a width code against the centre at tt and
    4.7 ps at ss (hand runs, runs/ref_delay/probe). Width-coded loads on the
    stand-in node add the difference back.
18. A stand-in of 500 Ω of rsil into 150 fF put ref_late 230 ps late,
    because the squaring inverter added 145 ps on the slow edge (candidate
    v1, runs/ref_delay/fast). The resistor was halved, its fixed MIM removed
    and one inverter dropped.
19. Removing the tank_buffer copy moved ref_late by only 5 ps, because ep and
    r1 already skew the copy's input by a gate (candidate v4,
    runs/ref_delay/fast). The cml_div2 input and latch copies at half current
    instead of a quarter gave 20 ps with weak corner scaling (candidate v5).
20. Open: at ss with bcs passives the low-mode skew is −46.5 ps before trim
    and 31.6 ps after, while the high mode stays in reach (ref_delay bench at
    the crossing, runs/ref_delay/crossings/ss_bcs). The passives move the
    converter's coupling corner and the replica's rsil resistor differently.
    At ff with wcs passives 23.0 ps remain after trim
    (runs/ref_delay/crossings/ff_wcs).
21. Open: at ss and −40 °C the sensor misses the width-0 pulse, and the
    high-mode divider path gives no div_clk, so the bench's post stops
    (runs/ref_delay/crossings/slow_cold).
22. The sense detector of item 11 lost the 6 GHz edges in its input
    inverters, not in the sense amplifier (2 sense errors at ss,
    runs/sense/base_ss). The first inverter (6/2 µm) pulled its output down
    through 2 µm of NMOS into 12 µm of gate, so di stayed high for only
    47 ps at ss and fell 12 ps after ci rose (hand runs, runs/sense/hand).
    d is valid for only about a quarter period after the clock edge,
    because clk_q changes a quarter period after clk_i, so a longer
    evaluation or a divided sampling clock cannot help. With 3 µm NMOS in
    both first inverters, a 6 µm input pair and 0.5 µm inner precharge
    devices, di stays high for 73 ps and falls 41 ps after ci, and the sense
    row is met at tt, ss and ff with no unresolved or misordered run (bbpd
    bench, runs/sense/a1_tt, a1_ss, a1_ff). The phase detector's threshold
    moved by −0.4 to −1.6 ps. The ref_delay and blocks benches have not been
    run with this cell. The gate width on each input pin grew from 8 to
    9 µm.
23. A 120 fF reference capacitor in place of 55 fF held the reference
    through the kicks of the first cycles and let the −40 °C run settle,
    but at ss the stiffer reference beat d in one of the two sense runs (1
    sense error, bbpd bench, runs/sense/a2_ss). The kicks lower the
    reference in steady state, and that decision depends on it. It was not
    adopted.
24. A faster NAND latch (1.5 µm set devices, 0.3 µm feedback PMOS, 1 µm
    NMOS, with matching dummies) followed a change of input order at tt, but
    at ss its heavier load on the amplifier outputs lost one of the two
    sense runs (1 sense error, bbpd bench, runs/sense/a3_ss). It was not
    adopted.
25. Open: at ss and −40 °C the sense run with Q behind I starts with the
    NAND latch near its metastable point (both outputs at 0.54 V), and q
    settles only about 1.6 ns into the run, after the bench's window opens
    at 1.5 ns (1 sense error, bbpd bench at the crossings,
    runs/sense/crossings). At ss with bcs passives the two thresholds fall
    in neighbouring 1 ps bins, so the hysteresis reads 1.01 ps against the
    1 ps limit, and a 0.25 ps sweep of the same deck puts them 0.25 ps
    apart (runs/sense/fine_ss_bcs). The bbpd runs of runs/crossings were made on
    the cell before item 22 and missed the sense row at those two crossings.
26. Open: the sense latch does not follow a change of input order from 0 to
    1 at 6 GHz at tt and ss, nor at 4.5 GHz at ss (hand runs that settle
    one order for 2.5 ns and then move clk_q by half a period,
    runs/sense/hand). The amplifier decides right after the swap, but its
    short low pulses lift the latch node to only about 0.48 V and the latch
    falls back. The cell before item 22 did not follow at tt either. In the
    product the sense flop runs through ring start-up, so a sense step after
    a mode change can read a stale level. The bbpd bench starts every sense
    run from a fresh operating point and does not show this.
27. After the converter and detector changes of items 22 and section 3,
    item 20, ref_late came early at every corner and in both modes. The low
    mode sat 6.1 to 7.8 trim steps below the middle code and the high mode
    at ff 8.3 steps, past the end of the trim range, so the skew after trim
    was 0.64 ps (tt), 1.50 ps (ss) and 1.42 ps (ff) against 1 ps
    (runs/refdelay/base_tt, base_ss, base_ff). The low-mode error scaled
    with the trim step, a delay of the ramp on m. Five trim units are now
    always on (XMT4, XMC4), which moves both modes by about 1.3 steps a unit,
    and XCM was cut from 48 to 36 fF. Every skew then lies within about
    four steps of the middle code, and the skew after trim is 0.55 ps (tt),
    0.94 ps (ss) and 0.53 ps (ff) (runs/refdelay/a3_tt, a3_ss, a3_ff). Four
    units gave 0.72, 0.77 and 0.37 ps with less room at the ends of the
    range (runs/refdelay/a2_*), and eight put the tt high mode past the end
    (hand runs, runs/refdelay/hand/a1_*). At ss the figure is half the
    trim step (1.884 ps), the most that a skew inside the range can leave.
    XCM adds 17, 31 and 9 ps in the high mode at tt, ss and ff, where the
    divider path needs 11, 29 and 11 ps, so the mode delay is placed inside
    the range rather than matched.
28. Open: the bbpd_swap bench shows the miss of item 26 at two corners. With
    one order held for 16 cycles and then reversed over 4 cycles without a
    reset, the sense flop goes from 1 to 0 within 3 to 5 clk_i cycles at
    every corner. From 0 to 1 it stays at 0 at 6.0 GHz at tt and ss and at
    4.5 GHz at ss, and follows within 4 to 7 cycles in the other three runs
    (1 miss at tt, 2 at ss, none at ff, runs/sense/swap_tt, swap_ss,
    swap_ff). At tt the amplifier
    decides 1 after the reversal, but the low pulse on sa (78 ps below
    vdd/2, down to 0.21 V) lifts qi only to 0.49 V, and 0.39 V at ss and
    4.5 GHz. qib stays at vdd, and once sa is precharged ML3 and ML4 pull qi
    back, so qib holds the old state. At ss and 6 GHz the amplifier itself
    repeats the old decision. In the 79 ps that ci is low there, MP2 lifts
    sb, the line that fell in the cycle before, only to 0.81 V while sa
    stands at 1.30 V, so sb falls first again (hand run, runs/sense/hand_ss).
    With a watch of 600 cycles in place of 48, q did not move at tt or ss
    (hand runs, runs/sense/long_tt, long_ss).

3 Buffers
=========

1. A self-biased inverter chain had no gain at 6 GHz, because vdd/2 sits only
   about 0.1 V above threshold (a fanout-1 stage gains 1.3 at tt and 0.85 at
   ss). The first inverter now takes the largest swing available, and the chain
   tapers only where the signal nears the rails.
2. DC-coupled small-signal stages walked off their threshold and the output
   stuck. Every stage whose input is not rail to rail is now AC-coupled and
   self-biased.
3. A transmission-gate crossbar at the CML input halved the swing, because its
   PMOS is barely on at a 0.62 V common mode. The polarity select is now a pair
   of tristate first stages.
4. A polarity mux late in the chain halved the drive at high fanout. It was
   moved to the first stage.
5. A DC-coupled output pair spread the duty cycle (σ of 10 %, rising-edge
   errors up to 64° over 10 mismatch seeds). The output stage is AC-coupled and
   self-biased, and the duty-cycle σ is 0.38 %.
6. A CML pre-amplifier inside the converter gave only ±0.3 V and added 0.9 ps σ
   of offset. It was dropped.
7. PMOS at 0.2 µm length, to soften their length mismatch, made the chain too
   slow. They stay at 0.13 µm.
8. In the closed loop at tt, clk_i gave 19 rising edges a reference period
   instead of 24, and clk_i and clk_ib sat high together after each injection
   pulse. The inverter stages had a gain near 1 at 6 GHz but far more at low
   frequency, so the slow step that each pulse leaves on the port swamped the
   clock. Every converter stage is now AC coupled with a 4.7 k feedback
   resistor, a DC-coupled output inverter restores the full swing, and the
   tank buffer runs 0.9 mA into 1.0 k. The output path driven by the recorded
   ports and pulses of that loop run then gave 71 edges in 71 ring cycles at
   6.0 GHz and 53 in 53 at 4.5 GHz on all four outputs. The larger tail
   current moves the free-running ring down by about 2.5 MHz.
9. Open: at ss, cml2cmos gives 70 edges in 71 ring cycles at 6 GHz with only
   0.47 to 0.67 V of swing, which is not a CMOS clock (output path driven by
   the tt ports and pulses, ss models). A CMOS stage of fanout 1 has a gain
   below 1 there, and three fanout-2 stages shrink a full-swing 6 GHz clock
   to 0.68 V. On the converter bench the swing at ss is 0.108 of vdd at
   6.0 GHz and 0.399 at 4.5 GHz, and in the quad bench at ss the outputs swing
   0.53 to 0.63 V at 6.0 GHz while the ports stay in quadrature.
10. Open: when the port swing dips from 0.70 to 0.44 V for four cycles, as it
    does after each injection pulse, the converter lost edges at 6.0 GHz and
    moved 29.7° at 4.5 GHz at tt (converter bench, dip run). Its AC-coupled
    inverter stages have a gain near 1 at 6 GHz and re-bias with the signal,
    so a small edge shift grows for about 10 cycles.
11. A limiting CML stage with its own bias ahead of the inverters held its
    output swing through the dip (0.37 to 0.34 V peak to peak). The
    AC-coupled chain after it still lost edges at 6 GHz, the swing at ss
    stayed at 0.099 of vdd, and the cell drew 2.6 mW. It was not adopted.
12. Resistor-loaded CML stages followed by DC-coupled inverters gave only
    0.25 to 0.38 of vdd at 6 GHz at tt, because the inverter after a
    self-biased stage drifts off its threshold and each stage gains about
    1.2. A variant with cross-coupled inverter chains gave 0.25. Neither was
    adopted.
13. An AC-coupled CML gain stage with a PMOS mirror gave 0.81 of vdd at
    6 GHz at tt (0.90 before), a phase spread of 5.1° σ over 10 mismatch
    samples (2.9° before), 1.78 mW and 29 % less swing at the tank buffer. At
    ss it reached 0.29 of vdd. It was dropped.
14. Open: at ss, 1.14 V and 125 °C an inverter chain at 6 GHz restores swing
    only from an input of about 0.9 of vdd, a CML stage gives at most about
    0.7 V single-ended, and a taper driven rail to rail into 55 fF alone
    draws 1.25 to 1.9 mW at tt. Full swing at ss within 2 mW a converter was
    not reached with static CMOS (taper runs on the converter bench's load).
    The converters also spread 6.31° σ (6.0 GHz) and 4.08° σ (4.5 GHz) over
    10 mismatch samples at tt, against 0.45° σ.
15. A CML pair DC-coupled to the tank buffer outputs (0.67 V common mode at
    ss) left its tail in triode at 0.09 V and drew half its typical current.
    Inputs AC-coupled and biased at 0.9 V keep the tail in saturation.
16. Resistive-load CML stages of 0.6 to 1.0 mA swung only 0.4 to 0.55 V at
    6 GHz, and their single-ended tap passed the tail's response to the
    common-mode step.
17. A complementary self-biased amplifier settled with both tails in triode
    at 0.3 mW and gave no gain at 6 GHz.
18. With the step that each injection pulse leaves on port 1 (sized from a
    locked tt run), the converter bench counted 8 wrong edges at 6.0 GHz at
    tt (runs/converter/base_tt), and 76 (6.0 GHz) and 12 (4.5 GHz) at ss
    (runs/converter/scratch/v5_ss). The step caused wrong edges only with its
    common-mode and differential parts together, and either part alone gave
    none (runs/converter/scratch/diag). The input pair of item 20 gives 0 at
    tt and ff in both modes and at ss at 4.5 GHz. Open: 60 wrong edges remain
    at ss at 6.0 GHz (runs/converter/v6_ss).
19. A converter's phase read against its input wrapped round 0/360° across
    mismatch samples. The converter bench reads the phase between the two
    converters of a port, which sits near zero.
20. An NMOS pair input stage (two pairs with switched tails for the polarity
    select, 1.7 k loads, a 0.47 mA tail and its own 47 µA reference) now
    leads the same inverter chain in place of the tristate first stage. The
    pair rejects the common-mode part of the injection step, which the
    single-ended stage passed. Its tail, loads and the width of stage 0 were
    swept at tt to reach 0.905 of vdd at 1.97 mW (runs/converter/scratch).
    With the step the converter bench counts no wrong edge at tt, at ff and
    at ss at 4.5 GHz, and the dip no longer loses edges at tt (71.2° at
    6.0 GHz, 17.7° at 4.5 GHz). The swing at ss is 0.148 of vdd (6.0 GHz) and
    0.477 (4.5 GHz), and the spread between the two converters of a port
    rose to 7.31° σ (6.0 GHz) and 5.19° σ (4.5 GHz) over 10 samples at tt,
    against 6.31° and 4.08° (runs/converter/v6_tt, v6_ss, v6_ff). The design
    was kept. Open: the swing and step at ss, the dip and the spread.
21. Weak cross-coupled inverters between the chain and a complement chain
    inside the cell (0.5 to 2 µm) slowed every node they joined. The output
    swing fell to 0.74 of vdd at tt at 2.15 mW, and with 1 µm or more no edge
    passed (runs/converter/scratch/v6a_tt_0.5u, v6a_tt_1u). It was not
    adopted.
22. A DC-coupled taper after the pair, biased by one 48 k loop from its third
    stage to its input, oscillated slowly through the loop and stuck for
    several nanoseconds at a time, because each stage gains about 1 at
    6 GHz while the loop sees the full low-frequency gain
    (runs/converter/scratch/v6d_tt). It was not adopted.
23. Stage feedback resistors of 10 k to 27 k behind the pair gave full swing
    at tt (1.0 to 1.03 of vdd) but 16 to 95 wrong edges with the step,
    because the chain turned a 20 mV move of the buffer's mean into
    rail-to-rail moves of the stage means (runs/converter/scratch/v6e_tt_*).
    A higher feedback resistance raises the low-frequency gain, as in item 8.
    It was not adopted.
24. Open: a split-bias output stage, whose two gates are AC coupled
    separately and each biased near its own threshold, needs about ±0.4 V on
    about 100 fF of gate to give full swing at ss (ideal 6 GHz sines, N
    16 µm, P 40 µm, runs/converter/scratch/split_ss.sp). At 1.14 V and
    thresholds near 0.35 V it is an inverter with its own bias and gains no
    more than the self-biased stage, and a CML stage that drove it would need
    about 1.5 mA. It was not built.
25. The converter bench read each converter's phase against the raw zero
    crossings of its tank buffer's output. The converters are AC coupled and
    switch at the crossings of that output about its own mean, so the
    buffer's offset appeared as converter spread: 2.2° σ a pair with every
    converter device free of mismatch (copies of the buffer and both
    converters in one hand run, mismatch kept on chosen devices,
    runs/converter7/scratch). The pair figure now reads each converter
    against the buffer's crossings about its mean over whole cycles, and the
    raw reading is still printed (high_pair_zero_deg, low_pair_zero_deg).
    The limit is unchanged.
26. In the sixth design the DC-coupled output driver and its predriver gave
    about 3.3° σ of the pair spread and the self-biased stages 0 to 2 about
    1.9° σ, while the input pair gave 0.19° σ, because the stage after it is
    AC coupled too (same hand runs). The seventh design AC couples the driver
    through 380 fF and biases it through 27 k, with a 6 and 12 µm predriver,
    and trims the bias to keep 1.98 mW. The pair spread fell from 7.31° and
    5.19° σ to 3.83° (6.0 GHz) and 3.43° σ (4.5 GHz) at tt (4.07° and 3.56°
    on the raw reading), against 0.64° σ (runs/converter7/base_tt, v7_tt).
    Swing at ss (0.150 of vdd), the wrong edges at ss and the dip rows are
    as before (runs/converter7/v7_ss, v7_ff). A PMOS input pair with a
    pseudo-differential decision stage gave no edges, cross-coupled
    inverters without an input pair gave 0.60 of vdd, and dropping a stage,
    a smaller tail, a longer driver and matched feedback resistors all lost
    swing (hand runs at tt, runs/converter7/scratch). Six of the quad
    bench's ten samples at tt on the seventh design read 5.0 to 8.7° (high)
    and 3.9 to 7.3° (low), against 21.49° and 14.89° for 3σ before, and the
    run was stopped there (runs/converter7/v7_quad_tt). Open: each
    self-biased stage gains about 1 at 6 GHz with edges of half a period,
    so 1 to 2 % of strength mismatch between its N and P moves an edge by
    about 1°, and faster edges need more current than 2 mW.
27. The dip rows follow the chain's envelope gain. Each stage gains only 1.2
    to 1.7 at 6 GHz but 4 to 5 at the frequencies of the dip's envelope, so
    the mean shift of each stage grows along the chain: the edge moved 8°
    at the buffer output, 18° at the input of stage 3, 33° at d and 60° at
    the output (hand runs of the bench's dip case at tt, runs/dip/probe).
    Pair loads of 2.5 k with a 96 fF XC3 (variant A) gave 49.2° at tt, and
    with XRF4 at 9 k as well (variant B) 42.9°, but both took the tt swing
    at 6 GHz below its row (0.891 and 0.889 of vdd), and at ss the dip still
    lost edges (runs/dip/varA_tt, varB_tt, varA_ss, varB_ss). A 40 % wider
    pair tail gave 41.0° and 0.966 of vdd at 2.29 mW, over the 2 mW budget
    (hand runs under runs/dip, not kept in a folder of their own). The tank
    buffer alone moves its crossing by 8.4° (rise) during the dip
    (runs/dip/probe2), so a converter that copied it exactly would still miss the 1° row.
    Neither variant was adopted.

4 Logic and co-simulation
=========================

1. ``before`` is a SystemVerilog keyword, so a register bench failed to parse.
   The variable was renamed.
2. Icarus rejects constant selects inside always blocks in the drift logic. That
   logic moved to continuous assignments.
3. A measure named like a node (``o0``) shadowed ``v(o0)`` and later measures
   failed. Measures now have names distinct from nodes.
4. A measure placed exactly on a clk_ctl edge read the code before its update.
   Measures now sit midway between rising edges.
5. Eight summed 16-period windows of the band search could each be off by
   the same count when the ring sat near a multiple of the reference, up to
   8 counts (0.5 %), and the search landed up to 0.6 of a coarse step off.
   Each trial is now one contiguous 128-period window, with wraps counted
   from a synchronised count[7].
6. The PLL step took up to 8 µs, because the detector's ±2 ns range against
   a slope of 1.33 ps a cycle for each code let the integral path overshoot
   by up to 27 codes. A 12-code proportional gear runs first, and the
   integral path is then loaded with the mean fine code of the second of
   two mixed windows.
7. The watchdog fired at power-up, because clk_ctl leaves reset 8 divided
   edges after div_clk starts. It now arms at the first clk_ctl toggle it
   sees.
8. lock glitched high when the reference returned, because the watchdog
   flag cleared one cycle before the sequencer cleared lock. lock and err
   are also gated by the clk_ctl copy of the flag.
9. The fine code carried its proportional step into injection for one
   cycle. Injection now starts one cycle after the freeze.
10. A skew walk that started on the wrong side of the port 2 crossing ended
    saturated, with the fine code 5 codes off. The walk now starts at 0.
11. HANDOFF reset to 30 fine codes a coarse step, where the blocks bench
    measures about 48 at tt, so every hand-off landed about 18 codes off.
    The reset value is now 48.
12. The PLL step could carry the integral past a fine end and hand the
    coarse code back and forth, and a target half-way across a coarse step
    locked only after 23.03 µs (high) and not within 24 µs (low) in
    runs/logic/bench0. Hand-offs now happen in the tracking gear only, the
    PLL step clamps at the fine ends, and the same targets lock after
    15.40 µs and 15.99 µs (runs/logic/bench2).
13. The tracking fine code was the integer part of the integral, so in lock
    it toggled on a large share of the 62.5 MHz updates, inside the
    injection bandwidth. The base code now holds until the integral lies a
    quarter code outside it.
14. Injection, mode and the preset codes changed on three different edges
    at a mode change, so for one cycle the ring injected in the new mode on
    the old codes. Injection now drops one cycle ahead, and the mode and
    the codes change together on the next edge.
15. The sense input reached the sequencer without a synchroniser. It now
    passes two flops.
16. A re-centre of the PLL step after one window at a fine end also fired
    on the integral path's overshoot from a start far from the zero-drift
    code. With 52 fine codes a step and a target 0.6 step below a code,
    tb_acquire moved the codes from 19 (zero-drift fine code 52.8) to
    20/0. The re-centre now needs two such windows in a row.
17. The drift bandwidth was read at one fine code of drift, but a quarter
    code is slewed through sooner, and under the hysteresis the code's
    limit cycle locks to a drift near its rate (section 9, item 22). At the
    recorded tt parameters the model reads 478, 460 and 122 kHz (high mode)
    and 523, 406 and 140 kHz (low mode) at 0.25, 0.5 and 1 code with shift 7
    (runs/logicbench/model/figures2.log), 630, 245 and 60 kHz and 298, 156
    and 70 kHz with shift 8 (runs/main/drift/s8.log), and 118, 117 and
    32 kHz and 159, 57 and 35 kHz with shift 9 (runs/main/drift/s9.log),
    against 200 kHz. A GAIN_SLOW reset of shift 9 alone slowed the lock
    cases of the logic bench, with 22 unlisted misses and locks up to
    23 µs (runs/main/logic9). The slow gear now runs at shift 7 until lock
    is declared and at GAIN_SLOW's shift, reset 9, once locked. On the
    stand-in parameters every lock time of the logic bench is unchanged
    (runs/lockgear/gear against runs/lockgear/base). In lock the integral
    path slews at 0.12 fine code a microsecond, so drift_past_band_high,
    which ramps the ring by 0.75 code a microsecond, now loses lock on the
    edge count at codes 63/47 before both codes reach their end, and
    handoff_drift still misses.

5 Behavioural loop
==================

1. The behavioural ring started in the low mode, because a negative conductance
   at each port gives gain in both modes. Mode cells that sense one coil and
   drive the other now give gain only in the wanted mode.
2. Setting only the port voltages at the start excited both rotation senses,
   and the I-to-Q lead crept from 41° to 80°. The coil currents of the wanted
   sense are set as well.
3. A 20 mS switch gave β of about 0.13 and a 150 mS switch crushed the ring into
   slips. 60 mS gives β of about 0.3.
4. A start error of +30 ps slipped to another lock point, because the pulse
   distorts port 1 and the pull-in is not symmetric. The run starts at −30 ps.
5. A fine-code step stopped the run with "timestep too small", because the bank
   was a sense capacitor with a scaled current. It is now a charge-based element.

6 Dividers and counter
======================

1. The latches of cml_div2 never toggled, because the input mux gave only
   ±0.28 V of clock and the latch tails never fully switched. The mux runs at
   600 µA with larger loads and a 0.1 V drop at the top to centre the clock.
2. At ss the idle polarity pair halved the clock swing, because its floating
   tail carried charge between the two inputs each cycle. Both pairs now share
   one tail, with a small switch at each pair's sources.
3. An input common mode of 0.8 V left the mux tail in triode at ss (0.11 V).
   The input is AC-coupled and biased again to 0.79·vdd inside the cell.
4. A noiseless simulation stayed at the balanced operating point of the latch
   pair. One slave load resistor is 2 % longer.
5. At ss and 2 GHz, and at ff, 125 °C and 1.14 V from 1.5 to 3.5 GHz, the
   balanced state was stable and the divider did not start. The hold pairs were
   widened from 5 to 6 µm and the mux loads lengthened from 3.1 to 3.8 µm.
6. The ÷3 of the first 2/3 cell failed at 3.6 GHz at ss because one flop's
   input inverter also drove the next cell's clock. A separate clock inverter
   and wider stage-1 PMOS fixed it.
7. Charge sharing corrupted the first retimer, whose clocked PMOS sat at the
   supply side of the stack. The clocked PMOS now sits next to the output node
   in every first stage.
8. The first retimer raced a cell output that switched on the edge it sampled.
   The cells are now clocked two gates after the retimer clock.
9. Retiming on the rising edge left 27 to 40 ps of setup at 3 GHz and ss. Cells
   2 and 3 and the first retimer now run from the falling edge of the first
   cell's second flop, which gives 116 ps.
10. The first cell failed at 3.6 GHz at ss once its output also drove the
    retimer clocks (it reached only 0.8 V). It now drives one inverter.
11. TSPC ripple bits lost their count within 1 to 5 µs at 125 °C with their
    clock stopped high, and a keeper fought the evaluation. Bits 1 to 7 of
    freq_counter are static master-slave stages.
12. A NOR clock gate left the gated clock at 0.45 V at ss, so bit 0 never
    toggled. The gate is a NAND and an inverter.
13. clr left bit 0 at 1 at ss and ff, because the 1 µm clear device lost to the
    2 µm precharge PMOS. The clear device is 3 µm.
14. The sync flop and bit 1 of the counter shared a node name, found from a
    wrong count. The node was renamed.
15. At ff, 125 °C and 1.14 V the cml_div2 latches lost their state between
    clock edges below 6 GHz, and at ss they could not follow above 7 GHz.
    The hold pairs went from 6 to 9 µm, the latch tails from 400 to 500 µA
    with 1.2 k loads, and the mux to 800 µA into 0.8 k. Open: at ss it
    divides only up to 7.2 GHz at 125 °C and 6.0 GHz at −40 °C and 1.14 V
    (dividers bench, 0.3 V at the port).
16. A divider that clocked the latches straight from the coupling
    capacitors, with the polarity select at the output, still failed
    7.5 GHz at ss and 3.5 GHz at ff and 125 °C, and was dropped. Its first
    netlist put the master's track pair on the wrong slave polarity, which
    left both latches holding one state.
17. The first TSPC cell missed edges at 3.6 GHz at ss, at both temperatures.
    Its first flop was made stronger (precharge stack 3 µm, evaluate 1.5 µm,
    pull-up 2 µm).
18. At ss and −40 °C the divider bench found no operating point, because
    gmin and source stepping failed on the dynamic TSPC and counter nodes.
    A 1 GΩ shunt on every node of the bench (option rshunt) fixed it.
19. The first divided period after start-up can be one input period short,
    so the divider check starts at 5 ns.
20. At ss and −40 °C the converter on the cml_div2 output gave only
    0.22 to 0.89 V at 2.25 GHz, so tspc_div and freq_counter got no clock in
    the chain there. On a clean clock both work at every corner and
    crossing (tspc_counter bench). These figures came from the earlier
    converter, and item 23 replaces them.
21. The chain's miss at ss in section 9, item 12, where the converter on
    the cml_div2 output swung 0.01 of vdd, came from blocks runs on the
    converter with the inverter input (runs/drift/blocks_ss,
    runs/model/blocks_ss2). With the pair input of section 3, item 20, the
    converter's output swings −0.01 to 1.15 V at ss and 125 °C from 3.5 to
    7.5 GHz at the port, and tspc_div divides by 24 and 18 wherever
    cml_div2 divides (dividers bench, runs/divider/base_ss). The blocks
    bench's high-mode divider run starts from zero and reads div_clk from
    5 ns. From zero its 50 µA source charges the tail gate line of cml_div2
    (the diode and 36 times its width of mirror gates) for about 7 ns at ss,
    and the cell stays balanced until 7 to 8 ns. From 8 ns it divides by
    23.98 (hand runs of that deck on the current cells,
    runs/divider/hand/blocks_divider_ss, blocks_divider_ss_ib). Open for
    the bench, whose 5 ns settle is shorter than the divider's start,
    although the blocks bench at ss on the same cells printed both lock
    times (runs/fault/clean_ss).
22. At ss and 125 °C cml_div2 ran free near 3.3 to 3.5 GHz and missed 7.2
    and 7.5 GHz, which is also the one miss of tspc_div_ratio at ss
    (dividers bench, runs/divider/base_ss). Its tails were starved, with the
    mux tail at 0.08 V and the latch tails at 0.12 V (1.34 mA against about
    2.0 mA), and the latch gates saw only ±0.13 V of clock from ±0.07 V at
    the mux gates. Wider tail switches with a 0.85 vdd input bias raised the
    mux current but pushed the latch tails to 0.08 V. Without the top drop
    and with 0.59 k mux loads the tails rose to 0.15 V, but the clock stayed
    at ±0.13 V, and larger input MIMs or wider mux pairs did not raise it.
    Hold pairs of 7 µm or latch loads of 1.0 k then divided at 7.5 GHz at
    ss, but at ff, 125 °C and 1.14 V the cell passed 3.5 GHz straight
    through, where its clock was ±0.23 V (hand runs, runs/divider/hand).
    A clock stage between the mux and the latch clock pairs (400 µA tail,
    6 µm pair, 1.2 k loads), mux loads straight to vdd and 7 µm hold pairs
    (candidate a1) divided from 3.5 to 7.5 GHz at ss with no miss of
    tspc_div (runs/divider/a1_ss), met every row at ff and at ff with
    1.14 V at −40 °C and 125 °C (runs/divider/a1_ff), and met the divider
    rows in the bench's tt deck run by hand, outside signoff
    (runs/divider/a1_tt). It drew 2.08 mW at ss against 1.56 mW, 2.36 mW at
    tt and 3.04 mW at ff, 125 °C and 1.14 V.

    Candidate a1 was measured and not adopted. ref_delay's divider replica
    copies the cml_div2 input stage with its top drop and the master clock
    gates on the mux output, so with a1 the replica would no longer match a
    divider path that is one CML stage longer. The replica needs a copy of
    the clock stage, and the ref_delay bench a run at every corner, before
    a1 can go in. The tree keeps the earlier cml_div2. The a1 netlist
    was kept in runs/divider/adopt_later/cml_div2_a1.spice, which was later
    lost, and item 25 builds it again and measures the added delay. Open. Runs made while a1
    was in the working tree carry it in their saved cells: the loop bench's
    runs/agreement/loop_ff2, the spur benches' runs/benchtime/new_ss_high
    and new_tt_low, and the QVCO runs of runs/crossings at all four
    crossings (with cml_div2_load also in the converter runs at ss with bcs
    and ff with wcs).
23. Open: at ss and −40 °C the bias cell gives 31.4 µA on the divider's
    bias line instead of 50 µA (55.5 µA at 125 °C), so cml_div2 draws
    0.89 mA, swings only ±0.23 to ±0.26 V at 5.4 and 6.0 GHz, and divides
    only up to 6.0 GHz with 1.14 V. The converter on its output then gives
    0.25 to 0.88 V (5.4 GHz) and 0.36 to 0.76 V (6.0 GHz), so tspc_div gets
    no clock at 5.4, 6.0 and 7.2 GHz (dividers bench at the crossing,
    runs/divider/base_ss, with hand operating points in runs/divider/hand).
    At 4.5 GHz the chain divides. The clock stage of item 22 reaches
    7.2 GHz there, and tspc_div still misses three points
    (runs/divider/a1_ss).
24. Open: at ss with bcs passives the dividers bench's post stopped on bit
    4 of freq_counter, which sat at 0.656 V, in the nominal and the 125 °C
    sets, after it had read cml_div2 and tspc_div dividing at 5.4 GHz
    (runs/crossings/ss_bcs). In the −40 °C set of that crossing cml_div2
    divided from 3.5 to 7.5 GHz, and tspc_div missed 4 points with a count
    error of 24. These dividers runs used the cml_div2 of the tree. The
    cause of the mid-level bit has not been looked for.
25. The netlist of candidate a1 (item 22) was not kept with the runs, so a1
    was built again from the description in item 22: a clock stage of a
    400 µA tail, a 6 µm pair and 1.2 k loads between the mux and the latch
    clock pairs, mux loads straight to vdd and 7 µm hold pairs. At ss it
    divided from 3.5 to 7.5 GHz with no miss of tspc_div and a count error
    of 1 at 2.08 mW, and at tt it met every row at 2.36 mW. At ss, −40 °C
    and 1.14 V it reached 7.2 GHz and missed 7.5 GHz, with three misses of
    tspc_div (runs/div/a1_ss, a1_tt, netlist in runs/div/cml_div2_a1.sp).
    The clock stage delays the divided edge by 11.7 ps at ss and 11.9 ps at
    tt from an ideal drive (hand deck, runs/div/delay), which ref_delay's
    replica would have to copy. It was not adopted. ff was not run.

7 Injection path
================

1. The pulse at the switch gate was 43 to 71 ps wide at tt. The width steps
   are now two MIMs of 2.3 and 3.2 µm, with the NOR still timing the width:
   42.8 to 54.1 ps at tt and 33.0 to 40.3 ps at ff. Open: 59.2 to 77.1 ps at
   ss (pulse bench).
2. A width set by a poly resistor into a MIM, timed against a gate-delay
   copy of its own path, held 30 to 60 ps at tt, ss and ff. With ss devices
   and bcs passives the copy outran the ramp, and no pulse reached either
   gate. The width is a gate delay again.
3. A falling skew ramp pulled the bottom plates of switched-off MIM units
   below ground and turned their switches on, and the steps came out about
   twice the design and uneven (−66 to +51 ps at tt). The ramp now rises on
   the timed edge.
4. Each switched-off unit still couples through its switch drain, so the
   8-unit and 16-unit carries gave steps 40 % above the others. Both MIMs
   are smaller by the off-state charge of the units below.
5. Narrow pulses lost height in a three-inverter driver chain (0.75 V peak at
   41 ps, tt). The width path keeps the NAND and a single gate driver.
6. Open: 5 bits cannot give steps of 2 ps or less over ±36 ps at every
   corner, because the skew ramp spreads about 1.7:1 from ff to ss. The
   largest step is 2.64 ps (ff), 3.48 ps (tt) and 4.62 ps (ss) (pulse bench).
   The ring of k 0.135 puts port 2's crossing 31.6 ps (high) and 33.7 ps
   (low) from port 1's, so the range could not stay at ±28 ps.
7. Open: ref_clk to the port 1 pulse centre is now 427 ps at tt (569 at ss,
   324 at ff), against about 165 ps before. ref_delay copies the path, so
   the detector sees the same shift, but the longer path adds gate jitter
   that no bench measures yet.
8. A stronger gate drive alone (driver 48/96 µm, NAND 48 µm, a1 driver
   24/48 µm, coupling MIM 15.2 µm, end device 8 µm) narrowed the pulse to
   36.1 to 42.9 ps at tt but lowered its peak to 1.015 to 1.156 V, and at
   code 1 the switch conducted a tenth of its former charge (hand pulse
   deck, runs/injection/hand/a_tt). The end edge starts one gate after a1,
   while the NAND output is still falling, so that output dips only to
   about 0.4 V and the gate pulse is a triangle whose height is set by its
   width. It was not adopted.
9. A full-height pulse, with the end edge taken through two more gates
   after a1, reached 1.35 V but was 110 ps wide at tt, with five times the
   conduction window and twenty times the conducted charge
   (runs/injection/hand/b_tt). The end edge stays one gate after the start.
10. A larger coupling MIM (21.5 µm against 18 µm) did not raise the
    triangle's peak at the same width (1.102 to 1.171 V at tt), because it
    loads the driver as much as it lifts the gate (runs/injection/hand/h_tt).
    It was not adopted.
11. With the stronger drive, an 18 µm coupling MIM, a 7.5 µm end device and
    width MIMs of 1.6 and 2.2 µm, the widths were 39.3 to 42.7 ps (tt),
    30.4 to 32.7 ps (ff) and 54.3 to 59.4 ps (ss), every code inside 30 to
    60 ps (pulse bench, runs/injection/pulse_tt_g, pulse_ff_g, pulse_ss_g).
    The pulse was also lower (1.128 V at code 1, tt, against 1.161 V), and
    the injection strength fell with it. β at code 1 and tt was 0.209
    (high) and 0.143 (low) against 0.275 and 0.197, and the injection
    bandwidth fell to 6.1 MHz (blocks bench, runs/model/blocks_tt, against
    runs/drift/blocks_tt). The cell was put back to the pulse of item 1.
    Open: within the 60 ps limit at ss the triangle cannot be made taller,
    so the width limit caps the injection strength at about that of the old
    code 1 (code 3 of this pulse gives β 0.244, high mode, tt).
12. Open: at ss and −40 °C the pulse bench found no operating point
    (gmin and source stepping failed and the transient operating point
    stopped on "timestep too small"), so pulse_width_min and the other
    pulse rows were not measured at that crossing
    (runs/crossings/slow_cold). The pulse rows were read at the other three
    crossings. No remedy has been tried. The pulse deck does not carry the
    1 GΩ node shunt that mended the divider deck at the same crossing
    (section 6, item 18).
13. A width code of its own for each mode (two fields in the width register,
    the low mode at code 2) met injection_bandwidth in the low mode at tt
    (12.60 MHz) and ff (17.15 MHz), but not at ss (8.30 MHz), and the high
    mode at code 1 gives only 7.89 MHz at ss, a miss that the earlier
    least-margin figure hid (blocks bench, runs/injection/blocks_w2_tt,
    blocks_w2_ss, blocks_w2_ff). At code 3 the low mode reached 10.87 MHz
    at ss, but the model did not lock within 24 µs, because port 1 alone
    injects with β = 0.032 there and the trim ran to its end
    (runs/injection/blocks_w3_ss). Code 2 also made the logic bench's low
    lock case end its trim at 3 against the model's 4.2
    (runs/injection/logic_w2), and raised the in-lock low-mode quadrature
    from 5.59° to 8.57° (tt) and from 12.4° to 19.86° (ss)
    (runs/injection/spur_low_w2_tt, spur_low_w2_ss). The change was not
    adopted, and the tree keeps one width code for both modes.
14. At ss the gate pulse is a low triangle, so the switch has little drive at
    its peak (items 8 to 11). The pulse is coupled through a MIM onto the
    rest level, so a rest level of 1/2 instead of 2/5 of vdd (six equal
    rhigh units in place of five) raised the gate peak from 1.14 to 1.23 V
    at ss. The blocks bench at ss then gave 12.96 MHz (high) and 10.27 MHz
    (low) against 7.89 and 4.67, which meets injection_bandwidth there,
    with drift bandwidth 88.3 and 82.8 kHz and lock times 13.82 and
    17.14 µs (runs/inj/rest_half_ss, netlist in
    runs/inj/inj_switch_rest_half.sp). The ring moved by −0.03 %. It was
    not adopted: tt and ff, where the row read 21.55 MHz and may now pass
    25 MHz, the QVCO, pulse, spur, ref_delay and logic benches were not
    run, and the resting switch sits 0.1 vdd closer to a port's low swing.

8 Closed loop on transistors
============================

1. Source stepping found no operating point for the whole loop while the logic
   pins started from zero. Every pin now starts at its reset level by .ic.
2. d_cosim drives zeros until its first step, so the pins that reset high
   were low through the operating point. A digital hold keeps them high for
   the first 100 ps.
3. With the power-on timer starting at 0 V, por_n released near 25 ns at tt,
   which lengthened every loop run. Holding por_n low through the operating
   point stopped source stepping at tt, and a timer started at 0.5 V or more
   could settle with por_n already high. The timer now starts at 0.4 V by
   .ic, 0.45 V below its trip point, and por_n releases near 14 ns.
4. The probe enabled injection up to three periods before the logic did, so
   the start error fell to 22.5 ps (tt) and 6.1 ps (ff). The probe of the
   whole run now runs the logic and stops after the first pulse that the
   logic enables, and the placement counts the clk_ctl edges from por_n to
   that pulse. The whole tt run then started at 33.3 ps for an aim of 30 ps.
5. The ring of the loop ran 740 ppm above the QVCO sweep at the same codes
   (6.00445 against 5.99989 GHz at tt), because the sweep had an ideal bias
   and lighter buffer loads. The QVCO bench and the loop's preset sweep now
   load the ring exactly as circuits/qclk.sp does, and the loop bench read
   +33, −28 and −119 ppm against the QVCO bench at tt, ss and ff, 4 to 7 ns
   after start (loop bench, two-run form, 40 steps a cycle).
6. A loop corner took about 31 minutes. The loop bench now runs the
   specification's two-run form in 13 to 15 CPU minutes a corner, and the
   whole transistor run is ``make loop CORNER=...``.
7. A fit of the model's sine law to a 20 ps step gave β of 0.56 at tt
   against 0.33 with a linear law, because the ring corrects 20 ps by the
   same share as a small error. The behavioural ring uses the linear law.
8. At ss the operating point was found by source stepping after gmin
   stepping failed, but the run was rejected on the word "failed". Stepping
   warnings before a found operating point are no longer read as a failure.
9. After a 20 ps reference step clk_i lost one edge in the period after the
   pulse at tt, while div_clk kept exactly 4 ns (check run of the loop
   bench). The converter passed no edge for that cycle (section 3, item 10).
   With the converter's input pair (section 3, item 20) the check run counts
   24 clk_i edges in every period, and the loop bench locks at tt
   (runs/converter/v6_loop_tt).
10. Placed from the bbpd balance point, 38 ps off the pulse centre at tt, the
    behavioural start error came out at −14 ps for an aim of +26 ps. The
    placement now starts from the crossing that injection holds.
11. The behavioural ring ran 30 ppm slow at a 0.5 ps step, because it
    integrates its phase with the trapezoidal rule. A probe corrects its
    frequency once before the run.
12. At fixed codes the ring's frequency climbed about 400 ppm between 14 and
    40 ns after start (probe of the whole run at tt), and the lock point
    drifted during the check run. The free-running ring climbs about
    4 ppm/ns from 6 to 45 ns after start, by 150 ppm at tt (coarse 32,
    fine 32, runs/model/drift_tt) and 158 ppm at ss (coarse 23, fine 20,
    runs/model/drift_ss). At tt it climbs alike with the bias cell and with
    an ideal 50 µA bias, so the climb is the ring's own. The bank nodes
    behind their 22 to 44 k resistors settle over tens of ns and are the
    likely source, which was not isolated. The logic starts injection
    microseconds after start, but the check run starts it at 7 ns, so the
    loop bench now runs the loaded ring at the preset codes beside the check
    run and gives the model that climb period by period
    (runs/model/loop_tt2).
13. At ss the pulse pulled a 20 ps error by about 1 ps a period, so the
    settling run did not settle in 50 periods and the whole run at ss
    wandered 6 ps. The check run took its skew code from a fixed 2 ps step,
    but pulse_gen's step is 3.3 ps at tt and 4.1 ps at ss, so the port 2
    pulse sat about 21 ps (tt) and 34 ps (ss) ahead of port 2's crossing
    (runs/model/loop_ss). The code now comes from the measured shift of
    every code at the corner (the blocks bench's timing run of the reference
    path). At ss code −8 then moves the port 2 pulse by −33.5 ps against
    port 2's crossing at −32.7 ps, the check run counts 24 clk_i edges in
    every period, and the settling run locks in 42.0 ns from 25.3 ps
    (runs/model/loop_ss2). The loop also locks at tt and ff
    (runs/model/loop_tt, loop_ff).
14. At ss the loop bench stopped on the settling run's failure, and signoff
    voided every figure of the bench (runs/model/loop_ss). A settling run
    that does not settle, or cannot run, now gives locked = 0 when a run
    shows no lock, and a model comparison that cannot be made leaves only
    its own row unprinted. The check run goes on without the divider path,
    which only the settling run needs. Only a failed simulation or a lock
    that no run decides fails the bench.
15. A correction law with an even and a cubic term, fitted to two pulses at
    about ±2 ps and four at 15 to 25 ps (the blocks bench's injection run,
    and the same pulses at the loop's codes), made the agreement worse at ss
    (4.9 to 16.5 %, and 25.9 % with the climb), because the pulses reached
    −24 ps about a lock point near −4 ps, beyond the check run's range,
    where the correction falls to 0.07 of the error (hand evaluation of
    runs/model/loop_ss2 by runs/model/compare2.py). The large pulses also
    moved the next configuration's β (beta_one_high_w2 from 0.177 to 0.137,
    ss). The law was dropped, and the model keeps the sine law.
16. Open: with the right skew code and the ring's own climb the model agrees
    within 3.93 % at tt (runs/model/loop_tt2) and 16.9 % at ss (hand
    evaluation of runs/model/loop_ss2 with its own climb run, the bench not
    rerun at ss in its final form). At ff, without the climb, it missed by
    47.2 % (runs/model/loop_ff). There the edge runs on by 3 to 6 ps a
    period after the second step, and the first correction after it is 0.56
    of the error against 0.2 after the first step, more than a free-running
    climb of the size seen at tt and ss explains. ff was not rerun with the
    climb.
17. In its final form at ss, with the skew code of item 13 and the ring's
    own climb (+173 ppm), the loop bench gives an agreement of 16.21 % and
    locks (24 clk_i edges in every period, settling in 42.0 ns from
    25.6 ps, runs/agreement/loop_ss). Without the climb the same track
    gives 4.5 % (hand evaluation with runs/model/compare4.py). At ss the
    transistor edge after the second step shrinks by close to 0.8 a period
    and shows no drift of the lock point, while at tt the climb takes the
    error from 11.5 % to 4.0 % (runs/model/loop_tt2). Open: why the climb
    that fits tt overstates ss, where the row is met with the least margin.
18. At ff the model missed by 47.2 % in item 16 (runs/model/loop_ff). That
    run had the triangle gate pulse of section 7, item 11 in pulse_gen, and
    the miss was first read as that pulse plus the missing climb. Hand
    evaluations of its track gave 28.0 % with the climb, and 14.5 % with
    the climb and the committed pulse_gen put back
    (runs/agreement/oldff_pulse, runs/agreement/compare_track.py). The
    bench on the current circuits, with the climb, then agreed within
    8.07 % (runs/agreement/loop_ff), but a second run on the same codes and
    skew code ran on again and missed with 22.73 % against the 20 % limit
    (runs/agreement/loop_ff2), so that reading was wrong. The runs whose
    edge runs on by 3 to 6 ps a period after the second step
    (runs/model/loop_ff and runs/agreement/loop_ff2) have div_clk rising
    2.93 ns after the reference edge, and in them about 1 mA of supply
    current fades away from 23 ns on while the ring runs up to 700 ppm
    faster between pulses. The pulse and ref_late timing stay put, but the
    ring's bias line ib0 sags by 7 mV, the divider's ib5 by 6 mV, and port
    1's buffer swing falls by 11 % (runs/agreement/ff2_probe). The runs
    that do not run on (runs/agreement/loop_ff and oldff_pulse) have
    div_clk at 1.25 ns and a flat supply current. The divider's start state
    is free in the check run, so the model's figure at ff is 8.07 or
    22.73 % by that state. The loop_tt2 and loop_ss runs are in the late
    state and show the same fading current, which the ring's climb in the
    model partly absorbs. runs/agreement/loop_ff2 carries the cml_div2 of
    section 6, item 22, which the tree does not keep, and runs/model/loop_ff
    the tree's cml_div2. Open: why the bias moves in one divider state and
    not the other has not been run, and the check run does not yet start
    the divider in a named state.
19. The skew timing and climb runs of items 12 and 13 brought the loop
    bench to 26.5 CPU minutes at ff on a loaded machine
    (runs/agreement/loop_ff), against 15 in the bench budget. The climb run
    now runs at 20 steps a cycle, which moves the climb, read against the
    run's own start, by 3.8 to 7.8 ppm of 100 to 225 ppm and the model's
    error on loop_ff's track by 0.4 points (hand runs,
    runs/agreement/climb_step20). The skew timing run measures only the
    codes that the mean step can put nearest the port 2 offset and one
    more on each side (12 codes instead of 17 at ff), and every code on
    that side when the nearest code ends the window. The chosen code was
    the same in every run (−13 at ff, −8 at ss). The two runs took 0.7 and
    1.9 minutes wall at ff, against 1.4 and 5.3, and the bench 19.2 CPU
    minutes at ff and 17.6 at ss (runs/agreement/loop_ff2, loop_ss). Open:
    the preset sweep and the check run, which were not changed, make up
    the rest.
20. The supply current that faded in the check run of item 18 came from the
    bias cell's power-on timer. The check run started it at 0.4 V by .ic,
    as the whole run with the logic needs, and it reached the rail 20 to
    30 ns in, inside the check periods. The bias core's PMOS gate line then
    rose by 10 mV, ib0 sagged by 6.7 mV and ib5 by 5.3 mV, and the QVCO drew
    about 0.5 mA less (a supply probe on each block in a hand copy of the
    check deck at ff, runs/agreement/split_ff). Every block not fed from a
    bias line drew a flat current. The check run and its probe now start
    the timer at the rail, where it stands long before the logic enables
    injection, and the supply current stays flat at every corner. With the
    timer settled the divider's start state no longer matters (a hand run
    with div_clk at 1.25 ns tracks within 0.1 ps, runs/agreement/state_ff).
    The loop bench gives 7.96 % at ff, 13.74 % at tt and 22.16 % at ss
    (runs/agreement/timer_ff, timer_tt, timer_ss), and power at tt is
    31.97 mW against 30.81 mW read in the sag. The ring's climb, which the
    model took from tt and ss runs with the sag in them, now overstates the
    drift: without it a hand evaluation of the same tracks gives 7.82 %,
    6.60 % and 10.57 % (runs/agreement/compare.py). Open: the model keeps
    the climb, because two runs are too few to choose on.
21. The power row read 31.98 mW at tt against 32 with no split by block, and
    the budget lines added to 28.3 mW. Every instance of qclk and qvco that
    draws on vdd now takes its supply through its own 0 V source, written
    into the deck's copy of the two parents, and the logic's pin drivers
    through one more. The loop bench prints each budget line, their sum,
    the rest and the margin. The sum equals the total within 0.0001 mW at
    ss and tt (runs/loop/final_ss, final_tt). The bias line holds the
    reference currents that bias sources into the blocks. At tt and width
    code 1 the check run reads 32.02 mW, over the specification's 32 mW
    (31.98 at width 2 before): the QVCO core 8.70, the banks 0.02, the
    switches' rest dividers 0.10, the tank buffers 3.94, cml_div2 with the
    port 3 dummy input and the converter that clocks tspc_div 4.20 (1.85,
    0.80 and 1.55), tspc_div and the counter 1.41, the four output
    converters 7.87, the reference path and detectors 5.28 (ref_delay 1.78,
    pulse_gen 0.56, the two sense detectors 1.39 each, of which one only
    balances the converters' load), bias 0.50 and the pin drivers 0.00 mW.
    Open: the review asks for 1 mW of margin at tt.
22. The model was judged against a β fitted to the first step of the same
    check run, and the check ran at width code 2 while the logic presets 1.
    The check run now takes the logic's width preset, and the loop bench
    measures the model's inputs in its own run as the blocks bench does:
    the tuning plane from its preset sweep, and β of one and two ports at
    that width from the blocks bench's ring, reference path and fit, with
    pulses at that width alone. The model on those parameters is held to
    both steps. It gives 6.34 % at tt, 9.26 % at ss and 6.22 % at ff, with
    β of two ports at 0.273, 0.207 and 0.392 against 0.285, 0.220 and
    0.385 fitted to the first step (runs/loop/final_tt, final_ss,
    final_ff2). The loop locks at every corner in the two-run form.
23. At ss and width 1 the check run counted 24, 25, 24 and 23 clk_i edges
    in its first periods while the ring kept every cycle (runs/loop/dev_ss1).
    The clk_i edge sat 0 to 20 ps after the reference edge, so the 20 ps
    step moved it from one period into the next and back as the ring
    followed. Cycles are now counted between marks moved half a ring period
    off the clock's mean place, and the same run counts 24 in every period.
24. The loop bench took 24.2 CPU minutes at ss with the injection run of
    item 22 (2.1 minutes), under a load of about 10 on 8 cores
    (runs/loop/dev_ss2), against half its 40-minute time-out. The preset
    search now reads the band ends of each coarse code tried, without the
    run at mid fine (6 runs instead of 7 at tt and ss), over 8 ns instead
    of 11, and the QVCO deck runs of the sweep and the climb run use KLU,
    which gave the same ring frequency to 0.03 Hz in 17 % less CPU
    (runs/loop/klu_ab). On the whole qclk deck KLU gave crossings within
    0.05 ps in 9 % less CPU at tt, but found no operating point at ff
    (runs/loop/final_ff, runs/loop/ff_op), so those decks keep the default
    solver. The tt and ss runs of final_tt and final_ss still ran their
    qclk decks with KLU. The behavioural ring
    is raised by the trapezoidal rule's own slowing, tan(πfh)/(πh), in
    place of a second probe. Open: the bench took 22.3 CPU minutes at ss
    under the same load (runs/loop/final_ss), against 20, of which the
    check run and its climb take 11.6, the preset search 4.7, the check
    probe and skew run 2.7, the injection run 1.9 and the settling run 1.3.
25. The whole transistor run at tt started one divider state off
    (``make loop CORNER=tt DIVIDER_OFFSET=1``, commit ca9e43e with the logic
    of f8eb7f3, width code 1, runs/loop/whole_offset, 64.0 CPU minutes)
    placed the divided edge 166.6 ps ahead of ref_late at lock. Injection
    pulled clk_i in from a start error of +36.0 ps and it stayed within
    3 ps of its final place from 45.7 ns after enable, at coarse 31 and
    fine 26, with 31.998 mW. The bbpd read 1 at every reference edge of the
    last 20 periods and the fine code did not move, and lock was not
    declared, because the edge still crept by 0.1 ps a period at the end
    and wandered 4.58 ps over the last 20 periods against 3. Open: the
    transistor run presets the logic into tracking, so it cannot show the
    PLL step that picks the divider state, and at width 1 the whole run
    is too short for its edge to settle.

9 Block measurements and model
==============================

1. Bank codes switched within one run read wrong, because an open
   coarse-bank switch needs tens of ns to reach its divider bias, so coarse
   32 and 16 read the same frequency. The blocks bench makes one run a code
   pair.
2. The phase jump of a pulse, read on the cycle right after it, was several
   ps off, because the ring runs fast while its amplitude recovers. The
   phase is read just before each pulse, and the change over the period is
   taken.
3. Injected at a reference taken from the tuning plane, the ring sat 164 MHz
   off. The bench injects at a measured code pair, with the reference at 1/N
   of the measured frequency.
4. With the switch gates tied to 0 V the tuning runs read the ring 4.3 MHz
   high. The gates are left to their own rest divider.
5. A first pulse at a random ring phase left errors near a quarter period,
   and the fit failed. The first pulse is placed on the crossing that the
   tuning run predicts.
6. The transistor correction law is not symmetric (strong for a ring that
   crossed before the pulse centre, weak for one behind it), so with ±10 ps
   swings a frequency bias could not be told from the lock point. The bench
   swings ±2 ps and fits a straight-line slope. The model keeps the sine
   law.
7. The timing deck stopped with "timestep too small" at a 4 ps maximum step,
   and took 5 minutes at 2 ps. A 20 ps maximum step runs it in about 20 s.
8. With the new tspc_div the divider deck found no operating point and the
   pseudo-transient hung. It starts from zero (uic).
9. The model's drift test wandered with the random divider state and
   rotation. Plant.align_divider() sets the state that the PLL step leaves.
10. Open: the injection bandwidth at width code 1 is 8.7 MHz in the low mode
    at tt and 4.5 MHz at ss, where the pulses peak only 0.55 V above the
    gate's rest level (blocks bench). A half-width injection switch raised β
    (0.346 and 0.281, tt) instead of lowering it, because the gate drive
    through the coupling MIM limits β, not the switch's on-resistance.
11. With the tt figures of the blocks bench as the model's defaults the
    logic bench did not lock in either mode. The trim saturated at 0 against
    a null of −30 codes, because ref_late followed the divided edge by 32 to
    39 ps (high) before trim, and the skew walk then ended at its top code.
    With ref_delay's divider replica (section 2, item 12) the blocks bench
    at tt gives −2 to −15 ps before trim, and the logic bench locks in both
    modes (11.3 and 11.6 µs). Open: its case across_coarse_step_2of4_low
    does not lock within 24 µs.
12. A divider that did not divide (the high mode at ss, where the cml2cmos
    on the cml_div2 output swings 0.01 of vdd) made the blocks bench exit 1,
    and signoff voided every figure of the bench (runs/model/blocks_ss).
    Such a miss now leaves only that mode's skew and lock time unprinted,
    with the converter's smallest swing, so their rows fail as not measured
    and the others are judged (runs/model/blocks_ss2). Every divided period
    is checked, not the median.
13. At a tracking shift of 6 the model read a drift bandwidth of 202.6 kHz in
    the low mode at ss. The reset of GAIN_SLOW is now shift 7, which gives
    86.3 kHz (tt), 97.8 kHz (ss) and 56.0 kHz (ff) (blocks bench,
    runs/drift/blocks_tt, blocks_ss, blocks_ff). The integral path then
    slews at 0.49 fine code a microsecond, and the logic bench's case
    handoff_drift, which ramps the ring by 0.75 code a microsecond, loses
    lock before the hand-off (runs/drift/logic). It passes at shift 6
    (runs/drift/logic_shift6). Open: the case is a listed miss of the logic
    bench, and since the lock gear of section 4, item 17, the slow gear
    tracks at shift 9 once locked.
14. A fine bank with the coarse bank's MIMs was proposed as the circuit
    fault on the drift bandwidth, but at shift 7 the integral path's slew
    bounds the figure whatever the plant, and the model gave 97 to 108 kHz
    for four to sixteen times the fine gain (runs/drift/proto2.log). The
    fault reverses the fine bank's bit order instead, which leaves a fine
    gain of 0.069 MHz a code in the high mode against 0.465, and the drift
    filter no longer follows a 5 kHz drift in the low mode (blocks bench on
    a patched copy, runs/drift/fault_tt).
15. That fault could not be set against drift_bandwidth. The row is a
    maximum and its measurement swings the ring by one fine code, so a
    weaker bank lowers the figure, and in the low mode the model's filter
    did not follow at 5 kHz, which stopped the blocks bench, a crash rather
    than a catch (runs/drift/fault_tt). The fault is now set against
    lock_time_low. The logic around the model of the patched copy does not
    lock within the logic bench's 24 µs in either mode and ends in the
    PLL step's second gear, so the blocks bench prints that length as the
    lock time, a lower bound, and says so. The clean copy locks in 13.56 µs
    (tt), 15.22 µs (ss) and 14.97 µs (ff) in the low mode
    (runs/fault/clean_tt, clean_ss, clean_ff), and the patched copy reads
    24 µs at each corner (runs/fault/fault_tt, fault_ss, fault_ff). A drift
    filter with no bandwidth inside the search now leaves its figure out
    with the reason instead of stopping the bench. The signoff faults check
    itself has not been run with this fault. On those parameters a fine
    gain of 0.8 to 1.1 times its own still locks at tt, but the lock time
    moves by up to 3 µs for 5 % of fine gain (ff, low mode), so a small
    shift of the ring can take the row near its limit (model runs,
    runs/fault/scan_clean.log).
16. With the mode-polarity fault the QVCO bench's post read 0 dB of
    unwanted mode and then stopped on the uneven crossings of the low-mode
    carry runs, so signoff voided every row, a crash rather than a catch
    (runs/fault/qvco_fault_tt). A mode whose carries cannot be read now
    leaves band_overlap out with the reason. On the patched copy the bench
    then missed unwanted_mode with 0 dB and low_band_bottom with
    5.386 GHz, the low mode running at the high mode's frequency
    (runs/fault/qvco_fault_tt2), against −64.74 dB on the clean ring at tt
    (runs/qvco/e1_tt).
17. The clean-clone sign-off took 75 minutes, 48 of them the rows and 25 the
    faults (clean-clone CI of ed27e09). The faults check starts after every other check and gives each
    of the three faults two cores, so a fault on a three-corner bench ran
    in two rounds (qvco about 2 × 11 and blocks 2 × 12.5 minutes; signoff's
    sources read, runs/benchtime). Each of those two faults is now judged
    on a row of its own at tt on the same figure (unwanted_mode_typical,
    lock_time_low_typical), which shares the spec check's run, and the
    project's sections run longest first. The faults check then took 648 s
    and the whole `.ci/run` 61 minutes, one over the aim (clean-clone CI of
    89b8f30). The rows still took 2879 s. A split of the QVCO bench would
    halve the mode-polarity fault's run, but the locked rows read both the
    overlap and the unwanted mode from the one bench, qvco. Open.
18. The lock-time rows came from one start, seed 1 at a target in the
    middle of the band, while the logic bench's own targets half-way across
    a coarse step locked only after 23.03 µs (high) and not within 24 µs
    (low) (runs/logicbench/base). The bench's ``--lock-time`` now sweeps
    four targets across a coarse step, both band edges (0.2 % inside) and
    every divider state at the start of the PLL step, and prints the
    largest. On the logic with the hysteresis and the re-centre, with the
    recorded tt parameters, the sweep reads 14.39 µs (high, a start at the
    slow band edge) and 18.44 µs (low, the target half-way across a coarse
    step) (runs/logicbench/sweep3_high, sweep3_low).
19. A case of the logic bench that missed changed none of its figures, so a
    removed loss of lock passed. The bench now prints every case with its
    verdict and ``unlisted_misses``, the misses without a
    ``logic_case_NAME`` row in the pending list, which the row
    logic_unlisted_misses holds at 0. With the search fault every case that
    needs a lock misses (120 unlisted, runs/logicbench/fault2).
20. The logic bench ran on parameters recorded from a blocks run that
    predated the ref_delay, mode switch and detector changes. It now reads
    benches/logic/params_high.json and params_low.json, which the blocks
    bench writes at tt, and stops if either is missing.
21. The model's drift filter left out the hand-off and the gears and had no
    hysteresis. It now follows qclk_drift bit for bit, and a replay of
    20000 cycles of mixed loads, gears, freezes and decisions through
    both agrees on every cycle (tests/test_model.py).
22. With the hysteresis the fine code followed a drift of a quarter
    code with a gain of 2.2 to 2.5 at 300 to 400 kHz (high mode, tt
    parameters, shift 7), because its limit cycle between neighbouring
    codes locks to the drift. Read as the highest frequency still tracked
    within 3 dB, the drift bandwidth is 478 kHz (0.25 code), 460 kHz (0.5)
    and 122 kHz (1 code) in the high mode and 523, 406 and 140 kHz in the
    low mode, against 200 kHz. The code's movement leaves 0.52 ps rms
    (high) and 0.45 ps rms (low) of phase error in lock
    (runs/logicbench/model/figures2.log). Fixed by the lock gear of
    section 4, item 17, which tracks at shift 9 once lock is declared.
23. The blocks bench fed the ring, the tank buffers and cml_div2 from ideal
    50 µA sources and left out bias and cml_div2_load, although its cell list
    named both. The ring and divider runs now take every current from the
    bias cell, enabled from the start with its power-on timer at the rail,
    and the divider run drives port 3's buffer a quarter cycle behind port 1
    into cml_div2_load on ib6, as in qclk. The divider run starts from zero
    (item 8), so the bias cell's nodes start at the operating point of the
    first tuning run. The high-mode ring at codes 32/32 and tt moved from
    5.9755 to 5.9735 GHz (runs/blocks/try_bias/tt_high).
24. With the bias cell, the lock-time sweep and the lock cases the bench
    would have taken about 20 CPU minutes at ss against 15. The earlier
    bench already took 939.6 s at ss on the loaded machine
    (runs/blocks/base_ss), 70 % of it in the two injection runs of 16 pulses.
    A sign-off run now injects at the preset width code alone, the only code
    that the rows and the logic read, and `--all-widths` or `--params-out`
    injects at all four, the preset first (1530 s at tt,
    runs/blocks/gen2_tt). The bench then took 765.5 s at ss
    (runs/blocks/v5_ss). A divider run cut to 13.5 ns read the delay 1.1 ps
    earlier than at 17 ns, because the divider still settles, so it keeps
    17 ns (runs/blocks/v4_ss).
25. Injected at the preset code alone, both pulses of each pair met the ring
    3 to 3.75 ps earlier than aimed, on the weak side of the correction law
    (runs/blocks/v2_ss, v2_tt). The one-port β of the low mode at ss fell
    from 0.041 to 0.009, and the logic around the model locked from 12 of
    24 starts at ss. The earlier run order had met the ring 1 to 4 ps late
    at width code 1 only because the ring's start-up climb had moved it by
    then. The cause is the pulse itself, which comes 808.1 ps after its
    reference edge in the timing run, where the switches sit across quiet
    tanks, and 804.9 ps after it in the injection run (ss, width code 1,
    runs/blocks/v3_ss). A probe run of the first pulse now reads the miss
    (−3.38 ps high, −3.42 ps low at ss) and the injection run's reference
    is moved by it, so each pair lands at +2.5 and −3.5 ps. Open: around
    the crossing the low mode's one-port β at ss is 0.015 (lock range
    0.29 MHz), and the logic does not lock in that mode within 24 µs from
    most starts of the sweep (runs/blocks/v3_ss).
26. Read at a quarter and a half fine code of drift as well as at one code,
    the hysteresis filter's bandwidth is 1497 kHz (high) and 608.5 kHz (low)
    at a quarter code at ss, against 147.6 and 147.1 kHz at one code
    (runs/blocks/v3_ss). The model's search notes that the code's own limit
    cycle locks to a drift near its rate. With the lock gear at shift 9
    (section 4, item 17) the bench's function gives 298.1 kHz (high, a
    quarter code) at tt and 189.9 kHz at ss on the parameters of
    runs/blocks/gen2_tt and v5_ss (runs/blocks/merged). The blocks bench of
    the clean-clone CI of fc320b5 reads 168.0 kHz (tt), 189.9 kHz (ss) and
    124.3 kHz (ff), so the row is met.
27. On the parameter files that the blocks bench generates at tt
    (runs/blocks/gen2_tt) the logic bench no longer locks in the low mode,
    and lock_high ends at trim 0 against a null of −4.1 codes
    (runs/main/logic_gen). The blocks bench reads ref_late 18.0 ps (high)
    and 29.3 ps (low) after the divided edge at width code 1, against
    −6.7 and 11.3 ps in the parameters recorded before, and its earlier
    form with ideal 50 µA sources read 20.3 and 36.8 ps at ss
    (runs/blocks/base_ss), so the bias cell is not the cause. The ref_delay
    bench reads 7.62 and 1.28 ps before trim at tt (runs/quad/ref_delay_tt),
    and the transistor loop locks at every corner, so the two benches
    disagree by 10 to 28 ps on the divided edge. The trim reaches about
    ±12 ps at 1.49 ps a code. In the clean-clone CI of fc320b5 this left
    lock_time_low without a lock at every corner, lock_time_high at
    21.96 µs (tt) and without a lock at ff, and the logic bench's lock rows
    missed. Open: which bench's divided edge is right.

10 Spur bench and in-lock quadrature
====================================

1. At 64 points a cycle the 63rd and 65th harmonics of the square clock
   aliased onto the reference sidebands, and a −43 dBc spur read 0.6 dB high.
   The record is resampled at 512 points a cycle.
2. After a step of the top fine bits the ring overshoots by about 10 MHz and
   settles over about 3 ns, so the free run read fine code 37 above code 29.
   Each segment waits 4 ns after a step.
3. Pulled in from an arbitrary phase the lock needed 18 periods to settle.
   The first reference edge is placed so that its port 1 pulse meets a
   crossing of the free-running ring, and 10 periods of warm-up serve.
4. The lock point drifts by about 0.15 ps a period 50 to 100 ns after start,
   as the ring's bias settles. A 1 ps limit on the movement of clk_i over the
   record stopped the tt run at 1.26 ps. The limit is 2 ps, because the drift
   moves neither the adjacent pairs nor the sidebands.
5. The pulse run's 0.6 ns window missed the pulses once the pulse_gen delay
   grew to 620 ps. The window is 1.5 ns.
6. Open: each pulse takes too much energy out of the tank. At width 2
   port 1's swing dropped by 37 % at each injection, the spur was −21.2 dBc
   and the outputs swung by up to 54° (tt). At width 1 the spur is −37.7 dBc
   (tt) and −37.6 dBc (ss), and the in-lock error is 11.8° (tt, high),
   18.6° (ss, high) and 36.4° (tt, low). At ff it is −40.9 dBc and 3.75°.
   The energy taken grows faster with the width than the phase correction,
   so narrower gate pulses with a lower switch resistance are the likely
   fix, against the low mode's need for width 2 or more to reach 10 MHz.
7. Open: the converters roughly double the ports' in-lock error, with Q and
   Qb moving in opposite directions (section 3, item 10).
8. Injecting all four ports, with the T2 pulses a quarter cycle after T1's,
   gave 32.2° against 9.1° at the outputs (tt, width 0), and the zero-drift
   code changed the error by less than 1°. Injection stays on T1.
9. At width code 1 the spur was −38.62 dBc at tt
   (runs/injection/spur_tt_base), although the lock centres both pulses
   within 0.5 ps of their crossings (+0.3 ps on port 1, −0.4 ps on port 2),
   so the energy taken does not come from an offset. Port 1's swing dips 3 % and port 2's 5 % at each pulse,
   against 37 % at code 2 (item 6). Open.
10. The pulse of section 7, item 11 gave −42.45 dBc and 4.93° of in-lock
    error at tt at code 1 (runs/injection/spur_tt_g), against −39.88 dBc and
    7.40° for the pulse as built on the same netlist
    (runs/injection/spur_tt_a, benches/spur.py on a frozen copy of the tree).
    Port 1's dip fell from 3 % to 1 %. The sidebands fell by the same share
    as β (0.209 against 0.275), so the gain came from a weaker injection and
    not from less energy for the same correction. The pulse was not kept.
    Open.
11. The spur bench took 20.6 CPU minutes at tt in the high mode, 9.1 of them
    in the preset search (runs/injection/spur_tt_base). The preset runs now
    stop at 11 ns and the warm-up is 7 periods, which gave 18.3 minutes on a
    loaded machine (runs/injection/spur_tt_g) and would give about 16.5 at
    the first run's load, against 8 in the bench budget. The preset search
    now only finds the band (three QVCO-deck runs instead of seven), and the
    free run fits the fine code, and is run again around the code it fits
    when that code lies outside its three measured codes. The bench took
    11.6 CPU minutes at tt and 11.1 at ss in the high mode and 12.6 at tt in
    the low mode (runs/benchtime/new_tt_high, new_ss_high, new_tt_low),
    against 18.2 before (runs/benchtime/before_tt_high), and the band search
    chose the same codes at tt. Open against the 8 minutes of the budget. At
    ss the 7-period warm-up leaves clk_i moving 0.45 ps over the record, so
    it has settled there in the high mode, and the low mode at ss and ff
    were not run. The bbpd of section 2, item 22 is in every later run of
    runs/benchtime, and new_ss_high and new_tt_low also carry the cml_div2
    of section 6, item 22, which the tree does not keep.
12. The quad deck's step was exactly 1/30 of the target period, so the
    interpolated output edges carried an error that beat with the ring's
    offset from the target (0.15° peak to peak with a 14 ns period in the low
    mode at tt, runs/drift/qprof), and only a window of 30 to 40 ns averaged
    it out. The step is now 1/30.41 of the target period, and each mode runs
    30 ns with a 15 ns window. The nominal run at tt took 3 min 37 s on a
    loaded machine against 8 min 26 s, and the errors moved by at most
    0.016° (runs/drift/quad_new_tt).
13. A step of 30 a cycle instead of 40 cut the spur bench at tt to 770 CPU
    seconds with the short band search, but the spur read 0.42 dB lower
    (−39.51 against −39.09 dBc, runs/benchtime/s30_tt_high against
    runs/benchtime/new_tt_high on the same netlist), more than the 0.3 dB
    allowed, and the in-lock error moved 0.05°. The ring's band moved from
    coarse 31, fine 25 to coarse 30, fine 54 with the step. The step stays
    at 40 a cycle.
14. In the low mode the QVCO bench's deck runs about 4.4 MHz slower than
    the spur deck at tt (16 fine codes), so the fine code from the band
    search missed, the chosen code (47) lay outside the measured 23, 31 and
    39, and the free run was repeated around it (runs/benchtime/new_tt_low).
    The seven-run search, aiming at 4.5 GHz on the QVCO deck, would have
    started the free run near the same code and taken the fine code from
    8 codes outside its measured span (inferred from the QVCO-deck
    frequency, not run). A wider free-run span that would cover the offset
    in one run has not been tried.
15. The quad bench took 5.1 CPU minutes a run at tt, 5.4 with 1 % more
    capacitance on T2, 6.3 for a mismatch sample and 6.4 at ff, in 14 runs
    a sign-off, against 3 in the bench budget (runs/quad/quad_tt_before,
    quad_tt_t2_before, sample_time_before, quad_ff_before). Each mode ran
    30 ns with a 15 ns window after two 4.5 ns code probes, which take a
    quarter of the steps. The deck now solves with KLU, which reads the same
    figures to 1e-4°, and each mode stops at 25 ns with a window from
    17.5 ns. Some
    samples and the ff corner still drift there, so a window from 15 ns
    moved their figures by 1.4 to 1.8 times the spread of 7.5 ns readings
    of the earlier run (−0.0058° on sample 1 and +0.014° at ff in the high
    mode). The window from 17.5 ns moved every figure compared by at most
    half that spread (error_deg −0.0002° and low_error_deg +0.0012° at tt,
    −0.0003° and −0.0016° with T2, +0.0012° and −0.0008° on sample 1,
    +0.0015° and +0.0078° at ff; runs/quad/quad_tt_after2,
    quad_tt_t2_after2, sample_time_after2, quad_ff_after2).
    Run beside the earlier deck on the same load, the bench took 4.8 CPU
    minutes at tt against 5.5 (runs/quad/quad_tt_after2_paired,
    quad_tt_before_paired). Windows from 10 ns would save another 22 % of
    the steps but move the T2 figures by 0.075° (high) and 0.092° (low).
    Open: 4.8 minutes against 3.
16. The bench took out tspc_div, freq_counter, ref_delay and the bbpd and hung
    capacitors of their gate width in their place, so the divider input's load
    did not switch at the reference rate. It now runs the top as
    circuits/qclk.sp connects it, with the divider chain, ref_delay and all
    three detectors. Only freq_counter is left out, because in lock the logic
    holds its window closed and its count cleared, so only its two input flops
    toggle on half; a 4.5 fF capacitor for their 3.0 µm of gate stands in for
    it. On the whole top, gmin stepping failed, source stepping failed after
    it, and the run fell to a transient operating point, so a 6 ns start-up
    run took 3 minutes (runs/spur/new_tt_high). With gmin stepping left out,
    source stepping finds the operating point in 13 CPU seconds
    (runs/spur/op_probe).
17. The bench read a climbing ring. As the ring's swing builds, its common
    mode falls from 0.61 to 0.505 V (tt), the banks' MIMs carry that step onto
    the coarse banks' plates and divider taps and the fine banks' zp and zn,
    which fall by 15 to 78 mV, and they recover through their resistors over
    up to about 90 ns. On the QVCO bench's deck at coarse 31 and fine 25 the
    ring ran at 5964.27 MHz 5 to 10 ns after start and at 5965.68 MHz 95 to
    100 ns after start (tt, 20 steps a cycle, runs/spur/probe_climb). Each of
    the 80 nodes now starts away from its operating point by the kick that it
    is about to take, read just after the kick in a 6 ns run from the
    operating point and again in a second run from the corrected start. With
    one such pass, the free run at ss moved +0.013 MHz over 8 to 40 ns (−0.002
    MHz fitted to whole divided periods), and the slow nodes were within 10.8
    mV of their settled values just after its start
    (runs/spur/settled_ss_high). Read over 8 to 24 ns, the same ring fell by
    0.04 MHz in its first 8 ns and then rose, −0.085 MHz scaled to a record's
    length (runs/spur/final_ss_high). Both runs also showed a ripple of ±0.03
    MHz in 2 ns windows, the divider's load at the divided period, so the
    drift is now fitted to the frequency of whole divided-clock periods. With
    two passes before the free run, which the lock run then shares, the nodes
    of bits 4 and 5 of bank 1 stood within 0.3 mV of their operating points
    from 4 ns on and every slow node within 5.4 mV just after the kick, yet
    the free run fell from +1.969 to +1.891 MHz over 8 to 24 ns, −0.268 MHz
    scaled to a record's length (runs/spur/two_pass_ss_high). Nodes outside
    the banks still move then: the sources of the low-mode cells rose by about
    20 mV over 40 ns at tt in the start-up probe. Against its first divided
    period, the free run fell by 0.31 MHz by 22 ns at tt, flattening with a
    time constant of about 5 ns, and by 0.078 MHz (high) and 0.025 MHz (low)
    at ss, which the fit over 8 to 24 ns reads as −0.804, −0.268 and +0.116
    MHz a record's length (runs/spur/final_tt_high, two_pass_ss_high,
    two_pass_ss_low). The low mode's sign comes from its first block, 0.03 MHz
    below the next two, so three blocks are too few to read 0.05 MHz. Open:
    the record, 31 to 63 ns after start, was not read against a free run of
    its own, and the bench reports a ring over 0.05 MHz rather than stopping,
    because the rate read at 8 to 24 ns overstates the record's.
18. The bench read the in-lock error and the spur only at the outputs, so the
    ring's share could not be told from the output path's. It now also prints
    each port's swing dip after a pulse (the mean over the record's pulses),
    the in-lock profile at the ports (I and Ib from port 1's rising and
    falling crossings, Q and Qb from port 3's, worst ring cycle as at the
    outputs) and port 1's reference spur through an ideal limiter. At ss, high
    mode, width code 1, on the settled ring the dips were 8.73, 8.97, 6.03 and
    6.52 % at ports 1 to 4, the ports' error 5.01° against 8.95° at the
    outputs, and the spur −41.73 dBc through the limiter against −37.63 dBc at
    clk_i (runs/spur/two_pass_ss_high). At tt, high mode, the dips were 7.22,
    7.83, 4.83 and 4.54 %, the ports' error 4.00° against 6.60° at the
    outputs, and the spur −43.40 dBc through the limiter against −41.78 dBc at
    clk_i (runs/spur/final_tt_high), where the bench as it stood before read
    −39.11 dBc and 7.80° (runs/spur/base_tt_high). In the low mode at ss the
    dips were 4.50, 6.90, 8.78 and 3.89 %, the ports' error 9.08° against
    10.19° at the outputs, and port 1's spur −43.57 dBc through the limiter
    (runs/spur/two_pass_ss_low), so there the ring itself carries most of the
    in-lock error. The clean-clone CI of 89b8f30 read −37.75 dBc and 9.83°
    (high) and 11.18° (low) at ss with the reduced top on the climbing ring.
    The counter's stand-in moved no figure by more than 0.01
    (runs/spur/settled_ss_high against runs/spur/final_ss_high).
19. The bench took 28.3 CPU minutes at ss in the high mode with the whole top
    and a 47 ns free run (runs/spur/settled_ss_high), 24.1 with the counter's
    stand-in and a 31 ns free run (runs/spur/final_ss_high) and 24.9 with the
    second start-up run and 9 ns band-search runs
    (runs/spur/two_pass_ss_high), each on a machine loaded about 10 deep on 8
    cores, against 20 minutes allowed, and 27.5 in the low mode at ss, whose
    fine code lay 17 codes from the band search's and took a second free run
    (runs/spur/two_pass_ss_low). The bench as it stood before this work took
    15.4 CPU minutes at tt on the same machine (runs/spur/base_tt_high), where
    an earlier run had taken 11.6, and 21.6 as it stands now
    (runs/spur/final_tt_high). The lock run of 62 ns takes about half. Open.
20. In the clean-clone CI of fc320b5 the low-mode lock run at ff found no
    operating point: source stepping failed, and since item 16 the bench
    leaves gmin stepping out, so ngspice stopped and quadrature_lock_low has
    no figure at ff. The high mode at ff and both modes at tt and ss ran.
    Open: the operating point of the low-mode top at ff.
21. The bench read the spur from the first pair of sidebands only. While the
    high mode runs at 24 fref, the damped low mode sits at 18 fref, 6 fref
    below the carrier, and a tone there was never read. A whole-top run with
    the skew code at its reset value of 0, which leaves the port 2 pulse
    32 ps from port 2's crossing, carried that tone at −22.6 dBc at clk_i at
    tt (runs/spur22/var/tt/f_skew0, −23.5 dBc with the fine code 27 codes off
    as well in e_fine57_skew0). The bench now reads every sideband f0 + k fref
    for k from −23 to 23 at clk_i and at port 1 through the ideal limiter,
    and its worst is the spur figure. With the skew at port 2's crossing, as
    the logic's skew walk sets it, the tone at k = −6 read −42.15, −36.32 and
    −50.38 dBc at clk_i at tt, ss and ff, and −50.1, −48.1 and −48.5 dBc at
    port 1 through the limiter (runs/spur22/base_tt, base_ss, base_ff). At
    the ports it stands 3 to 7 dB above k = −5 and −7, the low mode's
    resonance with a Q of about 9. With the fine code three codes either side
    of the zero-drift code it rose to −37.8 and −38.9 dBc at tt
    (runs/spur22/var/tt/c_fine-3, b_fine+3). The tone therefore follows where
    the pulses meet the crossings, and on a centred pulse the conduction
    window's own shape leaves a floor. At ss the worst sideband at clk_i is a
    500 MHz tone (k = −22, −25.31 dBc), where the converters give no CMOS
    clock (section 3, item 14). Items 22 to 24 record the attempts on the
    tone.
22. The gate pulse's feed-through was split from the switch's conduction at
    tt with the base codes and start: each driven switch became two 48 µm
    devices with drain and source tied, one on each side of its port, on the
    same gate, so the gate charge stayed and the short went. The tone at
    k = −6 fell to −57.1 dBc at clk_i and −66.7 dBc at port 1 against −42.1
    and −47.0 dBc, and subtracting its phasor from the base left clk_i's tone
    at −41.6 dBc (runs/spur22/feedthrough/a_feed, b_base). Feed-through is
    not the cause, so a complementary dummy switch or a narrower switch on a
    higher rest level was not built.
23. The port 2 pulse was moved to port 2's crossing one high-mode half
    period earlier (28 fixed units on port 1's skew ramp, port 2 at
    −116.5 ps from port 1 against −32.7 ps), which turns port 2's 4.5 GHz
    current by 45° against port 1's and leaves the high mode's injection
    unchanged. Port 1's tone through the limiter fell by 5.3 dB as a linear
    estimate had given, but clk_i's tone read −41.73 dBc against −42.15 and
    clk_q's rose from −39.8 to −38.2 dBc (runs/spur22/pattern/r1_early_tt),
    because clk_i follows port 1's raw tone, which comes mostly from port 1's
    own pulse. No choice of port 2's crossing takes port 1's raw tone below
    −48.0 dBc (a fit of the base, early and late runs, runs/spur22/pattern).
    The fixed delay also spreads from 78.5 ps at ff to 125.6 ps at ss,
    leaving 2 skew codes of margin at ff. It was not adopted.
24. A switched loss on the low mode: on each transformer a path from each
    coil's positive end to the other coil's negative end (307 Ω rppd, a
    24 µm NMOS on mode_high, 307 Ω), which sees 0.89 of the port swing in the
    low mode and 0.56 in the high mode. It raised the passive ring's loss by
    54 % at the low resonance and 37 % at the high one. At tt the tone fell
    from −42.1 to −51.0 dBc at clk_i and the dips from 7.2 to 4.1 % at port 1,
    the worst sideband read −42.84 dBc (k = +1), and the ports' in-lock error
    2.24° against 4.00°. At ss the tone fell from −36.32 to −43.7 dBc, the
    worst sideband read −34.20 dBc (k = −23) and the in-lock error at the
    outputs rose from 8.95° to 10.47°. The ports swung 22 to 32 % less, the
    bands moved down by 1.0 to 1.3 % (high) and 0.4 to 0.6 % (low), and the
    unwanted mode improved to −55.95 dB at tt. At ff the bench's start-up
    run found no operating point, with and without gmin stepping. Half the
    conductance cut the tone by 3.2 dB at tt for 12 to 17 % of swing
    (runs/spur22/lowloss/a_tt, a_ss, a_ff, a_ff_gmin, b_tt, qvco_a_tt,
    qvco_a_ff). A 10 dB cut costs about 40 % more high-mode loss, so a
    quarter of the swing, which the converters and cml_div2 lack at ss, or
    about 3 mW more ring current, which the power row lacks. It was not
    adopted.

11 Rows out of reach
====================

The table below lists every row of the specification that the latest runs
still miss, with its best figure at the worst corner and the run that gave
it, and the items above that record an attempt on it (section.item).
Figures that name a bench but no folder come from runs made before the run
folders were kept. The rows whose bench is not built yet (random_jitter and
the three flow rows) have no figure and are left out.

.. list-table::
   :header-rows: 1
   :widths: 22 52 26

   * - Row
     - Best figure and run
     - Attempts
   * - reference_spur
     - −25.31 dBc at ss at k = −22, a 500 MHz tone of the converter's
       output, on the whole top from a settled ring, met at tt (−41.78 dBc)
       and ff (−46.05 dBc), with the tone at f0 − 6 fref at −36.32 dBc at ss
       (clean-clone CI of a6bc9a6)
     - 10.6, 7.8, 7.9, 7.10, 7.11 with 10.10, 10.22 to 10.24
   * - quadrature_mismatch
     - 3σ of 10.88° over 10 samples at tt on the seventh converter
       (clean-clone CI of 89b8f30), set by the converters' spread
     - 3.5, 3.7, 3.26
   * - quadrature_corners
     - no CMOS clock at ss, outputs at 0.51 to 0.65 V
       (runs/converter/v6_quad_ss)
     - as converter_swing_high
   * - injection_bandwidth
     - 5.78 MHz at ss and 9.12 MHz at tt in the low mode on the bias cell,
       met at ff (23.56 MHz) (clean-clone CI of fc320b5);
       the high mode gives 7.89 MHz at ss (runs/injection/blocks_w2_ss);
       met at ss with a higher gate rest level, not adopted (7.14)
     - 7.10, 7.13, 7.14
   * - quadrature_low_mismatch
     - 3σ of 10.2° over 10 samples at tt (clean-clone sign-off of commit
       008e2d2), 10.50° on the seventh converter (clean-clone CI of 89b8f30)
     - 1.7, 1.8, 1.9, 3.26
   * - quadrature_low_corners
     - no CMOS clock at ss (runs/drift/quad_new_ss)
     - as converter_swing_high
   * - quadrature_lock_high
     - 8.95° at ss (ports 5.01°) and 6.60° at tt (ports 4.00°) on the
       settled ring, met at ff (3.97°) (clean-clone CI of fc320b5)
     - 10.6, 10.8, 7.11 with 10.10
   * - quadrature_lock_low
     - 10.19° at ss (ports 9.08°) and 5.04° at tt (ports 7.28°) on the
       settled ring, no operating point at ff (clean-clone CI of fc320b5)
     - none
   * - lock_time_high
     - 21.96 µs at tt and no lock within 24 µs at ff, met at ss (17.88 µs)
       (clean-clone CI of fc320b5)
     - none (cause open, pending row blocks_late_skew)
   * - lock_time_low
     - no lock within 24 µs from every start of the sweep at tt, ss and ff
       (clean-clone CI of fc320b5)
     - 9.25 (cause open, pending row blocks_late_skew)
   * - power
     - 32.02 mW at tt at width code 1 (clean-clone CI of fc320b5)
     - none
   * - logic_lock_high, logic_lock_low
     - on the generated tt parameters lock_high ends at trim 0 against a
       null of −4.1 codes and lock_low does not lock (runs/main/logic_gen)
     - none (as lock_time_low)
   * - converter_swing_high
     - 0.150 of vdd at ss (runs/converter7/v7_ss), 0.148 before
       (runs/converter/v6_ss)
     - 3.11, 3.12, 3.13, 3.16, 3.17, 3.20, 3.21, 3.22, 3.23
   * - converter_swing_low
     - 0.491 of vdd at ss (runs/converter7/v7_ss)
     - as converter_swing_high
   * - converter_step_high
     - 56 wrong edges at ss (runs/converter7/v7_ss), none at tt and ff
     - 3.8, 3.20, 3.23
   * - converter_dip_high
     - edges lost at ss, 61.2° at tt and 15.7° at ff
       (runs/converter7/v7_ss, v7_tt, v7_ff), 42.9° at tt in variant B
       with the swing lost (runs/dip/varB_tt)
     - 3.11, 3.20, 3.27
   * - converter_dip_low
     - 40.4° at ss with the swing lost at tt (variant B, runs/dip/varB_ss),
       61.0° at ss, 17.9° at tt, 10.55° at ff (runs/converter7/v7_ss,
       v7_tt, v7_ff)
     - 3.20, 3.27
   * - converter_phase_high
     - 3.83° σ of 10 samples at tt against the buffer's mean crossings
       (runs/converter7/v7_tt), 7.31° on the raw crossings before
       (runs/converter/v6_tt)
     - 3.5, 3.7, 3.26
   * - converter_phase_low
     - 3.43° σ of 10 samples at tt (runs/converter7/v7_tt), 5.19° on the
       raw crossings before (runs/converter/v6_tt)
     - 3.5, 3.7, 3.26
   * - pulse_width_max
     - 77.1 ps at ss, code 3 (pulse bench)
     - 7.1, 7.2, 7.11
   * - pulse_skew_step
     - 4.62 ps at ss (pulse bench), 3.48 ps at tt
       (runs/injection/pulse_tt_base), 2.64 ps at ff
     - 7.3, 7.4
   * - cml_div2_range
     - misses 7.2 and 7.5 GHz at ss and 125 °C (runs/divider/base_ss),
       met by the clock stage that is not adopted (runs/divider/a1_ss,
       a1_ff, a1_tt, and the rebuilt a1 in runs/div/a1_ss)
     - 6.5, 6.15, 6.16, 6.22, 6.25
   * - cml_div2_slow_cold
     - divides up to 6.0 GHz at ss, −40 °C and 1.14 V
       (runs/divider/base_ss), up to 7.2 GHz with the clock stage
       (runs/divider/a1_ss, runs/div/a1_ss)
     - 6.15, 6.16, 6.22, 6.25 (cause in 6.23)
   * - tspc_div_ratio
     - misses 7.2 GHz at ss in the chain, where cml_div2 misses
       (runs/divider/base_ss), met with the clock stage
       (runs/divider/a1_ss, runs/div/a1_ss)
     - 6.22, 6.25 (cause in 6.21 and 6.22)

Items 3.14 and 3.24 give the analysis behind the converter rows, and 7.6
the analysis behind pulse_skew_step. Items 3.13 and 3.20 record the
converters' spread of two designs made for other rows and are not counted
as attempts on the spread. Item 9.10 records a half-width switch tried as
a fault, not as a fix of injection_bandwidth. The runs new_ss_high and
new_tt_low in runs/benchtime were made with the clock stage of 6.22 in the
cells, which the tree does not keep.

The latest runs meet unwanted_mode (1.10) and ref_delay_skew (2.27, with
0.43, 0.92 and 0.54 ps at tt, ss and ff on the seventh converter in
runs/hand/ref_delay_tt, ref_delay_ss and ref_delay_ff) at every corner, and
both miss at crossings (1.14, 2.20 and 2.21). They also meet converter_step_low (3.20),
lock_typical (8.9), lock_corners at ss and ff (runs/agreement/loop_ss,
loop_ff and loop_ff2) and bbpd_sense at tt, ss and ff (2.22), which misses
at one crossing (2.25). On the bbpd before 2.22 the blocks bench meets
drift_bandwidth (84.1, 97.8 and 56.2 kHz), lock_time_low (13.56, 15.22 and
14.97 µs) and lock_time_high (12.66, 13.94 and 14.46 µs) at tt, ss and ff
(runs/fault/clean_tt, clean_ss and clean_ff), and on the current cells
lock_time_high (14.33 µs) and lock_time_low (15.35 µs) at ss
(runs/hand/blocks_ss). The loop bench with the timer settled meets
lock_typical, lock_corners and power (31.98 mW at tt, runs/hand/loop_tt).
Those lock times and that power were read on the earlier blocks and loop
benches, before the lock-time sweep, the logic's width preset in the check
run and the bias cell in the blocks bench. The repaired loop bench meets
model_agreement at every corner against the model on its own block
parameters (6.34 %, 9.26 % and 6.22 % at tt, ss and ff, runs/loop/final_tt,
final_ss and final_ff2) and meets lock_typical and lock_corners there.
