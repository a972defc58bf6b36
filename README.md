# pawpulselane

pawpulselane is a die-to-die data slice for chiplets on an organic package. It carries 16 data pairs and one
forwarded half-rate clock pair (6 GHz) at 12 Gb/s a pair over 15 mm of build-up stripline, with capacitively
coupled pulsed signalling. Each transition of a full-swing driver injects a current pulse through a 650 fF
coupling capacitor into a line terminated in 50 ohms to VTT = VDD/2 at both ends. A static pre-amplifier with
hysteresis turns each pulse back into a level and holds it until the next opposite pulse, so the line carries
no DC and needs no coding. The clock pair goes through the same serializer, driver, capacitor, channel and
pre-amplifier as the data, so its delay tracks theirs, and each lane places its own sampling edge with a 6-bit
delay line. The design is pre-layout on the ASAP7 predictive FinFET kit at 0.7 V ±5 % from -40 to 125 °C.

The signalling follows "A Low Power Capacitive Coupled Bus Interface Based on Pulsed Signaling" (Kim, Choi,
Kim, Chang, Verbauwhede), sections "Low Power Pulsed Signaling for a Multi-drop Bus" and "Transceiver
Architecture and Synchronous Signaling".

## Block diagram

```
TX die                                                                       RX die
d[7:0] @1.5G -> tx_serializer -> tx_driver -> tx_coupler ===== channel ===== rx_termination -> rx_preamp -> rx_saff x2 -> rx_demux -> q[7:0] @1.5G
6 GHz -> tx_divider -> tx_clock_spine x6 -> tx_clock_buffer (one a lane)       15 mm      (pad, 50R to VTT)  | cal_out ^ ck, ckb   ^ rx_divider
         (ck, ck3, ck15 and complements to 17 lanes)   (Cc, pad, 50R)
clock lane: tx_serializer(0101) -> tx_driver -> tx_coupler == channel == rx_termination -> rx_preamp -> clock_spine -> rx_delay_line (one a lane)
vtt_source (one a die), bias_source (one a slice)
```

## Results

Every circuit figure below is from the schematic (no layout is drawn on ASAP7), and the model's and logic's
come from the model fitted from block runs at the same corner. Every figure comes from the `signoff run` of the
clean-clone `.ci/run` of commit ac88681 on 2026-12-21, and the clean-clone run of 4067666 gave every one of them
again (CI below). Unmet rows and parts not built yet are listed in `signoff/pending`.

| Row of the specification | Limit | Figure | Run |
|---|---|---|---|
| PRBS7 bit errors at 12 Gb/s, 6 dB channel, on transistors, on the logic's codes | 0, with at least 127 bits | 0 errors in 127 bits at typical, slow and fast | lane bench |
| Differential pulse peak at the receiver pad, slow | at least 80 mV | 115.0 mV (650 fF) | pulse bench |
| Energy per bit, whole clock path charged to the bit, typical | at most 1.2 pJ/bit | 0.981 pJ/bit at slew code 3 (parts in the lane table) | lane bench |
| Eye width at the pre-amplifier output, slow (stretch) | at least 0.7 UI | 0.799 UI | lane bench |
| Delay line monotonic (every corner) | smallest step at least 0 | 1.48, 2.22, 1.07 ps at typical, slow, fast; 1.38, 2.02, 1.00 ps with half high | delay bench |
| Delay line step, slow | at most 5 ps | 4.25 ps (worst at code 60), 4.20 ps with half high | delay bench |
| Delay line range, fast | at least 90 ps | 120.5 ps | delay bench |
| Delay line half, fast (the project's rows) | 33.3 to 50 ps at every code | 38.8 to 39.0 ps | delay bench |
| Offset after trim, worst of 20 seeds on the data and clock pre-amplifiers, all four hysteresis codes, static trip points | at most 10 mV | 2.98, 4.61, 3.47 mV at typical, slow, fast (untrimmed 33.9, 35.0, 47.7 mV), no calibration failure | offset bench |
| Trim DNL over 32 codes and 40 pre-amplifiers (project row) | below 0.5 LSB | 0.025, 0.27, 0.018 LSB at typical, slow, fast | offset bench |
| Trim range of the nominal pre-amplifier, the narrower side (project row) | at least 64 mV | 71.4, 82.3, 65.2 mV at typical, slow, fast | offset bench |
| Calibration threshold against the hysteresis-on midpoint, rounding taken out (project row) | at most 3 mV | 2.12, 2.85, 1.70 mV at typical, slow, fast | offset bench |
| Model against transistors on the worst offset after trim (project row) | within 20 % | 6.1, 2.4, 18.9 % at typical, slow, fast | offset bench |
| Offset after trim of the lane deck's own data and clock pre-amplifiers at their trained codes (project rows) | at most 10 mV | data 1.66, 3.36, 1.39 mV and clock 0.28, 2.79, 1.16 mV at typical, slow, fast | lane bench |
| Voltage margin at 1e-12 over 16 lanes, 6 dB, worst of five mismatch draws | at least 20 mV | 33.7, 22.7, 27.2 mV at typical, slow, fast | model bench |
| Timing margin at 1e-12 over 16 lanes, 6 dB, worst of five mismatch draws | at least 0.2 UI | 0.234, 0.220, 0.298 UI at typical, slow, fast | model bench |
| Margins at 9 dB (stretch), worst of five draws | positive | 21.3, 6.6, 32.3 mV and 0.274, 0.181, 0.274 UI at typical, slow, fast | model bench |
| Calibration and deskew of every lane, worst of five draws | at most 10 µs | 6.91, 6.92, 9.28 µs to the end of re-centring (whole bring-up 7.07, 7.08, 9.44 µs) | model bench |
| One full margin scan | at most 100 µs | 82.0 µs at every corner | model bench |
| Model against transistors on the pulse peak | within 20 % | 4.9, 2.6, 0.5 % at typical, slow, fast | lane bench |
| Budget's worst peak over every edge history against the transistors' worst pulse (project row) | at most 3 % above | 2.6, 2.0, -5.8 % at typical, slow, fast (below is conservative) | lane bench |
| Model against transistors on the sampling margin | within 20 % | 0.7, 5.6, 7.1 % at typical, slow, fast | lane bench |
| Logic bench on the model (29 cases, Verilator) and reset test in Icarus | no failure, the trim time-out flagged, no unknown output | 0 failures of 29, stuck_lane_flagged 1, unknown_outputs 0 | logic |
| Flow of the logic | no violation, no negative slack | not built yet | flow |

The margins are the worst of five fixed mismatch draws (seeds 20261220 to 20261224), each a slice of 16 lanes
and the clock lane trained by the logic on the model and budgeted on the codes it found, because one slice's
draw is not a margin. Model lanes 0 and 16 carry the transistor deck's own data and clock pre-amplifiers in
every draw. Each draw in the same run (model, worst lane's distance from the budget's eye centre in ps):

| Draw | typical mV, UI, µs | slow mV, UI, µs | fast mV, UI, µs | worst lane from the eye centre, typical, slow, fast |
|---|---|---|---|---|
| 1 | 34.1, 0.236, 6.91 | 23.7, 0.230, 6.84 | 28.2, 0.302, 9.21 | -2.60, -1.96, -2.90 |
| 2 | 35.1, 0.243, 6.88 | 24.8, 0.222, 6.84 | 27.8, 0.299, 9.21 | -1.97, -2.65, -3.15 |
| 3 | 35.3, 0.239, 6.89 | 24.2, 0.226, 6.87 | 27.9, 0.299, 9.18 | -2.41, -2.18, -3.22 |
| 4 | 36.0, 0.257, 6.91 | 22.7, 0.220, 6.87 | 28.3, 0.303, 9.28 | -2.10, -2.70, -2.81 |
| 5 | 33.7, 0.234, 6.88 | 24.4, 0.226, 6.92 | 27.2, 0.298, 9.16 | -2.84, -2.09, -3.15 |

Training weighs both margins (Logic below) and sees the traffic's eye: the odd lanes send the sequence a word
late while the lanes train, so the neighbours' crosstalk is not in step with each victim. Before that, one of
four further draws at slow gave 0.197 UI. Every lane now lands within half a code of the traffic eye on the
bit-level model, and about one code early of the budget's eye centre, whose peak-distortion edges come from
longer histories than PRBS7 holds (`doc/design_notes.rst`, Sampling point against the budget's eye centre).
Drift is charged at each lane's own delay code and half, in proportion to the untracked path's delay there.
At every corner the hold side binds (33.7, 22.7 and 27.2 mV against pulse sides of 59.5, 35.3 and 114.2 mV at
typical, slow and fast). training_us runs to the end of the re-centring after the selects, which sets the code
in use; the whole bring-up adds word alignment.

### Pre-amplifier trim and calibration

The pre-amplifier was rebuilt so that its trim is monotonic under mismatch and its calibration lands where the
hysteresis-on midpoint lies (`doc/design_notes.rst`, Trim and calibration):

- The five trim weights are binary resistors from vdd, switched at the supply end into either load node, so
  only ideal resistors set their ratios. With 620 kohm units and 12 kohm of degeneration the step is 4.80, 5.66
  and 4.38 mV at typical, slow and fast, and the range +71.4 to -76.0, +82.3 to -88.1 and +65.2 to -69.3 mV
  (offset bench, schematic, clean-clone CI run of c75c54d); the worst untrimmed offset is 47.7 mV, at fast.
- Each load is a one-fin diode and a one-fin cross-coupled device beside a 31 kohm resistor, which carries a
  third of the current with no threshold of its own, and the split tails are four fins at a gate 70 mV higher
  than six fins needed. Each load device now weighs 0.44 of a pair device in the offset at fast and each tail
  0.55, where the three-fin diodes weighed 1.24 and the six-fin tails 1.22, so the untrimmed offset at fast fell
  from 87.8 to 51.0 mV (`doc/design_notes.rst`, Untrimmed offset at fast).
- Hysteresis comes from resistive feedback of the restored outputs into the load nodes, switched by hyst[1:0]
  (about ±18 to ±51 mV at typical and ±23 to ±57 mV at slow, `rx_preamp_tb.sp` on the schematic through
  `benches/block_deck.py`, 2026-12-21), and hyst_en low switches it off. Each trip point
  then lies where the input cancels a resistor current with the front end and the comparison in their
  calibration state. A branch that the outputs do not feed is tied to its twin across the pair, so the load
  nodes see one conductance in calibration and at every hysteresis code and the comparison weighs the same in
  both (`doc/design_notes.rst`, Calibration mode).
- cal_out compares the two comparison halves (op with on), as both trip points do.
- A rounding unit flows into b while hyst_en is low, so calibration's upward sweep keeps the nearest code; it is
  0.885 of a unit, the rest being the calibration mode's mean difference over the mismatch run.

The model fits the trim at the corner (`model/trim.py`: each weight's step and its switches' sensitivity, the
calibration threshold's and each hysteresis code's midpoint sensitivity to every transistor, by DC runs of the
cell and of one copy a transistor), and the budget and the bit-level model draw each lane's transistors at
8.5 mV and trim them by the logic's rule through that fit. The offset bench takes static trip points, walked
through the S-shaped transfer as the fit walks them; slow ramps had put the midpoints up to 2 mV high
(`doc/design_notes.rst`, Offset measured on ramps). The residual at slow (offset bench, 40 pre-amplifiers,
clean-clone CI run of c75c54d) is a rounded step of ±2.8 mV, a DNL of 0.27 LSB (1.5 mV), the calibration mode's error, worst 2.85 mV,
and the midpoint's spread over hysteresis codes, worst 1.19 mV; the worst pre-amplifier's sum is 4.61 mV.

The model bench (`benches/link.py model`) fits the model at the corner from block runs through signoff's
header and netlist: the pulse response of driver, coupler, channel and termination at the four slew codes for
the 6 dB and 9 dB channels with both neighbours (a lone transition's, and an edge's 1 and 2 UI after the one
before, which comes before the driver has settled), the pre-amplifier's trip points at each hysteresis code, its
trim step, switching overdrive and delay against overdrive, the SAFF aperture, the clock path from the clock
pre-amplifier through the RX spine, every delay code and half to the SAFF clock pin, the duty-cycle error there,
the TX path from the spine input through each lane's tap, buffer and serializer, and the untracked path's
sensitivity to supply and temperature. It then builds the logic once in Verilator and trains it on that model
for five fixed mismatch draws in turn (training_us runs from the start of calibration to the end of the last
deskew step, the re-centring after the selects), runs one scan of lane 3 on the first draw, and budgets all 16
lanes of each draw on the codes the logic ended with. The figures are the worst of the five draws, and each
draw's margins, training time, worst lane and distance from the budget's eye centre are printed as well.
Every lane is held to 1e-12 with 1 mV rms of voltage noise and 0.7 ps rms of random jitter assumed, and the
worst lane is reported. These are estimates, not measured error rates. The drift term is the untracked path's
movement over the 1 ms retraining interval (750,000 word cycles, the register's reset value) with a 2 % supply
change and 2 °C/ms assumed: 3.2, 4.6 and 2.1 ps at delay code 32 at typical, slow and fast, within the 6 ps
the timing budget gives it. Each lane is charged it in proportion to the untracked path's delay at its own code
and half, a chain of CMOS stages whose delay scales as one with supply and temperature. `make budget` prints
the whole budget on the committed parameter file, `doc/bathtub_6db.png` draws it, and `make draws` trains and
budgets the five draws on that file without a fit.

The lane bench (`benches/link.py lane`) fits and trains in the same way, then runs the corner's whole
transistor deck on the codes the logic found for lane 0 and the clock lane. The deck's data and clock
pre-amplifiers carry the offset bench's mismatch draw of seed 9 (DELVTRAND on every device, 8.5 mV a device),
as model lanes 0 and 16 do in every draw, so the logic trains codes for the deck's own cells; the bench measures
each one's offset after trim at its trained trim and hysteresis codes on transistors, as the offset bench does.
The deck holds one data lane and the clock lane
through the 6 dB channel, both neighbours driven with their own PRBS7, the six TX clock spines with the other
15 lane positions' clock buffers on their taps, and the RX spine with the other delay lines' first stages. The
lane runs as two decks side by side, each with its own reset, preamble and 40 settling bits, that compare the
first 64 and the last 63 of 127 PRBS7 bits; each sends the preamble at the first word clock after reset and
stops once the RX word that can hold its last compared bit has been sampled, about 150 simulated bits a deck.
Errors, energy, eye and margins are taken over the compared bits. The sampling margin and the sample offset are
measured from each SAFF's aperture centre, which the bench's own fit takes from the SAFF deck at the corner,
and the model's lane measures from the same instant. The RX clock-load deck runs beside the lane decks, and the
fit runs four ngspice processes at once. Every lane run uses gear integration (`doc/lane_cost.md` has the
trapezoidal rule's stop at fast and both methods' figures at typical).

The delay bench measures the clock path from the spine input through tap 15 and the delay line to the SAFF
clock pin at all 64 codes with half low and again with half high (the spine adds a constant), with the line's
own samplers and divider as load. A short probe run at codes 0 and 63 times the schedule. One transient per
half setting then steps the code from 0 to 63, with one clock period per code, and the two run as two ngspice
processes side by side. A code changes once the falling edge has passed the last stage whose units switch,
and codes are paced by a 150 ps rest. It took 304 to 387 CPU seconds a corner on a lightly loaded machine
(signoff sim of 0d0deb4) and 528 to 535 in the clean-clone CI run of 47fe540. The bench writes `clock_path.csv` in its run folder,
and `benches/record_clock_path.py` copies a run's table into `runs/clock_path_<corner>.csv`.

| Lane bench (schematic, clean-clone CI run of ac88681, two decks, 127 compared bits) | typical | slow | fast |
|---|---|---|---|
| Errors in compared bits | 0 of 127 | 0 of 127 | 0 of 127 |
| Energy (pJ/bit): total | 0.981 | 0.855 | 1.203 |
| lane decks' supplies, TX spines | 0.641, 0.145 | 0.526, 0.142 | 0.791, 0.146 |
| 15 more lanes' RX clock load, TX clock load | 0.165, 0.030 | 0.155, 0.032 | 0.235, 0.031 |
| Worst pulse at the RX pad, transistors and model (mV) | 155.5, 163.2 | 112.2, 115.2 | 210.7, 209.7 |
| SAFF aperture centre after its clock crossing (ps) | 5.00 | 6.72 | 3.65 |
| Sampling margin from the aperture centre, transistors and model (ps) | 34.6, 34.8 | 31.4, 33.2 | 33.8, 36.2 |
| Sample offset from the aperture centre (ps) | -0.5 | +0.3 | +1.5 |
| Eye at the pre-amplifier output (UI) | 0.864 | 0.799 | 0.870 |
| Deck pre-amplifiers' offset after trim at their codes, data and clock (mV) | 1.66, 0.28 | 3.36, 2.79 | 1.39, 1.16 |
| Codes of lane 0 from the logic: trim, delay, half, hysteresis, slew | 19, 33, 0, 3, 3 | 19, 34, 0, 2, 3 | 20, 39, 1, 3, 3 |
| Codes of the clock lane from the logic: trim, hysteresis, slew | 11, 0, 3 | 11, 0, 3 | 11, 0, 3 |
| Deck CPU seconds, a simulated bit (299 bits in two decks) | 1,730, 5.8 | 1,620, 5.4 | 1,891, 6.3 |

At fast the slice now keeps slew code 3 (code 0 before the deck's cells carried their own draw), so the lane's
energy there is 1.203 pJ/bit; the energy row is held at typical. The budget's worst peak at fast then lies
5.8 % below the transistors' worst pulse, on the conservative side of the project row, which the lane bench
prints with its sign.

Every lane run uses gear integration. At fast the trapezoidal rule stops at 7.55 ns ("Timestep too small", where
a sampler's clock edge kicks the pre-amplifier output). At typical the two methods on one deck agree within
1.43 ps on the sampling edges, 0.0033 UI on the eye, 0.12 % on the pulse and 0.07 % on the energy
(`doc/lane_cost.md`). A run this short proves no low error rate, and ngspice's devices carry no noise in
transient. The even and odd SAFFs sample 3.7, 9.1 and 2.4 ps off one UI apart at typical, slow and fast, mostly
through the clock pre-amplifier's duty-cycle error, and deskew keeps a whole delay code, so the sample offset at
slow stood at +3.1 ps on slew code 2 (`doc/design_notes.rst`, Sampling instant).

The model agrees with the transistors within 4.9 % on the worst pulse and within 9.8 % on the sampling margin
at every corner, measured from the aperture
centre. On the cell before the feedback branches were tied it missed the sampling margin by 25.5 % at
slow (model 21.8 ps against 17.4 ps on the schematic, clean-clone CI run of 3ca59a9); its charge law, fitted on lone test pulses, still has no memory of the
pulse before (`doc/design_notes.rst`, Agreement). The model first missed by 17.5 % and 36 %
at typical: its pre-amplifier edges were timed from the pulse's peak rather than from the trip-point crossing,
it summed lone-transition pulses where the driver at slew code 0 has not settled 1 UI after an edge, and its
clock path was fitted from a slower input edge than the clock pre-amplifier gives (`doc/design_notes.rst`,
Agreement).

The lane costs 4.3 to 5.0 CPU seconds a simulated bit in a whole run, with the six TX clock spines and 15 lane positions'
clock buffers in the deck (about 2,245 BSIM-CMG transistors at a 2 ps step limit), and 3.5 to 3.7 on a lightly
loaded machine. One deck of 213 bits (commit 990f220) set the run's wall time, so the lane runs as two decks of
about 150 bits side by side (`doc/design_notes.rst`, Lane testbench). The model and lane benches each fit for
themselves (no store), and every bench but the lane runs at a lower priority, since the lane sets the run's wall
time.

The clean-clone `.ci/run` of commit 4067666 on 2026-12-22 (913 pytest tests beside `signoff run` with five
faults) ended SIGNOFF OPEN, exit 0, after 52.8 minutes of wall time and 19,549 CPU seconds (user and system, as
`.ci/run` prints them) on eight cores with nothing else running: spec check 2,003 s with every row met but the
five flow rows, which are pending, and faults 1,128 s with all five caught. Its figures are those of the run of
ac88681 row for row. The fault preamp_rounding_zero reruns the model bench at the three corners one after
another, and gave 17.6, 3.4 and 9.4 mV there (three of five draws failed to train at typical).

The clean-clone `.ci/run` of commit ac88681 on 2026-12-21 (907 pytest tests beside `signoff run` with five
faults), whose figures the tables above give, took 58.7 minutes of wall time and 18,997 CPU seconds (user and
system, as `.ci/run` prints them) on eight cores with nothing else running (spec check 2,016 s, faults
1,467 s). Every row was met or pending, but it ended SIGNOFF FAIL on the fault preamp_rounding_zero: at
typical one draw's bring-up failed a lane under the fault, so the model bench stopped with no figure there, and
signoff counts a rerun that gives no value as no catch. The model bench now counts such a draw in its own row
(training_failed_draws) and budgets the draws that trained, and trains its five draws side by side, since the
fault reruns it at one corner after another. Against the run of f89d140 (29.5 minutes, 12,907 CPU seconds)
the five draws, the deck pre-amplifiers' DC runs, four more logic cases and the model fault add about 6,100
CPU seconds, and the fault's three serial reruns of the model bench most of the wall time. Each bench prints
cpu_total_s beside its allotment in `benches/spice.py`; in a whole run the benches share the cores' execution
units and take about 1.5 times the CPU they take alone:

| Bench, CPU seconds a corner (run of 4067666) | allotment | typical | slow | fast |
|---|---|---|---|---|
| model (five draws) | 615 | 935 | 938 | 993 |
| lane | 1,300 | 2,540 | 2,385 | 2,861 |
| delay | 450 | 688 | 699 | 734 |
| offset | 280 | 320 | 237 | 421 |
| pulse (slow only) | 60 | | 45 | |
| logic (no corner) | 1,100 | 1,336 | | |

The clean-clone run of f89d140 ended SIGNOFF OPEN after 29.5 minutes and 12,907 CPU seconds (spec check
1,450 s, faults 290 s), and that of 47fe540 after 29.4 minutes and 12,927 CPU seconds, exit 2 on a pytest case
that timed the bit-level model's step in wall time, which now takes its CPU time.
The clean-clone run of 990f220, with the lane in one deck of 213 bits, took 33.5 minutes and 12,883 CPU seconds
(spec check 1,648 s, faults 234 s), and that of c75c54d, before the fit and the delay bench were made cheaper,
36.0 minutes and 15,298 CPU seconds.

Earlier clean-clone runs: commit 4c19068 (48.4 minutes, 18,247 CPU seconds, an offset run at the crossed
corners sharing the machine) and 6560beb (34.7 minutes, 13,093 CPU seconds) ended SIGNOFF OPEN on the cell
before the feedback branches were tied.

Two clean-clone runs before them ended SIGNOFF FAIL. That of commit 85a3581 (60.0 minutes, 18,408 CPU seconds):
the lane at slow received 48 of the 64 bits it compares, because the lane decks started the channels at 0 V,
which drew vtt 80 mV low, and the clock lane's pre-amplifier switched cleanly only after 4.7 ns
(`doc/design_notes.rst`, Lane testbench). That of commit 3ca59a9 (35.9 minutes, 13,263 CPU seconds): at fast the
model and lane fits stopped in a delay deck on a time-step failure at 14.6 ps; the delay decks now try the next
start after such a failure, and the fit's lowest test overdrive is 2 mV, since on the reworked cell every test
from 8 mV up switched the pre-amplifier at fast.

Five planted faults are patches that `signoff run` applies to a copy of the project (`tests/faults/`):

| Fault | Slip | Caught by |
|---|---|---|
| coupler_dropped_zero | the n-side coupling capacitor 65 fF instead of 650 fF | pulse_peak at slow |
| deskew_run_at_range_end | deskew takes a run that touches an end of the delay range | logic bench case repeated_and_cut_eyes |
| preamp_rounding_side | the calibration rounding unit drawn into a instead of b | offset_calibration_mode, 5.49 to 7.70 mV over the three corners against 1.70 to 2.85 mV without it |
| preamp_trim_weight_digit | a dropped decimal point in the a-side resistor of the 8-unit trim weight | offset_trim_dnl, 4.42 to 4.95 LSB over the three corners against 0.018 to 0.27 LSB |
| preamp_rounding_zero | a dropped zero in the calibration rounding unit (70 kohm for 700 kohm), so calibration keeps a code about four steps low | margin_voltage through the model bench, worst of the draws that trained 17.6, 3.4 and 9.4 mV at typical, slow and fast against 33.7, 22.7 and 27.2 mV without it; at typical three of five draws fail to train (training_failed_draws) |

![Lane eye at typical](doc/lane_eye_typical.png)

The plot is made by `benches/plot_lane.py` from the first lane's typical run (codes fixed in the bench, 500 fF
coupling capacitors, no TX spine), and `doc/lane_eye_slow.png` is its slow run; neither is redrawn yet for the
lane on the logic's codes. The channel's loss is in `doc/channel_loss.png`, made by `channel/ladder.py --plot`.

## Logic

The slice's logic (`rtl/`, SystemVerilog) runs on the 750 MHz word clock with 1.5 GHz gearbox stages. It
calibrates all 17 pre-amplifiers together with every driver idle and hysteresis off, reading each cal_out
through a two-flop synchronizer, so it needs no forwarded clock. It then starts the clock lane, sends the
preamble and PRBS7, and trains each data lane in turn: deskew by delay code (with half when no error-free run
clears both range ends), slew select, hysteresis select, a re-centring deskew on the final hysteresis code,
and word alignment against the TX seed. Slew select weighs both margins. Every lane and the clock lane take
each slew code in turn, and on every lane the logic finds the error-free offset range through the trimmed
point by bisection and probes the error-free delay run around the trained code from the edges that deskew
found. A lane's score is the smaller of the two excesses over their targets (SLEW_TARGET in trim codes, and 17
delay codes, which stand for the 0.2 UI timing row at slow), and the slice keeps the code with the highest
worst-lane score. A faster code whose offset ranges all meet their target also wins an equal score or an equal
shortest delay run. Hysteresis select weighs both sides of the voltage margin at the trained delay, and the
re-centring probes the run's edges in the same way as slew select. Every delay code moves one step at a time. A retrain keeps to the run
that holds the current code, and every retrain and scan ends with the alignment check.

During training, retraining and the scan the odd lanes send the PRBS one word later than the even lanes, so
each victim's neighbours switch out of step with it as in traffic, and the run that deskew finds is the
traffic's eye rather than one narrowed and moved by crosstalk in step. Alignment, the check against the TX
seed and ready see every lane in step. A run's centre is its low code plus half its width, rounded down. A
re-centring whose run reaches a range end toggles half and probes the run again 21 codes towards the middle,
and falls back to a full deskew only when that probe loses the run. Calibration keeps a trim code only where
its sweep sees cal_out go high after a low code, so a pre-amplifier already high at code 0 or never high
fails, in the logic and in the model alike. The logic is proved on
the bit-level model (`model/`) by the cocotb bench `logic` (`tb/`).

Each lane's PRBS checker seeds from the data during training and, once aligned, compares with a reference
generator restarted from the TX seed at the aligned latency. A word that seeds the checker counts one error, and
so does every word checked against a state that predicts only zeros, so a lane stuck at 0 never looks
error-free. A seed word with a bit error leaves a wrong state that mismatches every later word, so until a word
matches the state, a word that mismatches it but follows from the word before it seeds the checker again. A
genuine error breaks the data's own sequence as well, so it is counted and seeds nothing. Because the first
mismatch after a seed is flagged as before and every word that seeds counts, no run of words with an error reads
clean. With one bit error in the seed word of a PRBS15 retrain, the checker charges the seed word, the error's
two-bit footprint in the next word and the word that seeds again (4 errors, 3 words flagged); without seeding
again it charged 87 errors and flagged all 18 words up to the next seed (case prbs15_seed_word_error on the
bit-level model, logic bench run of f28d463, and the same case on the checker of 1aa6738).

The registers are on APB3 (byte addresses, 32-bit words, `pready` tied high, `pslverr` on any other address).
The reset column gives each register as read over APB after reset (case register_reset_values, logic bench run
of f28d463):

| Address | Name | Fields | Reset | Access |
|---|---|---|---|---|
| 0x000 | CONTROL | [0] START, [1] RETRAIN, [2] PRBS15 (0 selects PRBS7), [3] CLEAR_ERRORS (every counter), [4] RETRAIN_ENABLE | 0x0000_0010 | [0], [1], [3] write 1 (read 0); [2], [4] RW |
| 0x004 | LANE_ENABLE | [15:0] data lanes trained and counted | 0x0000_FFFF | RW |
| 0x008 | STATUS | [4:0] state, [8] ready, [9] timed out, [14:10] state that timed out, [15] clock lane calibration failed, [20:16] aligned latency (word cycles), [22] PRBS15 in use, [31] an engine busy | 0 | RO |
| 0x00C | LANES | [15:0] passed (in ready only), [31:16] failed | 0 | RO |
| 0x010 | CALIBRATION_FAIL | [16:0] no trim code flipped (bit 16 the clock lane) | 0 | RO |
| 0x014 | TRAINING_FAIL | [15:0] deskew failed, [31:16] hysteresis select failed | 0 | RO |
| 0x018 | ALIGNMENT_FAIL | [15:0] alignment failed, [31:16] check against the TX seed failed after one realignment | 0 | RO |
| 0x01C | RETRAIN_INTERVAL | [31:0] word cycles between retrains in ready (0 never) | 750,000 (1 ms) | RW |
| 0x020 | SLEW_TARGET | [4:0] error-free offset range wanted, in trim codes | 10 | RW |
| 0x024 | SCAN_CONTROL | [3:0] lane, [8] START, [16] busy, [17] done (cleared by a start) | 0 | [3:0] RW, [8] write 1, [17:16] RO |
| 0x028 | RX_STATUS | [15:0] lane FIFO read side started | 0 while the receive clocks are stopped; 0x0000_FFFF from the 7th word cycle after reset while they run | RO |
| 0x100 + 4k (k 0 to 16) | LANE_CODES | [4:0] trim, [9:8] hyst, [21:16] delay, [24] half, [29:28] slew, [31] override; reads give the codes on the outputs, writes set the override codes; lane 16 has no delay or half | 0x2000_0010 (trim 16, hyst 0, slew 2) on every lane | RW |
| 0x200 + 4k (k 0 to 15) | ERROR_COUNT | [31:0] bit errors in ready, saturating | 0 | RO, a write clears it |
| 0x300 + 4r (r 0 to 31) | SCAN_RESULT | [5:0] low and [13:8] high delay code of the error-free run that holds the trained delay at trim code r, [16] valid | 0 | RO |

The logic bench (`tb/logic.py`, `make logic`) runs slice_logic under cocotb, closed around the bit-level model
one 1.5 GHz cycle at a time, with each of its 29 cases in its own simulator process, at most three at once. The
cases run in Verilator, built once a run with `--x-initial-edge` (`tb/simulation.py`), and the reset test in
Icarus, since it must see unknowns. Its model runs on `model/parameters.toml`, which `make parameters` fits at the three corners.
The specification's training and scan rows are judged by the model bench, which trains the logic on the model
fitted at its own corner through `tb/corner.py` (the same harness, one run from reset to ready for each of the
five draws on one build, 1,000 words a lane checked once ready, and one scan of lane 3 on the first draw). The
logic bench takes about 8 minutes of wall time on three cores (1,115 and 1,336 CPU seconds in the clean-clone CI
runs of ac88681 and 4067666); the model's step and the harness in Python are most of it. Its cases:

| Case | What it shows |
|---|---|
| calibration_idle | 17 pre-amplifiers calibrate with every driver idle and no forwarded clock, each on the trim code of its offset |
| trim_out_of_range | a lane whose offset is beyond the trim range fails at the time-out and the other lanes train |
| hysteresis_scale_low, hysteresis_scale_high | the model's hysteresis ×0.6 and ×1.6: every lane trains, error-free |
| unequal_rotations | divider start phases 0 to 15: every lane delivers the TX words in the same cycle |
| random_latch_states | random latch states after calibration: the preamble sets them |
| repeated_and_cut_eyes | deskew keeps to a run clear of both range ends when a wider one is cut by an end |
| previous_code_errors | no error of the previous code's words is charged to the new code |
| stuck_lane_hysteresis | a lane stuck at 0 in hysteresis select is flagged, never trained |
| fast_phases_low, fast_phases_high | fast corner, every clock phase over one UI in 1 ps steps trains, with half where needed, within 7,500 word cycles |
| drift_without_retraining, drift_with_retraining | drift of the clock path breaks a lane without retraining and not with it |
| drift_toward_code_0, drift_toward_code_63 | a retrain that reaches a range end falls back to a full deskew and alignment, checked against the TX seed |
| scan_keeps_alignment | a scan moves codes one step at a time, restores the trained codes and leaves the lane aligned |
| prbs15_injected_errors | injected errors on PRBS15 are counted exactly |
| prbs15_seed_word_error | one bit error in the word that seeds a checker in a PRBS15 retrain: the checker seeds again and charges only the seed word, the error's footprint and the new seed word |
| hysteresis_moves_eye | after hysteresis select the edge is re-centred on the final code's eye |
| slew_select_slow, slew_select_fast | the chosen slew code closes both voltage sides at slow and at fast |
| slew_both_margins | scripted offset ranges and delay runs, the widest of each on another code: slew select keeps the code that leaves the most of both |
| slew_tied_runs | scripted equal delay runs on slew codes 2 and 3: the faster code wins while its offset range meets its target |
| reset_outputs | no output of slice_logic is unknown after reset (Icarus) |
| register_reset_values | every register reads its reset value after reset, and RX_STATUS once the receive clocks run |
| neighbours_out_of_step | the odd lanes send a word behind in deskew, the selects, re-centring and retraining and in step from alignment on, and every lane ends within half a code of its traffic eye |
| recentring_at_a_range_end | at fast, runs moved to code 63 as re-centring starts: each lane toggles half and re-centres by probe, with no full deskew |
| trim_end_code_0, trim_end_code_31 | a lane whose midpoint lies just inside half a step of a trim end: high at code 0 it fails in the logic and the model, and flipping at code 31 it keeps code 31 in both and trains |

STATUS[4:0] counts the steps: 0 idle, 1 calibrate, 2 clock, 3 preamble, 4 PRBS, 5 deskew, 6 slew select,
7 hysteresis select, 8 re-centre, 9 full deskew, 10 alignment, 11 check, 12 ready, 13 retrain hysteresis,
14 retrain deskew, 15 scan, 16 time-out.

## Blocks

Each block has a characterisation deck in `benches/`, run by hand at the three corners (schematic). Their key
figures, at typical, slow and fast:

| Block | Design | Figures (typical / slow / fast) | Deck |
|---|---|---|---|
| tx_divider, rx_divider | three TSPC divide-by-2 stages, complementary outputs, asynchronous reset | ck15 edge spread 1.3 / 1.5 / 1.3 ps | `tx_divider_tb.sp`, `rx_divider_tb.sp` |
| tx_serializer | capture flops on ck15, 8:4, 4:2 and 2:1 latch-retimed muxes, d0 first | edge jitter 0.28 / 0.38 / 0.26 ps pk-pk, 1.9 fJ/bit at typical | `tx_serializer_tb.sp` |
| tx_driver | tapered predriver with thermometer slew, tri-state output, idle gates to vtt | TX pad pulse 364 / 352 / 444 mV at slew codes 1 / 3 / 0, 20 to 80 % edge 25 / 18 / 25 ps | `tx_driver_tb.sp` |
| tx_clock_spine | tapered driver of 4, 12, 32 and 88/104 fins from the middle lane position, 20 ohm and 8 fF a 40 um lane, one a clock (six) | tap skew 6.3 / 6.0 / 6.3 ps, 144 / 142 / 144 fJ/bit for the six | `tx_clock_spine_tb.sp` |
| tx_clock_buffer | two inverters a clock in each TX lane, 2 fins then 4 (8 for ck15) | serializer edge error through it 0.24 / 0.34 / 0.27 ps pk-pk | `tx_serializer_tb.sp` |
| tx_coupler, rx_termination, vtt_source | Cc 650 fF, pad 150 fF, 50 ohm to vtt, 2 x 2 kohm with 20 pF | ideal passives at the corner's spread | |
| rx_preamp, bias_source | slvt pair with four-fin split tails and 12 kohm degeneration, one-fin diode and weak cross-coupled loads beside a 31 kohm resistor, hysteresis by resistive output feedback, 5-bit resistor trim with a rounding unit in calibration, mirror level restore, cal_out comparing both halves | hysteresis codes ±19 to ±51 / ±24 to ±57 / ±18 to ±51 mV, trim +64.7 to -69.3 / +74.9 to -80.8 / +58.9 to -63.0 mV (pads, DC sweeps of the schematic by a script run by hand, 2026-12-21) | `rx_preamp_tb.sp`, `rx_preamp_cal_tb.sp` |
| rx_saff | StrongARM latch and NAND SR latch | aperture 6.6 / 8.8 / 5.2 ps, clock-to-q 22 / 32 / 16 ps | `rx_saff_tb.sp` |
| rx_demux | two levels of 1:2 flops, q0 the oldest bit | no error over 14 words at every corner | `rx_demux_tb.sp` |
| clock_spine | four tapered inverters driving from the middle, 8 fF and 20 ohm a tap | tap skew 4.9 / 4.6 / 5.0 ps | `clock_spine_tb.sp` |
| rx_delay_line | 16 equal stages, 63 unit MOS loads in binary groups spread over them; half selects four more stages of two units ahead of them | range 157 / 217 / 121 ps, largest step 3.0 / 4.2 / 2.4 ps, half 51.5 / 72.2 / 38.8 ps (delay bench) | `rx_delay_line_tb.sp`, `rx_delay_code_step_tb.sp`, `code_step.py` |

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means every failure is on the pending list (`signoff/pending`).
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG models).
- Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest and cocotb, which `make venv` installs into `.venv`.
- Icarus Verilog 12 or 13 for the reset test and the RTL unit tests; Verilator 5.046 or later, with a C++
  compiler, for the logic bench and the corner runs, and with Yosys (with read_slang) for `make rtl-lint` and
  `make rtl-synth`.

## Use

| Command | What it does |
|---|---|
| `make check` | the test command: pytest and `signoff run signoff/pawpulselane.toml` whole side by side, then prints `signoff/pending` |
| `make lane CORNER=typical` | the lane bench at one corner (also `slow`, `fast`) |
| `make pulse CORNER=slow` | the pulse bench at one corner |
| `make delay CORNER=fast` | the delay bench at one corner |
| `make offset CORNER=typical` | the offset bench at one corner |
| `make logic` | the logic bench on the bit-level model (no corner) |
| `make model CORNER=slow` | the model bench at one corner: fits, margins over 16 lanes, the logic trained on the model and one scan |
| `make parameters` | fits the model at every corner from block runs (`model/fit.py`) and writes `model/parameters.toml`, whose first line names the commit the fit ran on; the logic bench, `make budget`, `make scan`, `make trace` and `make draws` use it, and pytest fails it when a cell or the channel has changed since that commit |
| `make budget LOSS_DB=6` | the peak-distortion eye and the voltage and timing budget of all 16 lanes at every corner on `model/parameters.toml` (`CORNER=` for one, `LOSS_DB=9` for the 9 dB channel, `CODES=` for the logic's codes), and `doc/bathtub_<loss>db.png` |
| `make draws CORNER=slow` | the logic trained on the five mismatch draws of a parameter file (`MODEL_PARAMETERS=`, `model/parameters.toml` by default) and each draw budgeted, without a fit: margins, training time, the worst lane and its distance from its eye centre, and the lanes off the budget's centred code |
| `make scan LANE=3` | the logic's margin scan of one lane on the model (`CORNER=typical` by default), printed as a map and drawn in `doc/margin_scan_lane3.png` |
| `make trace` | the training of lane 0 on the model at slow, drawn in `doc/training_trace_slow.png` |
| `make deck DECK=tx_clock_spine_tb.sp CORNER=slow` | one block's characterisation deck at a corner |
| `make crossed` | every block's shortest bench at the four crossed corners, outside CI, written to `runs/crossed_corners.txt`; `benches/crossed.py --crossing C --bench B --report FILE` writes the record of the crossings and benches named to its own file |
| `make rtl-lint`, `make rtl-synth` | the RTL through Icarus and Verilator's lint, and through Yosys with its cell count |
| `make rtl-loopback` | the slice logic on an ideal loopback: bring-up, failures, retraining and the scan (about 10 minutes) |
| `make test` | pytest alone |
| `make tables` | regenerates the sizing tables in `sizing/` |
| `make channel` | regenerates the channel netlists in `channel/` |

`make wireload2x` and `make datasheet` are not built yet and fail with a message.
CI runs `.ci/run`, which installs what is missing and calls `make check`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `tx_lane.sp`, `rx_lane.sp` and `rx_clock_lane.sp` are the levels above the blocks, and `slice_tx.sp` and `slice_rx.sp` (generated by `cells/make_slice.py`) the whole slice on each die |
| `channel/` | the three-pair and one-pair RLGC ladders, generated by `channel/ladder.py` |
| `sizing/` | gm/ID and inverter delay tables, generated by `sizing/sweep.py` |
| `benches/` | the model and lane benches (`link.py`, one script for both), the pulse, delay and offset benches, their measurement code, and each block's characterisation deck |
| `rtl/` | the slice's logic, one SystemVerilog module a file, top `slice_logic` |
| `tb/` | the logic bench (cocotb on Verilator, the reset test on Icarus, closed around the bit-level model) and, in `tb/unit/`, the RTL's unit tests |
| `model/` | the bit-level slice model, its fits from block runs (`fit.py`), the budget (`budget.py`, `report.py`), the model side of the agreement, and `parameters.toml` with `characterise.py`, which writes it |
| `runs/` | recorded results of long sweeps: the clock path table (code, half, delay) at each corner from the delay bench, copied by `benches/record_clock_path.py`, the crossed corners from `benches/crossed.py`, and the pre-amplifier at ss, 0.665 V and -40 °C from power-up (`runs/crossed_preamp_cold.txt`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, plots |
| `tests/` | pytest, with `cases/` (inputs written here), `fixtures/` (inputs from elsewhere) and `faults/` (the planted faults' patches) |

## Cell conventions

- Ports are in the order of the block table, with `vdd vss` last. Bus bits are separate ports (`d0` to `d7`).
- Every local net carries `0.15f*cap_scale*wire_scale` to vss. Every resistor is scaled by `res_scale`,
  every pad or load capacitor by `cap_scale`, and the coupling capacitors by `coupling_scale`.
- Each device size cites the sizing table entry behind it.
- Cells hold transistors, resistors and capacitors only. Benches drive blocks through a source impedance with
  real edges, and load each block with its next stage.
