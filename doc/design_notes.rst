Design notes
============

Each design failure met on the way to the first lane, with its cause and the fix. Figures are from the
schematic unless a note says otherwise.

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

Lane testbench
--------------

- The whole lane on transistors has no operating point that gmin or source stepping finds within minutes,
  because it holds dozens of latches and MOS capacitors. The lane starts from power-up instead. Supplies
  ramp from 0 in 100 ps, and both vtt nodes start at vdd/2, since their 20 pF decoupling behind 1 kohm would
  take 100 ns to charge.
- The clock path from the pre-amplifier to the SAFF is longer than one clock period at most codes, so a
  delay measured between the second input edge and the second output edge came out one period short. The
  delay table now measures the first edges after power-up and checks that ck idles low before them.
