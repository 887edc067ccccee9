.. ==============================================================================
.. failures.rst  Design failures met, with cause and fix
.. ==============================================================================

=====================
Design failures
=====================

Each entry is a failure met while the blocks were designed, with its cause and
the fix. Runs named here were made by hand on the typical corner unless a corner
is given. An entry marked open has no fix yet and is carried in signoff/pending.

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
   below 1 there, and a CML gain stage with its own bias is the likely fix.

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

7 Injection path
================

1. Open: the pulse at the switch gate is 43, 52, 62 and 71 ps wide for width
   codes 0 to 3 at tt (benches/pulse_gen.py, skew code 0), so codes 2 and 3
   lie above the 30 to 60 ps of the plan. The loop runs with code 2.
2. Open: at ss and −40 °C the narrowest width code gives a weak g1 pulse. It
   comes with the blocks bench, which measures β at every corner.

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
4. Open: the probe run enables injection at 44.5 ns, but the logic enables it
   at the third clk_ctl edge after por_n, which came at 59.9 ns once the
   reference had been moved. Injection therefore starts three reference
   periods after the planned edge, the start error lands at 22.5 ps instead
   of the aimed 30 ps, and the settling window is three periods shorter
   (loop run at tt, 40 steps a cycle). At ff the start error fell to 6.1 ps,
   so the bench now fails a run whose start error is under 20 ps.
5. The ring of the loop runs 740 ppm above the QVCO bench at the same codes
   (6.00445 against 5.99989 GHz at tt). That is close to the lock range at
   β = 0.3 (about 1000 ppm), yet the loop locks. The cause has not been
   isolated. The bench's ideal 50 µA bias and lighter buffer loads are the
   first suspects.
6. Open: one loop corner takes about 31 minutes (2.5 for the preset sweep, 5
   for the probe and 23 for the lock run, tt, with a second loop run on the
   machine), over the 30-minute aim. Under signoff run, with the three corners
   at once, tt took 38 minutes and ff ran past the bench's 45-minute time-out,
   which is now 75 minutes. The deck costs about 32 µs a device and step with
   the logic, against 23 µs in the plan's table. Reducing the free-running
   stretch before injection is the main lever left.
