# baoring-quadrature-clock

An injection-locked clock multiplier for the PHY of a wide stacked-memory
interface, on IHP SG13G2 1.2 V CMOS. A 250 MHz reference is multiplied by 24
(high mode, 6.0 GHz) or by 18 (low mode, 4.5 GHz), and four quadrature phases
drive the PHY's clock spine. The oscillator is an LC ring of two coupled-coil
transformers joined through capacitors, whose passive ring sets the quadrature.
Narrow pulses from every reference edge short both ports of the first
transformer at their zero crossings, so the ring is injection locked. A slow
digital loop in SystemVerilog trims a fine MIM bank so that the free-running
frequency stays at N times the reference and each injection corrects almost
nothing.

Every analog block is hand-written SPICE on transistors, the control logic is
complete, and a sampled z-domain model of the loop takes its parameters from
block benches at each corner. Many rows are not met yet (section 2), and the
layout, the logic's flow, the noise bench, the C bring-up and the datasheet
are not built yet (section 4).

## 1 Block diagram

The diagram shows the signal flow of the top cell `qclk` (circuits/qclk.sp)
and the logic `qclk_ctrl` (rtl/).

```
 ref_in ──► ref_buffer ──┬──► pulse_gen ──┬──► inj_switch, port 1 ─┐
 (50 ohm, 100 ps edges)  │                └──► inj_switch, port 2 ─┤  dummy switches
                         ├──► ref_delay (pulse_gen copy, trim) ──┐  │  at ports 3 and 4
                         └──► ÷4 on the falling edge ─► clk_ctl  │  ▼
                                                                 │ qvco: T1, T2, ring caps,
 qclk_ctrl (62.5 MHz): registers, sequencer, drift filter        │ qvco_core, coarse and
   ──► coarse[5:0], fine[5:0], mode, inj_en, width, skew, trim   │ fine banks at each port
   ◄── bbpd_q, sense_q, count[7:0]                               │  │
                                                                 ▼  ▼ port 1..4
 bbpd_q ◄── bbpd ◄── div_clk ◄── tspc_div ◄── cml_div2 ◄── tank_buffer (one a port)
 count  ◄── freq_counter ◄───────────────────┘               │
 clk_i, clk_ib, clk_q, clk_qb ◄── cml2cmos ×4 ◄─────────────┘ ports 1 and 3
```

## 2 Results

The table holds every row of the specification with its figure at each
corner, all from the sign-off of one clean-clone `.ci/run` on commit a6bc9a6
(2026-12-22, started 16:27 UTC, schematic, run "CI"). A row that is not met
stands in `signoff/pending` with its reason. Margins are against the limit
at the worst corner.

| Row | Limit | tt | ss | ff | Margin |
|---|---|---|---|---|---|
| High band bottom | ≤ 5.85 GHz | 5.380 | 5.175 | 5.600 | 0.25 GHz |
| High band top | ≥ 6.15 GHz | 6.900 | 6.722 | 7.073 | 0.57 GHz |
| Low band bottom | ≤ 4.3875 GHz | 4.161 | 3.990 | 4.357 | 0.03 GHz |
| Low band top | ≥ 4.6125 GHz | 4.860 | 4.682 | 5.057 | 0.07 GHz |
| Band overlap | ≥ 10 % | 19.24 | 18.15 | 21.12 | 8.2 % |
| Unwanted mode | ≤ −40 dB | −52.8 | −41.1 | −74.0 | 1.1 dB |
| Random jitter, ss | ≤ 1.5 ps rms | | not measured | | no noise bench yet |
| Reference spur, high mode | ≤ −40 dBc | −41.78 | **−25.31** | −46.05 | **missed** |
| Quadrature under mismatch, high | ≤ 4°, 3σ of 10 at tt | **10.88°** | | | **missed** |
| Quadrature at the corners, high | ≤ 4° | | **no CMOS clock** | | **not measured at ss** |
| Injection bandwidth | 10 to 25 MHz | **9.12** | **5.78** | 23.56 | **missed** (low mode) |
| Drift filter bandwidth | ≤ 200 kHz | 168.0 | 189.9 | 124.3 | 10 kHz |
| Lock time, high mode (model) | ≤ 20 µs | **21.96** | 17.88 | **no lock** | **missed** |
| Lock time, low mode (model) | ≤ 20 µs | **no lock** | **no lock** | **no lock** | **missed** |
| Lock on transistors, tt | locked | locked | | | met |
| Lock on transistors, every corner | locked | locked | locked | locked | met |
| Power, tt, high mode | ≤ 32 mW | **32.02** | | | **0.02 mW over** |
| Model against transistors | ≤ 20 % | 6.42 | 8.89 | 6.61 | 11.1 % |
| Logic bench, lock high and low | locked | **no lock** | | | **missed** |
| Logic bench, no band | err = 1 | err = 1 | | | met |
| Logic reset | 0 unknown outputs | 0 | | | met |
| Flow slack and routing | no negative slack, no violation | | | | not built yet |

The reference spur is the largest sideband f0 + k·fref at clk_i for k from
−23 to 23. It lies at k = +1 at tt and ff, and at ss at k = −22, a 500 MHz
tone of the converter's output, which gives no CMOS clock there. The tone at
f0 − 6·fref, where the low mode's resonance lies while the high mode runs,
reads −42.15, −36.32 and −50.38 dBc at tt, ss and ff in the same run. It
follows where the pulses meet the crossings, and with the port 2 skew at its
reset value instead of port 2's crossing it reached −22.6 dBc at tt (hand
run runs/spur22/var/tt/f_skew0, Design failures, section 10, item 21).

The lock and power rows come from the loop bench in the specification's
two-run form (a behavioural settling run and ten reference periods on
transistors), the lock times and bandwidths from the model with the blocks
bench's parameters of the same corner, and the rest from the block benches
named in `signoff/qclk.toml`. A lock time of "no lock" means that at least
one start of the lock-time sweep (four targets across a coarse step, both
band edges and every divider state) did not lock within the 24 µs run. The
model rows and the logic bench's lock rows miss because the blocks bench
reads ref_late 18.0 ps (high) and 29.3 ps (low) after the divided edge at tt
(runs/blocks/gen2_tt), beyond what the trim reaches in the model, while the
ref_delay bench reads 7.62 and 1.28 ps before trim and the transistor loop
locks at every corner. The cause of that difference is open (pending row
blocks_late_skew). The logic bench reads its parameters from
benches/logic/params_high.json and params_low.json, generated by
`benches/blocks.py --corner tt --params-out benches/logic` on commit
a34360e, where the earlier recorded parameters locked in both modes.

The rows took 1860 s, and every row that failed is on `signoff/pending`, so
the spec check is OPEN. The faults check caught qvco_mode_polarity, and
logic_search_direction and bank_fine_bit_order could not be judged because
their rows miss without the fault (both on the pending list, 529 s). The
verdict is SIGNOFF OPEN, `make test` passed 745 tests, and `.ci/run` ended
with exit status 0 after 41.2 minutes (2471 s) on 8 cores with no other
simulation running.

The loop bench's check run feeds every block of qclk through a sense source
of its own on the supply side, so the power splits by block. The table
gives the split at tt in the high mode at width code 1 over the last four
check periods (run "final tt" of the loop bench, runs/loop/final_tt). The
lines add up to the measured 32.02 mW within 0.0001 mW, 0.02 mW over the
limit.

| Block | Power (mW) |
|---|---|
| qvco core and taps | 8.70 |
| Banks and their drivers | 0.02 |
| Injection switches' rest dividers | 0.10 |
| Tank buffers, four | 3.94 |
| cml_div2 with its loads (divider 1.85, port 3 dummy input 0.80, the converter that clocks tspc_div 1.55) | 4.20 |
| tspc_div and freq_counter | 1.41 |
| cml2cmos, four outputs | 7.87 |
| Reference path and detectors (ref_delay 1.78, pulse_gen 0.56, ref_buffer 0.10, two sense detectors 1.39 each, bbpd 0.08) | 5.28 |
| bias | 0.50 |
| Total | 32.02 |

Each bench's CPU time a run was measured with `/usr/bin/time` on this
machine while other simulations ran beside it (load about 10 on 8 cores),
between 20:40 and 23:00 UTC on 2026-12-21, in the run folders named. The
time-out is the bench's `minutes` in signoff/qclk.toml, and the runs in CI
count every corner and mismatch sample that its rows take.

| Bench | CPU a run (min) | Runs in CI | Time-out (min) | Runs |
|---|---|---|---|---|
| spur, spur_low | 21.6 (tt, high) to 27.5 (ss, low) | 6 | 60 | runs/spur/final_tt_high, two_pass_ss_low |
| loop | 19.9 (ff) to 23.0 (tt) | 3 | 40 | runs/loop/final_ff2, final_tt |
| qvco | 13.6 (ss) to 16.1 (ff) | 3 | 30 | runs/qvco/bench_ss, bench_ff |
| blocks | 12.8 (ss), 16.7 at tt under the bank fault | 3 and 1 | 30 | runs/blocks/v5_ss, fault_tt |
| quad | 4.8 (tt), 4.4 a mismatch sample | 14 | 30 | runs/quad/quad_tt_after2_paired, sample_time_after2 |
| ref_delay | 5.1 (ss) to 7.2 (ff) | 3 | 15 | runs/quad/ref_delay_ss, ref_delay_ff |
| dividers | 5.3 (ss) to 5.7 (ff) | 5 | 15 | runs/quad/dividers_ss, dividers_ff |
| pulse | 4.7 (tt) to 5.0 (ss) | 3 | 30 | runs/quad/pulse_tt, pulse_ss |
| logic | 3.7 | 1 | 10 | runs/main/logic_gen |
| tspc_counter | 2.0 | 3 | 30 | runs/quad/tspc_counter_tt |
| bbpd | 1.3 (tt) to 1.5 (ss) | 3 | 30 | runs/quad/bbpd_tt, bbpd_ss |
| converter | 1.0 (ss) to 1.1 (tt) | 13 | 30 | runs/quad/converter_tt, converter_ss |
| bbpd_swap | 0.6 (ff) to 0.9 (tt) | 3 | 4 | runs/sense/swap_ff, swap_tt |

The loop, spur and qvco benches take more than half of their time-out at
some corner, and so do the spur and qvco benches against their earlier
time-outs of 40 and 20 minutes, which were raised so that a loaded run does
not void their rows. The pending row budget_bench_time holds these figures.

The project's own rows (device stress, pulse width and skew, dividers,
converters, detectors, ref_delay, the hand-off preset, the lock cases, the
low-mode and in-lock quadrature, port 1's spur through an ideal limiter) are
in `signoff/qclk.toml`, and those not met are in `signoff/pending`. In the
same run the low-mode quadrature under mismatch was 10.50° (3σ of 10
samples), the in-lock quadrature 6.60°, 8.95° and 3.97° (high, tt, ss, ff)
and 5.04° and 10.19° (low, tt, ss, with no operating point for the low-mode
lock run at ff), the converters swung 0.150 of vdd at ss and 6.0 GHz and
spread 3.83° σ between the two of a port, ref_delay left 0.43, 0.92 and 0.54
ps of skew after trim, the T1/T2 sensitivity was 1.79° (high) and 1.97°
(low) for 1 % of mismatch, and the HANDOFF reset of 48 lay 0.52, 0.80 and
0.18 codes from the measured fine codes a coarse step. The sense detector's
swap bench misses at tt (1 run) and ss (2 runs), where the latch does not
follow the order from Q behind to Q ahead.

The spur bench also reads the ring's own share of the in-lock error. The
table gives its figures in the high mode in the same run.

| Figure | tt | ss | ff |
|---|---|---|---|
| Port dip after a pulse, ports 1, 2, 3, 4 (%) | 7.2, 7.8, 4.8, 4.5 | 8.7, 9.0, 6.0, 6.5 | 7.0, 8.6, 4.3, 3.5 |
| In-lock error at the ports (°) | 4.00 | 5.01 | 5.96 |
| Port 1 spur through an ideal limiter, largest sideband (dBc) | −43.40 | −41.73 | −46.62 |
| Port 1 through an ideal limiter at f0 − 6·fref (dBc) | −50.13 | −48.11 | −48.54 |
| Residual frequency error of the free-running ring (MHz) | +0.48 | +0.73 | +0.88 |
| Drift over a record's length, read 8 to 24 ns after start (MHz) | −0.80 | −0.27 | −0.79 |

Each block's shortest bench ran once at the corner crossings with
`make crossings` (benches/crossings.py, one crossing a process, 09:30 to
10:45 UTC on 2026-12-21, schematic). The table gives what each bench showed.
The circuits changed while these runs went on, so they are not one set,
and every run predates the seventh converter and the ref_delay trim of
commit 89b8f30. The
bbpd runs used the detector before its input-stage change, and the qvco runs
and the converter runs with the passives against the transistors carried a
cml_div2_load with a clock stage that the tree does not keep. The bbpd was
run again at the crossings after its change (sense: met at fast and hot and
with wcs passives, one miss at slow and cold, hysteresis 1.01 ps with bcs
passives).

| Bench | Slow and cold (ss, −40 °C) | Fast and hot, 1.14 V (ff, 125 °C) | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|
| pulse | no operating point | skew step 2.79 ps | width 72.8 ps, skew step 3.20 ps | skew step 3.81 ps |
| bbpd | sense, 1 miss | met | sense, 2 misses | met |
| tspc_counter | met | met | met | met |
| ref_delay | no divided edge | met (0.71 ps) | skew 31.6 ps | skew 23.0 ps |
| dividers | cml_div2 and tspc_div miss, counter 24 off | met | post stops (bit 4 at 0.656 V) | cml_div2 misses 1 point |
| converter | 9 of 10 samples stop (too few edges) | dip 26.9°, 2.41 mW, phase 6.8° σ | 3 of 10 samples stop | dip 23.9°, 2.94 mW, phase 5.4° σ |
| qvco | unwanted mode −18.4 dB | met | met | met |

The lock transient below comes from run "whole tt": `make loop` on a fresh
clone of commit ed27e09 with an empty HOME, on 2026-12-21, 54 minutes with
the sign-off running beside it. That commit had the sixth converter and the
earlier ref_delay trim, and the run was not repeated on 89b8f30. The whole
transistor loop with the logic in d_cosim locked from a start error of
+34.3 ps, settled in 37.7 ns at fine code 26 and coarse code 31, and drew
32.00 mW over the whole run. The check run of the sign-off above now starts
the power-on timer settled and reads 31.98 mW, where earlier check runs read
30.81 mW while the bias sagged (Design failures, section 8, item 20).

One whole run was started one divider state off, as design review R3 asks
(`make loop CORNER=tt DIVIDER_OFFSET=1`, run folder runs/loop/whole_offset,
the loop bench of commit ca9e43e with the logic of f8eb7f3, width code 1,
64.0 CPU minutes). From a start error of +36.0 ps the edge came within 3 ps
of its final place in 45.7 ns at codes 31/26 and 32.00 mW, but it still
crept about 0.1 ps a period and wandered 4.58 ps over the last 20 periods
against 3 ps, so the run did not declare lock. The whole run presets the
logic into tracking, so the PLL step that picks the divider state did not
act in it (pending row transistor_run_one_state_off).

![Lock transient at tt](doc/plots/lock_transient.png)

## 3 Running

The whole closed loop on transistors at one corner (tt unless CORNER is
given), about an hour of CPU, which writes doc/plots/lock_transient.png at
tt. DIVIDER_OFFSET=N starts the divider N states off its lock point, and such
a run keeps its plot in its own folder under runs/loop:

    make loop

The tests, which CI runs:

    make test

Both make the Python environment in `.venv` from `requirements.txt` on first
use. `make test` builds the logic, runs the Yosys synthesis with its latch
check and then the pytest suite. `make signoff`
runs `signoff run` on every configuration in `signoff/` and prints
`signoff/pending`. `make crossings` runs the shortest benches at the corner
crossings (slow and cold, fast and hot at low supply, passives against
transistors), outside CI. `.ci/run` runs the environment, the tests and the
sign-off.

The project needs these tools: ngspice 45 with the KLU solver and d_cosim,
Icarus Verilog 13, Yosys with read_slang, GNU make, Python 3.11 with the
packages of `requirements.txt` (cocotb among them), the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command. Only its last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

## 4 Status and deviations

The specification describes transformers with a coupling of about 0.28. The
ring uses k = 0.135 with ring capacitors of 0.33 of the port capacitance,
which keeps the two modes 4:3 apart at one bank setting and brings the low
mode's sensitivity to T1/T2 mismatch from 26.7° to 4.0° per 1 % (ports, tt).
The candidates and their figures are in doc/failures.rst, section 1.

The main open faults are these.

- The converters (cml2cmos) give no CMOS clock at ss (0.150 of vdd at
  6.0 GHz), spread 3.83° σ between the two of a port, and turn the port's
  amplitude dip after each injection pulse into phase. They set the
  quadrature rows and most of the in-lock error. At ss their output carries
  a 500 MHz tone at −25.31 dBc (run CI), the worst reference sideband there.
  Seven designs were tried (doc/failures.rst, section 3).
- Each injection pulse takes too much energy out of the tank for the
  strength it gives. The driven ports dip 8.7 to 9.0 % after each pulse at
  ss, which sets the first pair of reference sidebands (−37.63 dBc at ss,
  −41.78 dBc at tt on the settled ring) and holds the injection bandwidth at
  9.1 MHz (tt) and 5.8 MHz (ss) in the low mode at width code 1
  (runs/spur/two_pass_ss_high, final_tt_high, runs/blocks/gen2_tt, v5_ss).
  The same conduction window, through the low mode's resonance, leaves a
  tone at f0 − 6·fref of −36.32 dBc at clk_i at ss (run CI). A switched
  loss on the low mode cut it by 7 to 9 dB but took 22 to 32 % of the port
  swing (Design failures, section 10, item 24).
- The blocks bench reads ref_late 18.0 ps (high) and 29.3 ps (low) after the
  divided edge at tt, where the ref_delay bench reads 7.62 and 1.28 ps before
  trim and the transistor loop locks at every corner. On the blocks bench's
  parameters the model's trim cannot reach its null, so the lock times, the
  logic bench's lock rows and the lock cases miss in the low mode. The cause
  of the 10 to 28 ps between the two benches is not found yet (pending row
  blocks_late_skew).
- The loop draws 32.02 mW at tt at the logic's width code 1, 0.02 mW over
  the limit (runs/loop/final_tt). Port 3's biased dummy divider input
  (0.80 mW) and the sense detector that only balances the converters' load
  (1.39 mW) are the first cuts.
- At ss cml_div2 misses 7.2 and 7.5 GHz. A clock stage ahead of its latches
  meets the range at ss, tt and ff, but it lengthens the divider path that
  ref_delay's replica copies, so it is kept aside until the replica follows.
- At the crossings, the unwanted mode reaches −18.4 dB at slow and cold, the
  pulse deck finds no operating point at slow and cold, and ref_delay keeps
  23 to 32 ps of skew with the passives against the transistors.

The design review of the plan and of the first loop, with the cover of each
finding, is in doc/design_review.rst, the design failures met so far in
doc/failures.rst, and the register map in doc/registers.rst.

| Directory | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a leaf cell, and the parents qvco and qclk |
| rtl/ | control logic and its co-simulation wrapper |
| benches/ | deck benches with their post scripts, and the blocks, loop, spur and logic benches |
| qclk/ | model, measurements, deck builders and netlist checks |
| signoff/ | sign-off configuration, locked limits and pending list |
| tests/ | pytest suite, own cases in tests/cases, faults in tests/faults |
| doc/ | register map, design review, failures and plots |
