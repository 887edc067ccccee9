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
corner, all from the sign-off of one clean-clone `.ci/run` on commit 89b8f30
(2026-12-21, started 16:07 UTC, schematic, run "CI"), except where a row
names another run. A row that is not met stands in `signoff/pending` with
its reason. Margins are against the limit at the worst corner.

| Row | Limit | tt | ss | ff | Margin |
|---|---|---|---|---|---|
| High band bottom | ≤ 5.85 GHz | 5.371 | 5.167 | 5.590 | 0.26 GHz |
| High band top | ≥ 6.15 GHz | 6.881 | 6.705 | 7.053 | 0.55 GHz |
| Low band bottom | ≤ 4.3875 GHz | 4.154 | 3.983 | 4.348 | 0.04 GHz |
| Low band top | ≥ 4.6125 GHz | 4.848 | 4.671 | 5.044 | 0.06 GHz |
| Band overlap | ≥ 10 % | 19.2 | 18.15 | 21.1 | 8.2 % |
| Unwanted mode | ≤ −40 dB | −64.7 | −41.1 | −79.0 | 1.1 dB |
| Random jitter, ss | ≤ 1.5 ps rms | | not measured | | no noise bench yet |
| Reference spur, high mode | ≤ −40 dBc | −39.11 | **−37.75** | −40.65 | **missed** |
| Quadrature under mismatch, high | ≤ 4°, 3σ of 10 at tt | **10.88°** | | | **missed** |
| Quadrature at the corners, high | ≤ 4° | | **no CMOS clock** | | **not measured at ss** |
| Injection bandwidth | 10 to 25 MHz | **8.94** | **4.67** | 21.55 | **missed** (low mode, and the high mode at ss) |
| Drift filter bandwidth | ≤ 200 kHz | 84.1 | 97.8 | 56.3 | 102 kHz |
| Lock time, high mode (model) | ≤ 20 µs | 13.30 | 14.33 | 14.09 | 5.7 µs |
| Lock time, low mode (model) | ≤ 20 µs | 13.82 | 15.35 | 14.97 | 4.6 µs |
| Lock on transistors, tt | locked | locked | | | met |
| Lock on transistors, every corner | locked | locked | locked | locked | met |
| Power, tt, high mode | ≤ 32 mW | 31.98 | | | 0.02 mW |
| Model against transistors | ≤ 20 % | 13.74 | **22.15** | 7.72 | **missed** |
| Logic bench, lock high and low | locked | locked | | | met |
| Logic bench, no band | err = 1 | err = 1 | | | met |
| Logic reset | 0 unknown outputs | 0 | | | met |
| Flow slack and routing | no negative slack, no violation | | | | not built yet |

The lock and power rows come from the loop bench in the specification's
two-run form (a behavioural settling run and ten reference periods on
transistors), the lock times and bandwidths from the model with the blocks
bench's parameters of the same corner, and the rest from the block benches
named in `signoff/qclk.toml`. The rows took 2879 s, and every row that
failed is on `signoff/pending`, so the spec check is OPEN. The faults check
passed (3 of 3 faults caught, 648 s, each judged on its row at tt). The
verdict is SIGNOFF OPEN, and `.ci/run` ended with exit status 0 after
61 minutes (3666 s) on 8 cores, one minute over the aim of 60.

The project's own rows (device stress, pulse width and skew, dividers,
converters, detector, ref_delay, the low-mode and in-lock quadrature) are in
`signoff/qclk.toml`, and those not met are in `signoff/pending`. In the same
run the low-mode quadrature under mismatch was 10.50° (3σ of 10 samples),
the in-lock quadrature 7.8°, 9.83° and 3.91° (high, tt, ss, ff) and 5.42°,
11.18° and 7.38° (low), the converters swung 0.150 of vdd at ss and 6.0 GHz
and spread 3.83° σ between the two of a port, ref_delay left 0.43, 0.92 and
0.54 ps of skew after trim, and the T1/T2 sensitivity was 1.79° (high) and
1.97° (low) for 1 % of mismatch.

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
  quadrature rows and most of the in-lock error. Seven designs were tried
  (doc/failures.rst, section 3).
- Each injection pulse takes too much energy out of the tank for the
  strength it gives. The driven ports dip 8.7 to 9.0 % after each pulse at
  ss, which sets the reference spur (−37.63 dBc at ss, −41.78 dBc at tt on
  the settled ring) and holds the injection bandwidth at 9.1 MHz (tt) and
  5.8 MHz (ss) in the low mode at width code 1 (runs/spur/two_pass_ss_high,
  final_tt_high, runs/blocks/gen2_tt, v5_ss).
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
