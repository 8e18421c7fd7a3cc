Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the specification
added two cases (C1 and C2). Each finding below keeps its failing case, its severity, the fix, and
the test or run that covers it, with its status in this tree. A status of *open* means the test
exists but the figure is not met yet, or the part is not built yet. Both are on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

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
     - Both followers in weak or moderate inversion at equal bleed, the detector eight unit
       devices to the replica's one, so the crest term cancels with the same slope. The divider
       ratio is set from the simulated trip point, C_in against the gate load included.
     - ``benches/detector.sp`` trip amplitude at tt, ss_cold, ff_hot, ff_cold and ss at 85 °C,
       pure sine and sine with −22 dBc of H2, and over −20 to 85 °C. Run outside CI.
   * - R2
     - Stress was held only at the final code. At ff with 1.05 V the first trial (code 16) lies
       3 to 4 dB above target and VDS reaches 1.95 to 2.0 V.
     - high
     - The design map holds 1.85 V at every corner's calibrated bias and at the highest trial,
       with harmonic peaking. The code window keeps every corner's final code between 8 and 29,
       and ff_cold is a CI corner.
     - ``whole`` at every corner (``vds_peak``, ``vgd_peak`` from enable, search included);
       ``benches/pa.sp`` at codes 16, 24 and 31.
   * - R3
     - A PMOS diode into res_high_po makes the unit current follow vdd18, so the code step
       moves 0.67 : 1 : 1.37 between ss_cold, tt and ff_hot.
     - medium
     - The unit current is (vref − VGS)/R_ref from an nfet_01v8 follower on vref, mirrored by the
       PMOS diode. R_ref is res_high_po like R_B.
     - ``benches/dac.sp`` prints the step at the gate. At tt, ss_cold and ff_hot the mean step is
       10.6, 8.7 and 11.6 mV (schematic, first cut). The ±15 % check at vdd18 1.62 and 1.98 V, ss
       85 °C and ff −20 °C is not run yet.
   * - R4
     - The MIM corners move the network ±11.5 % with the inductor fixed. H2 moves from −22.0 to
       −20.2 dBc and the crest the detector reads moves by about 1 dB.
     - high
     - The map designs and checks the network at cap low and cap high, holding H2 and H3 at
       −22 dBc. The crest spread is budgeted as detector systematic error.
     - ``whole`` at ss_cold and ff_cold (cap high) and ff_hot (cap low); ``benches/pa.sp``
       prints H2, H3 and crest.
   * - R5
     - One landing per corner samples the quantisation once, so the budget can pass on a lucky
       landing.
     - medium
     - Code override (code_in, code_load). The whole bench runs a second wake-up with the code
       forced to c + 1 (c − 1 at 31) and prints ``pout_worst_db``.
     - ``tests/test_whole_measure.py`` (P(c) = −0.12 dB, P(c+1) = +0.18 dB gives 0.42 dB, both
       orders, missing input fails); ``whole`` row ``pout_quantised``.
   * - R6
     - With no carrier during the search every decision reads low, the code ends at 31 with done
       high, and the stage then runs far above target.
     - medium
     - rf_in must run before en rises. When all five decisions agree the FSM raises clipped and
       ends at code 16 (all low) or code 0 (all high).
     - ``tests/fsm/sar_fsm_tb.sv`` (cmp stuck low and stuck high) passes. The whole run with rf_in
       400 ns late is not built yet.
   * - C1
     - A part that needs code 31 reads low at every trial and is clipped to code 16, about 3 dB
       low. A nominal landing at code 29 with a 0.45 dB (3σ) threshold error lands there.
     - high
     - Each corner's nominal final code must stay inside 8 to 30 by the 3σ of threshold and
       bias mismatch, taken as two code steps. The whole bench fails outside 10 to 28.
     - Project row ``code_window`` on ``whole.code`` at every corner.
   * - C2
     - The calibrated power, efficiency and stress rows are bound on the extracted core, but no
       planned run simulates the whole bench with the extracted core.
     - high
     - The core's configuration of kind analog runs the whole bench with the extracted
       ``pa_core`` inside ``pa_top`` and holds ``pout_cal``, ``pout_quantised``, ``efficiency``,
       ``vds_peak`` and ``vgd_peak`` at all four corners.
     - Not built yet (layout of ``pa_core``), listed on ``signoff/pending``.
