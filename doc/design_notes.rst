Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix. Figures
are from the schematic in ngspice unless an entry says otherwise.

Output stage and driver
-----------------------

- **The first driver stage did not pass the carrier.** A NAND with pfet_01v8 pull-ups swung
  only 0 to 0.65 V at 2.45 GHz. Cause: pfet_01v8 at L 0.15 µm gives 19 µA/µm at VSG 1.0 V,
  4.5 times less than nfet_01v8, and almost nothing at 0.95 V and ss_cold. Fix: pfet_01v8_lvt
  at L 0.35 µm (38 µA/µm) throughout the driver.
- **A tapered chain cannot run from the 1.0 V rail.** Even with lvt devices, one pfet stage
  needs 80 to 100 ps for a fan-out of one, so every added stage costs its full load again. Fix:
  two stages only. The carrier (100 Ω source) drives the en-gated NAND directly, and the NAND
  drives the core's last inverter. Only the carrier pair of the NAND switches. The en pfet is
  1 µm and the en nfet is twice the carrier nfet. The driver then draws 0.52 mW at tt, above
  the plan's 0.7 mW budget for the whole driver only by the last stage's share.
- **The last stage stalled at ss_cold.** With nfet_01v8 the coupled node swung only 0.83 to
  0.99 V at 0.95 V and −20 °C, because the gate reached only 0.86 V. Fix: nfet_01v8_lvt in
  both driver stages.
- **The design map's optimum sat on the edge of its 0 to 0.7 V bias range** and missed 20 %
  at ff_hot (17.6 % predicted). Cause: the nfet_01v8 threshold at L 0.15 µm is near 0.58 V,
  so most of that range is subthreshold and the width needed becomes larger than the tank
  allows. Fix: the map searches VGB up to 1.2 V (``VGB_MAX``). It then chooses W 33.7 µm,
  VGB 0.925 V, VGA 0.5 V, 3.75 nH, Cs 2.11 pF and Cp 1.82 pF, class AB at 254°, and predicts
  30.5 % at tt. The output stage uses these sizes (W 35 µm as 7 fingers of 5 µm).
- **The map's driver estimate is low.** It predicts 0.15 mW (k = 1.5 on the device's Cgg),
  while the transistor driver draws 0.52 mW for the reasons above. The schematic efficiency at
  tt is therefore about 25 % against the map's 30.5 %.

Bias DAC and calibration range
------------------------------

- **Code steps were uneven near code 0.** The diode foot adds n·UT·ΔI/I to each step, so the
  first steps were three times the last. Only the codes near each corner's landing matter, and
  there the foot adds under 2 mV to a 21 mV step.
- **The DAC current collapsed at ss_cold.** With a pfet_01v8 mirror diode at 1.62 V, the diode
  needed about 1.2 V, which put the reference follower's drain below its source. The unit
  current then fell by a further 20 %, while ss_cold needs more bias, not less. Fix: the
  mirror diode and the unit sources use pfet_01v8_lvt (W 2 µm, L 2 µm).
- **The bias range did not reach ss_cold.** With an 8 kΩ R_B, code 31 gave only −0.12 dBm at
  ss_cold, while ff_cold reached 0 dBm at code 12. Cause: the foot follows the threshold
  (90 mV between these corners), but 0 dBm needs 335 mV more gate bias at ss_cold than at
  ff_cold. The rest comes from the 0.95 V against 1.05 V rail, the driver's swing and the
  process's mobility. Fix: R_B 10 kΩ (about 21 mV a step at tt), R_F 3 kΩ for DAC headroom at
  the top codes, and no pedestal unit. The pa bench then puts the landing near code 10 at
  ff_cold, 17 at tt, 18 at ff_hot and 26 at ss_cold. The step at tt is about 0.24 dB, and at
  ff_cold 0.32 dB, above the plan's 0.3 dB budget for quantisation.

Logic and co-simulation
-----------------------

- **Two Icarus co-simulations cannot share one ngspice process.** A second d_cosim instance
  reported that the VVP simulation had already run. Fix: the whole bench compiles one top
  (``benches/whole_logic.sv``) that holds the FSM wrapper and the bench's forced-code stepper.
- **adc_bridge's unknown state clocked the FSM twice on every edge.** Between its thresholds
  the bridge drives an unknown level, and 0 to x and x to 1 are both rising edges in Verilog.
  Fix: the wrapper keeps each pin at its last known level through the band.
- **d_cosim adds 1 ns to every output by default.** Fix: ``delay=100p`` on the model, with
  100 ps bridge edges.
- **The bracket order of d_cosim vectors is MSB first.** An early probe suggested LSB first,
  but it was misled by the double clocking above.
- **A carrier that starts during the search is not flagged (attempt 1, not kept).** On
  ``whole_late`` the decisions at codes 16 and 24 read low before the carrier has ramped in, so
  tt and ff_cold end at code 24 with clipped low. We tried one more decision after the fifth,
  with the final code on the gate, falling back to code 16 with clipped high when it reads
  high (done at 890 ns). On the extracted core (``whole_late``, one run at each corner) tt and
  ff_cold then end at code 16 clipped, but ss_cold and ff_hot still end at 25 and 17 unclipped,
  because there the carrier misses only the code-16 decision, which reads low with the carrier
  too, and no decision can tell that search from a normal one. VDS at ff_cold stays 1.989 V,
  reached at 751 ns at the end of the code-28 trial, before any verify. ``whole`` at the four
  corners landed as before. The change was not kept, because it adds a hazard in normal
  operation: the final code is one that has already read low, but after the last step down the
  output sits up to 0.036 dB above its settled value (tt, 10 to 60 ns after the step against
  100 ns later), so a part whose trip lies that close above its landing, or closer once
  comparator noise is counted, would be thrown to code 16, about +2 dBm at ff_cold. Trading
  that for half of a case outside the port rule is a bad exchange, so both late-carrier rows
  stay open. A carrier-present check before the search, in the detector and not the FSM, is
  the remaining lever.

Benches
-------

- **The first whole run produced no carrier.** pa_top had no instance of the shunt inductor,
  so the drain sat at 0 V and every decision read low. The FSM correctly ended at code 16 with
  clipped high. Fix: pa_top instantiates ``inductor_q10`` between vdd_pa and the drain.
- **Window indices were lost after linearize.** ``linearize`` makes a new plot, in which the
  measured done times do not exist. Fix: the sample indices are computed and kept in
  variables before ``linearize``.
- **The late-carrier run stopped at the first code step.** With no carrier running, ngspice
  reported a timestep too small 0.4 ns after the clock edge that applies code 16, where the
  co-simulated code changes. Gear integration moved the failure to other corners, and a 2 ps step
  limit moved it to the next code step. Cause: without the carrier's pulse edges the solver takes
  long steps and cannot place the logic's output event. Fix: the late-carrier benches keep an
  isolated source with the carrier's edges, which drives nothing, so the run has the whole
  bench's breakpoints.
- **One deck cannot run two co-simulated cases.** After ``reset`` the Icarus simulation reported
  that it had already run and the second case had no logic. Fix: the late and missing carrier
  cases are two decks around one include file.
- **A carrier that starts while en is high overstressed M1 at ff_cold** (2.05 V). Cause: with en
  high and no carrier the last stage rested on the rail at which the synthesiser stopped, and when
  the carrier started its mean stepped by half of vdd_pa, which C_c passed to the gate. Fix: rf_in
  is AC-coupled (1 pF) into the first driver stage. A 30 kΩ feedback from drv, opened while en is
  low, biases its input at the switching point, and 150 kΩ to vss holds it low while en is low and
  trims the duty. The duty now ramps in over about 36 ns. ``whole_missing`` gives 1.77 V,
  ``whole_missing_high`` (rf_in idling at vdd_pa) 1.89 V and ``whole_late`` 1.91 V at ff_cold
  (schematic). The first stage is now a feedback amplifier with a self-biased input. Its start-up
  is the carrier's start after en in ``whole_missing`` and ``whole_missing_high``, and en rising
  with the carrier running in ``whole``, at the four corners. It is a single inverting stage with
  resistive feedback, which has no second stable state.
- **A self-biased input alone skewed the duty at the gate** to about 61 % and lowered the gate
  fundamental. Fix: the 150 kΩ pull-down brings the duty back to about 52 %.
- **One mismatch sample stopped after its landing.** ``make mismatch`` at ff_cold_hi18
  sample 3 (extracted core) ended with a timestep too small at 1.542 µs, 92 ns after the
  second done and 7.5 ns before the next clock edge, the code already at 9. The message names
  the enable source, which is flat at that time, and the seven other samples and the nominal
  run at that corner ran through. Not fixed: a change of the integration settings for one
  sample would make its figures incomparable with the rest, so the sample is listed with its
  code and no power.
- **Benches read the gate swing before the driver settled.** The driver's input bias settles in
  about 150 ns, so a 40 ns window read the core 10 dB low at ss_cold. Fix: the pa, driver and
  core benches measure from 150 ns or later.

Calibration range and accuracy
------------------------------

Figures are from the schematic of the stage at the time. The re-plan in the next section closed
the ss_cold margin, and the ss_hot_low crossing is taken up again under the drawn core.

- **The code margin fails at ss_cold.** ss_cold lands at code 27, where one code moves the output
  by only 0.15 dB, so the threshold's 3σ of 0.45 dB spans three codes and the margin to code 30
  is −0.61 codes. Two causes add up. The stage works near its voltage limit at 0.95 V, so the
  power per millivolt of bias falls. The foot's incremental resistance also falls as its current
  rises, so the step in millivolts drops from 18 mV at code 17 to 14 mV at code 27. Moving the
  landing down by one code at ss_cold needs the range re-planned, because ff_cold already lands
  at code 10 with 0.18 codes of margin.
- **The range does not reach 0 dBm at ss with 0.95 V and 85 °C.** The pa bench at that
  crossing gives −0.16 dBm at code 31 and −0.42 dBm at code 28, and 0.1 dBm at code 28 at ss
  with res and cap low. The output stage needs more current capability at the weak corners, or
  a lower load resistance, and the design map must then hold the stress rule at ff_cold.
- **The peak detector read the crest.** H2 and H3 at −22 to −26 dBc lifted the peak of rf_out by
  0.32 to 0.84 dB above its fundamental, so each corner landed 0.3 to 0.5 dB low. Fix: a
  square-law power detector. Two long nfet_01v8 units (2 µm by 4 µm, in strong inversion) are
  AC-coupled to rf_out and compared with a matched pair biased at mid ± Δ, which draws the mean
  current of a sine of amplitude Δ·√2, so the trip is set by vref and a resistor ratio. A −22 dBc
  harmonic then adds only its own power, about 0.03 dB, whatever its phase. The detector bench
  gives trip errors from −0.135 to +0.061 dB over tt, ss_cold, ff_hot, ff_cold and ss at 85 °C
  with either harmonic at any of four phases, and ``detector_mc`` gives σ 0.150 dB (schematic).
  The comparator now has an NMOS input pair, because det and rep sit between 0.8 and 1.5 V, and
  its output is high when inp is below inn, so that cmp high still means too much power.
- **The carrier fed 0.2 V onto the detector load.** Cause: the squarers' gate charge feeds about
  0.2 mA of carrier into the drain. Fix: an lvt cascode with 1 pF at the squarer drains.
- **The phase of H2 moved the bench's trip by ±0.45 dB.** Causes: the harmonic sources had a DC
  value at t = 0 that C_in held, and the gate bias path had a 114 ns time constant. Fix: sources
  that start from zero, a 24 µA string, a small C_mid and a 4 kΩ R_g.
- **The comparator's offset followed its last decision** (2 to 7 mV). Cause: the NOR latch
  loaded outp and outn differently with its state. Fix: inverters in front of the latch.
- **The detector leaked 199 nA with en low at ff_hot.** Fix: an hvt load switch, 0.45 nA.
- **Recovery from a 6 dB step down is slow at 1.62 V** (open). After 45 ns det − rep is still
  108 mV off at ff_cold and 3.8 mV at ss_cold, against 1.5 mV. Cause: at +6 dB the load drop
  pushes the cascode and squarers into triode, and the 1 pF drain caps must recharge. Every 2 dB
  step settles within 0.7 mV. A search trial at ff_cold steps down from code 16 by about 3 dB.

Range and efficiency re-plan
----------------------------

The pa bench figures below are from the schematic at fixed codes (``signoff sim
benches/crossings.toml pa``); a landing is the code where the fundamental reaches 0 dBm plus
about 0.1 dB, read between the bench's codes.

- **The design map over-predicted the weak corner.** With the output stage of the first cut
  the map said that ss_cold reaches +0.75 dB at a gate bias of 1.09 V, while the pa bench at
  ss_cold saturates near +0.5 dBm at code 31 (1.13 V). Cause: the map scaled the gate swing with
  vdd_pa alone (0.95 of typical at ss_cold), but the driver bench gives 0.444 V at ss_cold
  against 0.558 V at tt, 0.80 of typical, because the lvt stages slow down at 0.95 V and −20 °C.
  Its driver term was also k·Cgg·VDD²·f0 with k = 1.5, 0.15 mW against the 0.59 mW that the
  transistor driver draws at tt. Fix: ``make designmap`` runs ``benches/driver.sp`` at the map's
  corner and at every stress corner and takes both the driver power (per µm of M1) and the gate
  swing's ratio from those runs. The map also holds a reach rule: at every corner the bias must
  still give +0.75 dB at or below 1.10 V, the gate bias near code 28 at ss_cold. With the
  AC-coupled driver it chooses W 52 µm, VGB 0.85 V, VGA 0.40 V and 3.02 nH, and predicts 25.0 % at
  tt and 21.6 % at ff_hot (``make designmap``). The driver bench runs 200 ns, because the
  driver's input bias needs about 150 ns to settle, and a 50 ns run read the gate swing at ss_cold
  as 0.37 V.
- **The range did not reach ss_cold with margin (three attempts).**

  1. M1 at 42 µm with the old foot (8 fingers): ss_cold lands near code 20, but ff_cold needs
     only code 6, below the window.
  2. M1 at 42 µm with a 48-finger foot, about 60 mV lower: ff_cold 9.5, ss_cold 24.5,
     ss_hot_low 28.7, but the first trial (code 16) at ff_cold gives 1.93 V of VDS and ff_cold's
     margin is 0.1 codes.
  3. M1 at 40 µm (8 fingers of 5 µm, the foot's finger), the 48-finger foot and R_B 10.6 kΩ
     (21 mV a step): landings tt 17.6, ss_cold 25.0, ff_hot 18.8, ff_cold 10.8, and 25.6 at the
     ss_rc_low crossing. VDS at code 16, ff_cold, is 1.89 V. This is the built stage. The whole
     bench gives code 25 at ss_cold (code margin 1.94) and code 11 at ff_cold (1.33), with VDS at
     most 1.84 V from enable.

  The ss_hot_low crossing (ss, 0.95 V, 85 °C) is still short: 0 dBm lies near code 30 (−0.13 dBm
  at 28, +0.20 dBm at 31). Cause: at 85 °C the foot loses about as much threshold as M1, but
  M1's mobility falls too, and at 0.95 V the drain is close to its knee. The map, given the
  ss_hot_low corner with the reach rule, finds no point that also keeps the stress and harmonic
  rules. A wider M1 (the map's 50 µm point) would cost ff_hot about two points of efficiency,
  below the 22 % that extraction needs, so the crossing stays listed.
- **The map's point is not the built one.** The map keeps H2 at −22 dBc at MIM low only with
  3.02 nH, whose network efficiency is 71 % against 75 % with 3.75 nH. The pa bench with
  3.75 nH and the 40 µm stage gives H2 at most −22.1 dBc and H3 −22.6 dBc near ff_hot's landing,
  so the 3.75 nH network is kept. The map's 52 µm would put ff_cold's landing below code 8 with
  the present foot (attempt 1 above already reached code 6 at 42 µm), so the bench-tuned 40 µm is
  kept too.
- **R_B, R_F, R_ref and Cs could not be drawn at their schematic sizes.** Magic's res_high_po
  generator draws only 0.35, 0.69, 1.41, 2.85 and 5.73 µm, and the MIM generator stops at 30 µm
  a side. Fix: all three resistors at 1.41 µm (equal widths, so the step's resistor corner still
  cancels), lengths re-solved from the kit's head and body resistance, and Cs as two units of
  22.86 µm. The dac bench after the change gives a step of 20.3 mV at tt over codes 8 to 30,
  and bias_mc 0.28 and 0.64 codes (σ) at codes 10 and 27.

Drawn core
----------

- **Vias failed Magic's DRC** (about 370 errors on the first build). A via drawn flush with its
  metal misses the one-direction enclosure, and 0.23 µm generator strips are narrower than a
  0.26 µm via1. Fix: metal patches around every cut, via2 only over inner source strips, and a
  staircase for stacked vias.
- **The planted layout fault was not caught at first.** Magic's ``load`` reopened the
  ``pa_core.mag`` of the previous build and painted over it, so the deleted via was still there.
  Fix: the script deletes old views before drawing.
- **The extraction cut the gate swing at ss_cold** from 0.42 to 0.31 V (driver bench). The
  bisection of the extracted wiring capacitance showed that the 60 fF at cpl and at the gate
  (cpl to gate 36 fF, cpl to vss 15 fF, gate to vss 14 fF) cause it, because the last stage is
  already slow at 0.95 V and −20 °C. The network's 96 fF (drain to rf_out) and 89 fF (rf_out to
  vss) cost about 0.3 dB. First fix: Cs and Cp less those capacitances, the last stage at 15 and
  36 µm and C_c at 0.8 pF. The pa bench on the extraction then gives −0.49 dBm at code 16, tt
  (schematic +0.02) and −0.05 dBm at code 31, ss_cold, so ss_cold still did not reach its
  landing with margin.

  Second fix: the whole driver chain at 1.5 times its first cut (first stage 36 and 72 µm,
  last stage 22.5 and 54 µm). A larger last stage alone made the swing worse, because it slows
  drv, and C_c between 0.4 and 1.0 pF hardly moved it. The driver bench on the extraction then
  gives a gate swing of 0.523, 0.380, 0.547 and 0.582 V at tt, ss_cold, ff_hot and ff_cold, for
  0.99, 0.67, 1.28 and 1.18 mW of driver power. On the extracted core the whole bench meets
  every binding row at the four corners (codes 16, 25, 17 and 9, README). The stronger driver
  moved ff_cold's landing from code 10 to 9, so its code room is only 0.04 dB (next entry).
- **The code margin goal is missed at ff_cold on the extracted core.** The goal asks each
  corner's code room to hold 3σ of the threshold error (0.45 dB) as well. ff_cold lands at
  code 9 with 0.04 dB of room, and ss_cold at code 25 with 0.55 dB. A shift of the whole code
  scale cannot serve both ends: ff_cold needs about one code more (0.41 dB a step on the whole
  bench),
  and ss_cold, where a code is only 0.18 dB, has 0.1 dB to spare. The span from ff_cold to
  ss_cold (16 codes of a 22-code window) comes mainly from the driver's gate swing, 0.38 V at
  ss_cold against 0.58 V at ff_cold, which follows the lvt devices and the rail. A gate swing
  that does not follow the corner would shrink it, and is not built (open, listed).
- **The design map found no point within 3000 stress checks** once it read the re-sized
  driver's runs (power per µm of M1 1.5 times the first cut's). Fix: a budget of 10000 checks.
  The map at tt then passes after 3400 checks at W 53.5 µm and 2.38 nH and predicts 21.3 %,
  with 1.32 mW of driver at that width, against 25.4 % for the built 40 µm stage with 3.75 nH on
  the whole bench (extracted core). Its prediction misses the whole bench by 4.1 points against
  the 2 points asked, because its point is not the built one and it scales the driver with W
  (open, listed). With ss_cold as the map's corner it passes after 1764 checks. With ff_cold
  it finds no passing point within the budget, so ``make designmap CORNER=ff_cold`` fails and
  its plot is no longer drawn. A corner's larger gate swing could also carry the gate past the
  kit's tables, which stopped the map at ss_cold. Such a point now fails the stress rule at
  that corner.
- **make crossings on the extracted core** (pa, dac, detector_mc and comparator benches, with
  the re-sized driver). 0 dBm lies near code 27.4 at ss_hot_low (−0.55 dBm at 24, +0.10 dBm at
  28), 23.6 at ss_rc_low, 20.9 at ff_hot_low and 17.3 at rails_crossed. These crossings and
  the margins below are interpolated by hand between the bench's fixed codes, with the room as
  the whole bench's code_room computes it, so they are estimates. With bias 3σ the room
  is 0.09 dB at ss_hot_low and 0.71 dB at ss_rc_low, so the code margin with 3σ of the
  threshold error is −0.36 dB at ss_hot_low (open, listed) and +0.26 dB at ss_rc_low (met).
  The DAC is monotonic at every crossing (smallest step 4.5 mV, ss_rc_low), the detector's
  nominal trip error is −0.06 to +0.11 dB, and the comparator decides in 0.6 to 1.3 ns.
- **The first decision was read before the gate bias had settled.** On the extracted core at
  ff_cold, the whole bench with the first-cut driver read code 16 (+1.33 dBm) low and ended
  there. The whole bench's ff_cold deck with the present driver, rerun with the detector and
  bias nodes saved (extracted core, outside CI), showed the cause. The search started from
  code 0, where the foot diode is off, and the gate node (about 1.3 pF with C_c) charges
  through R_B with the foot capacitor behind it. 49 ns after the step to code 16 the gate was
  53 mV (2.5 codes) short of its settled value and the output 0.8 dB low, and det and rep were
  0.2 mV apart at the decision. Fix: the FSM holds midscale under reset, so the bias charges
  from the rise of en, about 290 ns before the first decision. The same deck with the change
  gives det − rep of −91 mV at the first decision, equal to its settled value. After the
  8-code step that follows, det − rep is still 12 mV (about 0.25 dB) from its settled value at
  the decision, because the detector recovers slowly from a step down (see the entry on
  recovery from a 6 dB step). The later steps are smaller.

- **The whole bench stopped at the second done** with a timestep too small at 1450.4 ns, at tt
  (schematic) and ff_hot (extracted), after the driver's AC coupling. Cause: the co-simulated
  done event fell where the solver could not place it, as in the late-carrier case above.
  Fix: 130 ps on the logic's outputs and on the falling input bridge in place of 100 ps. A tt
  run on the schematic with that change completes (t_done2 = 1450.48 ns).

Real-number model
-----------------

``model/pa_model.sv`` maps the code to the gate bias (bit currents with a headroom knee into R_F,
R_B and the foot's inverse EKV law), drives the fitted law of M1 with the driver run's gate
waveform, and solves the drain voltage at f0, 2f0 and 3f0 through the pi network by relaxed
fixed-point iteration. ``model/bench.py`` fits it from block runs at the bench's corner (DAC at
32 codes, driver chain and core at four codes, M1's DC sweep, AC runs of the network) and
compares it with the pa bench's circuit (``benches/pa_circuit.inc``) stepped through every code in
five runs. The figures below are from the model bench (``signoff sim signoff/adamant_wren.toml
model``) on the extracted core, the other blocks schematic.

- **The first prototype read 0.35 to 0.65 dB low** against the driver circuit's own output at
  codes 8, 16 and 28 (tt). It was a Python version of the model's equations with M1's exact DC
  table in place of a law. Cause: the AC run at quiescent bias put M1's small-signal conductance
  at the drain (1.1 mS at tt) into the network's loss, and the device law carries it a second
  time. Fix: the network's loss comes from an AC run with M1 off (code 0), and M1's extra drain
  capacitance at midscale (10 fF at tt) from the difference of the two runs. With that the
  prototype agreed within 0.05 dB.
- **The driver bench's loads lowered the gate swing.** It loads drv with 15 fF against 5 fF in
  the pa bench, which cut the gate swing by 1.1 % and the power at code 8 by 0.13 dB (tt). Fix:
  the model's driver run simulates the pa bench's own circuit (``benches/pa_circuit.inc``), in
  which the driver chain takes vdd_pa through a 0 V source that reads its current.
- **The stepped transistor runs were not settled everywhere.** At ss_cold the gate is still
  2.8 mV low 150 ns after the start, an 8-code step is 6 mV short after 40 ns (tt), and at
  ff_cold code 1 read 16 mV high 40 ns after the step from code 2, which alone gave 0.78 dB of
  disagreement there. Fix: single-code steps down, the first window at 200 ns, and 100 to 250 ns
  of settling below code 8. At code 0 the foot is off and the gate discharges over
  microseconds, so the transistor figures of code 0 are not settled values. That code lies far
  below the compared span at every corner.
- **The carrier lowers the gate bias at the top codes** by 7 mV at code 31 (tt) and 10 mV
  (ss_cold) against the DAC's operating point. Cause: the carrier reaches ibias through R_F, and
  the unit sources lose mean current on the ripple near their knee. Fix: the model lowers the
  knee by a drop fitted to the driver run's gate means at codes 8, 16, 24 and 31 (71 mV at tt).
- **The device law missed by up to 5 % where it mattered.** Fitted evenly over the whole grid it
  left 1.8 % rms on the class-C cycles, and the model read 0.06 to 0.09 dB high at codes 8 to
  11 (tt). Fix: grid points that no cycle of the codes reaches count a tenth in the fit, which
  leaves 0.9 % rms on the cycles at tt.

The stepped runs give the same power as ``benches/pa.sp`` within 0.04 dB at codes 8, 16 and 24
(tt): −3.104, 0.289 and 1.969 dBm against −3.141, 0.276 and 1.965 dBm. The pa bench's window
starts at 150 ns, where the gate is not quite settled.

The agreement row asks 0.5 dB at tt over the codes whose transistor power lies within 6 dB of
0 dBm. The table gives the worst difference and its code for each stage of the model: the first
cut, then the weighted law, the knee drop from three driver codes and the first window at
200 ns, then this tree (longer settling at the low codes and code 31 in the driver run).

.. list-table::
   :header-rows: 1

   * - Corner
     - First cut (dB, code)
     - Weighted law, knee drop (dB, code)
     - This tree (dB, code)
     - Codes compared in this tree
   * - tt
     - 0.149 (7)
     - 0.094 (4)
     - 0.061 (20)
     - 5 to 31
   * - ss_cold
     - 0.237 (15)
     - 0.163 (31)
     - 0.110 (15)
     - 8 to 31
   * - ff_hot
     - not run
     - 0.204 (24)
     - 0.203 (24)
     - 5 to 31
   * - ff_cold
     - not run
     - 0.784 (1)
     - 0.237 (1)
     - 1 to 31

At ff_hot and ff_cold the model reads 0.1 to 0.2 dB low in the top half of the codes, where the
drain swings into the knee with a nearly square gate (third harmonic 23 and 26 % of the
fundamental at the gate), and at ff_cold it reads 0.24 dB low at code 1. With M1's exact DC
table in place of the law, the same equations on the same runs agree within 0.06 dB at ff_hot
and 0.14 dB at ff_cold, so most of the residual is the law's shape. Weighting the law's fit
towards the peak current (the floor at 20 % of the largest current) brings ff_hot to 0.12 dB but
costs ff_cold's code 1 (0.29 dB), so the floor stays at 1 %.

Supply and temperature sweep
----------------------------

- **The landing falls with vdd18, and H2 rises with it.** ``make sweep`` (model with the FSM,
  72 points) lands every point within 0 ± 1 dB, but the code falls by two to three codes
  when vdd18 rises from 1.62 to 1.98 V. Cause: the DAC's code step follows vdd18 by about
  17 % over its range (17.1 and 19.9 mV at tt, 27 °C, model_fit), because the unit sources
  lose output resistance and mean current near their knee at 1.62 V. With vdd18 at 1.98 V and
  a cold die the landing is low, and H2 is higher at low codes. The sweep misses H2 at 12
  points and the code window at one. Two whole runs on the extracted core confirm it (one run
  each, ``signoff sim ... whole --at temp=-20 --at vdd18=1.98``): at tt with 1.0 V the search
  lands at code 12 with −0.21 dBm and H2 at −18.5 dBc, and at ff with resistors and capacitors
  low and 1.05 V at code 8 with H2 at −19.3 dBc and a code room of −0.30 dB. No CI corner has
  vdd18 at 1.98 V with a cold die, so CI does not see it (open, listed). A cascoded unit
  source, or a longer unit, would hold the step against vdd18.
- **The logic bench's +2 dBm trip lies above ss_cold's reach.** The model's output at code
  31 stays below +2 dBm at ss_cold, so the FSM correctly ends clipped at code 16 there. The
  bench first asserted that every trip near the target was in reach and counted that as a
  failure. It now takes the expected result from the model's curve, inside or beyond reach,
  and keeps the case.
- **The tt rows of the widened sweep read the fits of tt_rc_low.** The sweep finds each
  point's fit by its folder name, and the pattern ``tt_*`` also matched the folders of
  tt_rc_low, whose words ``rc`` and ``low`` were skipped, so the last folder listed won and
  some tt rows repeated tt_rc_low's figures. Fix: a folder with any word besides the swept
  conditions is rejected, two folders for one point stop the sweep, and ``--fits`` lets the
  FSM run again on the fits of an earlier run. The 108-point table in ``doc/sweep.rst`` was
  made that way from the fits of the same tree. A table rebuilt with ``--from-csv`` also drew
  its plot from a file that did not exist, and now draws it from that table.

Five corners and the 1.8 V rail
-------------------------------

The figures in this section are from runs on this tree in ngspice 45. Unless an entry says
otherwise, pa_core is its capacitance extraction and every other block is schematic.

- **The DAC's step followed vdd18.** At tt and −20 °C the straight-line fit of the gate bias
  over codes 8 to 30 (``dac`` bench) gave 17.70 mV a code at vdd18 1.62 V and 19.38 mV at
  1.98 V (+9.5 %), and +10.7 % at 85 °C. Cause: at code 31 and 1.62 V the unit sources had
  only 0.22 V across them against the diode's 0.77 V, because the pfet_01v8 steering switch
  (1 µm, L 0.15 µm) dropped 0.16 V more on top of ibias. The units ran near their knee and
  followed the rail through their output resistance. Fix: lvt steering pairs at L 0.35 µm, as
  wide as their bit's current needs (1, 1, 2, 4 and 8 µm), and lvt units and mirror diode at
  W 8 µm and L 4 µm, which lowers VSG and the knee and halves the channel-length modulation.
  Eight unit sizes were compared on the dac bench at tt (lvt switches alone +4.6 %, 4/4 µm
  +2.7 %, 4/2 µm +3.9 %, 8/4 µm +2.3 %, 2/4 µm +4.1 %, 8/8 µm +1.5 %, 8/4 µm with switches
  twice as wide +2.2 %, 12/6 µm +1.6 %, all at −20 °C). 8/4 µm is the smallest inside
  ±3 % with margin. The step now moves +2.3 % from 1.62 to 1.98 V at both −20 and 85 °C, and
  the offset (the fitted line at code 0) −0.2 and −0.6 %. The gate bias at code 12 moves
  4.0 and 3.8 mV. At the CI corners the step grew 2.8 % at tt, 8.3 % at ss_cold, 6.7 % at
  ff_hot, 5.4 % at ff_cold and 1.1 % at ff_cold_hi18, because the units no longer lose current
  at 1.62 V. ``bias_mc`` at tt gives 0.158 and 0.335 codes σ at codes 10 and 27 (0.251 and
  0.601 before), and the DAC draws at most 0.130 mW from vdd18 (ff_cold_hi18, code 31).
- **The driver's enable set its strength from vdd18 (three attempts, not fixed).** en reaches
  the gate of the 72 µm stack nfet of the driver's first stage at the vdd18 level. On the pa
  bench at tt, −20 °C, code 12 (original driver, original DAC) vdd18 1.62 and 1.98 V gave
  −0.409 and +0.069 dBm, H2 −20.80 and −18.76 dBc, and 24.44 and 27.23 %.

  1. An inverter pair on vdd_pa inside pa_driver shifts en down to vdd_pa for the stack nfet,
     widened to 144 µm because its gate now sits at 0.95 V at ss_cold. The driver bench gate
     swing at ss_cold fell to 0.373 V against 0.380 V, so it was dropped.
  2. The same with the stack nfet at 216 µm: 0.379 V at ss_cold, but the pa pair still gave
     −0.445 and +0.003 dBm and H2 −21.58 and −19.14 dBc. A diagnostic run showed that the
     feedback switch XSW, still on the vdd18-level en, carries the dependence (gate swing 0.515
     and 0.504 V at 1.62 and 1.98 V, against 0.521 V at both with XSW on vdd_pa level).
  3. As 2, with XSW (lvt) and the hold-high pfet also on the shifted enable. The pa pair now
     agrees (−1.070 and −0.969 dBm, 0.101 dB apart; H2 −23.68 and −23.74 dBc), and the
     driver's power is at or below the original at every corner. But XSW conducts unevenly over
     the carrier swing at x, so x's mean rose from 0.454 to 0.495 V and the duty at drv fell:
     the pa bench at tt, code 16, fell from 26.6 % and +0.28 dBm to 22.5 % and −0.31 dBm, and
     ff_hot near 0 dBm from about 20.9 to 19.3 %. That is weaker than the built design, so it
     was not kept.

  With the new DAC the pa pair then gave −0.413 and +0.009 dBm (0.42 dB apart) and H2 −21.37
  and −19.03 dBc (2.3 dB apart). The lever that remained was to keep attempt 3's shifted
  enable and move XSW out of the carrier's swing.
- **The driver's enable moved to the vdd_pa level, with the feedback switch between two RF
  grounds.** An inverter pair on vdd_pa drives the stack nfet (180 µm) and the hold-high pfet.
  The feedback is split into two halves (31.3 kΩ in all) with the switch between them, and
  each switch terminal has its own 0.2 pF MIM capacitor to vss. The pa bench at tt, −20 °C,
  code 12 (extracted core) gives −0.321 and −0.234 dBm (0.087 dB apart) and H2 −19.63 and
  −19.68 dBc (0.05 dB apart) at vdd18 1.62 and 1.98 V, against 0.433 and 2.27 dB before. The
  switch terminals carry 11 to 22 mV of carrier peak to peak, where the old switch at x saw
  0.73 to 0.89 V. Driver power is at or below the old figure at every CI corner, with 0.3 µW
  to spare at ff_hot (driver bench).
- **A feedback switch gated at the vdd_pa level did not conduct at ss_cold.** Both its
  terminals sit near mid-rail. An lvt transmission gate of 4/16 µm dropped 150 mV (about
  60 kΩ), put x's mean 48 mV low and the gate swing at 0.145 V. In a DC sweep at ss_cold a
  10/40 µm gate measured 68 kΩ and a 20/80 µm gate 34 kΩ at 0.5 V. Fix: a 2 µm nfet_01v8 on
  the vdd18-level en. Between two RF grounds only its DC drop reaches x, and x's mean moves
  0.13 mV between vdd18 1.62 and 1.98 V (driver bench, tt).
- **2 to 3 pF on the switch terminals cost phase margin.** The self-bias loop has poles at
  drv, at the switch terminals and at x. At tt 1.25 pF on each terminal left 42° with no
  carrier, and 0.2 pF each leaves 53°. The ``driver_loop`` bench (Middlebrook's double
  injection at drv, en high, no carrier) gives 18.0 to 21.4 dB of loop gain, 8.6 to 38.3 MHz
  of unity gain and 53 to 71° of phase margin at the five CI corners.
- **x's mean cannot return to its old value at every corner.** The old switch sat at x with
  its gate at vdd18 and pumped x up, which put ff_cold and ff_cold_hi18, corners that differ
  mainly in vdd18, 38 mV apart. A resistive divider gives the same ratio at every corner, so
  those two now coincide. 480 kΩ (three 160 µm units) gives the smallest worst deviation we
  found: +9.3, −9.0, −4.9, −17.3 and +20.9 mV at tt, ss_cold, ff_hot, ff_cold and
  ff_cold_hi18, against the 10 mV asked. 300 kΩ gave +1.3, −14, −15, −27 and +11 mV and 1 MΩ
  +16, −5, +3, −9 and +29 mV. The ``driver_input_bias`` row holds x's mean between 0.41 and
  0.51 V, where H2 and efficiency were measured.
- **The gate swing at ss_cold fell from 0.379 to 0.350 V (three attempts, none kept).** The
  pump had also lowered drv's duty at ss_cold to 45 %, which suited the slow last stage, and it
  is now 48 %. Stack nfets of 144, 180 and 216 µm gave 0.345, 0.350 and 0.353 V, and 216 µm
  raised ff_hot's driver power above the old figure. Pull-downs from 300 kΩ to 2 MΩ peaked at
  0.355 V, and a 25 µm input capacitor added 13 mV for 0.017 mW at ss_cold. The ss_cold
  landing on the pa bench moves from code 21.8 to 22.5.
- **H2 at a cold die with the passives low still misses after the driver change.** The whole
  bench on the extracted core (outside CI) gives −18.9 dBc at ss, res and cap low, 1.05 V,
  vdd18 1.98 V, −20 °C (−18.0 before) and −19.6 dBc at tt, res and cap low, 1.0 V, 1.98 V,
  −20 °C (−17.8 before), and at tt, 1.0 V, −20 °C −20.99 and −20.52 dBc at vdd18 1.62 and
  1.98 V. So the vdd18 dependence is gone, and what remains follows the cold die and the low
  capacitor corner. Levers tried for H2 so far: the driver's enable (this change, 0.9 to 1.8 dB
  at those points), the core's last stage at 15/36, 18/43.2 and 22.5/54 µm (H2 at ff_cold_hi18
  within 0.7 dB, pa bench, old driver) and a 1.0 pF C_c (0.7 dB worse). The second-harmonic
  trap is the planned lever, and the H2 margin stays listed.
- **The larger DAC did not start within the search's first step.** The first five-corner
  whole run after the DAC change landed at codes 28, 16 (clipped), 28, 24 and 16, at up to
  +3 dBm. A copy of the whole deck that saved the detector nodes showed almost no carrier at
  the detector until 600 ns, and a DAC start-up deck (code 16, en at 20 ns) showed the gate
  within 5 mV of its value only after 1.04 µs at tt and 1.12 µs at ss_cold. Cause: the 33 unit
  sources of 32 µm² hang about 7 pF on the mirror gate, which the two-unit reference (3.5 µA)
  had to slew by VSG from the rail, where it is held while disabled. Fix: sixteen reference
  units (28 µA at tt), with the follower eight times wider and R_ref an eighth as long, so the
  unit current is unchanged. The gate is then within 5 mV 200 ns after en at tt and 237 ns at
  ss_cold, ahead of the first decision 340 ns after en. The reference adds about 45 µW from
  vdd18, and the fitted step at tt is 20.56 mV (20.77 mV with the slow reference).

Detector and comparator
-----------------------

The figures are from the ``detector`` and ``detector_mc`` benches (schematic, these blocks are
not drawn), with the trip at +0.20 dB unless an entry says otherwise.

- **The threshold spread used the whole of its budget.** ``detector_mc`` gave σ 0.151 dB at tt,
  split by sample runs into 0.117 dB from the detector and 0.104 dB (3.2 mV) from the
  comparator. Three attempts, all kept:

  1. Squarers at 2.25 times their area (W 3 µm, L 6 µm), the StrongARM input pair at 32/1 µm
     and its latch at 4/0.3 µm. The comparator fell from 3.52 to 1.26 mV σ, the detector to
     0.090 dB, but the slope fell to 23 mV/dB with the smaller load, about 0.105 dB in all.
  2. mid 60 mV lower and the load back to 135 µm: slope 29.5 mV/dB, detector part 0.072 dB.
  3. Coupling at 2.25 pF (two MIM squares of 23.7 µm) with δ retuned: σ 0.092 dB (40 samples).

- **The trip follows the MIM corner (three attempts, not fixed).** The squarers' gate
  capacitance divides the carrier against the coupling capacitors, and the larger squarers make
  the ratio larger, so cap high lowers the trip and cap low raises it. With −22 dBc of H2 or H3
  at four phases the trip lies within −0.162 dB (ff_hot, H3 at 270°) and +0.186 dB
  (ff_cold_hi18) of its target, against ±0.06 dB. 3.36 pF of coupling narrowed the pure-sine
  spread to 0.14 dB but left about ±0.1 dB with harmonics at ff_hot and ff_cold, because the
  larger capacitor is still charging when the bench decides 150 ns after the carrier starts.
  2.25 pF was kept (open, listed).
- **The detector recovered slowly from a step down.** At 1.62 V a power above the trip pushed
  the cascode and squarers into triode, and the 1 pF at each squarer drain had to recharge. At
  ff_cold a 4 dB step down read −0.156 dB and a 6 dB step −1.68 dB at the decision. Fixes, each
  kept: lvt clamps from the load's top to each drain, gated 0.93 of the rail, which take the
  excess current above about +1.5 dB (−0.065 and −0.103 dB), the reference string at two thirds
  of its impedance and 5 kΩ output resistors, since mid drifted after each step (−0.044 and
  −0.068 dB), and no output capacitors, the comparator's gates being enough filter (−0.020 and
  −0.037 dB). Every search step now reads within 0.030 dB of its settled level at every CI
  corner, and a 6 dB step down within 0.023 to 0.057 dB, 0.007 dB outside the budget at
  ff_hot (listed).
- **The detector loads rf_out more.** Its effective input capacitance rose from 87.5 to
  186.6 fF at tt, and its parallel resistance fell from 3.43 to 2.07 kΩ. Cp was reduced by the
  same 0.1 pF (28.12 to 27.25 µm a side) so that the network keeps its tuning. Start-up after
  en is slower (−0.42 mV at tt and −2.52 mV at ff_hot 245 ns after en, about 0.1 dB at ff_hot,
  against −0.07 and −0.74 mV before), because the coupling capacitors take longer to settle,
  and the detector draws 1.55 nA with en low (0.31 nA before), almost all of it from vref.
- **The trip moved to half the strongest corner's step.** The five-corner whole run (extracted
  core) lands ff_cold_hi18 at code 9 with a 0.369 dB step, so the trip was moved from +0.20 to
  +0.185 dB by shortening both delta resistors from 54.3 to 54.16 µm (0.46 µm moves it by
  0.05 dB).

Design map and make targets
---------------------------

- **make pa stopped at once on a fresh clone.** The map reads driver runs that simulate the
  extracted core, nothing drew build/layout/pa_core.gds, and the Makefile sent signoff's message
  to /dev/null. The GDS is now a file target drawn in a fresh folder and moved into place when
  complete, redrawn only when its script or the schematic is newer, and every simulating target
  depends on it. A fresh clone with an empty HOME then ran ``make pa`` to its table (14 min 44 s
  on three cores).
- **The built stage is not the map's optimum.** At tt the map's model predicts 25.25 % for the
  built stage (40 µm, 3.75 nH, Cs 2.02 pF and Cp 1.60 pF as drawn before Cp was reduced for the
  detector, the driver bench's gate swing and power), against 25.40 % on the whole bench
  (extracted core, code 16, the same tree). With Cp at its final 1.50 pF ``make designmap
  CORNER=tt`` predicts 24.8 % at tt, against 25.0 % on the CI whole bench (extracted core). Without the
  efficiency rule the map's own optimum at tt is 52.7 µm with 2.12 nH and 20.8 %. Device
  efficiency is near 44 % in both, and the gap lies in the network and the driver. The map takes
  the largest inductance whose network holds H2 and H3 at −22 dBc at cap low, typical and high
  with a sine gate drive, 2.12 nH at its point (network efficiency 64.5 %), while 3.75 nH gives
  about 76 %. Its sine-drive model puts the built network's H2 at −18.9 dBc at tt, which its
  rule rejects, while the whole bench measures −20.7 dBc. It also charges the driver per µm of
  M1, 1.30 mW at 52.7 µm against 0.99 mW for the built 40 µm. Away from tt the built-stage
  prediction runs high (24.9 % at ff_cold against 20.7 % on the whole bench), so it agrees within
  2 points at tt only.
- **The map held stress and harmonics at every corner but not efficiency.** Every corner it
  checks must now reach 22 %. With the five CI corners the tt map finds no such point: of the
  3010 points with 22 % at tt, 360 fail on efficiency alone and 2650 on stress or reach, and the
  best of the first group (VGB 0.975 V, VGA 0.375 V, 25.8 % at tt) falls to 21.6 % at ff_hot.
  ``make designmap CORNER=tt`` says so and fails, and ``make pa`` prints the built stage alone.
  The map designed at ss_cold passes (34.6 µm, 4.38 nH, 24.0 % at ff_hot).

RF-driven foot
--------------

- **The code set a gate voltage while the power also followed the drive.** With the static
  foot the landings spread over codes 9 to 24 at the five CI corners (extracted core), and
  the strong corners landed where a code is 0.37 dB. Cause: the gate swing follows the corner
  (0.38 V at ss_cold, 0.58 V at ff_cold), and a fixed DC bias under a larger swing gives
  more power. We recorded three attempts on the schematic pa bench at the five corners,
  outside CI.

  - Attempt 1, a current-mode replica. A 1 µm copy of M1 had its gate on M1's gate and its
    drain on the DAC's output node, decoupled by 3.2 pF, with R_B from that node to the gate,
    so that the code set the replica's mean current under the swing. An ideal current into
    the node found 0 dBm at 61 to 85 µA over the corners (69 µA at tt, 85 µA at ff_hot). The
    DAC's unit follows the resistor corner (1.44 µA at ss_cold to 2.04 µA at ff_cold_hi18),
    which put the landings at 30 to 53 units, about 5.9 dB of spread. Dropped.
  - Attempt 2, the same replica degenerated by 2, 4 and 8 kΩ of res_high_po, so that I R_s
    would cancel the resistor corner as R_B does. The gate bias rose to 0.7 to 2.2 V and
    the power fell again at high current at every corner, so power was no longer monotonic
    in code. Dropped.
  - Attempt 3, the static foot AC-coupled to the gate. With the old DAC and resistors, the
    power at code 28 spread 3.0 dB over the corners with the 48-finger foot, 1.90 dB with
    eight fingers and 1.56 dB with two. Kept with two fingers, R_B halved to 5.3 kΩ for a
    0.15 to 0.21 dB step, a pedestal of 30 units to put the landings mid-scale, and the old
    foot capacitor reconnected as C_B between gate and foot. On the pa bench (schematic) the
    landings then lie at codes 12.6 to 20.9 at 0.15 to 0.21 dB a code. On the extracted core
    the whole bench landed tt at code 13 and ff_cold_hi18 at code 7 (code room −0.35 dB),
    clipped at ss_cold with every decision low, and stopped at ff_hot with a timestep too
    small at the DAC's bit-4 inverter. The pa bench at the crossings reached only −0.09 dBm
    (ss, 0.95 V, 85 °C) and −0.26 dBm (ss, −20 °C, resistors and capacitors low) at code 31.
    The foot clamps the gate's peak near its own threshold, so where the weak corners near
    saturation a code buys almost nothing. Not kept, and E1 stays open with the static foot.

- **The pedestal's gates slowed the DAC's start-up.** With 30 full-size pedestal units the
  mirror gate was 37 mV short 200 ns after en at ss_cold (DAC start-up deck, no carrier), and
  the whole bench landed tt five codes high. Cause: the reference's 16 units slew 64 % more
  gate capacitance. Fix: pedestal units at W/L 4/2, 4 mV short at 200 ns. This was part of
  attempt 3 and went with it.

- **The smaller foot raised the bias mismatch in codes (attempt 3).** ``bias_mc`` at tt on the schematic
  gave 0.48 codes at code 10 with two fingers and 0.36 with eight, against the row's 0.32.
  Cause: the step in volts halved while the foot shrank from 240 to 10 µm. In the gate's
  volts the two-finger foot gives 4.5 mV against the 6.6 mV that the row allowed at the old
  step. The row was not changed.

- **A carrier that arrived after a clipped search overstressed the strong corner.** A search
  with no carrier read low five times and fell back to code 16, seven codes above
  ff_cold_hi18's landing, so a carrier arriving afterwards gave 1.99 V of VDS (whole bench,
  extracted core). Fix: the fallback for a search that runs out at the top is code 8, at or
  below every CI corner's landing (codes 9 to 24 on the extracted core). The logic bench
  expects it at every corner. This is the second recorded attempt on the late and missing
  carrier (the first, a verify decision after the fifth, is under Logic and co-simulation). The late
  carrier itself, which leaves the search at a high code without clipping, is not solved.

Efficiency budget
-----------------

The figures in this section are from the schematic pa bench (``signoff sim
signoff/adamant_wren.toml pa --schematic``), read at the code of 0 dBm interpolated between
finer fixed codes, with the driver chain's own power printed beside the stage's. On this bench
the built stage gives 21.7 % at ff_hot and 22.3 % at ff_cold, and the extracted whole bench
reads about 1.5 points lower at ff_hot (20.2 % in the CI run). The driver chain draws 1.08 mW
of the 4.6 mW at ff_hot.

- **A smaller last driver stage cost H2 at the strong corner (attempt 1, not kept).** The
  core's last stage at 15/36 µm instead of 22.5/54 µm lowered the driver's power to 0.87 mW
  and raised ff_hot to 23.0 % and ff_cold to 23.6 %. ff_cold_hi18 then landed at code 8.4 with
  H2 −18.9 dBc. Cause: the slower edges at the gate narrow M1's conduction, which costs about
  0.6 dB of H2. A smaller coupling capacitor (0.5 pF) saved almost no power, and a smaller
  first stage cost gate swing at ss_cold (driver bench).
- **The same stage with the driver's input bias and a larger foot (attempt 2, not kept).**
  The driver bench showed that ff_cold_hi18's H2 follows the mean level of the first stage's
  input, which sat 45 mV lower there than at ff_cold. That level is set by the 0.42 µm
  feedback switch, whose gate is at the vdd18 level, against the 150 kΩ pull-down, whose
  resistor corner is low there. The cause between the two was not separated. With that
  switch at 4 µm, the pull-down at 750 kΩ and the foot at 72 fingers, the five CI corners
  give 25.8 % (tt), 27.1 % (ss_cold), 22.3 % (ff_hot), 23.0 % (ff_cold) and 23.5 %
  (ff_cold_hi18), with H2 at most −20.3 dBc (ff_cold_hi18), VDS at most 1.90 V at code 16 and
  landings at codes 9.7 to 20.5. ss_hot_low reaches 0 dBm at code
  25.0 and tops out at +0.98 dBm. Not kept, because 22.3 % on the schematic leaves 0.3 points
  against the 1.5 points that extraction took at ff_hot, and the core's layout, the late and
  missing carrier benches (the pull-down sets how fast the input discharges while en is low)
  and bias_mc with the larger foot were not run with it.

- **The smaller last stage, drawn and extracted (attempt 3, not kept).** The core's last stage
  was redrawn at 15/36 µm (zero DRC errors and an LVS match in ``signoff run
  signoff/pa_core.toml``). On the pa bench with the extracted core, read at the 0 dBm code
  interpolated between codes 8, 12, 16, 20, 24, 28 and 31, efficiency rose from 20.9 to 21.7 %
  at ff_hot, 22.0 to 23.1 % at ff_cold and 23.5 to 24.8 % at ff_cold_hi18, and the driver
  chain saved 0.23 mW at ff_hot (driver bench). But the slower edges at the gate raised the
  bias that 0 dBm needs by 25 mV, so the drain took back part of the saving. At ss_cold the
  gate swing fell from 0.379 to 0.342 V, the 0 dBm code moved from 21.8 to 25.8, code 31 gave
  only +0.67 dBm, and efficiency fell from 25.3 to 22.9 %, so the weak end of the range would
  lose its reach. H2 at ff_cold_hi18 stayed within 0.7 dB over four stages (−19.1 dBc at
  22.5/54 µm, −18.8 at 15/36 µm, −18.9 at 18/43.2 µm, −18.4 at 15/36 µm with a 1.0 pF C_c,
  all with the driver on the vdd18-level enable), so it is set by the driver and not by the
  core. The 18/43.2 µm stage gave 21.5 % and the 1.0 pF C_c 21.8 % at ff_hot. None reaches
  22 % at ff_hot, and the core is unchanged.

Estimated by hand and not simulated: a 4.5 nH inductor gains about four points of network
efficiency but gives up about 1.2 dB of H2 filtering, more than ff_cold_hi18 has, and an M1
narrow enough to buy that H2 back (about 30 µm) leaves ss_hot_low short of 0 dBm. With three
attempts recorded the budget stays open on ``signoff/pending`` with its best figure.

CI time
-------

The CPU figures in this section are user time on this machine, taken from ``ps`` or GNU time
while other runs shared the cores, so they read somewhat high. The reference deck (the whole
deck at tt cut at 400 ns, ``set num_threads=1``, ``tran 6.37755p 400n 0 5p``) took 3.61
CPU-minutes here alone, against 7.0 on the slower machine that sets the budget, so our figures
are scaled by 1.94.

- **The whole and logic benches timed out on a clean clone.** On the slower machine ``.ci/run``
  took 102 min and every whole corner and the logic bench hit their time-outs. Here the whole
  bench at ff_cold and ff_cold_hi18 also hit ``signoff sim``'s 40 min with the machine at a load
  of about 14, after more than 1150 CPU-s each. Causes: the whole run lasted 1580 ns, of which
  the second wake-up that loaded the forced code took 450 ns, and the logic bench ran 46 vvp
  processes, 8 at a time, each of which built the model's 32-code table twice (403 CPU-s in
  all). Fixes:

  * The whole bench no longer wakes the amplifier a second time. After the calibrated window the
    bench's stepper drives the neighbour code to the DAC through the force pin while the FSM
    holds done, and the forced window starts 60 ns after that step. The run ends at 1130 ns, and
    tt took 767 CPU-s against 1115 (647 to 767 CPU-s over the five corners). At tt every printed
    figure agrees with the old bench to the last digit printed (code room 1.7936 against
    1.7937 dB). The forced window reads 0.016 dB higher at ss_cold (step 0.150 to 0.166 dB) and
    0.007 dB higher at ff_hot, because the neighbour is now measured with the DAC running since
    the first wake-up rather than 350 ns after a second one. At ff_cold and ff_cold_hi18 the
    figures agree with the last CI run to its two decimals, and the code room at ff_cold_hi18 is
    0.0373 against 0.0375 dB.
  * The late and missing carrier benches read peaks and no spectrum, so their step limit is
    20 ps. At ff_cold_hi18 the missing carrier bench took 263 against 523 CPU-s, the missing
    carrier held high 252 against 514, and every peak moved by less than 0.2 mV (1.8670 V).
  * The late carrier run ends 60 ns after done rather than 250 ns, past the arrival's peak at
    650 ns and the final code's settling. At ff_cold_hi18 it took 363 CPU-s, against 547
    with the 20 ps limit alone and more than 700 before, with the peak unchanged at 2.0319 V
    (ff_cold 1.9992 V).
  * The logic bench runs the nine cases of a corner in one vvp process, the five corners and
    the reset test one after another. It took 45 against 403 CPU-s, every case ended at the
    same code and clipped flag, and the planted trial-level fault still gave 192 failed checks.

  Tried and not used: a 20 ps step limit on the whole deck at the same tolerance ran past the
  5 ps deck's CPU (238 s against 214 s) without finishing, because the truncation error holds
  the step near 3.7 ps while the carrier runs. A relative tolerance of 1e-3 with a 10 ps limit
  took the reference deck from 214 to 128 CPU-s (56 566 points against 108 729), but it
  changes the integration error of the spectrum, and H2 at ff_cold_hi18 has no margin
  (−20.04 dBc), so the whole bench keeps 1e-4 and 5 ps.
