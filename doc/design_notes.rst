Design notes
============

Each design failure met so far, with its cause and the fix. Circuit figures are from the schematic, and the
logic's come from the bit-level model, as each note says. Block figures come from that block's
characterisation deck in ``benches/`` (``tx_driver_tb.sp``, ``rx_preamp_tb.sp`` and so on), run by hand at the
corner named. Lane figures come from the lane bench (``benches/lane.py``) at typical unless a corner is named.

Channel
-------

- A 40 ps pulse loses 5.8 dB of peak in the 6 dB channel, not the 8 to 9 dB the pulse budget assumed. The
  loss is mostly in the conductors and grows as the square root of frequency, so no stripline that is 6 dB
  at 6 GHz with a loss tangent up to 0.02 reaches 9 dB on the pulse. We keep the channel at the
  specification's 6 dB at 6 GHz. The 9 dB channel gives the budget's 8.9 dB pulse loss.
- A skin ladder fitted from a DC resistance of 0.54 ohm/mm put 0.5 to 0.8 nH/mm of internal inductance at
  low frequency. We raised the DC resistance to 1.0 ohm/mm and took the internal inductance at 6 GHz out of
  the main inductor, so the line stays at 50 ohm a side at Nyquist.
- scikit-rf pairs ports (0, 1) and (2, 3) in a four-port mixed-mode conversion. The channel test orders the
  ports near p, near n, far p, far n, and was checked against a hand-written mixed-mode formula.

Driver
------

- An edge of 35 ps (20 to 80 %) at slow gives only 262 mV at the TX pad, not 340 mV. The 342 mV estimate
  assumes the full swing in about 35 ps, which is a 20 to 80 % edge of about 20 ps. The driver is sized for
  an 18 ps edge at slow with slew code 3, which gives 352 mV.
- The first output stage (320/256 fins) limited the slow edge to 32 ps although its gate switched in 19 ps.
  It was enlarged to 640/460 fins, about 14 mA at slow.
- A weak turn-off path let both output devices conduct together, which cost about 18 fJ/bit at typical on
  the faster codes. The turn-off devices are now 2.3 to 2.6 times the fastest turn-on stack.
- Binary slew weights left code 0 at typical too weak to finish a single bit inside a UI. Thermometer
  weights of 8, 12, 26 and 45 fins let each corner's code finish well inside the UI.
- An 8-fin idle transmission gate left the outputs 12 to 13 mV from vtt at slow because of the output
  stage's leakage at 125 °C. At 24 fins the error is 4.1 mV.

Dividers and serializer
-----------------------

- Mapping d0 to d7 straight onto the mux tree spread one word over three ck15 half-periods. Bits k and k+4
  now share an 8:4 mux and d4 to d7 pass one more ck15 latch, so each word occupies one ck15 period.
- ck3b led ck3 by 2.3 ps because the pass-gate branch of the phase splitter was faster than the two-inverter
  branch. The output inverter of the faster branch went from 3 to 2 fins, which leaves 0.6 ps.
- At slow the q/qb skew of the serializer was 2.3 ps because the output pass gates are asymmetric. A weak
  1-fin cross-coupled pair on q and qb brings it to 1.3 ps.
- A dummy clock load on ckb with its drain and source on a private node left that node floating and the
  operating point failed. Its drain and source now go to the rails.

Samplers and demultiplexer
--------------------------

- The SAFF's q fall went through both NAND gates and took 35 ps at slow. Wider NAND pull-ups (3 fins) and
  stacks (4 fins) give 31.7 ps.
- The SR latch showed about 10 mV of hysteresis because the stack device driven by the opposite output had
  a state-dependent gate load. With those devices at the foot of the stacks the SAFF resolves 1 mV.
- The even stream changes one SAFF clock-to-q after a rising ck edge, which is also when ck3 switches, so
  the first demultiplexer level had about -7 ps of hold. An 8-inverter rvt delay on even gives 19 to 49 ps
  of hold margin with the real divider.

Clock spine and delay line
--------------------------

- With 8 stages of 8 unit loads each stage was too heavy and the line swallowed 6 GHz pulses at slow. The
  line now has 16 stages of 4 units.
- Units on the last two stages added about 1 ps more than the others, because the phase splitter's delay
  depends on its input edge. An unloaded copy of a loaded stage and a buffer now sit before the splitter.
- A unit on a rising node adds about 0.24 ps more than one on a falling node, because the pmos is weaker.
  Every group but the single unit is split equally between odd and even stages.
- The worst step at slow is 3.9 ps with a 3 fF divider load and 4.2 ps with the real divider and the spine
  (delay bench), against the plan's 3.5 ps. A unit adds more delay when its neighbour
  stages are loaded, so steps grow from 1.9 ps at low codes to 3.9 ps at high codes. A unit small enough for
  3.5 ps would bring the fast range under the plan's 110 ps. Both of the specification's limits (5 ps and
  90 ps) are met.
- The spine's duty cycle was 48.3 % at slow with equal devices in its last stage. The last stage is now
  88n/104p fins.
- The first cut of half put four stages of four unit loads behind a 1-fin NOR and added 78 ps at fast,
  against 33.3 to 50 ps. A 1-fin stage with four units switches in about 19.5 ps at fast, not the 10.6 ps the
  FO4 table gives for 1 fF. Two units a stage give 38.7 to 38.9 ps over the 64 codes (delay bench at fast).
  The 78 ps came from a block run of the first cut that was not kept.
- With half high, ck's high and low phases at fast were 85.4 and 81.5 ps with a 1-fin NOR at the head of the
  half stages, and 78.3 and 88.6 ps with 2 nmos fins, because the NOR's rise and fall did not match the
  inverters behind it. With 3 nmos fins and a 5-fin pmos stack they are 83.7 and 83.2 ps, against 83.4 and
  83.4 ps with half low (block runs at fast that were not kept). ``rx_delay_line_tb.sp`` at typical gives a
  ck duty cycle at code 0 of 51.36 % with half low and 51.50 % with half high, against 51.14 % before half.
- With half low the input now passes two NAND levels, which costs 11 ps and about 5 µW: 103.2 against
  91.8 ps and 76.4 against 71.6 µW at code 0 (``rx_delay_line_tb.sp`` at typical). The untracked clock path
  of second-reading case R2-1 grows by as much.
- The delay table took ck's first edges after power-up and required ck to idle low before the first input
  edge. At the longest settings the line is still settling from the supply ramp when that edge enters, and
  ck toggles while it settles. The check failed with half high at fast (codes 60 to 63), and at slow an edge
  of the settling was taken (a negative delay at code 39). The first edge now comes 250 ps after the ramp
  and code 0 is measured first. Each code looks for ck's edges from 100 ps before the delay of the code
  below, and the first rise and fall must agree within a quarter UI (delay bench at fast and slow).
- One-code steps at the largest step (code 27 to 28 and back) with the clock running slip nothing at slow or
  fast. ck and ck15 move by the recorded step, and the shortest ck or ckb phase is 78.7 ps at slow and
  79.7 ps at fast (``benches/code_step.py``, one step time each). The step from 63 to 0 at slow still gives
  a 20.7 ps ck phase, and the divider counts it (``rx_delay_code_step_tb.sp``).
- Switching half off at slow with the clock running drops a whole ck period. The phase that a 72 ps step
  would cut to about 9 ps is swallowed inside the line, so no runt reaches the SAFF or the divider, but ck15
  lands 95.2 ps late instead of 71.5 ps early, and the lane rotates by two bits. At fast the cut phase is
  44 ps and the divider counts it correctly (``benches/code_step.py`` at slow and fast). The logic changes
  half only between deskew sweeps, and every full deskew is followed by alignment against the TX seed.

Pre-amplifier
-------------

- With an undegenerated input pair, ±64 mV of trim needs an imbalance of about 0.44 of the tail current,
  far above what removes a trip point. Split tails with 6 kohm between the sources linearise the pair, so
  about 19 µA of full-scale trim gives ±62 mV.
- A trim unit of 0.6 µA is far below one fin biased from vbn. The units are binary PMOS mirrors of a local
  reference.
- Output inverters on one node put the calibration trip point at an inverter threshold rather than where
  the two load nodes are equal. A mirror comparison stage compares the two nodes instead.
- With 16 fins of calibration diode, the largest hysteresis code still showed 1.5 mV of hysteresis with
  hyst_en low. 20 fins remove it.
- The first cut switched at slow only on its smallest hysteresis code, in 59 ps. About 30 fins of PMOS load
  a side at 1 µA a fin made the latch slow to regenerate. Halving every load, cross-coupled and
  calibration-diode width cut the delay at code 1 from 68 to 45 ps.
- Its output mirror ran lvt gates on only 0.2 to 0.3 V of drive, and wider devices loaded the latch until
  it stopped switching. Slvt mirror devices of 2 and 4 fins with a mirror gain of two drive harder with less
  load. The degeneration went to 3 kohm, the tails to 6 fins and the input pair to 8 fins. Code 2 (±50 mV)
  now switches on a 120 mV pulse at slow in 28 ps.
- A resistor-and-diode bias with the tails in triode gave 81, 104 and 139 µA at slow, typical and fast. The
  bias source now biases a replica of one input device and its tail at vdd/2, which gives 99, 113 and 126 µA.
- The rvt trim reference did not track the slvt tail, so the trim range at fast was only ±38 mV. A 1-fin
  replica of one pair side at the input common mode gives ±68 to ±73 mV at every corner.

- The offset bench (``benches/offset.py``, schematic, 20 seeds of DELVTRAND at 8.5 mV a device on a data
  and a clock pre-amplifier) missed the specification's 10 mV after trim when calibrating at hysteresis
  code 0: 45.1, 33.6 and 61.2 mV at typical, slow and fast, against 39.5, 32.0 and 53.0 mV untrimmed. Two
  causes were found. The trim weights are single pmos_rvt devices in weak inversion, so one device's
  threshold shift moves its weight by tens of percent: the data pre-amplifier of seed 18 steps from
  +18.7 mV at code 15 to -27.9 mV at code 16 at typical, where the nominal step is 4.7 mV. And the
  calibration threshold with hyst_en low differs from the midpoint with hysteresis on, because the
  calibration diodes and the comparison stage set it through a front-end gain of about two. A one-off DC
  sweep of the nominal cell in calibration mode at typical put 0.64 to 0.66 mV a mV on Nsa and Nsb, 0.46 to
  0.51 on Npa1 and Npb1 and 0.37 to 0.40 on Nmp and Nop. Over the 40 pre-amplifiers at typical the two
  thresholds differ by 19.2 mV rms.
- Attempt 1 calibrates with hyst[1:0] = 3 held, the highest front-end gain with hyst_en low: 27.9, 19.6 and
  41.1 mV at typical, slow and fast, against 39.5, 32.0 and 53.0 mV untrimmed (offset bench at each corner).
  The logic and the offset bench now calibrate this way. At fast one seed's calibration operating point
  found no solution next to its flip code until the deck got a 1 Tohm shunt on every node. Attempt 2 narrowed the
  calibration diodes to 5 fins with hysteresis code 0 held: also 27.9 mV at typical. Neither touches the
  gap of seed 18's trim weight.
- Attempt 3 built every trim weight from one-fin units behind its own switch pair, and replaced the
  calibration diodes with a 4-fin triode device across a and b, which carries no current at balance. Its
  front-end gain at hysteresis code 3 with hyst_en low was 3.7, 2.1 and 2.4 at typical, slow and fast, and
  ``rx_preamp_tb.sp`` kept its hysteresis codes, trim range and step, current and delay at every corner. In
  the offset bench at typical the calibration operating points of two pre-amplifiers did not converge, so
  the run gave no figure. Its trimmed ramps for 29 of the 40 pre-amplifiers give a worst midpoint of
  21.9 mV, and at one trim code the midpoint moves by up to 7.3 mV between hysteresis codes. With 100 kohm
  of degeneration on the units, operating points also failed below the trip, and a 2-fin lvt device left
  too little loop-gain margin for mismatch (seeds with a front-end gain of 110 and 325 at code 16). The cell
  was kept as it was, and the row stays unmet with its best figure after three recorded attempts.
- In the offset bench the clock pre-amplifier's outn carries 1 fF rather than its 0.15 fF wire, because the
  time step fails on the smaller node at a 10 ps step limit. A slow ramp's trip points do not depend on the
  load.

Trim and calibration
--------------------

The pre-amplifier was rebuilt so that calibration with hysteresis off lands where the midpoint with hysteresis
on lies. Each design was judged by one-at-a-time sensitivities: one transistor's DELVTRAND moved by 10 mV, the
calibration threshold and the hysteresis-on midpoint at every code found again by dc sweeps on the pads (a
script run by hand at typical, not kept). The rms over the transistors at 8.5 mV each gives the spread of the
calibration mode's error and of the midpoint between hysteresis codes.

- The landed cell had a calibration error of 7.6 to 7.9 mV rms and a spread between hysteresis codes of 3.2 mV
  rms. The calibration diodes alone gave 0.56 mV a mV each, and the cross-coupled pair and its segments
  entered the trip points with other weights than in calibration. Its 16-unit trim weight moved the offset by
  0.82 mV a mV of its own threshold.
- Resistor trim weights from vdd into a and b are exact in ratio, but at first the 16-unit weight's 4-fin
  switch had 8 % of its resistor as on-resistance against 2 % for the unit's, so the step from code 16 to 17
  was 6.5 mV against 5.0 mV from 15 to 16. Switch width now follows the weight.
- A resistor across a and b, switched in by hyst_en low, carries no current at balance and adds no offset. A
  fixed resistor could not serve every corner: 3 kohm that kept calibration from latching at fast left too
  little gain at slow, and resistors for the hysteresis codes gave 6 mV of hysteresis at slow against 65 mV
  at fast. A triode PMOS in its place did not track either.
- Switching the segments' gates between a (diode) and b (cross-coupled) keeps every transistor's current at
  balance, but the trip points lie far from balance at large hysteresis, and the sensitivities there moved by
  up to 40 % between codes: 6 to 7 mV rms of calibration error.
- Hysteresis from resistive feedback of the restored outputs (outp into b, outn into a) puts each trip point
  where the input cancels a resistor current, with the front end and the comparison in the state they have in
  calibration. The spread between codes fell to 0.3 to 0.5 mV rms. A cal_out taken from op alone weighed one
  comparison half where both trip points weigh both, which left 3.8 mV rms. cal_out now compares op with on,
  and the calibration error is 0.4 to 1.0 mV rms at typical.
- The extra calibration current first used half a unit, which moved the threshold by a quarter step, because a
  code step moves one unit from a to b and so changes the difference by two units. It is one unit.
- With slvt comparison devices, the held side near its diode level (b at 0.39 V) kept both comparison halves
  on, and the pre-amplifier drew 180 µA at typical. Lvt comparison devices leave the held-off side off: 140
  µA.
- With 6 kohm of degeneration the trim step was 4.8, 5.9 and 4.5 mV at typical, slow and fast, because the
  pair's 1/gm grows hot while the resistors only follow res_scale. A 2-code grid of 11.8 mV at slow then left
  four lanes without a trimmed point in hysteresis select on the model. 12 kohm gives 4.0, 4.8 and 4.2 mV
  (``rx_preamp_tb.sp`` circuit through the fit's dc sweeps), a range of ±62.5 mV at typical, 1.5 mV short of
  the plan, and ±64.7 mV at fast.
- A disabled pre-amplifier drew 77 µA at slow through the trim resistors and the feedback into outn. The
  feedback is now on only with hyst_en and en both high.
- The output feedback makes the operating point jump at each trip point. At fast the characterisation deck's
  dc sweep stopped there until it got 500 Newton iterations a point, and the fit's pulse decks found no
  operating point until a nodeset picked one of the two held states.
- The characterisation deck and the fit took v(sum) as the pad difference, which holds only with 50 ohm
  terminations, so at slow (42.5 ohm) every trip point and the trim step read 8.8 % high and at fast 7 %
  low. Both now measure the pads.

Untrimmed offset at fast
------------------------

With three-fin diode loads, two-fin cross-coupled loads and six-fin split tails, the untrimmed offset at fast
reached 87.8 mV against a trim range of ±64.7 mV, and three pre-amplifiers of the mismatch run (seed 15 and 19
clock, seed 17 data) failed calibration, so the offset after trim was 23.8 mV there (offset bench, schematic,
signoff sim of 2026-12-21). One-at-a-time sensitivities of the calibration threshold at fast (10 mV of
DELVTRAND on one device, dc sweeps of a script run by hand, not kept) gave each device's weight against a pair
device: diode loads 1.24, cross-coupled loads 0.83, tails 1.22 and the comparison devices about 0.3, for 26.9 mV
rms at 8.5 mV a device. Cause: at -40 °C the loads run at a higher gm/ID, and the tails, at the low gate voltage
the bias replica gives fast devices, run at gm/ID 10.5 in triode; split tails turn their current difference
into offset through the degeneration. The linear sum of those weights over the offset bench's seeds put seed 17
data at -89.6 mV, against the 87.8 mV it measured.

- Fix, loads: a 31 kohm resistor from vdd beside one-fin diode and one-fin cross-coupled devices. The resistor
  carries a third of the side's current and has no threshold, so each load device weighs 0.44 at fast. The
  front end's gain rises, and the comparison devices fall to about 0.13.
- Fix, tails: four fins at a gate 70 mV higher (the replica's tail device two fins, Rn 14 kohm), gm/ID 5.6
  at fast, so each tail weighs 0.55. Two-fin tails at 16 input fins weighed 0.26, but the bias current then
  varied 28 to 45 µA over the corners and the trim range at fast fell to ±58 mV.
- The feedback resistors went up by 19 % so that the hysteresis codes at slow, where the pulse side of the
  budget binds, stay at ±24, ±38, ±46 and ±57 mV (``rx_preamp_tb.sp`` at slow, schematic, 2026-12-21); at typical and fast they are
  ±19 to ±51 and ±18 to ±51 mV.
- Result (offset bench, schematic, signoff sim of 2026-12-21 at fast and slow): untrimmed 51.0 and 36.0 mV,
  after trim 4.37 and 4.22 mV, no calibration failure, calibration mode 2.80 and 4.29 mV. The step is 3.96 mV
  at fast and the range +58.9 to -63.0 mV there, short of the planned ±64 mV (listed in the pending list),
  while the worst untrimmed offset is 51.0 mV.
- With the new cell one seed at fast found no operating point for a ramp deck on any of its four starts; 500
  Newton iterations found it.
- At the crossings (``benches/crossed.py --bench offset --bench rx_preamp``, outside CI, 2026-12-21) the offset
  after trim is 5.65 mV at ff, 0.665 V, 125 °C, 4.32 mV at ss with fast passives and 3.40 mV at ff, -40 °C
  with slow passives, with no calibration failure; at ff, 0.665 V, 125 °C the DNL is 0.68 LSB, above the
  0.5 LSB the project row sets at the locked corners. At ss, 0.665 V, -40 °C both the characterisation deck
  and the offset bench found no operating point for their first transient, so the cell was not judged there
  (listed in the pending list).
- Fix, range: trim units of 620 kohm instead of 690 kohm, 11 % more current, give steps of 4.80, 5.66 and
  4.38 mV and a range of +71.4 to -76.0, +82.3 to -88.1 and +65.2 to -69.3 mV at typical, slow and fast (the
  offset bench's nominal calibration thresholds at codes 0 and 31, schematic, signoff sim of 2026-12-21; the
  project row offset_trim_range holds the narrower side at 64 mV).

Residual offset after trim
--------------------------

The offset after trim is the static midpoint with hysteresis on at the code that calibration keeps. Its terms at
slow, where the step is largest (offset bench, schematic, 20 seeds on a data and a clock pre-amplifier,
clean-clone CI run of c75c54d on 2026-12-21, the cell with tied feedback branches and static trip points):

.. list-table::
   :header-rows: 1

   * - Term
     - Figure at slow
   * - Rounded step, ±½ LSB of 5.66 mV
     - ±2.8 mV
   * - Trim DNL, worst over 32 codes and 40 pre-amplifiers
     - 0.27 LSB (1.5 mV)
   * - Calibration mode against the midpoint, rounding taken out, worst of 40 over the four hysteresis codes
     - 2.85 mV (2.12 at typical, 1.70 at fast); 1.1 to 1.3 mV rms
   * - Spread of the midpoint over the hysteresis codes at the kept code, worst of 40 (rms about each mean)
     - 1.19 mV (0.22 mV)
   * - Noise of the 16-sample majority, 1 mV rms assumed
     - under 0.5 mV
   * - Worst offset after trim
     - 4.61 mV (2.98 at typical, 3.47 at fast), against the specification's 10 mV and the plan's 5 mV

The terms do not add at their worsts: the worst offset after trim is one pre-amplifier's sum. The plan's 2.5 mV
for the calibration mode and the spread together is missed at slow, where the calibration mode alone reaches
2.85 mV; the project row's 3 mV is met at every corner (Calibration mode, below).

Calibration mode
----------------

Calibration runs with hyst_en low, and the row holds the calibration threshold, less the half step the rounding
unit adds, within 3 mV of the hysteresis-on midpoint at the kept code. It stood at 3.09, 4.29 and 2.80 mV at
typical, slow and fast on the cell with resistor-shared loads. Three causes were found in turn.

- The front end had another gain in calibration. With the feedback off the branches floated, and with it on
  each selected branch loaded a and b through its resistor to a rail: 11 µS more a side at hysteresis code 0
  and 31 µS more at code 3, beside about 55 µS of load. One-at-a-time sensitivities at slow (schematic, dc
  sweeps of a script run by hand, not kept) put each comparison device at 0.15 to 0.19 of a pair device in calibration and 0.18 to 0.27 at the code-3 midpoint. Fix: a
  branch that the outputs do not feed is tied to its twin across the pair by a transmission gate. 2R from a to
  b loads each side with R for a difference, as a branch fed from the rails does, and carries nothing at a = b,
  so a and b see one conductance in calibration and at every hysteresis code. The comparison devices' weights
  now agree within 0.03 between calibration and the midpoints (the model's trim fit on the schematic at slow,
  run by hand, 2026-12-21). Hysteresis at
  slow went from ±24.1, ±37.9, ±45.7 and ±56.7 mV to ±23.0, ±37.2, ±45.2 and ±57.0 mV, and the delay at code
  3 from 11.1 to 11.5 ps (``rx_preamp_tb.sp`` through ``benches/block_deck.py`` at the three corners, before
  and after, schematic, 2026-12-21); the current stayed at 108 to 109 µA at slow.
- The bench measured on ramps (Offset measured on ramps, below), which put 0.8 mV more into the figure at slow
  (3.90 against 3.11 mV, offset bench on the schematic with tied branches, signoff sims of 2026-12-21).
- Over the mismatch run (offset bench, schematic, signoff sims of 2026-12-21 before the rounding unit changed)
  the calibration threshold less half a step stood 0.27, 0.46 and 0.26 mV below the midpoint on average at typical, slow and fast, where the nominal device's stands within about 0.1 mV. It is
  an even-order effect of mismatch: the comparison stage's own offset puts calibration at an a - b of up to
  ±20 mV, away from the front end's symmetric point, and the trip points lie either side of it. On seed 7 data
  at slow, with the draws kept on the comparison devices only, calibration and midpoint differed by 1.1 mV
  (schematic, dc runs of a script run by hand, not kept). Fix: the rounding unit's resistor is 1/0.885 of a unit's, so it
  moves calibration by 0.885 of a half step and the mean difference is 0.0, -0.16 and 0.0 mV (clean-clone CI
  run of c75c54d).

Result (offset bench, schematic, clean-clone CI run of c75c54d): 2.12, 2.85 and 1.70 mV at typical, slow and fast.
What remains is each pre-amplifier's own difference, 0.6 to 1.3 mV rms. The model's linear sensitivities give
0.64 to 0.81 mV rms of it at slow (the model's trim fit on the schematic, run by hand, 2026-12-21), from the
output inverters (36 % of the variance), the calibration readout's
pair and mirror (34 %) and the comparison devices (30 %), and the transistors add 0.6 mV rms that is not linear
in the draws. A readout that compares outp with outn instead of op with on took the readout out but weighed the
two comparison halves unequally in calibration, 0.88 mV rms in the model at slow against 0.81 (trim fit on a
copy, not kept). Slow keeps 0.15 mV of room.

At the crossings (``benches/crossed.py --crossing X --bench offset``, outside CI, 2026-12-21) the calibration mode
is 6.85 mV at ff, 0.665 V, 125 °C and 3.25 mV at ss with fast passives, and at ff, -40 °C with slow passives and
at ss, 0.665 V, -40 °C the nominal device's walk at trim code 0 and hysteresis code 3 got through no walk; all
are listed in the pending list.

Offset measured on ramps
------------------------

The offset bench took each trip point from a ramp of 0.05 V/ns, slowed inside a window about the expected trip.
A ramp lags the trip by the time the loop takes to regenerate, and the up and down trips lag unequally when
mismatch makes the two regenerations unequal. Walked statically on eight pre-amplifiers at slow, the ramp
midpoints stood 0.05 to 2.0 mV above the static ones (schematic, fold walks of ``benches/preamp_dc.py``, dc, a
script run by hand, not kept), which put up to 2 mV into the offset after trim and the calibration mode, and set the model,
whose fit is static, 22 to 33 % off the transistors at slow and fast.

- Fix: the bench now walks a - b through each setting's S-shaped transfer with the servo of the model's fit and
  takes each trip as a turning point of the input, centred on the a - b at which the pre-amplifier's comparison
  balanced in calibration. On the cell with tied branches the calibration mode at slow went from 3.90 to 3.11 mV
  and the offset agreement from 26.5 to 12.3 % (42.1 % at typical, where one pre-amplifier 2.45 mV from its
  midpoint kept a code a step from the model's, and 9.8 % at fast), and the bench's CPU time at slow from 325 to
  194 s. With the rounding unit of Calibration mode and the wider trim the agreement is 6.2, 2.2 and 18.9 %.
- The folds of the mismatch run lie up to 55 mV from zero and up to 43 mV from that centre, against 21 mV for
  the nominal device: a walk whose trip lies at its end is walked again over ±80 mV (one or two pre-amplifiers a
  corner). Far from balance the front end's gain falls to about 2, so a walk's far end can stand above the up
  trip; the trips are the walk's largest and smallest turning points, not its extremes.
- At fast, walks stopped on most pre-amplifiers at points where Newton, gmin and source stepping all failed
  with the 1 Tohm shunt, and each retry fell back on a transient operating point: the run at fast had done six
  of 20 seeds after 24 minutes. A 1 Gohm shunt on every node got every walk through, and moved the midpoints at
  slow by at most 0.014 mV.

Bring-up of the lane
--------------------

The lane was first closed at typical on behavioural stand-ins of the ten active blocks (XSPICE flops and
B-source comparators, written for bring-up only and not kept), with the transistor-free coupler,
termination, vtt source and channel as they are. The stand-ins were then swapped for transistor cells a
group at a time, and the lane stayed closed at every step. Each step below is one run of the lane bench
at typical (schematic).

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Errors / bits
     - Worst RX pad pulse (mV)
     - CPU s a bit
   * - none
     - 0 / 136
     - 101
     - 0.56
   * - rx_saff
     - 0 / 136
     - 101
     - 0.99
   * - and tx_driver
     - 0 / 128
     - 130
     - 2.4
   * - and bias_source, rx_preamp
     - 0 / 128
     - 130
     - 3.3
   * - and rx_demux, rx_divider
     - 0 / 128
     - 131
     - 5.1
   * - and tx_divider, tx_serializer
     - 0 / 128
     - 126
     - 9.5
   * - and clock_spine, rx_delay_line (all)
     - 0 / 128
     - 127
     - 4.5

The CPU figures of the later steps were taken with up to seven simulations sharing eight cores. The
behavioural delay line (a B-source current into a capacitor) forced short steps, so the step before the
last cost more than the whole lane on transistors.

Lane testbench
--------------

- The whole lane on transistors has no operating point that gmin or source stepping finds within minutes,
  because it holds dozens of latches and MOS capacitors. The lane starts from power-up instead. Supplies
  ramp from 0 in 100 ps, and both vtt nodes start at vdd/2, since their 20 pF decoupling behind 1 kohm would
  take 100 ns to charge.
- Every other node started at 0 V, the channels' pads and ladder nodes too. Charging them from the vtt
  sources drew vtt down to 0.25 V within 100 ps (a 1.5 ns run of the slow deck), and with the sources' 20 ns
  time constant the pre-amplifiers worked at a common mode 80 mV low for the whole run. At slow the clock
  lane's pre-amplifier then switched cleanly only after 4.7 ns and the data lane's SAFF clock after 9.3 ns,
  so the lane bench received 48 bits of the 64 it compares (clean-clone CI run of 85a3581). Every pad and
  channel node now starts at vdd/2 as in the settled link, and in the same 1.5 ns run vtt stays within
  0.33 to 0.35 V.
- The clock path from the pre-amplifier to the SAFF is longer than one clock period at most codes, so a
  delay measured between the second input edge and the second output edge came out one period short. The
  delay table now measures the first edges after power-up and checks that ck idles low before them.
- At a 1 ps step limit with the default solver the lane cost 7.6 CPU seconds a bit. KLU and a 2 ps step
  limit halve that. The same deck run at both step limits gave the same errors, energy (0.4778 and
  0.4779 pJ/bit) and eye (0.823 UI), the pulse peak within 0.4 % and the sampling edge's offset from the
  eye centre within 1.3 ps. The delay bench keeps the 1 ps limit, since its steps are 1 to 4 ps.
- The first-cut pre-amplifier (before its second round) also closed the lane at typical, with 0 errors in
  136 bits and a 0.73 UI eye, but it could not switch on the slow corner's pulse.
- At fast the trapezoidal rule stopped at 7.55 ns ("Timestep too small"), at a breakpoint of the TX clock
  source 3.5 ps before the data lane's sampling clock crosses mid-swing, where the SAFFs' kick-back moves the
  pre-amplifier output by 30 mV within 8 ps. Damping the rule (xmu 0.45) stopped it earlier, at 1.30 ns. The
  lane now runs with gear at every corner. At typical both methods on the same deck gave the same errors and
  alignment, the pulse within 0.12 %, the eye within 0.0033 UI, the sampling edges within 1.43 ps and the
  energy within 0.07 %; gear takes 7 % more time points (``doc/lane_cost.md`` has both runs).
- One deck of 222 bits took 20 to 31 minutes of one core and set the wall time of CI. The lane then ran as two
  decks side by side that each compared 64 of the 128 bits, the second sending PRBS7 from 16 bits before its
  own 64. That cost 70 more simulated bits (292 in all, 1,460 to 1,680 CPU seconds a corner in the clean-clone
  CI run of c75c54d) and moved the sampling margin by 0.66 ps against one gear deck.
- The lane now runs as one deck near its minimum, since the CPU budget of the whole run can't carry 292 bits a
  corner. Nothing is compared before the first compared bit or after the RX word that holds the last one. The
  data lane leaves idle at the first word clock and sends the preamble at once, with no idle word ahead of it.
  The TX reset ends one ck period earlier, after the first ck rise with the supplies up, and the clock lane's
  start, the neighbours' start and the RX reset move with it. The deck compares 127 bits after the preamble and the 40
  settling bits, and stops when the RX word that can hold the last compared bit has been sampled. That word can
  end up to 7 bits after it, whatever the RX divider's phase, and the deck allows 1.65 ns from the TX capture of
  a word's last bit to the sampling of its RX word, where 1.45, 1.49 and 1.54 ns were measured at fast, typical
  and slow.
- The deck simulates 213 bits: 4.7 UI of reset ahead of the first word clock, 183 bits of preamble, settling
  and compared bits, 7 bits for the RX word's alignment and 19.8 UI of latency through the serializer, the
  channel, the SAFFs, the demultiplexer and half a word of sampling. On the codes of the clean-clone CI run of
  c75c54d it took 865, 813 and 881 CPU seconds (3.8 to 4.1 CPU seconds a bit) and 15, 14 and 15 minutes at
  typical, slow and fast (lane decks alone on development corners, schematic, one or two ngspice on a lightly
  loaded machine), with 0 errors in 127 bits at every corner. In the lane bench (signoff sim of e879fdf,
  schematic, two cores shared with other work) the logic found the same codes, and the deck took 790, 747 and
  1,092 CPU seconds and 13.2, 12.5 and 18.2 minutes, the whole bench 18.2, 17.5 and 25.5 minutes. A deck that
  stops short of the last compared word fails with the number of bits it lacks.
- The eye at the pre-amplifier output came out 0.798, 0.810 and 0.791 UI at typical, slow and fast against
  0.782, 0.802 and 0.802 UI from the two decks. The deck compares the same PRBS7 bits less the last, but they
  arrive 10 UI sooner after power-up, and each meets the neighbours' bits 8 places earlier in their sequences.
- In the clean-clone CI run of 990f220 the single deck set CI's wall time. The lane bench's fit and training
  took 6 minutes, and its deck then ran 19 to 22 minutes at 4.8 to 5.3 CPU seconds a bit, against 3.5 to 3.7
  alone, because the other benches share the cores' execution units for its first 15 minutes. The spec check
  took 1,648 s and the whole run 33.5 minutes. The lane now runs as two decks side by side, each with its own
  reset, preamble and 40 settling bits, that compare the first 64 and the last 63 of the same 127 PRBS7 bits
  (the second deck sends the sequence from bit 64, so its 40 settling bits are the 40 before its first compared
  bit). Each deck simulates about 150 bits, so the deck's wall time falls to about 71 % for about 42 % more deck
  CPU. The runs share one time base, and the bench pools their crossings and sampling instants on one UI. On
  the CI run's codes the two decks (150.5 and 149.5 simulated bits) took 704 and 691 CPU seconds and 11.7
  minutes at fast, 676 and 673 and 11.3 minutes at typical, with four ngspice on the machine, and gave 0 errors
  in 127 bits, the same worst pulse, an eye within 0.006 UI, a sampling margin within 0.5 ps and a sample
  offset within 0.05 ps of the single deck's (lane decks alone on development corners, schematic).
- ``make check`` now runs pytest beside signoff, which takes about 1.5 minutes off CI's wall time. In the first
  clean-clone run that way (47fe540, 29.4 minutes) the test of the bit-level model's speed timed 500 steps in
  wall time and found 4.7 ms a step against its 2 ms, with the lane decks on every core, so the run exited 2
  although signoff ended SIGNOFF OPEN. The test now takes the step's CPU time, 0.67 ms on a lightly loaded
  machine.

Logic
-----

The slice's logic (``rtl/``) was first closed on an ideal loopback (``tb/unit/slice_loopback.sv``, a delay-code
eye with no channel), then on the bit-level model in the logic bench.

- Each lane's FIFO holds four 16-bit entries, written on the lane's rx_clk15 and read on the word clock. The
  read side starts on the entry written last, two to three word cycles behind the write, which leaves more
  than a word cycle of margin on both sides. Only two read points of a 4-entry FIFO keep that margin, while
  lanes differ by two to three words, so the read point is fixed and alignment adds a delay of 0 to 3 words
  after the bit slip.
- The receive flops stayed unknown in Icarus when rst_n was low from time zero and rx_clk15 was stopped,
  because no reset edge and no clock arrived. The receive reset is now asserted from the word clock's
  synchronised reset and released on rx_clk15.
- Engines first started in the same cycle as the sequencer set their lane mask, so the first deskew took no
  lane. Every engine now starts in the second cycle of its step.
- A PRBS function with a loop inside ``always_comb`` re-triggered itself in Icarus. ``prbs_step`` is now
  continuous assignments, which made the simulation about three times faster.
- Alignment sends 8 zero words, then restarts PRBS7 from the all-ones seed, whose first 1 is bit 6. Each lane
  arms on a zero word and takes the first 1 of its next non-zero word, which gives its offset in bits. The slip
  is the offset modulo 16, and the word delay brings every lane to the longest lane's latency. The reference
  generator then restarts at that latency after every TX restart.
- The path latency from a code register to the checker is 8 word cycles: the code register 1, the lane 1,
  the byte taken on rx_clk15 0.5, the byte pair 1, the FIFO 3, the checker flag 1. Errors are counted from 10
  cycles after a code change. The deskew unit test with a fixed-latency lane gives the right centre up to a
  settling time of 10 cycles, and at 11 the previous code's errors are charged.

- On the bit-level model, deskew at hysteresis code 2 failed on every lane with the model's hysteresis ×1.6
  and at slow, so hysteresis select now starts from code 0 and the first deskew runs on the weakest code.
  The clock lane runs at code 0, since with code 2 no data lane had an eye at slow on the model, and slew
  select runs at code 1, where at code 2 no slew code had an error-free offset range at slow. These codes
  follow the model's switching overdrive (25 to 34 mV beyond the trip point), while the transistor lane
  closes at slow on hysteresis code 2. They are to be checked when the lane takes the logic's codes.
- The ready state read the retrain interval's count on its first cycle, so every other ready period lasted
  one cycle and retraining ran twice as often. The count is now judged from the second cycle of ready.
- One noisy error at code 63 let deskew centre on a run that the range end cuts, and case fast_phases_low
  failed at 25 ps. A run now qualifies only if it clears both range ends by a code, and the retrain walk
  treats a clean code 1 or 62 as the end.
- The logic bench's cases and the corner runs now build slice_logic in Verilator 5.046 once a run
  (``tb/simulation.py``); the reset test stays in Icarus, since it must see unknowns. The first Verilator run
  printed other figures than Icarus in five cases and changed with the random seed. rst_n is low from time zero,
  so in two-state simulation a synchroniser output that powers up low never falls, and rx_reset, clocked by
  the stopped rx_clk15, kept a power-up 1 in some lanes, whose receive flops then started unreset. The build
  uses ``--x-initial-edge``, and the harness checks every lane's receive reset before release. Every case then
  prints the Icarus figures exactly, and the corner run at typical gives the same codes, times and scan map.
  The bench takes about 7 minutes of wall time on three processes (1,078 CPU seconds, against 2,316 in
  Icarus); the model's step and the harness in Python are now most of it.
- Hysteresis select kept the code with the widest error-free run of trim points, which left five lanes at
  slow on code 0 (see Slow-corner margins). It now keeps, per lane, the code whose run holding the trimmed
  point leaves the larger of the two distances to the run's ends, the higher code on a tie, and a lane fails
  when no run holds its trimmed point. The sweep checked every second trim code, so a trimmed code of 31 was
  taken as 30; the range is now found by bisection (see Training on both margins). A unit test
  (``tb/unit/test_hysteresis_select.py``) drives a scripted error map in which the widest range is off-centre on
  several lanes; the widest-range rule fails it on ten lanes.
- A checker seeded from a word with a bit error kept a wrong state and charged every later word until the next
  seed: 87 errors and all 18 words of a hysteresis point in a PRBS15 retrain, from one bit error (case
  prbs15_seed_word_error on the bit-level model, on the checker of 1aa6738). Until a word matches the state,
  the checker now seeds again from a word that mismatches the state but follows from the word before it, and
  that word counts one error. The same case then charges 4 errors on 3 words. A genuine error breaks the data's
  own sequence too, so it never seeds, and the unit test charges an error in the word after a good seed once
  (figures from the logic bench run of f28d463). The rule costs each lane 15 flops for the previous word, a
  flag and a second PRBS step. Yosys maps slice_logic to 47,306 generic cells and 8,095 flops, against 45,359
  and 7,839 before (``make rtl-synth``).
- The register table gave reset values from the RTL text. Read over APB after reset, LANE_CODES gives
  0x2000_0010 on every lane, because the outputs take the engines' codes (hysteresis 0, slew 2) in the first
  cycle after reset, and RX_STATUS gives 0x0000_FFFF from the 7th word cycle once the receive clocks run.
  The case register_reset_values reads every register and the table now gives those values (logic bench
  run of f28d463).
- Verilator's -Wall flagged the checker's port ``reference`` as a C++ word once the checker grew, so the port
  is ``reference_word``.

Training on both margins
------------------------

Slew select kept the weakest code whose error-free offset range reached the target, so it never weighed
timing. At slow it kept slew 2 (0.174 UI) where slew 3 gives 0.203 UI, and the two codes' delay runs differ by
about one delay code, so they tie on the code grid in about one clock phase in ten. Training now weighs both
margins, and its time is counted to the end of the last deskew step, since that sets the code in use.

For each slew code, every data lane and the clock lane take the code together, and the logic measures two
things on every lane:

- the error-free offset range through the trimmed point at the trained delay, at hysteresis code 1, in trim
  codes;
- the error-free delay run around the trained delay code at the trimmed point, in delay codes.

A lane's score is the smaller of the two excesses over their targets: SLEW_TARGET (10 trim codes at reset) for
the offset range and 17 delay codes for the run. The run target stands for the timing row at slow: 0.2 UI on
each side (2 × 16.7 ps), the random jitter from a run's edge (the first error in 128 bits, 2.7 σ) out to 1e-12
(2 × 4.3 × 0.7 ps), the budget's drift share (2 × 6 ps) and a code at each end of the run (2 × 3.4 ps), which is
58.2 ps or 17 codes of 3.42 ps. The slice keeps the code with the highest worst-lane score. Codes are swept from
the slowest edge up, and a later code whose offset ranges all meet their target also takes an equal score or an
equal shortest delay run, so a tie on the grid goes to the faster code.

- The slice takes one slew code for all lanes. The first version chose per lane and put the clock lane on the
  highest lane's code. On the model fitted at typical in a clean-clone CI run of 1aa6738 (``tb/corner.py``,
  seed 20261220) lanes 1 and 6 kept slew 1 under a clock lane on slew 3. Their eyes moved by about ten delay
  codes, hysteresis select ran off their eyes and left them on hysteresis code 0, the re-centring lost their
  runs, and a full deskew of the two took training to 9.71 µs. The clock lane has one code, so a lane on
  another code is never measured where it ends up.
- Both selects share one offset-range engine (``rtl/offset_range.sv``). It checks the trimmed point, then
  bisects for each edge: five points below and five above, stepping 16, 8, 4, 2 and 1 codes out from the
  farthest error-free code so far and keeping a step whose code is error-free, each point 8 words after the
  settling time, against 16 points a code for the sweep it replaces. The bisection assumes one error-free
  range through the trimmed point, so an erroneous gap inside the range is not seen; the hysteresis select
  unit test keeps such a lane (lane 3). A first engine that kept both ends of the open interval of every lane
  mapped to 4,098 cells; with one step shared by the lanes it maps to 2,035.
- With the engine shared, deskew's probes on the run registers of retraining, and slew select's worst-lane
  search taken one lane a cycle, Yosys maps slice_logic to 46,843 cells and 7,626 flops, against 47,306 and
  8,095 before the change.
- Slew select's delay run comes from deskew's probe. Each lane walks to the edge that the full sweep found on
  one side of its run and probes it: from a clean code it steps outward while codes stay clean, from an
  erroneous one inward until a code is clean. More than 8 codes from the sweep's edge, or with the trained code
  itself in error, the run counts as lost, since a clean code that far out may belong to the copy one UI away.
  With the clock lane on the swept code the eye moves by a few codes at most, so a probe takes two to four
  points a side.
- The re-centring after hysteresis select uses the same probe with 16 words a point and walks to the centre of
  the run found. A lost run, or one within a code of a range end, goes to a full deskew and alignment as before.
  Retraining keeps its walk from the current code, which drift moves by a few codes only.
- The forwarded clock's slew code moves one step a cycle, so no step shortens a clock half period by more than
  one code's change of driver latency (24 ps at slow, between codes 1 and 2).
- Hysteresis select weighs both sides of the voltage margin about the trimmed point, measured at the trained
  delay code, where a pulse too weak to switch the pre-amplifier before the sampling edge is an error. It does
  not probe the delay run. On the model the run at the codes of the first deskew changed by a code or less
  between the four hysteresis codes at every corner (16 to 20 codes at slow and slew 3, 23 to 26 at typical and
  slew 1, over 16 lanes; a model_eye script run by hand, not kept), while its centre moved by up to three
  codes, which the re-centring recovers.

Training on the model fitted at each corner in a clean-clone CI run of 1aa6738 (``tb/corner.py --scan-lane 3``,
Verilator, seed 20261220), to the end of the re-centring and to ready:

.. list-table::
   :header-rows: 1

   * - Corner
     - Training (µs)
     - Bring-up (µs)
     - Slew select, hysteresis select, re-centring (word cycles)
     - Codes of lane 0: trim, delay, half, hysteresis, slew
   * - typical
     - 6.91
     - 7.07
     - 1,516, 803, 263
     - 16, 33, 0, 3, 3
   * - slow
     - 6.93
     - 7.09
     - 1,575, 803, 223
     - 15, 34, 0, 2, 3
   * - fast
     - 9.25
     - 9.41
     - 1,606, 803, 259
     - 15, 39, 1, 3, 3

Every lane ended on slew 3 at every corner, and no lane counted an error in 1,000 words once ready. The
deskew at fast sweeps twice (half), which makes fast the longest. On the same codes the budget gives 33.1,
23.1 and 27.3 mV and 0.2411, 0.2012 and 0.3091 UI at typical, slow and fast (6 dB, model, seed of the
training), against 35.4, 23.7 and 31.4 mV and 0.256, 0.2002 and 0.300 UI on the earlier logic's codes (clean-clone
CI run of c75c54d).

- The slow timing margin clears 0.2 UI by a single delay code's worth of centring. A run of the same rule
  with the first offset-range engine gave 0.1972 UI at slow: lane 9's delay code (35) sat 3.4 ps, one code,
  late of the budget's eye centre. Its re-centring found codes 27 to 43 clean (trace of lane 9, ``tb/corner.py
  --trace-lane 9`` at slow), where the model's eye on copies of the final codes with unequal patterns on the
  neighbours is 26 to 42. In training every lane carries the same PRBS7 word, so the neighbours' crosstalk is
  in step, and a run's edges come from 256 bits a code. The code taken is still the lower middle of the run
  found, as before the change, so the slow timing margin moves by about 0.04 UI with one lane's centring and
  stays open as a risk.

Bit-level model
---------------

The bit-level model (``model/``) steps the 16 data lanes and the clock lane one 1.5 GHz cycle at a time. Its
parameters come from block runs at the corner by ``model/fit.py``: inside the model and lane benches at
signoff's corner, and for the logic bench through ``model/characterise.py``, which writes
``model/parameters.toml`` (schematic, 2026-12-20).

- The pad voltage at each bit is the sum of the lane's own pulse responses at whole UIs (one before the peak
  to eight after), both neighbours' crosstalk at the same instants and 1 mV rms of assumed noise. The pulses
  come from one transition of the transistor driver at each slew code through the coupler, the 6 dB channel
  and the termination into the pre-amplifier, with both neighbours on their own drivers.
- On the pre-amplifier deck's 40 ps raised-cosine pulse the latch switched only with 45 to 52 mV beyond its
  static trip point, which left the slow corner's hysteresis code 2 no pulse side against its 102 mV worst
  pulse, although the lane closes there on transistors. The channel's pulse is 60 to 76 ps wide at half
  height. Driven with that shape, the latch switches with 25, 34 and 33 mV of overdrive at typical, slow and
  fast, so the model takes its switching overdrive and its delay from runs in the channel's shape. A residue
  between pulses only has to reach the static trip point.
- A wide pulse switches the pre-amplifier before the pad's peak. At fast, above about 130 mV of overdrive,
  the delay from the peak is negative.
- Leaving idle, the first pulse is 0.47 to 0.53 of a full one. The return to VTT on entering idle gives only
  0.08 to 0.18, because the idle transmission gates pull the outputs to VTT more slowly than the output stage
  switches. In the model, entering idle flips no held bit at any corner, while leaving idle flips an opposite
  latch at fast with hysteresis code 3 but not at slow with code 2.
- Crosstalk at the victim's sampling instants is 0.8 to 5.6 mV from one neighbour, since far-end crosstalk
  peaks near the aggressor's edge rather than at the victim's pulse peak.
- The clock lane's duty-cycle error follows from its residual offset, because its rising and falling flips
  see overdrives that differ by twice the offset. At the first lane's codes 10 mV gives 7.6, 15.1 and 3.2 ps
  at typical, slow and fast, and at slow 20 mV stops the forwarded clock.
- The received stream lags the sent one by 16 bits plus the lane's rotation, less the whole UIs in the
  sampling phase.
- The model's worst PRBS7 pulse at the RX pad is 130.8, 102.9 and 169.4 mV at typical, slow and fast, against
  126.8, 101.3 and 163.6 mV in the first lane's transistor runs (``tests/test_model.py``).

TX clock spine
--------------

The TX slice has one divider, so ck, ckb, ck3, ck3b, ck15 and ck15b cross all 17 lanes. Six identical spines
(``tx_clock_spine``, one a clock, 20 ohm and 8 fF a 40 um lane) are driven from the middle lane position, and
each lane buffers its six clocks locally (``tx_clock_buffer``). Data lanes 0 to 7 sit on taps 0 to 7, the
clock lane on tap 8 and data lanes 8 to 15 on taps 9 to 16. Tap skew is 6.3, 6.0 and 6.3 ps at typical, slow
and fast (``tx_clock_spine_tb.sp``), the serializer's edge error through the buffer 0.24 to 0.34 ps pk-pk
(``tx_serializer_tb.sp``), and the divider loaded by the spines stays within 1.35 ps. The spines draw
142 to 144 fJ/bit.

- The clock-load deck first stopped with "no such vector i(vdd_load)", because ngspice names a branch current
  by the source, not by its node. The sources are now named after the saved currents.
- The serializer's clock pins were first loaded with capacitances measured at typical and scaled by
  cap_scale, while the real gate capacitance does not scale that way. At slow that buffer is 0.5 ps slower
  than one driving the real serializer. ``measure_tx_path`` carries this offset at slow and fast.
- The lane's sample offset moved from +2.8 to -3.8 ps at typical with the spine, the 6.4 ps by which the deck's
  data lane (tap 0) launches after the clock lane (tap 8). The model now carries that skew (DR-16).

Model fitted at the corner
--------------------------

``model/fit.py`` runs every block deck through the corner's header and netlist. It costs 580 to 968 CPU
seconds a corner in the clean-clone CI run of 4c19068, against about 240 planned, on four ngspice processes with the longest runs first; the clock
path run (about 190 CPU seconds) sets its wall time. A store that once handed one bench's fit to the other at the same
corner is removed, and the model and lane benches each fit for themselves. The pulse decks' lone bits 1 and 2 UI long add 14 slots to
a 6 dB deck and 27 to a 9 dB one: the eight pulse decks at slow took 107 CPU seconds without them and 157 to
175 with them, in three fits on a shared machine.

- On the cell with resistor-shared loads the fit at fast failed twice in the clean-clone CI run of 3ca59a9.
  The delay deck at hysteresis code 3 stopped at 14.6 ps on "Timestep too small" from its first
  operating-point start, and the decks retried only on "Transient op failed"; they now try the next start
  after either, and the same deck ran from the other two. Then every test pulse from 8 mV of overdrive up
  switched the pre-amplifier, so its switching threshold was not bracketed; each hysteresis code's tests now
  start at 2 and 5 mV (``signoff sim`` of the model bench at fast on af3ec93: 31.1 mV of voltage margin).
- The rounding-side fault took the voltage margin at slow from 24.0 to 19.7 mV on the cell before; on the
  resistor-shared cell the margin there is 25.1 mV and the fault's offset after trim at slow is 9.29 mV,
  within 10 mV, so the offset row does not catch it; the model bench with the fault was not run on this cell. It is judged by the calibration-mode row (4.29 to 7.40 mV at slow,
  offset bench on a patched copy) and listed as pending, since that row is unmet without it; a dropped decimal
  point in one trim resistor, caught by the DNL row (4.47 LSB at typical), joins the faults.

- The clock path was first fitted by adding the six bit weights of the delay line, each measured alone. It
  missed code 63 by 17 to 26 ps, because a unit load adds more delay behind a slow edge than behind a fast
  one. The fit is now d = d0 + L + g (L - k (1 - exp(-L/k))) on the weighted load L, from ten codes stepped
  in one transient, with code 39 as its check (1.5 ps bound). It lands within 0.6 to 1.7 ps of the delay
  bench's full tables.
- A 2 ps step limit on the clock circuit stopped at fast in the -60 °C drift run and moved the typical table
  by 1.5 ps, so the clock runs use 1 ps.
- The trim sweep first ran with hysteresis on and put the mid code at 22.1. It now runs with hyst_en low, as
  calibration does.
- With the neighbours rising at the first UI their bit sources started high and the crosstalk read zero. They
  now rise one UI later.
- The duty-cycle error at the SAFF clock pins is 4.5, 5.0 and 3.6 ps at typical, slow and fast, above the 4 ps
  of the architecture's timing budget at slow.
- The untracked clock path moves by -1.39, -2.08 and -0.86 ps a percent of supply and by 0.22, 0.20 and
  0.19 ps a degree.
- On the 650 fF pulse the clock lane's 0101 pad has a flat top, so the model's peak time for a clock edge
  wandered by up to 5 ps with the phase of its time grid. Edges now come from the trip-point crossing, not the
  peak, and the agreement test of lone pulses passes.
- With the feedback branches tied, the slow delay deck's operating point came out at the balanced solution
  (outp 0.12 V, outn 0.19 V) although its nodeset named the low state, so its first test switched 0.15 mV short
  of the trip point and the delay table's log-spaced bins got a negative overdrive: the model and lane benches
  stopped at slow on an empty delay table. The pre-amplifier decks now start from initial conditions on the
  outputs and comparison nodes, which hold the low state through the operating point, and the delay fit fails
  on any test that switches short of the trip point.

Cost of the model fit
---------------------

The model and lane benches each fit the model at their corner, and fit and training must fit about 350 CPU
seconds a corner. Training in Verilator takes 62 to 78, which leaves the fit (``model/fit.py`` and the trim
fit) about 280. The fit of commit 1aa6738 cost 525 to 756 CPU seconds a corner in its clean-clone CI run. We
cut it deck by deck and held each parameter group against the fit of that CI run at the same corner.

CPU seconds on a shared machine move by up to 40 % with what runs beside them, so the figures below come from
the old and the new fit run side by side under the same load, two ngspice processes each (schematic,
2026-12-21; the new fit on commit 25a2c1a at typical and on 379aba8 at fast). Time points are given where the
step limit sets them, since they do not depend on the load.

.. list-table::
   :header-rows: 1

   * - Decks
     - Before, CPU s (typical, fast)
     - After, CPU s (typical, fast)
     - What changed
   * - 8 pulse decks
     - 198, 266
     - 118, 131
     - 608 slots to 358, source stepping for the operating point
   * - pre-amplifier trip points
     - 61, 72
     - none
     - taken from the trim fit's nominal runs
   * - 4 pre-amplifier delay decks
     - 56, 60
     - 59, 46
     - 12 fewer tests in 82 at fast
   * - clock path and drift
     - 175, 165
     - 143, 136
     - holds scaled by the heated run, supply inside the clock path run, one heated run instead of four
   * - TX clock path
     - 50, 61
     - 24, 20
     - 2 ps step limit and a 0.5 ns window, 2,263 time points to 765
   * - SAFF
     - 16, 19
     - 16, 19
     - unchanged
   * - trim fit
     - 59, 103
     - 34, 71
     - copies walked at two hysteresis codes, 10 select switches no longer walked
   * - whole fit
     - 614, 747
     - 393, 424
     -

What each cut did to the parameter groups is set against the stored fits of the CI run, with scripts run by
hand and not kept:

- Trip points. The fit no longer sweeps the bench deck for the trip points and the trim step. The trim fit
  walks the nominal pre-amplifier's S-shaped transfer at every hysteresis code and holds cal_out with its servo
  at every trim code anyway, and the fit takes the trip points at trim code 16 and the calibration thresholds
  at codes 0, 8, 16, 24 and 31 from those runs before the delay runs start. The sweep's values sat in the middle
  of its 1 mV steps (1.07 mV at fast), and every walked value lies inside the sweep's own step at typical and
  fast, so the hysteresis moved by up to 0.44 mV (fast, code 3) and the trim step by up to 0.018 mV.
- The delay runs test against the walked trip points, so each test's overdrive moved by as much. Above 25 mV of
  overdrive the charge law's edges moved by up to 0.52 ps at typical and 0.71 ps at fast, where both laws miss
  the measured clock edges by about 1.3 ps rms. Nearer the switching threshold they moved by up to 4 ps at
  typical and 5.5 ps at fast, and the law on the walked trip points lies nearer the measured edges there (0.98
  against 2.18 ps rms at fast, code 3). The delay table's lowest bins moved by 1.3 ps at typical and 1.9 ps at
  fast.
- At slow a test on hysteresis code 3 at 33.7 mV of overdrive sits at the edge of switching: on the swept trip
  point it switched after 63.5 ps, on the walked one 0.21 mV further in it did not switch in its window. The
  delay table pools codes 0 and 3, so its 34 mV bin fell from 40.4 to 32.0 ps, and code 3's charge law went
  from 2.4 to 0.5 ps rms. At slow the table and the charge laws of codes 2 and 3 rest on tests this close to
  switching, and 0.2 mV of trip point moves them by several picoseconds.
- Pulse decks. Events are 10 UI apart instead of 12, since the last cursor lies at most 10.4 UI after its edge
  and the next edge's pulse starts over 1 UI after that edge. Only the lone rise, against which each bit's
  second edge is read, keeps 11 or 12 UI after it, and the 6 dB deck ends 5 UI after entering idle. The
  neighbours hold their outputs, and the crosstalk is read on their pads from the victim's rise and fall. The 2
  UI bit is sent at slew code 0 only. Slots fell from 608 to 358. Cursors and shapes moved by up to 0.12 % of
  the peak and latencies by 0.01 ps.
- Crosstalk. Through 9 dB, where the victim was active in both decks, the crosstalk read on the neighbours'
  pads agreed with the one read on the victim's within 0.004 mV. Through 6 dB the victim was idle while the
  neighbours rose, and with it active, as in operation, the crosstalk is up to 0.31 % of the peak smaller (fast,
  slew code 3, 7.46 against 6.58 mV). On the budget's own codes at slow that alone raised the timing margin from
  0.185 to 0.193 UI.
- The edge 2 UI after the one before now equals the lone pulse at slew codes 1 to 3. In the stored fits it was
  within 0.5 % of the peak there at every corner, against 1.8 and 2.5 % at slow and slew code 0. The edge
  cursors moved by up to 0.58 % of the peak (slow, 9 dB, slew code 1).
- The pulse decks' operating point spent 2.5 of its 2.9 CPU seconds in gmin stepping. Source stepping, tried
  first, found the same point in 0.75 s, and every figure of the deck came out the same.
- Clock path. The two supply points became two more holds of code 32 in the clock path run, with the supply and
  every source's high level stepped, and temperature became one run at 20 °C above the corner against the clock
  path run's code 32. The holds scale with that heated run's delay at code 32, which cut the clock path run with
  its supply holds from 8.6 to 7.5 ns at typical and to 6.8 ns at fast, and left slow as it was. Time points of
  the clock path and drift runs fell from 11,663 to 9,117 at typical. Delays moved by up to 0.11 ps, the duty
  error by 0.02 ps, the supply sensitivity by up to 0.9 % and the temperature sensitivity by up to 2.4 %.
- The first order put the supply holds after half high at code 63. At slow that change put an extra pulse on ck,
  the edge pairing slipped, and the run stopped on a code held too short. The supply holds now follow code 32,
  and half goes low only at the first change.
- TX clock path. The window is 0.8 to 1.3 ns instead of 1.4 to 2.1 ns (q toggles every UI from 0.7 ns), which
  moved the paths by up to 0.055 ps, and the step limit is 2 ps, with 1 ps after a step failure. That moved the
  paths by up to 0.28 ps and the lanes' skews to the clock lane, which is all the model reads, by up to 0.08 ps.
  Time points fell from 2,263 to 765.
- Trim fit. The copies are walked at hysteresis codes 0 and 3, and their midpoint sensitivity at codes 1 and 2
  is taken on the line between. The ten hysteresis select switches behind the feedback pass gates are no
  longer walked, since their midpoint sensitivity stayed within 0.0008 of the calibration one at every corner.
  Walked copies fell from 38 to 28 (41 to 31 at slow). Over the offset bench's 40 pre-amplifiers and 2,000
  more draws the trimmed midpoints stayed within 0.08, 0.17 and 0.09 mV of the stored fit at typical, slow and
  fast, and no kept code changed.
- Delay runs. The negative tests at 2 and 5 mV of overdrive are gone, and so are the 2 and 5 mV tests at
  hysteresis codes 1 and 2. No test this small switched at any corner, so those negative tests always found the
  output low, and codes 1 and 2 feed only the charge fit, which takes tests that switch. The fit came out the
  same at typical and slow; at fast the delay table's 17 mV bin moved by 0.86 ps, from the changed order of the
  tests before it.

The model bench on the cut fit (``signoff sim`` at each corner, commit 379aba8, schematic, 2026-12-21) against
the clean-clone CI run of c75c54d:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - margin_mv
     - 35.92 (35.4)
     - 24.06 (23.7)
     - 31.87 (31.4)
   * - margin_ui
     - 0.268 (0.256)
     - 0.207 (0.2002)
     - 0.296 (0.300)
   * - margin_9db_mv
     - 20.02 (19.7)
     - 7.01 (6.9)
     - 33.51 (34.0)
   * - margin_9db_ui
     - 0.243 (0.243)
     - 0.141 (0.093)
     - 0.257 (0.257)
   * - training_us, bringup_us
     - 3.47, 8.12 (3.47, 8.12)
     - 3.47, 7.73 (3.47, 7.66)
     - 5.70, 10.80 (5.70, 10.77)
   * - fit, CPU s
     - 289
     - 260
     - 440

The 6 dB margins moved by 1.4 to 4.6 %. On the budget's own codes (the budget run by hand on each fit) the
timing margin moved by 1.5 % at typical, most of it from the crosstalk, and at slow the crosstalk alone raised it
by 4.5 % and the delay table alone by 10 %; on the logic's codes the bench moved by 4.6 and 3.2 %. The 9 dB
timing margin at slow rose from 0.093 to 0.141 UI, all of it from the delay table's 34 mV bin, which the test at
the edge of switching above sets: the stored fit with only that table swapped reads 0.141 UI on the budget's own
codes. The fit's CPU seconds in these runs came from a machine shared with other benches, whose load rose during
the run at fast; the same fit run outside signoff an hour before took 328 CPU seconds.

Under the same load the cut fit costs 0.57 to 0.64 of the old one, which on the CI run's 525 to 756 CPU seconds
is about 340 to 430 a corner, short of the 280 aimed at. The clock path run and the pulse decks are now about
30 % each. Both run at the step limit that their accuracy needs, and the pulse decks hold the fewest slots that
leave every cursor clear of the next event; the clock path run holds each code only as long as its path.

Tried and not kept:

- Holds of half periods, with the falling edge first on every other code, would have cut the clock path run by
  8 %. They read codes 0.1 ps and half 0.48 ps short of the rising edge first at typical.
- A 1.5 ps step limit on the clock path moved code 0 by 0.63 ps, and 2 ps moved it by 1.5 ps.
- Dropping code 24 or code 48 from the ten fitted clock codes moved the fitted table by 1.4 to 5.6 ps against
  the delay bench's tables.
- On the pulse decks a 4 ps step limit moved the latency by 1.3 ps, and by 1.1 ps with trtol=1.
- In the fold walks source stepping took 12 times the Newton iterations, and no iteration limit helped: the
  walks' cost is the few points where Newton fails and gmin stepping takes over.

Budget
------

``model/budget.py`` holds every lane to 1e-12 and reports the worst one, with noise times 7.03 on each side
and random jitter times 14.07 across the eye. The worst pattern comes from peak distortion: each transition
gives the pulse fitted for its spacing from the transition before (1 UI, 2 UI, or the lone pulse from 3 UI on),
and every history over the cursors' span is tried. The offsets and routing skews are drawn as the bit-level
model draws them, with the seed of the model instance that the logic trained on, so the logic's codes fit the
lanes they were found on.

- The budget first summed lone-transition pulses bit by bit. Its worst peak was 131.5 mV at typical and slew
  code 0, where the transistor lane's worst pulse is 114.1 mV, and 93.4 mV at slow and slew code 1 against
  81.9 mV, because the driver has not settled 1 UI after an edge. With the pulses of every spacing the worst
  peak is 113.8 mV at typical and 83.1 mV at slow, and the lane bench compares it with the transistors' as
  peak_excess_pct (1.5 % at slow and slew code 1, where the project's row peak_budget_excess allows 3 %). The
  worst history is a long run of ones, one zero, one one and a zero, so the rise comes 1 UI after a fall that
  gives the lone pulse, and a fall follows 1 UI later.
- Every bit enters more than one term, so the bits can't be chosen one at a time. The search covers 13 bits:
  the ten cursors' transitions and the three bits the oldest transition's spacing needs (8,192 histories).
- The timing budget's isi term takes the worst and best peaks of the same search. At typical and slew code 0 it
  grew from 6.8 to 12.9 ps at hysteresis code 1 and from 9.7 to 17.3 ps at code 2, and the clock lane's 0101
  peak fell from 142.3 to 131.4 mV. On the logic's codes at typical (lane 1 on hysteresis code 2, every other
  lane on code 1) the margins fell from 29.8 mV and 0.235 UI to 21.7 mV and 0.149 UI. Lane 1 holds both: its
  worst peak of 113.9 mV less 59.5 mV of hysteresis leaves 21.7 mV on the pulse side, and its delay code sits
  4.8 ps early of the budget's eye centre, because the logic trains on the bit-level model, which still sums
  lone pulses. Centred, the worst lane would keep 0.207 UI. At slow, on slew code 2, the margins stay at
  21.2 mV and move from 0.174 to 0.171 UI.
- At slow and slew code 0 the pulse of an edge 1 UI after the one before is 81.9 mV at the lone pulse's peak
  time and already 46.8 mV a UI earlier, so in the worst history a rise there reaches only 6.3 mV at that
  instant. Neither the logic nor the budget's own slew select takes that code at slow.
- The fitted pulses of every spacing have monotone tails, so the residue against a held level is zero and the
  hold side is the hysteresis less offset, crosstalk and noise.
- Drift over one retraining interval is a shift of unknown sign and closes both sides of the eye. The slice
  retrains every 750,000 word cycles (1 ms, the register's reset value). With a 2 % supply change between
  retrains and a temperature slew of 2 °C/ms, both assumptions, that is 3.2 ps at typical and 4.6 ps at slow,
  inside the 6 ps that the architecture's timing budget gives drift. The longest interval that keeps drift
  within 6 ps is printed beside it.
- The model bench first gave 17.6 mV and 0.110 UI at typical on the logic's codes, because the budget drew
  its lanes with another seed than the model the logic trained on. With the same seed it gives 30.0 mV and
  0.222 UI.
- The budget's own codes (``make budget``, and the 9 dB margins of the model bench) take slew by the logic's
  rule on the model's figures: each code's offset range at hysteresis code 1 with both neighbours on the same
  code, in whole trim codes, and its delay run, which is the eye at the pre-amplifier output of a lane with no
  offset, less the sampling edges' spread, the aperture and 2 × 2.7 σ of random jitter, in whole delay codes of
  the mean step at half off. On the fits of a clean-clone CI run of 1aa6738 it keeps slew 1 at typical (offset
  ranges of 11, 11, 10 and 10 codes, runs of 23, 23, 24 and 24), slew 3 at slow (runs of 16 on codes 2 and 3,
  the tie going to code 3) and slew 2 at fast, for 32.6, 28.6 and 27.8 mV and 0.273, 0.2004 and 0.339 UI
  (model, seed 1). The hysteresis code is taken as before.

Slow-corner margins
-------------------

At slow the budget first gave 9.3 mV and 0.163 UI (limits 20 mV and 0.2 UI). The pulse side of lane 7 was
97.1 mV of worst peak less 36.5 of hysteresis, 33.7 of switching overdrive, 7.6 of offset after trim, 2.9 of
crosstalk and 7.0 of noise. The sum of both sides is the peak less the switching overdrive and twice the
offset, crosstalk and noise, so no code choice closes it. Three attempts are recorded:

1. Slew code 3 at slow, no cell change: 14.0 mV and 0.180 UI.
2. Coupling capacitors of 650 fF instead of 500 fF (kept): at slow and slew 3 the worst pulse is 113 mV (pulse
   bench 114.9 mV, TX pad 345 mV) and the wider pulse lowers the switching overdrive to 28 mV. The slow margin
   at slew 3 is 18.6 mV, now held by the hold side of hysteresis code 1 (36.5 mV), and 0.203 UI. Energy rises
   by about 110 fJ/bit, since the clock lane shares the cell.
3. A faster pre-amplifier (level-restore inputs at half width, cross-coupled ladder of 7, 2 and 3 fins): 23.3 mV
   but 0.190 UI at slow and slew 3, since the slower output stage raised the edge spread, and the offset bench
   stopped on a convergence failure at seed 11. Not kept.

Slew select took the weakest code whose error-free offset range at hysteresis code 1 reached 10 trim codes,
so a larger pulse only moved it to a weaker code (11.9 mV at slow with 650 fF on the budget's own codes). A
target of 16 codes, where no code reaches it and the widest range wins, gave 18.3 mV at slow on the budget's
own codes, but on the model with its hysteresis scaled by 0.6 at typical, hysteresis select then found no
error-free point on 11 lanes (logic bench case hysteresis_scale_low), so the target stays at 10. Slew select
now weighs the delay run as well (see Training on both margins), and at slow it keeps slew 3.

On the logic's own codes the model bench first gave 6.0 mV and 0.182 UI at slow. Hysteresis select kept the
code with the widest error-free offset range, but that width is the pulse less the switching overdrive and
twice the crosstalk at every code, so the choice fell almost at random and five lanes ended on code 0, whose
hold side is 6.0 mV at 1e-12.

Hysteresis select now keeps the code best centred on the trimmed point, the higher code on a tie (see Logic).
The sweep runs at the delay of the first deskew, found on hysteresis code 0 and slew code 1, before slew select
moves the eye about 24 ps earlier at slow, so a run's pulse side is often cut by the pre-amplifier's edge timing,
which re-centring then recovers. With ties to the lower code eight lanes stayed on code 0 at slow and fast fell to
31.0 mV. With ties to the higher code every lane takes code 1 at slow and code 3 at fast, and the model bench
gives 21.2 mV at slow (lane 12: 36.5 mV of hysteresis less 4.7 of offset after trim, 3.6 of crosstalk and 7.0 of
noise), 29.8 mV at typical and 50.0 mV at fast. On this model the widest-run rule with the same tie rule picks the
same codes. The slow timing margin fell from 0.182 to 0.168 UI, because lane 2 samples 4.0 ps off its eye
centre.

Slew and hysteresis select sit close to a tie on lane 0 at slow. The pulse fit with the lone fall 13 UI after
the rise moved the lone pulse by at most 0.05 mV, and the logic then put lane 0 on slew code 1 and hysteresis
code 0 instead of 2 and 1, which left it 7.5 mV on its hold side and 0.134 UI (lane bench at slow). The fall
is back at 12 UI, where the fit gives the earlier pulse and the earlier codes.

Energy with the whole clock path
--------------------------------

The lane deck carries the lane's own clock path, the TX spines on their own supply and the other 15 TX lane
positions' local buffers with their serializer pin loads on another. The other 15 lanes' RX clock load comes
from a short transistor run of one more lane (``benches/clock_load.py``: spine tap, delay line at the lane's
code and half, divider, both SAFF clocks and the demultiplexer, each on its own supply, 2.7 ns after settling)
times 15. The lane deck already carries the first stage of every other delay line, so that stage's share is
taken off. At typical one lane's RX clock load is 7.3, 10.9 and 14.4 fJ/bit at codes 0, 32 and 63.

Agreement
---------

The sampling margin is the distance from the SAFF's sampling instant to the nearer edge of the eye at the
pre-amplifier output. The instant is the rising crossing of the SAFF's clock pin (ck for the even SAFF, ckb for
the odd one) plus the aperture centre, (hold - setup)/2 from the SAFF deck at the same corner. Every crossing
in the compared window is folded onto one UI after each instant, and each side of the eye takes its worst
instant. The model uses the same measure on its own edges: the pad as the sum of one fitted pulse a transition,
each data edge at its pulse's peak plus the delay that its overdrive gives, and the instant at the clock lane's
pre-amplifier edge plus the clock path at the code and half, the duty-cycle error on falling edges, the TX
launch skew of the two lanes and the aperture centre.

- The lane bench at first saved neither the clock lane's pads nor its pre-amplifier output, so the sampling
  edge could not be split into terms. Nine saves were added.
- Both sides first measured from the SAFF clock pin's crossing, where the SAFF does not decide. Its aperture
  centre lies 5.00, 6.72 and 3.65 ps after the crossing at typical, slow and fast (setup -1.55, -2.26 and
  -0.67 ps, hold 8.46, 11.19 and 6.64 ps, ``rx_saff_tb.sp`` through the fit, schematic). The bit-level model
  already placed its decision there, so training centred the eye on it while the lane bench reported the
  clock edge 3.4 to 6.9 ps early. Both now measure from the aperture centre (see Sampling instant).
- With 500 fF and the lane's first codes the model agreed within 12.3 % on the peak and 1.9 % on the sampling
  margin at typical. With 650 fF and the logic's codes (slew 0) it put the worst PRBS7 pulse at 134.3 mV
  against 114.3 mV on transistors and the sampling margin at 29.0 ps against 21.3 ps (36 %). Three faults of
  the model were found in the kept lane waveforms, and the transistors and the measure were right.
- The pre-amplifier's edge was placed after the pulse's peak, by a delay against peak overdrive fitted on lone
  pulses. A pulse riding on the tail of the one before crosses the trip point later for the same peak: its edge
  came 14 to 19 ps after the peak, where the law gave 4 to 5 ps. The model now integrates the pad's overdrive
  from the trip-point crossing, grown by the latch's positive feedback, up to a fitted charge, and adds a
  fitted delay for rising and falling outputs. The law is fitted at each hysteresis code, within 0.5 ps rms at
  typical. Data edges are taken where outp and outn cross, and clock edges where outp crosses mid-supply.
- At slew code 0 the driver has not settled 1 UI after an edge, and a transition 1 UI after the one before
  gives a pulse up to 20 % smaller and 8 ps earlier, which no sum of lone-transition pulses gives. The pulse fit
  now sends one lone bit, and its second edge's pulse is used for every such transition. The pad peaks then
  agree within 4 mV in every class of transition.
- The clock path was fitted from a 20 ps ramp at the spine input, while the clock pre-amplifier's output edge
  takes 5 ps (20 to 80 %). The fit now drives the spine through an inverter of the pre-amplifier's output
  size, which matches the lane's spine input within 0.25 ps at all three corners. The duty error at the SAFF
  clock pins fell from 4.5, 5.0 and 3.6 ps to 2.7, 3.1 and 1.7 ps at typical, slow and fast, and the fitted
  clock path now lies 2.4 to 3.2 ps below the delay bench's tables in ``runs/``, which were measured with the
  ramp.
- One lane run at typical on the final model gave 0.54 % on the peak and 2.50 % on the sampling margin (25.60
  ps in the model against 26.26 ps, delay code 33). An edge 1 UI after the pre-amplifier's previous edge comes
  2.4 ps later at typical and 4.6 ps later at slow than after a rest, and in the lane the pre-amplifier is 1.4
  to 3.6 ps slower than in its test bench, which the lone tests do not see. Both move clock and data edges
  alike, but they leave the model's eye wider than the transistors' (0.80 against 0.74 UI at typical).
- On the cell with resistor-shared loads the sampling margin at slow agreed within 25.5 % only (model 21.8 ps
  against 17.4 ps on the schematic, lane bench, clean-clone CI run of 3ca59a9). With the feedback branches tied and the fit's decks started from initial conditions it agrees
  within 2.3, 13.3 and 6.4 % at typical, slow and fast (lane bench, schematic, clean-clone CI run of c75c54d); the
  model's charge law still has no memory of the pulse before, and which of the two changes closed it was not
  separated.

Sampling instant
----------------

The lane bench prints sample_offset_ps, the mean phase of the SAFFs' sampling instants against the middle of
the eye at the pre-amplifier output, negative when they come early. From the aperture centre it is -1.9, +3.1
and +0.2 ps at typical, slow and fast, where the clock crossings gave -6.9, -3.7 and -3.4 ps (lane bench,
signoff sim of e879fdf, schematic, on the codes of the clean-clone CI run of c75c54d). The margins move with it,
and the model's margin moves alike: margin_error_pct is 5.2, 15.8 and 4.4 % against 6.2, 12.6 and 5.0 % from
the clock crossings (the lane decks alone on the same codes, measured both ways).

- The two SAFFs do not sample one UI apart. ckb rises 79.6, 74.2 and 80.9 ps after ck at typical, slow and fast,
  so the odd SAFF's instants lie 3.7, 9.1 and 2.4 ps early against the middle of the even SAFF's. At slow the
  even SAFF samples 7.6 ps late and the odd one 1.6 ps early. Most of the split is the clock pre-amplifier's:
  its outp falls 7.1, 11.7 and 5.9 ps early against the middle of its rises, and the spine and delay line give
  back 3.0, 2.2 and 3.1 ps against a fitted duty error of 2.7, 3.1 and 1.7 ps. The model's lane puts the whole
  split at 4.7, 7.3 and 6.5 ps.
- Deskew keeps a whole delay code, 2.5 to 3.1 ps a step at typical and 3.4 to 4.2 ps at slow around the trained
  codes. The model's own lane puts the trained instant 1.9 ps late at slow, where the transistors give 3.1 ps,
  so about 2 ps of the slow offset is deskew's rounding and the rest lies between the model's and the
  transistors' edges. Centred, the slow lane's margin would be 28.3 ps against 26.5 ps. Deskew's centre was
  left unchanged.

Logic on the model at a corner
------------------------------

``tb/corner.py`` runs slice_logic from reset to ready on the model fitted at one corner, checks 1,000 words a
lane once ready, and with a scan lane runs one scan. In Verilator, training costs about 98 CPU seconds, 55 to
71 of them the build, and training with a scan about 237 CPU seconds (in Icarus 53 and 427).

- Icarus's own evaluation of slice_logic cost about 2 ms a 1.5 GHz cycle, about three quarters of the run;
  the model's step is about 0.7 ms. The strength-resolved concatenations of the RTL (tx_data, raw, aligned,
  the error counts and the 18 PRBS step streams) are the largest item.
- The model's control cache first missed on every call, because its key joined a str with bytes and the
  TypeError was taken as a key that can't be made. ``tests/test_model_cache.py`` guards it.
- A net assigned in parts in the harness made Icarus re-evaluate the whole vector at every lane edge; the RX
  ports are now plain variables.

Crossed corners
---------------

Every block's shortest bench ran once at four crossings outside CI (``benches/crossed.py``, schematic, one
ngspice at a time, ``runs/crossed_corners.txt``): ss at 0.665 V and -40 °C with slow passives; ff at 0.665 V
and 125 °C with fast passives; ss at 0.665 V and 125 °C with fast passives; ff at 0.735 V and -40 °C with slow
passives. Each used the codes of the locked corner with the same process. 34 of 42 block and crossing pairs
passed; five were not run by the end of the session. Three failed:

- At ff, 0.665 V and 125 °C, slew code 0 gives a 326.8 mV TX pad pulse against tx_coupler's 340 mV (code 1 gives
  379.7 mV). The RX pad still gets 111.3 mV in the pulse bench, above the slow corner's.
- At ss, 0.665 V and -40 °C the trim reaches ±52.3 mV against ±64 mV, because the pair's transconductance per
  unit current grows at cold while the trim reference follows the tail current. In the offset bench there,
  seed 2's data pre-amplifier never flips in calibration. A reference that follows the pair's transconductance
  would hold the range; it was not built.
- At ss, 0.665 V and -40 °C, ``rx_delay_line_tb.sp`` finds no operating point at any code. Six codes of the
  clock path from power-up give steps of 2.11 to 3.57 ps and a range of 182.6 ps, so the line works and the
  deck should start from power-up.

The three are listed in ``signoff/pending``. The pulse at ff, 0.665 V and 125 °C is kept as a row of the
project's own configuration.

Delay bench
-----------

The delay bench steps the code through one transient per half setting instead of one run per code from
power-up, which halves its CPU time (943 against 2,014 CPU seconds at typical).

- A clock held for whole periods on each code, as in the model fit's clock path run, cost as much simulated
  time as one run per code, so each code now gets a single clock period. The code changes only while no
  measured edge is in the loaded stages, and the holds come from a probe run at codes 0 and 63.
- The first edges after power-up read 0.1 to 0.2 ps longer than edges that follow others, which put that
  offset on the step from code 0 to 1. Code 0 now runs twice and the second reading is kept.
- With a flat 100 ps from the code change to the first loaded stage, the step from 31 to 32 read 0.24 ps short
  at slow, because the 32-unit group was still switching. The settling time now grows with the widest group
  that switches.
- A 2 ps step limit saved only 15 % of the CPU and moved the delays by 1.4 ps, so the bench keeps 1 ps.

Delay bench cost
----------------

The delay bench now changes the code once the falling edge has passed the last loaded stage whose units
switch, instead of once it has left the line, and paces the codes by a rest of 150 ps at the input between one
code's falling edge and the next code's rising edge. Its runs at typical, slow and fast (schematic, ``signoff
sim signoff/pawpulselane.toml delay`` on 1aa6738 and on 0d0deb4, same machine) take these time points
and CPU seconds:

.. list-table::
   :header-rows: 1

   * - Corner
     - Time points before
     - Time points after
     - CPU s before
     - CPU s after
     - New deck against the old, side by side
   * - typical
     - 46,134
     - 38,750 (-16 %)
     - 521
     - 537
     - 0.86, 0.83
   * - slow
     - 52,625
     - 40,838 (-22 %)
     - 585
     - 572
     - 0.75, 0.72
   * - fast
     - 42,011
     - 37,496 (-11 %)
     - 472
     - 498
     - 0.93, 0.90

The after runs met a busier machine, which cost 13.3 to 14.0 ms a time point against 11.1 to 11.3 ms before,
so the bench's own CPU seconds do not show the saving. The last column ran the old and the new deck of one
half setting at the same time and gives the new one's CPU time as a share of the old one's (half low, half
high). At the earlier 11.2 ms a time point the bench would take about 438, 455 and 420 CPU seconds.

Every figure the bench prints in ps moved by 0.09 ps or less (largest: the largest step with half high at
slow, 4.113 to 4.204 ps, and at typical, 3.000 to 3.078 ps). Table entries moved by 0.13 ps or less. The
largest step now falls at code 44 or 60 where it fell at 28, because those steps were within 0.07 ps of it
before.

- The units of bit 0 sit on d1 and those of bit 1 on d7 and d8, so 48 of the 63 code changes switch nothing
  beyond d8. The bench reads where each bit's units sit from rx_delay_line in the netlist and writes the
  crossings of d0 and of the last stage of each group (d2, d8, d12, d15, d16), so the next code's edges can
  enter while the falling edge is still in the later stages.
- A rising edge reads shorter the sooner it follows the falling one. In a sweep of the rest before an edge
  (schematic, outside the bench), at slow and code 63 a rest of 150 ps read 0.03 ps (half low) and 0.05 ps
  (half high) short of a 500 ps rest, 130 ps read 0.10 and 0.13 ps short, and a running clock (83 ps) read 1.2
  and 1.9 ps short. With half high the half step's NOR keeps charge on its stack node from the falling edge,
  and at typical the rising edge's path to d0 alone read 0.15 ps short after 150 ps. The bench's tables hold
  isolated edges, so the clock path on a running clock is up to 2 ps shorter at slow.
- Two edges in the loaded stages at once pull on the same code lines, so above code 31 an entry reads long or
  short by how soon its neighbours' edges come. With rests of 110 ps (half low) and 130 ps (half high) at
  typical this reached 0.1 ps and moved the largest step by 0.11 ps, so the rest stays at 150 ps at every
  corner. At fast, 85 ps and 130 ps kept every figure within 0.07 ps.
- Both half settings in one run, half high first and half switched at every code, cost 34,649 time points in
  its main deck at typical but moved half's smallest by 0.25 ps there and half's largest by 0.72 ps at slow.
  Half fell 60 ps before the half-low edge reached d0, and that edge read 0.41 ps long between the input and
  d0 with the select still settling. The next half-high edge read up to 0.24 ps short, which we take to be the
  NOR's stack node charged by the half-low edge. The two settings stay in two runs side by side.
- The probe runs code 0 with half low and code 63 with half high. Half adds its delay ahead of d0, so code 0
  with half high is taken as code 0 with half low later by the difference at d0, 0.8 ps short of a run at slow
  and inside the 5 ps margin.

Margins over five draws
-----------------------

One slice's mismatch draw is not a margin, so the model bench trains the logic on five fixed draws at each
corner and reports the worst of them as margin_mv, margin_ui, the 9 dB rows, training_us and bringup_us. The
draws are the seeds 20261220 to 20261224 of the bit-level model, which set each lane's offsets, trim curves,
initial latch states and routing skew. The budget draws the same from the same seed, so each draw is budgeted on
the codes the logic found on it. The first draw is the one the lane bench trains on. All five share one
Verilator build and the margin scan runs on the first draw only. Each draw prints its own figures under
draw1\_ to draw5\_: its margins, training time, seed, worst timing lane with its distance from the eye centre
(the budget's position, positive when late), and each lane whose delay code differs from the code nearest its
eye centre, with the signed difference. ``make draws CORNER=slow`` (``benches/link.py draws``) does the same on
a given parameter file without fitting, in about one to two minutes at a corner with two logic runs at once.

The line spans more than one UI, so the code nearest a lane's eye centre is taken in the copy of the eye that
the lane's own code samples in. Each draw also gives its margin with every lane on that code
(nearest_code_margin_ui) and with every lane sampled at the eye centre itself (eye_centre_margin_ui), for
comparison only.

On the parameter file refitted at the three corners at commit 81dc288 (model, ``benches/link.py draws`` at
each corner on 1eb64cc, two logic runs at once), before the training with the neighbours out of step
(Training on the traffic's eye, below) and before lanes 0 and 16 carried the deck's own cells:

.. list-table::
   :header-rows: 1

   * - Corner, draw
     - margin_mv
     - margin_ui
     - Nearest code, centre (UI)
     - training_us
     - Worst lane, from its eye centre (ps)
     - Lanes off the nearest code
   * - typical 1 to 5
     - 34.1, 35.1, 35.3, 34.2, 33.7
     - 0.245, 0.242, 0.244, 0.244, 0.246
     - 0.247 to 0.254, 0.263 to 0.269
     - 6.91 to 6.95
     - 0 (-1.90), 0 (-1.88), 5 (-2.14), 0 (-1.90), 0 (-1.90)
     - two to four a draw, all -1 but lanes 2, 9 and 11 at +1
   * - slow 1 to 5
     - 23.7, 24.1, 22.8, 23.7, 23.6
     - 0.224, 0.205, 0.214, 0.215, 0.195
     - 0.216 to 0.229, 0.235 to 0.240
     - 6.84 to 6.90
     - 14 (-1.34), 9 (+3.09), 3 (+2.38), 12 (+2.47), 1 (+4.06)
     - none; 3, 8, 9, 12, 15; 3; 8, 12; 1, 7, 12; all +1
   * - fast 1 to 5
     - 31.9, 27.8, 27.9, 28.3, 27.2
     - 0.293, 0.298, 0.303, 0.303, 0.304
     - 0.310 to 0.322, 0.317 to 0.335
     - 9.16 to 9.25
     - 5 (-2.29), 5 (-3.17), 11 (-2.68), 1 (-2.81), 8 (-2.64)
     - 7 to 14 a draw, all -1 but lane 5 of draw 2 at -2

The worst of the five is 33.7, 22.8 and 27.2 mV, 0.242, 0.195 and 0.293 UI, and 6.95, 6.90 and 9.25 µs of
training (7.11, 7.06 and 9.41 µs of bring-up) at typical, slow and fast. The 9 dB stretch rows give 21.3, 6.6
and 32.3 mV and 0.274, 0.148 and 0.274 UI. The first draw gives the clean-clone CI run's voltage margins,
training times and 6 dB timing margins at typical and slow. The fast timing margin moves with the drift at
each lane's own code (below), and the 9 dB timing rows with that and the budget's own deskew (0.282, 0.153
and 0.285 UI on the first draw against 0.283, 0.141 and 0.281).

``signoff sim signoff/pawpulselane.toml model --corner slow`` on 1eb64cc fitted the model afresh and gave
the same figures as the draws on the refitted file: 22.76 mV (draw 3), 0.1949 UI (draw 5), 6.60 mV and
0.148 UI at 9 dB, 6.90 µs of training and 82.0 µs of scan (model, schematic fit). It took 726 CPU seconds
and 9.5 minutes. The four further draws took 15.3 to 16.1 CPU seconds each on the shared build, 63 in all,
against 179 for the first draw with its scan and 67 for the build, so the model bench's allotment rises from
550 to 615 CPU seconds.

- The slow timing margin misses on the fifth draw, 0.195 UI against 0.2. Lane 1 samples 4.1 ps late of its
  eye centre on delay code 34, one code late, and its right side is 16.2 ps against 24.4 on the left. Its
  eye (74.2 ps at the pre-amplifier output) is among the widest of the draw, so the position alone sets it.
  The other terms on each side are half the clock lane's edge spread (5.5 ps), half the aperture (4.5),
  jitter (4.9) and drift (4.7). On code 33, 4.17 ps earlier, lane 1 samples 0.1 ps early and keeps 0.243 UI,
  and the draw falls to lane 7 at 0.215 UI, also one code late. With every lane on the code nearest its centre
  every draw at slow keeps 0.216 UI or more, and at the centre itself 0.235 or more, so the slow row is lost
  to where deskew places the sampling point, not to the delay step. Drift at lane 1's own code costs 0.12 ps
  (4.68 against 4.56 ps at code 32), and without it the draw would still give 0.196 UI.
- At slow the logic's codes lie late of the budget's eye centre on one to five lanes a draw, and at typical and
  fast early. Deskew takes the centre of the error-free run in codes, rounded down, which puts it early by up
  to half a code. A late bias must come from the run itself: training sends the same word on every lane, so
  the neighbours' crosstalk is in step with the victim's edges, and PRBS7 on the bit-level model need not
  reach the budget's fastest edge history, either of which moves the run's closing end later than the
  budget's. The two were not separated here.

Drift at each lane's own code
-----------------------------

The drift sensitivities are fitted on the untracked path (RX spine and delay line) at delay code 32 with half
low. The path is a chain of CMOS stages, and we take its delay to scale as one with supply and temperature, so
the budget charges each lane the fitted drift times its path's delay at its own half and code over the path at
code 32. A lane on a shorter path is charged less and one on a longer path more. Over the five draws the lanes
sit on codes 32 to 36 at typical and slow, charged 3.2 to 3.3 and 4.6 to 4.7 ps against the fitted 3.16 and
4.56 ps. At fast every lane trains with half high on codes 36 to 42, where the path is about 214 ps against
158.6 ps at code 32, so the drift is 2.7 to 2.8 ps against 2.07 and the first draw's timing margin falls from
0.301 to 0.293 UI. The longest retraining interval is still printed for the path at code 32.

The budget's own deskew (``make budget`` and the 9 dB rows) took the code nearest the eye centre over every copy
of the eye in the line's range, often a late copy by a fraction of a ps. With drift charged by path, it now
takes the earliest copy whose centre a code meets within half a step, which drifts least.

Fault on a row of the model
---------------------------

The specification asks that one of the two circuit faults move a row of the model. The rounding-side fault
moves the calibration threshold by about one step, which took the slow voltage margin from 24.0 to 19.7 mV on
the cell before. A step (4.4 to 5.7 mV) is less than the hold side's room over the row at typical and fast
(14.1 and 11.9 mV), so that fault is judged by the offset bench. A fault for the model's rows has to take
more than 14.1 mV from the hold side at typical, where every lane is already on the largest hysteresis code,
and still leave every lane an eye, since the model bench fails outright when the logic does not reach ready or
counts an error once ready, and a crash is no catch.

Candidates were judged on a patched copy by ``benches/link.py budget`` (the model fitted at one corner and
budgeted on the budget's own codes, seed 1, schematic):

- The gates of the transmission gate from outp into the feedback swapped (fb and fbb). Only outn feeds back
  with hysteresis on, so the hysteresis codes fell to 9.7, 16.0, 19.6 and 24.8 mV at slow, and the
  one-sided feedback moved each midpoint with the trim code and the lane's mismatch: offsets after trim of
  3.7 to 28.4 mV. The slow margins were -12.8 mV and 0.113 UI. A lane whose offset exceeds its hysteresis
  can't hold a level, so the logic would not reach ready, and this fault was not run further.
- The n-channel device of the same gate switched by fbb, so the gate passes outp's low level through its
  p-channel device only: 41.8 mV of hysteresis at code 3, offsets of 12.5 to 19.5 mV and margins of 11.6 mV
  and 0.215 UI at typical. It was not run through the model bench.
- A dropped zero in the rounding unit (70 kohm for 700 kohm). Calibration moves by about four and a half
  codes where the unit gives less than half of one, so every lane keeps a code about four below the nearest
  one (the nominal pre-amplifier at code 12 in every run, where the cell without the fault trims at 16, 15
  and 15 at typical, slow and fast). The slow margins were 7.7 mV and 0.097 UI, with offsets after trim of
  20.4 to 27.3 mV at hysteresis code 2. This is the fault kept (``preamp_rounding_zero``).

The model bench on the copy with the dropped zero (``signoff sim ... model``, schematic, fit and logic at the
corner, seed 20261220), against the clean-clone CI run of f89d140 without it:

.. list-table::
   :header-rows: 1

   * - Corner
     - margin_mv with the fault
     - without
     - margin_ui with the fault
     - without
     - Offset after trim, lanes 0 to 15
   * - typical
     - 17.58
     - 34.1
     - 0.253
     - 0.245
     - 14.0 to 20.2 mV
   * - slow
     - 5.93
     - 23.7
     - 0.097
     - 0.224
     - 15.1 to 21.4 mV
   * - fast
     - 12.56
     - 31.9
     - 0.294
     - 0.301
     - 14.2 to 17.9 mV

Every lane stays on hysteresis code 3 at typical and fast, so the offset comes straight off the hold side. At
slow the logic splits the lanes between codes 1 and 2, and the timing margin fails as well, since the offset
spreads the pre-amplifier's edges. The typical corner fails by the least, 2.4 mV, because its hold side has the
most room and its fitted step is 4.6 mV against 5.2 mV at slow. The logic still reaches ready with
no error once ready at every corner, but training takes 10.77 µs at typical and 14.54 µs at fast, so
training_time fails there as well. The bench cost 696, 605 and 637 CPU seconds at typical, slow and fast (its
own cpu_total_s, on a machine shared with other runs). Over 200 draws of the fitted fast model no lane
calibrates at trim code 0 (lowest code 1), so the fault does not turn into a calibration failure at the range
end there.

Lane on its own trained cells
-----------------------------

The transistor lane's clock pre-amplifier ran 11 to 15 mV off its trim. Model lane 16 drew mismatch while the
deck's clock pre-amplifier was the nominal cell, and the deck took lane 16's trim code (13, 13 and 12 at typical,
slow and fast, where the nominal cell trims at 16, 15 and 15). Lane 0 drew nothing and the deck's data
pre-amplifier was nominal, so only the clock lane was off. The model's side of the sampling-margin agreement used
the nominal cell at the same code, so the agreement did not show it.

The deck's data and clock pre-amplifiers are now copies of the corner's rx_preamp whose transistors carry the
offset bench's draw of seed 9 (DELVTRAND, 8.5 mV a device), and the lane bench places them in copies of rx_lane
and rx_clock_lane. Model lanes 0 and 16 carry the same shifts in mV, in the order of the netlist, in every draw of
the bit-level model and of the budget, and the other lanes keep their seeded draws. The model's side of the
agreement takes each pre-amplifier's own trip points from those shifts at its trained codes.

- We picked seed 9 because both of its cells sit about 1.5 sigma off, on opposite sides, and neither is at the
  extremes of the 20 seeds. Calibration thresholds at code 16 against the nominal cell's were +14.9, +16.0 and
  +18.1 mV (data) and -22.8, -22.1 and -20.2 mV (clock) at typical, slow and fast, where the 40 cells of the
  offset bench's seeds spread from -44 to +31 mV over the three corners (schematic, DC sweeps by a script run by
  hand). Both trims then
  move several codes from 16, in opposite directions, so a slip in sign or device order shows in the trained
  codes.
- DELVTRAND of +10 mV acts as 10 mV more gate voltage, as the offset bench's delvtrand check requires. On the
  padp side's input device (N1) it moved the calibration threshold at code 16 by -10.09 mV at typical, and the
  model on the trim fitted at typical gives -10.09 mV. On the diode load on node a (Nda) the two give +2.69 and
  +2.67 mV (test of the deck's cells, schematic, with the trim group of the typical lane run below).
- The lane bench measures each deck pre-amplifier's offset as the offset bench measures its seeds:
  calibration, then static trip points with hysteresis on at the trained trim and hysteresis codes, and at code
  16 and hysteresis code 3 untrimmed. It runs beside the lane decks, one DC deck at a time, in about 8 CPU
  seconds.

Each corner ran as ``signoff sim signoff/pawpulselane.toml lane --corner NAME`` on 64fdaa9 (schematic, one
corner at a time, with other benches sharing the machine):

.. list-table::
   :header-rows: 1

   * - Lane bench
     - typical
     - slow
     - fast
   * - Data cell: trained trim and hysteresis codes, transistors' own calibration code
     - 19, 3, 19
     - 19, 1, 18
     - 20, 3, 20
   * - Clock cell: trained trim and hysteresis codes, transistors' own calibration code
     - 11, 0, 11
     - 11, 0, 12
     - 11, 0, 11
   * - Data cell midpoint after trim, transistors and model (mV)
     - -1.66, -1.40
     - -3.12, -2.65
     - -1.39, -1.34
   * - Clock cell midpoint after trim, transistors and model (mV)
     - -0.28, -1.19
     - +2.79, +1.77
     - +1.16, -1.49
   * - Untrimmed midpoints at code 16, hysteresis code 3, data and clock (mV)
     - +12.8, -24.6
     - +13.4, -24.5
     - +16.4, -21.4
   * - Errors in compared bits
     - 0 of 127
     - 0 of 127
     - 0 of 127
   * - Slew code of both lanes
     - 3
     - 2
     - 3
   * - Sampling margin, transistors and model (ps), error
     - 34.57, 34.80, 0.66 %
     - 28.63, 33.41, 16.7 %
     - 33.83, 36.22, 7.1 %
   * - Pulse peak error, budget peak excess
     - 4.9 %, +2.6 %
     - 3.1 %, +2.3 %
     - 0.48 %, -5.8 %
   * - DC runs of the two cells (CPU s), bench (cpu_total_s)
     - 7.9, 2,023
     - 8.8, 1,684
     - 8.7, 2,011

Every offset after trim lies within 3.2 mV on transistors, and the model's midpoint within 1.1 mV of the
transistors' at the trained codes except the clock cell at fast (2.7 mV). At slow the model trains each cell one
code off the transistors' own calibration, in opposite directions, which leaves 3.1 and 2.8 mV. Before the change
the clock cell ran 11 to 15 mV off, and the sampling margin agreed within 4.0, 9.8 and 4.9 % (clean-clone CI run
of f89d140).

The new draws of lanes 0 and 16 moved the logic's choices. At fast the slice now keeps slew code 3 where it kept
0, so the pulse is 210.7 mV against 174.5 mV, the energy 1.203 pJ/bit against 1.042 (the energy row is judged at
typical only), and the budget's worst peak stands 5.8 % below the transistors' worst pulse. The budget row has no
lower bound, but signoff counts a figure that meets a lone maximum only by its sign as a failure unless the bench
lists it as printed. At slow the slice keeps slew code 2 where it kept 3, and the sampling margin's agreement
moved from 9.8 to 16.7 %: the transistors leave 35.0 ps before the sampling instant and 28.6 ps after it, the
model 35.7 and 33.4 ps.

Pre-amplifier at the slow-cold crossing
---------------------------------------

At ss, 0.665 V and -40 °C with slow passives, ``rx_preamp_tb.sp`` found no operating point for its transients,
so the trim range and calibration there were not known. With hysteresis on, Newton at a dc point ran to NaN
node voltages at this crossing, and gmin stepping, source stepping and ngspice's transient operating point all
failed after it (an operating point at -0.35 V on the pads after a converged one at 0 V, on the deck's circuit,
schematic, run by hand, 2026-12-21). With hyst_en low the deck's dc sweeps converged there. The same operating
point converged without the deck's 1 Tohm shunt on every node and with a 1 Gohm one.

- Fix, deck: the transients of ``rx_preamp_tb.sp`` start from power-up. The supplies carry a flat pwl that the
  control section turns into a ramp from 0 over 100 ps, every transient runs with ``uic``, and vtt and the pads
  start at vdd/2. The dc analyses keep the supplies' dc value. At typical the dc trip points did not move, the
  delays moved by 0.04 ps or less and the full-trim trip points by 0.18 mV or less (the deck before and after,
  schematic, run by hand, 2026-12-21). The mean supply current of the delay runs is now a time average from
  200 ps, 3.9 to 4.5 µA below the mean over the samples used before. ``model/fit.py`` takes the deck's circuit,
  and its pre-amplifier deck gave the same waveforms within 4 µV on the old and the new circuit at typical.
- Fix, shunt: at this crossing alone ``benches/crossed.py`` runs the deck with a 1 Gohm shunt, under 1 nA a
  node. At typical it moved one trip point by one 0.5 mV sweep step (the h3 midpoint by 0.25 mV), changed which
  state the first operating point lands in (supply current 162.5 against 156.3 µA) and added 0.11 µA to the
  power-down current (the deck on both shunts, schematic, run by hand, 2026-12-21), so the deck keeps 1 Tohm
  elsewhere.
- At the crossing the whole deck now runs. Hysteresis at trim code 16 is ±24.6, ±37.9, ±45.7 and ±57.2 mV about
  a midpoint of -2.30 mV, the full-trim trip points at codes 0 and 31 exist (+149.7 and -1.8 mV, +1.8 and
  -149.5 mV), the delay at hysteresis code 2 is 7.4 ps and the supply current at its first operating point is
  80.9 µA.
- Measurement: the bench ``calibration`` of ``benches/crossed.py`` measures the trim range and calibration
  from power-up on the offset bench's circuit and loads, for the nominal cell and the offset bench's copies of
  seeds 1 to 3 (data and clock). One deck steps the trim code from 0 upward with the pads at rest, as the logic
  does, and for the nominal cell ramps the pads through the calibration threshold at codes 0 and 31. A second
  ramps through the threshold at the kept code and its neighbours, and through both trip points at the kept
  code at each hysteresis code. A threshold is the mean of the up and down ramps' crossings. The calibration
  mode is the offset bench's, the threshold at the kept code less the midpoint, with half the local step added.
  A pre-amplifier costs about 95 CPU seconds, and the seven took about 6 minutes on two ngspice processes.
- Checks: at the locked slow corner the nominal cell's thresholds at codes 0 and 31 were +82.17 and -88.22 mV,
  against +82.3 and -88.1 mV from the offset bench's static servo (clean-clone CI run of c75c54d), and its
  calibration mode was -0.10 to -0.13 mV. At the crossing, halving every ramp rate moved the thresholds by
  0.03 mV or less and the midpoints by under 0.01 mV, while each trip point moved by about 0.6 mV (the bench on
  the nominal cell, schematic, run by hand, 2026-12-21).
- Each code was first held for 500 ps. A change from code 7 to 8 lifted seed 3 clock's cal_out for about 250 ps,
  and at the locked slow corner the nominal cell kept code 16 although its threshold at 15 lay at -0.16 mV.
  Each code is now held for 2 ns and read at 1.2 ns and at 2 ns, which must agree, and the nominal cell keeps
  code 15 at slow. The logic waits 8 word cycles before it samples.

Result at the crossing (``benches/crossed.py --crossing slow_cold --bench rx_preamp --bench rx_preamp_cal
--bench calibration --report runs/crossed_preamp_cold.txt``, schematic, 2026-12-21, outside CI):

.. list-table::
   :header-rows: 1

   * - Pre-amplifier
     - Kept code
     - Calibration mode, hysteresis codes 0 to 3 (mV)
   * - nominal
     - 16
     - 0.21, 0.23, 0.24, 0.27
   * - seed 1 data
     - 20
     - 0.19, 0.47, 0.75, 1.21
   * - seed 1 clock
     - 14
     - 0.23, 0.13, 0.03, -0.18
   * - seed 2 data
     - 17
     - 0.57, 0.64, 0.68, 0.77
   * - seed 2 clock
     - 19
     - 0.14, 0.19, 0.21, 0.26
   * - seed 3 data
     - 20
     - -0.46, -0.37, -0.23, 0.04
   * - seed 3 clock
     - 9
     - -0.23, -0.58, -0.88, -1.40

- The nominal cell's calibration threshold is +69.05 mV at code 0 and -73.43 mV at code 31, so the narrower
  side is 69.05 mV against the 64 mV the architecture asks. The deck's own trim sweep, with hyst_en low and outp
  read by dc sweeps, gives +68.79 and -73.71 mV at the same codes.
- No pre-amplifier failed calibration, and the worst calibration mode is 1.40 mV, against the 3 mV the project
  row holds at the locked corners. ``rx_preamp_cal_tb.sp`` keeps code 16 there as well.
- The nominal cell's hysteresis at code 16 on the ramps is ±26.1, ±39.6, ±47.5 and ±58.6 mV, with its
  midpoint 2.28 to 2.34 mV below zero (the same run). The ramps' lag widens the hysteresis by 1.4 to 1.8 mV
  against the deck's dc sweeps, and the midpoints agree within 0.04 mV.
- Not run: the offset bench at this crossing. Its static walk of the nominal device at trim code 0 and hysteresis
  code 3 stopped there in the run of 2026-12-21, and neither the bench nor the cell has changed since, so the
  offset after trim and the trim DNL of its 40 pre-amplifiers there are not known (listed in the pending list).

Training on the traffic's eye
-----------------------------

In training every lane sent the same word, so each victim's neighbours switched in step with it and their
crosstalk always had one sign. The run that deskew found was not the eye that traffic sees. The odd lanes now
send the PRBS sequence one word later than the even lanes, through a one-word register of the TX generator's
word, from the preamble to the end of re-centring, in a retrain and in the scan. Alignment, the check against
the TX seed and ready see every lane in step. The checkers seed from the data, so they follow either lane, and
both neighbours of a victim are of the other parity, so a victim sees all four combinations of its neighbours'
edges within a point.

- A retrain staggers too. A retrain in step would walk every lane back to the in-step eye's centre within the
  first retraining interval. The stagger is on the TX side only, so the slip and word delay that alignment set
  are kept, and the check after every retrain restarts the TX generator in step and compares with the
  reference. The case neighbours_out_of_step shows the odd lanes two bytes (one word) behind in deskew, slew
  select, hysteresis select, re-centring and both retrain steps, and every lane in step in alignment, the check
  and ready (logic bench, model at slow from the committed parameter file).
- Entering a staggered state repeats one word on the odd lanes. It reaches the checker about two word cycles
  before the first point's seed, so no point sees it.
- Every deskew path takes the centre of a run as low + (high − low) / 2 rounded down: the full sweep, the
  retrain walk and the re-centring probes. An odd number of codes puts the code on the centre and an even
  number half a code below it, so the code is always within half a step of the run's centre.
- With the committed parameter file, every lane of neighbours_out_of_step ends within half a code of its run
  on the model with the neighbours at unrelated PRBS phases (code less centre 0 or −0.5). On the parameter file
  refitted at commit 25ed69a, the trained codes at slow sit within half a code of that run on every lane, before
  the change as after it, while the run with every lane in step starts or ends one code later on six lanes.
- On the budget the worst of five draws at slow rose from 0.1974 to 0.2159 UI. The table gives the timing margin
  of the budget on the codes that the logic found (``tb/corner.py`` on the refitted file, then
  ``model.budget.budget`` on its codes and draw, 6 dB), with the largest distance of a lane's sample from the
  budget's eye centre:

  .. list-table::
     :header-rows: 1

     * - Draw (seed)
       - Before (UI)
       - After (UI)
       - Largest distance before (ps)
       - Largest distance after (ps)
     * - 20261220 (model bench)
       - 0.2244
       - 0.2192
       - 1.48
       - 2.23
     * - 1
       - 0.2156
       - 0.2179
       - 2.17
       - 1.98
     * - 2
       - 0.1974
       - 0.2159
       - 3.26
       - 2.21
     * - 3
       - 0.2239
       - 0.2324
       - 2.62
       - 1.70
     * - 4
       - 0.2239
       - 0.2184
       - 2.93
       - 2.90

  The model bench's draw at typical went from 0.2453 to 0.2357 UI and at fast from 0.3012 to 0.3095 UI. A lane
  still sits up to 2.9 ps from the budget's centre, more than half the slow step of 3.4 ps. The budget's edges
  come from peak distortion through the pre-amplifier's delay against overdrive, and the logic measures the
  bit-level model, whose run it centres to half a code, so the two centres can lie a code apart.
- The stagger changes what slew select weighs: on the committed parameter file it kept slew code 2 at slow and
  fast where it kept 3 and 0, and on the refitted file code 3 at fast where it kept 0.

Re-centring at a range end
--------------------------

A re-centring after the selects whose run reached a range end fell back to a full deskew of 1,664 to 3,328
word cycles. It now toggles half and probes again around the run it expects: the edge it found, moved 21 codes
towards the middle of the range, and the width of the full sweep's run. Half adds 18.6 to 23.3 delay codes at
every code and corner of the model's clock path, and it is about half a UI at fast, so the copy of the run
nearest the middle lies 19 to 23 codes away whichever way half moves. At typical and slow the range holds more
than two UIs and a run clear of both ends is always there. A lane whose moved run would fall within a code of
an end, whose second probe finds its run lost or at an end, or whose run was lost in the first, still goes to
the full deskew. Codes move one step a cycle throughout. Half itself jumps the clock path by one half, as in
the full deskew, and alignment follows the re-centring.

- The prediction takes one lane a cycle through one adder chain, 16 cycles once per re-centring. Computed for
  all lanes at once it mapped to 53,217 generic cells against 51,238 (``make rtl-synth``).
- The unit test ``recentring_at_a_range_end_toggles_half`` scripts runs cut at code 63 with half off and at
  code 0 with half on, a run 4 codes from its prediction, a lane with no run after the toggle and one whose
  moved run would reach code 1.
- The case recentring_at_a_range_end places every lane's run at fast to end at code 60 for the first deskew
  and moves the clock path of eight lanes as re-centring starts, so that their runs reach code 63. Every such
  lane toggled half and ended at the centre of its run, with no full deskew: 5,698 word cycles to the end of
  re-centring (logic bench, committed parameter file).
- The fast phase cases now assert training within 7,500 word cycles at every phase. Their longest trainings
  are 6,936 and 6,962 word cycles (6,969 and 6,983 before the change), and none of their six trainings ran a
  full deskew, before the change or after it.

Calibration at the trim ends
----------------------------

Calibration keeps the first code of its upward sweep at which cal_out is high after a low code, and fails a
pre-amplifier with no such code: high at code 0 or never high. The model's rule kept code 0 and code 31 for
such a pre-amplifier, so the budget's own codes and the logic disagreed at the ends. We keep the logic's rule
and the model now follows it (``calibrated_code`` raises for those lanes). The sweep proves a code only by the
flip it sees. High at code 0 holds alike for a midpoint half a step inside the range and for one far beyond
it, since the rounding unit takes half a step off the threshold, and only a flip inside the sweep bounds the
residual to half a step. At code 31 the sweep decides exactly: a flip at code 31 keeps it, and a pre-amplifier
low at code 31 has its midpoint about half a step or more above zero there. The rule is the specification's for the
trim time-out and the offset bench's for a calibration failure. It costs the lanes whose offset lies within
half a step inside code 0, about 4.5 sigma of the untrimmed offset.

- trim_end_code_0: a lane with its calibration threshold 0.35 of a step below zero at code 0 (midpoint −1.54 mV
  against a step of 4.40 mV, committed parameter file): the logic flags it in CALIBRATION_FAIL and the model's
  rule fails it.
- trim_end_code_31: the same lane at code 31, low at code 30: logic and model keep code 31, and the lane trains
  and runs 1,000 words error-free.

Sampling point against the budget's eye centre
----------------------------------------------

With the neighbours out of step the logic centres every lane within half a code of the traffic eye that the
bit-level model shows it (case neighbours_out_of_step), but the budget's eye, from peak distortion over every
edge history at 1e-12, puts its centre about half a code to a code later. On the refitted parameter file
(``make draws`` on ac88681, model) the worst lane of each draw sits 2.1 to 2.7 ps early at slow, 2.0 to 2.8 ps
at typical and 2.8 to 3.2 ps at fast, where half a step is 1.7, 1.2 and 1.0 ps, and the lanes off the budget's
centred code are all one code early. With every lane on the budget's centred code the worst draw would give
0.224, 0.250 and 0.321 UI instead of 0.216, 0.234 and 0.298 UI.

- We tried rounding an even run's centre up instead of down in deskew (full sweep, walk and probes). At slow
  the lanes then sat one code late (+2.3 to +3.4 ps) and the worst of the five draws fell from 0.216 to
  0.205 UI, so the budget's centre lies between the two codes and rounding down stays.
- Over the fitted edge responses (slew codes 2 and 3, every corner, refitted parameter file) the smallest
  rising peak of PRBS7 lies 0.6 to 1.4 mV above the budget's worst peak and its largest 0.6 to 1.8 mV below
  the budget's best, because PRBS7 holds no history of more than seven equal bits. The slow edge, where the
  pre-amplifier's delay is steepest against overdrive, then opens the eye training sees a little earlier than
  the budget's. That and the rounding of a run's centre are the two causes we see; how much each contributes
  was not separated. The margins above carry the offset.
