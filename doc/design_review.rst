Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the specification
added two cases (C1 and C2). Each finding below keeps its failing case, its severity, the fix, and
the test or run that covers it, with its status in this tree. Figures are from the schematic in
ngspice. A status of *open* means the test exists and the figure is not met yet, or the part is not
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
     - Code override (code_in, code_load). The whole bench runs a second wake-up with the code
       forced to c + 1 (c − 1 at 31) and prints ``pout_worst_db``.
     - ``tests/test_whole_measure.py`` (P(c) = −0.12 dB and P(c+1) = +0.18 dB give 0.42 dB, both
       orders, missing input fails) passes. Row ``pout_quantised`` is met at the four corners,
       at most 0.78 dB (ff_hot).
   * - R6
     - With no carrier during the search every decision reads low, the code ends at 31 with done
       high, and the stage then runs far above target.
     - medium
     - rf_in must run before en rises. When all five decisions agree the FSM raises clipped and
       ends at code 16 (all low) or code 0 (all high).
     - ``tests/fsm/sar_fsm_tb.sv`` (cmp stuck low and stuck high) passes. On transistors
       (``whole_missing``, carrier from 840 ns after en, after done) the search ends clipped at
       code 16 at every corner, but at ff_cold VDS reaches 2.05 V 2.5 ns after the carrier
       starts (open). The driver's output steps from a static level to its mean when the
       carrier starts, C_c passes that step to the gate, and the bias is briefly about 0.4 V
       high. A carrier 400 ns after en (``whole_late``) arrives after the first decision, so the
       decisions disagree and clipped stays low at every corner. tt, ss_cold and ff_hot still
       land on their codes, but ff_cold ends at code 16 against 10 and VDS reaches 2.05 V
       (open). The FSM only sees a carrier that is missing at all five decisions.
   * - C1
     - A part that needs code 31 reads low at every trial and is clipped to code 16, about 3 dB
       low. A nominal landing at code 29 with a 0.45 dB (3σ) threshold error lands there.
     - high
     - Each corner's nominal final code must stay inside 8 to 30 by the 3σ of threshold error
       (0.45 dB over that corner's step) and bias mismatch (``bias_mc``, 0.32 codes σ at code 10
       and 0.67 at code 27), added in quadrature.
     - Row ``code_margin`` on ``whole`` at every corner: 6.9, −0.61, 7.6 and 0.18 codes at tt,
       ss_cold, ff_hot and ff_cold. ss_cold lands at code 27 where the step is only 0.15 dB, so
       3σ of threshold is three codes there (open).
   * - C2
     - The calibrated power, efficiency and stress rows are bound on the extracted core, but no
       planned run simulates the whole bench with the extracted core.
     - high
     - The core's configuration of kind analog runs the whole bench with the extracted
       ``pa_core`` inside ``pa_top`` and holds ``pout_cal``, ``pout_quantised``, ``efficiency``,
       ``vds_peak`` and ``vgd_peak`` at all four corners.
     - Not built yet (layout of ``pa_core``).
