Bias path
=========

The gate bias of M1 is set by the DAC's current through the bias network in pa_core. Up to
this plan the foot of that network was a static diode, so the code set a gate voltage,
while the power also followed the driver's gate swing (0.38 V at ss_cold, 0.58 V at
ff_cold). The landings then spread over codes 9 to 24 at the five CI corners, and the strong
corners land where a code is 0.37 dB. This plan replaced the static foot by an RF-driven one,
so that the code would set the peak of the gate voltage above threshold rather than its DC
level. It was reviewed (B1 to B4 in doc/design_review.rst) and built, and on the extracted
core it was not kept, as the last section records. The built design keeps the static foot.

Design
------

::

   ibias ── R_F ──┬── gate ──────────── M1 (8 x 5 um)
                  │    │
                  R_B  C_B           gate also AC-coupled to the last driver stage (C_c)
                  │    │
                  └── foot ── foot device, diode-connected, 2 x 5 um of M1's finger

* The foot device is M1's finger (nfet_01v8, 5 um, L 0.15 um), two fingers with one at
  each end of M1, connected as a diode. Two fingers compress the corners further than
  eight. C_B (1 pF, the 22.2 um
  cap_mim_m3_1 that decoupled the static foot, now between gate and foot) ties the foot to
  the gate, so the foot sees 97 % of the gate's RF swing A.
* The DAC's current I flows through R_F and R_B into the foot, whose mean current under the
  swing is therefore I. A diode driven by a swing A conducts near the peaks, so its DC level
  falls by about A as the swing rises: V_foot is about V_T - A + d(I). The gate's DC level is
  V_foot + I R_B, and its peak is about V_T + d(I) + I R_B, nearly free of A.
* I = (P + code) I_u. The pedestal P of 30 units is on whenever en is high. The unit I_u
  is the existing (vref - V_GS)/R_ref reference, and R_B and R_ref are the same res_high_po,
  so I R_B keeps the ratio that cancels the resistor corner.
* R_B halves to 5.3 kohm, so a code moves the gate by about 9 to 11 mV instead of 20 mV.
  R_F falls to 2 kohm to keep the DAC's headroom at code 31 with the larger current.
* There is no feedback loop. The foot is a local diode. C_B bridges R_B, so the slow time
  constant is R_B (C_B + C_g), about 9.5 ns with 0.8 pF of gate node, and the first decision
  comes at least 150 ns after en.

Ports of every block stay as they are (pa_core: drv, ibias, drain, rf_out, vdd_pa, vss;
bias_dac: code4 to code0, en, vref, ibias, vdd18, vss), so pa_top does not change.

Exploration on the schematic
----------------------------

We ran the pa bench at the five CI corners, with the driver, DAC, core and inductor as
schematics and the output power taken at fixed codes. With the foot AC-coupled to the gate
but the old DAC, R_B and R_F, the output power at code 28 spans 1.56 dB over the five corners
with a two-finger foot and 1.90 dB with an eight-finger foot. The static foot's landings span
15 codes at about 0.3 dB each.

We also ran a current-mode replica. There the code set the mean current of a narrow copy of
M1, whose drain sits at the gate's DC level. Its 0 dBm current spans 61 to 85 uA over the
corners. With the unit's resistor corner added, the landings span 30 to 53 units (about
5.9 dB), so we did not take it.

With the built values (pedestal 30, R_B 5.3 kohm, R_F 2 kohm, C_B 1 pF, two-finger foot) the
same bench gives the following.

============  =======  =========  ==============  ========  =============
Corner        Landing  dB a code  Efficiency (%)  H2 (dBc)  VDS at 16 (V)
============  =======  =========  ==============  ========  =============
tt            16.6     0.19       25.2            -22.7     1.62
ss_cold       20.9     0.15       25.7            -33       1.48
ff_hot        18.8     0.18       21.5            -29.3     1.62
ff_cold       13.1     0.21       22.0            -29.0     1.72
ff_cold_hi18  12.6     0.20       22.4            -21.1     1.80
============  =======  =========  ==============  ========  =============

The landing is interpolated to 0 dBm between the bench's codes. This bench has no detector
(0.1 pF in its place), so the whole bench lands a code or two away. Its figures were read from
the pa bench runs at the five corners on the schematic, outside CI.

Budgets
-------

========================================  ===================================  ==============================
Item                                      Budget                               Estimate
========================================  ===================================  ==============================
Landing span, CI corners, crossings,      12 codes, inside 8 to 30 with 3      8.3 codes at the CI corners
sweep                                     sigma of bias mismatch               (pa bench)
Step at every CI corner's landing         0.25 dB or less                      0.15 to 0.21 dB
Gate settling after a code step           within 0.05 dB by the decision,      R_B (C_B + C_g) about 9.5 ns,
                                          50 ns after the trial edge           5 time constants
Start-up from en                          the gate within one code before      first decision at least
                                          the first decision                   150 ns after en
Efficiency, extracted core                22 % or more at every CI corner      21.5 % at ff_hot on the
                                                                               schematic, as before
Stress, every trial from en               VDS and VGD at most 1.95 V           1.80 V at code 16,
                                                                               ff_cold_hi18
vdd18 power, DAC, detector, comparator,   0.5 mW or less                       DAC at code 31 about 136 uA,
logic                                                                          0.36 mW in all at 1.98 V
Whole bench CPU time                      CI under 60 min on 8 cores           corners run side by side,
                                                                               as before
========================================  ===================================  ==============================

Special cases
-------------

* Missing carrier. Without a swing the foot is a static diode, and the gate sits about A
  higher than it would with the carrier. A search that finds no crossing at the top still
  ends clipped at code 16. Code 16 now lies within five codes of the strongest corner's
  landing, so a carrier that arrives after such a search gives 1.80 V of VDS at ff_cold_hi18
  (pa bench).
* Late carrier. A carrier that starts during the search leaves the code too high, because
  the decisions made before it arrived all read low. The new path narrows the excess (code
  28 gives 1.96 V at ff_cold_hi18 on the pa bench against 2.03 V before), but it does not
  remove it. The fix is a carrier check before the search, which is not built.
* First trial. The search starts at code 16, within about 5 codes of every corner's
  landing, so the first trial lands within about 1 dB of 0 dBm.

Settings to come
----------------

The -5 dBm setting, the carrier check and the second-harmonic trap are planned and not built.
The earlier plan here moved the detector's Δ on today's detector and switched a divider or a
second pedestal for -5 dBm. The review of the margins, the carrier check and the settings
(findings F3 to F5) shows that neither holds the budget, and the plan below replaces it.

One fixed detector serves both settings. A square-law detector's error in dB grows as 1/A² at
its input, because the squarers' current difference at the trip goes as A² while their offset
is fixed in volts. Today's detector with only Δ moved would give σ 0.29 dB at -5 dBm, and the
worst landing plus 3σ would come near 1.3 dB. A switched capacitive divider does not help,
because the same σ with 5 dB less signal costs ten times the port capacitance, and switching
capacitance at rf_out retunes the network between settings. The detector is therefore sized for the -5 dBm row:

* The squarers and the comparator pair get four times today's area behind about 8.8 pF of
  coupling. This gives σ near 0.145 dB at -5 dBm (0.86 dB with the worst landing and 3σ) and
  0.046 dB at 0 dBm.
* Only Δ moves with the setting, by a factor of 0.56 at -5 dBm.
* The detector's fixed 0.73 pF on rf_out is taken out of Cp in both settings.

A level input (vdd18 logic, low for 0 dBm and high for -5 dBm, steady before en rises) selects
the setting. The search is preceded by a carrier check:

* After en the FSM holds code 8 with the stage and detector in their 0 dBm configuration,
  whatever the level, and compares against a carrier level near -10 dBm. With the larger
  detector the level can sit anywhere from about -13 to -6.6 dBm.
* At most two checks fit in the 1 µs from en. When the carrier is not seen by then, the check
  times out, and the FSM holds code 8 and raises clipped and no_carrier.
* With the carrier seen, the level's configuration is switched in with the MSB trial. A search
  that reads low throughout then holds code 31 instead of falling back to code 8, and one that
  reads high throughout holds code 0.

The bias range must move as well. On the pa bench P(code 0) is about -5.5 dBm at ff_cold_hi18,
so -5 dBm has no room to land there. Either 0.56 of M1 stays on at -5 dBm (for example 9 of
16 fingers, -5.0 dB) with the rest's gate held at vss, so that the drain capacitance and the
network's tuning stay, or a foot or pedestal is moved by the setting. Halving M1 would lower
the power by 6.0 dB and move the weak end's landings from code 27 to about 30. The
-5 dBm setting is held to the same rows as 0 dBm at the five CI corners, and its efficiency is
reported but not bound.

The second-harmonic trap is a series LC resonant at 4.9 GHz, with its inductor off the die
like the pi inductor (Q 10) and its capacitor in the core. Its placement is still open. At
rf_out a 3 nH trap lowers H2 by 9 to 10 dB when tuned, but it raises H3 by about 5 dB (8 dB at
2 nH) and takes about 0.5 pF out of Cp. At the drain an 8 nH trap lowers H2 by about 6 dB and
costs about 4 % of efficiency, because the shunt inductor must shrink to absorb it. With the
MIM 10 % high and the inductor 5 % high a Q-10 trap keeps only 1.5 to 4 dB, so we count on
about 4 dB. The placement will be chosen from a full-network corner run with the inductor's
tolerance, with H3 and the detector's harmonic error as rows, once the margins at the edges
hold.

Result on the extracted core
----------------------------

The path was built as planned, with the review's fixes (C_B at 1 pF) and with the pedestal
units at a quarter of a unit's area, because at full size their gates left the DAC's mirror
gate 37 mV short 200 ns after en at ss_cold. The core was redrawn (DRC clean, LVS match) and
the whole bench was run at the five CI corners on its extraction, outside CI.

============  ===================================================================
Corner        Whole bench, extracted core
============  ===================================================================
tt            code 13, -0.03 dBm, 24.2 %, H2 -23.0 dBc, code room 0.65 dB
ss_cold       clipped, every decision low, -0.71 dBm at the fallback code 16
ff_hot        stopped, timestep too small at the DAC's bit-4 inverter (832 ns)
ff_cold       code 9, +0.06 dBm, 21.5 %, H2 -27.1 dBc
ff_cold_hi18  code 7, -0.06 dBm, 22.8 %, code room -0.35 dB
============  ===================================================================

The pa bench at the crossings showed the cause. At ss, 0.95 V, 85 °C the output reaches only
-0.09 dBm at code 31, and with resistors and capacitors low at ss, -20 °C only -0.26 dBm,
at 18 to 19 % efficiency. The foot clamps the gate's peak near its own threshold, so near
the weak corners' saturation a code buys almost nothing (0.03 dB at the top), and the
codes stretch there while the dB spread shrinks. The late and missing carrier improved
(1.94 V of VDS at ff_cold_hi18 in both cases, first pedestal), but the path could not hold
the calibrated power at ss_cold, so the static foot stays and E1 stays open.
