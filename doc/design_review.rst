Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the specification
added two cases (C1 and C2). A review of the first cut on transistors added D1 to D8, and a
review of the built design on the extracted core added E1 to E9, the review of the new bias
path's plan (the RF-driven foot, in doc/architecture.rst) added B1 to B4, and the review of the
margins, the carrier check, the settings and the CI time added F1 to F10. A reading of the
documents as a user added G1. Each finding below keeps its failing case, its severity, the fix, and
the test or run that covers it, with its status in this tree. Each figure says whether it comes
from the schematic or from the extracted core (pa_core extracted, every other block schematic),
both in ngspice. A status of *open* means the test exists and the figure is not met yet, or the part is not
built yet. Every open item is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - The detector follower conducts only near the crest, so it sits 60 to 85 mV below the peak
       while the replica carries its bleed as DC. The trip moves to about +2 dB and drifts
       ±0.22 dB over temperature.
     - high
     - Both followers near weak inversion at equal bleed, the detector five unit devices to the
       replica's one, so the crest term cancels with the same slope. The divider ratio is set
       from the simulated trip point, C_in against the gate load included.
     - ``benches/detector.sp`` with a pure sine: trip error +0.02, −0.02, +0.04 and +0.01 dB at
       tt, ss_cold, ff_hot and ff_cold, and −0.12 dB at ss 85 °C, inside ±0.15 dB (met). With
       −22 dBc of H2 the trip moves from −0.63 to +0.55 dB with the phase of H2, which misses
       ±0.15 dB (open, see R4).
   * - R2
     - Stress was held only at the final code. At ff with 1.05 V the first trial (code 16) lies
       3 to 4 dB above target and VDS reaches 1.95 to 2.0 V.
     - high
     - The design map holds 1.85 V at every corner's calibrated bias and at the highest trial,
       with harmonic peaking. The code window keeps the final codes between 8 and 30, and
       ff_cold is a CI corner.
     - ``whole`` at the four corners: VDS at most 1.82 V (ff_cold) and VGD at most 1.49 V
       (ff_hot) from enable, search included (met). ``benches/pa.sp`` at codes 16, 24 and 31
       gives VDS 1.68, 1.82 and 1.87 V at ff_hot and 1.84, 1.95 and 2.02 V at ff_cold. Codes 24
       and above at ff_cold are reached only through the code override or a carrier that starts
       during the search (R6).
   * - R3
     - A PMOS diode into res_high_po makes the unit current follow vdd18, so the code step
       moves 0.67 : 1 : 1.37 between ss_cold, tt and ff_hot.
     - medium
     - The unit current is (vref − VGS)/R_ref from an nfet_01v8 follower on vref, mirrored by the
       PMOS diode. R_ref is res_high_po like R_B.
     - ``benches/dac.sp``, mean step over codes 8 to 30 against 19.06 mV at tt: ss 85 °C at
       vdd18 1.62 and 1.98 V −4.4 % and +9.2 %, ff −20 °C at 1.62 and 1.98 V −7.9 % and −0.1 %
       (met, ±15 %). At the CI corners the step is −15.2 % at ss_cold and +12.1 % at ff_hot.
   * - R4
     - The MIM corners move the network ±11.5 % with the inductor fixed. H2 moves from −22.0 to
       −20.2 dBc and the crest the detector reads moves by about 1 dB.
     - high
     - The map designs and checks the network at cap low and cap high, holding H2 and H3 at
       −22 dBc. The crest spread is budgeted as detector systematic error.
     - ``whole`` at the four corners: H2 at most −22.1 dBc and H3 at most −22.4 dBc (ff_hot,
       met). The crest over the fundamental is 0.52, 0.32, 0.84 and 0.35 dB at tt, ss_cold,
       ff_hot and ff_cold, against a ±0.15 dB budget, so the landings sit 0.3 to 0.5 dB low and
       the calibrated power budget reads 1.18 dB (open).
   * - R5
     - One landing per corner samples the quantisation once, so the budget can pass on a lucky
       landing.
     - medium
     - Code override (code_in, code_load) for production test. After the calibrated window the
       whole bench's stepper drives c + 1 (c − 1 at 31) to the DAC and the bench prints
       ``pout_worst_db``.
     - ``tests/test_whole_measure.py`` (P(c) = −0.12 dB and P(c+1) = +0.18 dB give 0.42 dB, both
       orders, missing input fails) passes. Row ``pout_quantised`` is met at the four corners,
       at most 0.78 dB (ff_hot).
   * - R6
     - With no carrier during the search every decision reads low, the code ends at 31 with done
       high, and the stage then runs far above target.
     - medium
     - rf_in must run before en rises. When all five decisions agree the FSM raises clipped and
       ends at code 16 (all low) or code 0 (all high).
     - ``tests/fsm/sar_fsm_tb.sv`` (cmp stuck low and stuck high) passes. On the extracted core
       (``whole_missing``, carrier from 840 ns after en, after done) the search ends clipped at
       code 16 at every corner, with VDS at most 1.78 V at ff_cold (met, see D4). A carrier
       400 ns after en (``whole_late``) arrives after the first decision, so the decisions
       disagree and clipped stays low. At ff_cold the decisions at codes 16 and 24 read low
       before the carrier has ramped in, the search ends at code 24 and VDS reaches 1.99 V in
       the code-28 trial (open). The FSM only sees a carrier that is missing at all five
       decisions. A verify decision after the fifth flagged tt and ff_cold but not ss_cold and
       ff_hot, and was not kept because it puts a normal landing near its trip at risk
       (design notes).
   * - C1
     - A part that needs code 31 reads low at every trial and is clipped to code 16, about 3 dB
       low. A nominal landing at code 29 with a 0.45 dB (3σ) threshold error lands there.
     - high
     - Each corner's nominal final code must stay inside 8 to 30 by 3σ of bias mismatch
       (``bias_mc``, 0.32 codes σ at code 10 and 0.67 at code 27) and 3σ of the threshold error
       measured by ``detector_mc``, both in dB of that corner's step.
     - Row ``code_room`` on ``whole`` (window less bias 3σ, in dB) at every corner, and goal
       ``code_margin_db``, the worst corner's room less 3σ of ``detector_mc``. On the extracted
       core the row is met at every corner and the goal is −0.41 dB at ff_cold (open, see D1).
       The CI figures are in the README.
   * - C2
     - The calibrated power, efficiency and stress rows are bound on the extracted core, but no
       planned run simulates the whole bench with the extracted core.
     - high
     - ``layout/pa_core.tcl`` draws the core, ``signoff/pa_core.toml`` checks it, and
       ``signoff/adamant_wren.toml`` names its layout, so every bench simulates the extraction.
     - DRC and LVS pass. The extraction's 60 fF of wiring at cpl and the gate first cut the gate
       swing at ss_cold from 0.42 to 0.31 V (driver bench). With the driver chain at 1.5 times
       its first cut the swing is 0.38 V, and ``whole`` on the extracted core meets pout_cal,
       pout_quantised, efficiency, vds_peak and vgd_peak at the four corners (met, figures in
       the README).
   * - D1
     - The range ends below 0 dBm at the weak end. ss at 0.95 V and 85 °C gave −0.16 dBm at code
       31, and ss_cold landed at code 27 where a code is only 0.15 dB (code margin −0.61).
     - high
     - M1 at 40 µm (8 fingers of 5 µm), a 48-finger foot about 60 mV lower, R_B 10.6 kΩ.
       Three attempts are recorded in the design notes. The design map got a reach rule and the
       driver's measured gate swing at each corner.
     - ``whole`` on the extracted core lands at codes 16, 25, 17 and 9 at tt, ss_cold, ff_hot
       and ff_cold, and row ``code_room`` is met at every corner (0.04 dB at ff_cold). Goal
       ``code_margin_db``, which also holds 3σ of the measured threshold error, is −0.41 dB at
       ff_cold (open, listed): no shift of the code scale serves both ff_cold and ss_cold.
       ``make crossings`` on the extracted core: code margin +0.26 dB at ss_rc_low (met) and
       −0.36 dB at ss_hot_low, where 0 dBm lies near code 27.4 (open, listed).
   * - D2
     - Efficiency had 0.24 points of margin at ff_hot, and the map predicted 30.5 % at tt against
       22.9 % because its driver term was 0.15 mW against 0.52 mW.
     - high
     - The map takes the driver's power and gate swing from ``benches/driver.sp`` at every
       corner it checks. ``make pa`` prints the map's prediction beside the whole bench.
     - Efficiency 25.5, 27.6, 22.1 and 21.5 % at tt, ss_cold, ff_hot and ff_cold on the
       schematic, and 25.4, 24.8, 21.7 and 20.7 % on the extracted core (row met). The re-sized
       driver draws 1.18 to 1.28 mW at the fast corners, so ff_cold misses the 22 % budget on
       the schematic (open, listed). The map at tt predicts 21.3 % at its own point against
       25.4 % on ``whole`` (extracted), 4.1 points apart (open, listed).
   * - D3
     - The detector read the crest of rf_out, so every corner landed 0.3 to 0.5 dB low and a
       −22 dBc harmonic moved the trip by up to ±0.6 dB with its phase.
     - high
     - A square-law power detector against a matched pair at mid ± Δ, so the trip follows the
       power of rf_out, in which a −22 dBc harmonic adds about 0.03 dB at any phase.
     - ``benches/detector.sp`` with −22 dBc of H2 and of H3 at four phases each: −0.135 to
       +0.061 dB over tt, ss_cold, ff_hot, ff_cold and ss at 85 °C (met). ``detector_mc``:
       σ 0.150 dB against 0.15 (met, no margin). ``whole`` on the extracted core lands within
       −0.37 to +0.08 dBm, each corner on the code just below its crossing. Goal
       ``pout_error_budget_db`` is in the README. Recovery from a 6 dB step down misses at
       1.62 V (open, design notes). The first decision was read before the gate bias settled
       at ff_cold; the FSM now holds midscale under reset (design notes).
   * - D4
     - The carrier's start kicked the gate 0.4 V high at ff_cold (2.05 V of VDS).
     - medium
     - rf_in is AC-coupled into the first driver stage, whose input is biased by a feedback
       from drv (31 kΩ in two halves, with the switch that en opens between them), and held low
       by 480 kΩ while disabled. The duty then ramps in over tens of ns instead of stepping.
     - VDS at ff_cold on the extracted core: ``whole_missing`` 1.78 V and
       ``whole_missing_high`` 1.88 V (met), ``whole_late`` 1.99 V, where the late carrier leaves
       the search at code 24 (open, listed as a case outside the port rule). All four corners in
       CI. ``late_carrier_clipped`` stays 0 (open).
   * - D5
     - The carrier source's power into rf_in was left out of every figure.
     - medium
     - ``whole`` prints ``rf_in_drive_mw``. ``benches/rf_in.sp`` measures the input capacitance
       from the fundamental of the input current.
     - 140 fF and 0.055 mW into the pin at tt, 112 to 167 fF and 0.032 to 0.075 mW over the
       four corners (``rf_in`` bench with the re-sized driver, extracted core). The ports table
       of the README gives them (met).
   * - D6
     - Four benches named the standard-cell library by its install path.
     - low
     - The benches no longer include it, because signoff supplies the kit's cells.
     - ``comparator``, ``detector``, ``detector_mc`` and ``fsm_cosim`` (met).
   * - D7
     - The code margin's spreads had never run through the loop.
     - medium
     - ``make mismatch`` runs ``whole`` with 8 fixed-seed mismatch samples at each of ss_cold
       and ff_cold_hi18 (``benches/mismatch.toml``).
     - Run on the extracted core, now at ss_cold and ff_cold_hi18. Fifteen samples land inside
       codes 8 to 30 (24 and 25 at ss_cold, 9 at ff_cold_hi18) within −0.10 to +0.25 dBm, with
       a worst landing of at most 0.48 dB (met). ff_cold_hi18 sample 3 landed at code 9 and
       stopped on a timestep error before its power was read (listed). Each sample is in the
       README.
   * - D8
     - R_B and R_F at 1.0 µm and Cs at 32.33 µm a side could not be drawn by the kit's generators.
     - medium
     - R_B, R_F and R_ref at 1.41 µm with lengths re-solved, and Cs as two MIM units.
     - ``dac`` bench (step 20.3 mV at tt) and ``bias_mc`` (0.28 and 0.64 codes σ), met.
       ``signoff/pa_core.toml`` passes DRC and LVS on the drawn core.

   * - E1
     - The landings spread over 16 to 20 codes (ff_cold at code 9 with 0.41 dB a code, ss_cold
       at 25 with 0.18 dB), because the code sets a gate voltage while the power also follows
       the drive, whose gate swing follows the corner.
     - high
     - A code whose effect on the power depends much less on the corner. Three attempts are
       recorded in the design notes: a current-mode replica (5.9 dB of spread through the
       unit's resistor corner), the same replica degenerated (power no longer monotonic), and
       an RF-driven foot (planned in doc/architecture.rst and reviewed as B1 to B4), which on
       the extracted core clipped at ss_cold and landed ff_cold_hi18 at code 7. None is kept.
     - Landings of the five corners, the crossings and ``make sweep`` within 12 codes and inside
       8 to 30 with 3σ room, and the step at each CI corner's landing at most 0.25 dB (open,
       three attempts, listed). On
       this tree the five CI corners land at codes 16, 24, 18, 10 and 9 at tt, ss_cold,
       ff_hot, ff_cold and ff_cold_hi18 (``whole``, extracted core), and the step at
       ff_cold_hi18's landing is 0.369 dB. The crossings land at codes 19 to 27 (``whole``,
       ss_hot_low at 27 with a code margin of −0.15 dB), so the span is 9 to 27, and ``make
       sweep`` (model, 108 points) lands at codes 8 to 25.
   * - E2
     - en reached the gate of the driver's 72 µm stack nfet at the vdd18 level, so the driver's
       strength followed vdd18. At tt, 1.0 V, −20 °C the whole bench landed at code 14 with H2
       −21.6 dBc at vdd18 1.62 V and at code 12 with −18.5 dBc at 1.98 V. The DAC's step rose
       17 % over the vdd18 range.
     - high
     - The DAC's unit sources and steering pairs were resized for headroom at 1.62 V, and the
       mirror reference carries sixteen units so that it still starts within about 200 ns of en.
       The driver's stack nfet and hold-high pfet now take en at the vdd_pa level, and its
       feedback switch sits between two RF grounds (F1, F6).
     - ``dac`` at tt: the fitted step moves +2.2 % from vdd18 1.62 to 1.98 V at −20 °C and at
       85 °C, the offset −0.2 and −0.5 % (met). ``pa`` at tt, −20 °C, code 12 (extracted core):
       0.087 dB of power and 0.05 dB of H2 between 1.62 and 1.98 V against 0.1 and 0.5 dB (met,
       was 0.43 and 2.3 dB). The whole pair is under F1.
   * - E3
     - ``detector_mc`` σ was 0.150 dB, the whole of the budget's 0.45 dB at 3σ.
     - high
     - Squarers at 2.25 times their area (3/6 µm), StrongARM input pair at 32/1 µm with a
       larger latch, mid 60 mV lower for more slope, and 2.25 pF of coupling. The trip then
       follows the squarers' gate capacitance over the coupling capacitance, so the MIM corner
       moves it.
     - ``detector_mc`` (40 samples, tt): σ 0.092 dB (met, 0.10 asked). ``detector`` with
       −22 dBc of H2 or H3 at four phases: −0.162 to +0.186 dB over the five corners, against
       ±0.06 dB (open, three attempts in the design notes). Detector and comparator draw at most
       86 µW from vdd18 (ff_cold_hi18), inside the 0.5 mW budget with the DAC (met).
   * - E4
     - A decision read the detector before it had recovered: 12 mV (about 0.25 dB) after the
       8-code step at ff_cold, and 108 mV after 45 ns for a 6 dB step down.
     - medium
     - Matched clamps keep the cascodes out of triode above the trip, the string impedance and
       output filters are lower, and the output capacitors are gone.
     - ``detector`` at the search's step sizes (±0.5, 1, 2 and 4 dB), read at the decision:
       at most 0.030 dB at every CI corner (met). A 6 dB step down: −0.023 to −0.057 dB, which
       misses 0.05 dB at ff_hot only (open, listed as ``detector_overload_recovery``).
   * - E5
     - A carrier arriving 400 ns after en gives 1.989 V at ff_cold and 2.042 V at ff_cold_hi18,
       and a carrier arriving after a search that ended clipped at code 16 gives 1.995 V at
       ff_cold_hi18.
     - medium
     - A search that runs out at the top now falls back to code 8, at or below every CI
       corner's landing, so a carrier that arrives after it cannot overstress the stage. The
       late carrier, which leaves the search unclipped at a high code, is not solved. The
       RF-driven foot brought it to 1.94 V at ff_cold_hi18 but was not kept (E1), and a carrier
       check before the search (B1) is not built.
     - ``whole_missing`` and ``whole_missing_high`` at the five corners: code 8 and clipped
       everywhere, at most 1.87 V of VDS once the carrier arrives (ff_cold_hi18, extracted
       core, met). The logic bench's missing-carrier case at every corner (met). ``whole_late``
       at the five corners: 2.03 V at ff_cold_hi18 and 2.00 V at ff_cold (open, listed).
   * - E6
     - The map predicted 21.3 % for its own 53.5 µm point against 25.4 % for the built 40 µm
       stage, and its choice at tt predicted 19.6 % at ss_cold and 17.8 % at ff_hot while it
       reported a pass.
     - medium
     - ``make designmap`` also evaluates the built stage (M1, Cs and Cp from the schematic, the
       inductor, and the driver bench's gate swing and power at each corner), and ``make pa``
       prints it. The map holds 22 % at every corner it checks and says plainly when no point
       does.
     - Built stage at tt: 24.8 % (final Cp) against 25.0 % on ``whole`` (extracted core, CI
       run), met. The tt map
       with the five corners finds no point that holds 22 % and the stress rule everywhere, and
       ``make designmap CORNER=tt`` fails with that message (met, ``tests/test_designmap.py``
       feeds it a table where no point holds).
   * - E7
     - With the trip at tt's half step, a 0.30 dB step, −0.135 dB of detector error and a
       0.05 dB reading error, P(c) reaches −0.35 dB and the worst landing 0.65 dB.
     - medium
     - The trip sits at half the strongest corner's step above 0 dBm, +0.185 dB from the
       0.369 dB step at ff_cold_hi18's landing (``whole``, extracted core).
     - ``tests/test_whole_measure.py`` gives 0.65 dB for P(c) = −0.35 and P(c+1) = −0.05 dB,
       and 0.35 dB in the other order (met). ``detector`` sets the trip's target, and
       ``detector_mc`` holds it.
   * - E8
     - The CI corners missed the worst points of the range: 20.3 % at ff, 85 °C with res and
       cap high and vdd18 1.62 V, and H2 at −18.5 and −19.3 dBc at cold corners with vdd18
       1.98 V.
     - high
     - ff_hot has res and cap high and vdd18 1.62 V, and ff_cold_hi18 (ff, 1.05 V, −20 °C, res
       and cap low, vdd18 1.98 V) is the fifth CI corner, in every configuration, the model's
       parameters and the logic bench.
     - ``signoff run`` on every configuration at the five corners (met). ff_hot gives
       20.2 % and ff_cold_hi18 H2 −20.0 dBc (``whole``, extracted core). Every failing row
       is on ``signoff/pending``.
   * - E9
     - ``make pa`` on a fresh clone stopped at once, because nothing drew the core whose
       extraction the map's driver runs simulate, and the Makefile hid signoff's message.
     - medium
     - build/layout/pa_core.gds is a file target drawn when missing or older than its script
       or the schematic, every simulating target depends on it, and failing steps show their
       reason.
     - ``tests/test_make.py`` (``make -n`` of every simulating target on a copy of the tracked
       files draws the core first, and fails with the dependency cut), and a fresh clone with an
       empty HOME ran ``make pa`` to its table (met).
   * - B1
     - With no carrier every decision reads low, so a carrier that starts 400 ns after en meets
       the trials 16, 24, 28 and 30 and the search ends at code 28, about ten codes above the
       landing. The reviewer's own stage (an ideal tank at ff, −20 °C) gave +1.5 dBm and 2.07 V
       of VDS there, and up to 2.28 V in the arrival transient at code 30.
     - high
     - A carrier check before the search (a low-floor comparison at code 0, with a time-out
       that ends at code 0). Not built. The RF-driven foot narrowed the excess, since code 28
       lay about 1.5 to 2.5 dB above its strongest landings, but it was not kept (E1).
     - ``whole_late`` at the five corners (open, listed). On the RF-driven foot, before it was
       dropped: 1.94 V at ff_cold_hi18 (extracted core).
   * - B2
     - The plan's stress budget was taken at the landing, while the search tries codes above
       it. In the reviewer's stage, landing at 18.5, the trial at 24 gave 2.02 V.
     - medium
     - The stress row is judged from en over every trial. In the RF-driven foot the pedestal
       put the first trial, code 16, within five codes of the strongest landing.
     - ``pa`` on the schematic: 1.80 V at code 16 at ff_cold_hi18. The path was not kept (E1).
       For the built static foot, ``whole`` judges VDS from en over every trial at the five CI
       corners (extracted core, README).
   * - B3
     - C_B bridges R_B, so the slow time constant is R_B (C_B + C_g), 13.9 ns with 1.8 pF of
       C_B rather than the plan's 4 ns. An 8-code step at ss_cold then leaves 2.5 mV (about
       0.06 dB) at the decision.
     - medium
     - C_B was cut to 1 pF (the old foot capacitor's MIM, reconnected), about 9.5 ns with the
       gate node, and the first decision comes at least 150 ns after en.
     - The whole bench on the RF-driven foot's extraction landed within 0.07 dB of 0 dBm at
       tt, ff_cold and ff_cold_hi18 (settling was not measured at each decision). The path was
       not kept (E1).
   * - B4
     - Five corners at about 15 min each of the whole bench would take 75 min if run one
       after another.
     - low
     - ``signoff run`` runs the corners side by side on the 8 cores. The plan's row is the
       CI time as run.
     - ``.ci/run`` on a clean clone (time in the README).
   * - F1
     - H2 missed −20 dBc inside the range because the driver still followed vdd18: −18.0 dBc at
       ss, res and cap low, 1.05 V, vdd18 1.98 V, −20 °C and −19.1 dBc at tt, 1.0 V, vdd18
       1.98 V, −20 °C (whole bench, extracted core), and 32 of the 108 sweep points (model). At
       the CI corners H2 was −20.0 dBc at ff_cold_hi18 and efficiency 20.2 % at ff_hot.
     - high
     - The stack nfet (180 µm) and the hold-high pfet take en through an inverter pair on
       vdd_pa, and the feedback switch sits between two RF grounds in the split feedback (F6).
       The smaller last stage was drawn and extracted as the third efficiency attempt and not
       kept (design notes).
     - ``pa`` at tt, −20 °C, code 12: 0.087 dB and 0.05 dB between vdd18 1.62 and 1.98 V (met).
       ``whole`` at the five CI corners (extracted core): H2 at most −21.5 dBc, at ff_cold_hi18
       (met, 1 dB margin). Efficiency 20.1 % at ff_hot and 21.2 % at ff_cold against the 22 %
       budget (open, three attempts, listed). Outside CI on the extracted core, the four
       crossings give at most −23.5 dBc and the eight mismatch samples at ff_cold_hi18 at most
       −21.5 dBc, but the whole bench gives −18.9 dBc at ss, res and cap low, 1.05 V, vdd18
       1.98 V, −20 °C and −19.6 dBc at tt, res and cap low, 1.0 V, 1.98 V, −20 °C, and make
       sweep (model) misses −20 dBc at 28 of 108 points, now at both vdd18 levels with a cold
       die and low capacitors (open, listed as ``h2_margin_21`` and ``sweep_h2_vdd18_high``).
       The whole pair at tt, 1.0 V, −20 °C gives −20.99 and −20.52 dBc at vdd18 1.62 and
       1.98 V against −21 dBc (open).
   * - F2
     - A weak part whose trip lies just above P(30) reads low at every trial and falls back to
       code 8, about 6 dB low.
     - high
     - A carrier check before the search, after which a search that reads low throughout holds
       code 31. Planned in doc/architecture.rst, not built.
     - Logic bench cases and make mismatch at ss_hot_low, when built (open, listed as
       ``carrier_check``).
   * - F3
     - The −5 dBm setting on today's detector gives σ 0.29 dB, and a switched divider cannot
       restore it without ten times the port capacitance.
     - high
     - One fixed detector sized for the −5 dBm row, with only Δ moving. Planned, not built.
     - ``detector_mc`` at both settings, when built (open, listed as ``setting_minus5dbm``).
   * - F4
     - P(code 0) is about −5.5 dBm at ff_cold_hi18, so −5 dBm cannot land there.
     - high
     - 0.56 of M1 stays on at −5 dBm, or a foot or pedestal moves with the setting. Planned,
       not built.
     - −5 dBm landings at the five CI corners and the crossings, when built (open, listed as
       ``setting_minus5dbm``).
   * - F5
     - The carrier check's window with today's detector is 2.9 dB at 0 dBm and empty at −5 dBm,
       and a false "seen" followed by an all-low search would hold code 31.
     - high
     - The check runs in the 0 dBm configuration near −10 dBm, with the larger detector of F3.
       Planned, not built.
     - ``whole_missing`` and ``whole_missing_high`` across mismatch samples, when built (open,
       listed as ``carrier_check``).
   * - F6
     - One capacitor at the middle of the split feedback leaves the switch's far terminal with
       6 to 61 % of x's swing.
     - medium
     - Each switch terminal has its own 0.2 pF MIM capacitor to vss. 1.25 pF each left 42° of
       phase margin at tt, so the capacitors are smaller than the 2 to 3 pF first estimated.
     - ``driver`` at the five CI corners: 11 to 22 mV of carrier peak to peak at the switch
       terminals, rows ``driver_switch_swing_drv`` and ``driver_switch_swing_x`` (met), with a
       planted fault that leaves one capacitor out (52 to 60 mV, caught). ``driver_loop``:
       53 to 71° of phase margin at the five CI corners (row ``driver_phase_margin``, met).
       ``driver_startup``: x settles within 2 mV in 31 to 99 ns from en and 68 to 147 ns after
       a late carrier (met). x's mean lies 9 to 21 mV from its old value at ff_cold and
       ff_cold_hi18 against 10 mV (open, listed as ``driver_x_mean_10mv``).
   * - F7
     - With en just after a clock edge only two checks fit in the 1 µs from en.
     - medium
     - The time-out at the checks that fit, stated as a window in the datasheet. Planned, not
       built.
     - ``whole_late`` inside the window and a second late case outside it, when built (open,
       listed as ``carrier_check``).
   * - F8
     - The trap's estimates understate its H3 rise and ignore its detuning.
     - low
     - The plan counts on about 4 dB and chooses the placement from a full-network corner run.
     - The trap's own work (open, listed as ``h2_trap``).
   * - F9
     - ``.ci/run`` on a clean clone took 102 min on a slower machine of the same kind, and the
       whole and logic benches timed out.
     - high
     - The whole bench steps the DAC to the neighbour code instead of waking a second time
       (1130 ns against 1580 ns), the late and missing carrier benches step up to 20 ps and the
       late run ends 60 ns after done, the logic bench runs each corner's cases in one process,
       and every time-out is at least three times its bench's CPU on the reference scale
       (design notes).
     - ``.ci/run`` on a clean clone with an empty HOME, its wall time and CPU printed, and the
       table of bench CPU in the README.
   * - F10
     - The first daily command, ``make designmap POUT=0 VDD=1.0 QIND=10 CORNER=tt``, exited 2
       with no point marked, and the map's H2 was 4 to 6 dB pessimistic and its H3 about
       10 dB optimistic against the whole bench.
     - medium
     - When no point holds every corner, the map marks the point with the highest worst-corner
       efficiency among those that hold the stress limits and reach the target, prints each
       rule it misses and by how much, and exits 0. The harmonic estimates are not worked on.
     - ``tests/test_designmap.py`` feeds a table where no point holds every corner and expects
       the marked compromise and its misses (met). ``make designmap`` at tt exits 0 with the
       compromise marked (met). The map's harmonics (open, listed as ``designmap_harmonics``).
   * - G1
     - The documents omitted vref's source, the code held after done, and en low while the
       supplies come up.
     - medium
     - Stated in both ports tables and the calibration sequence.
     - No run, documents only (done).
