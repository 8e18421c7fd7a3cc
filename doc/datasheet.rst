adamant-wren 2.45 GHz class-C power amplifier
=============================================

adamant-wren is a class-C power amplifier IP for the IEEE 802.15.4 radio of a duty-cycled
sensor chip on SKY130. It delivers 0 dBm into 50 Ω at 2.45 GHz from a 1.0 V rail. The gate
bias of the output device is set by a 5-bit DAC, and at every wake-up a successive-approximation
loop searches the code at which a square-law power detector says that the output has reached
0 dBm. The loop takes 790 ns from enable, so the amplifier lands on target at whatever process,
supply and temperature it finds, with no trim stored between wake-ups.

Block diagram
-------------

::

   vdd_pa ──────────────────────────────────┬──────────────┐
                                            │       [inductor_q10]  off core, Q 10
   rf_in ─>[pa_driver]─ drv ─>┌─ pa_core (drawn) ──────┐  │
   en ────>│                  │ last inverter ─ C_c ─┐  │  │
                              │          gate ───────┴─ M1 drain ── Cs ──┬── rf_out ─> 50 Ω
                              │ R_F ─ R_B ─ bias foot   │               Cp
                              └──▲─────────────────────┘               │
                                 │ ibias                                │
   code[4:0] ───────────────>[bias_dac]                 [peak_detector]<┘<── vref
      ▲                                                   det │   │ rep
   [sar_fsm] <──────────── cmp ───────────────────────── [strongarm] <── clk inverted
    ▲    ▲
   clk   en   code_in, code_load              outputs: code[4:0], done, clipped

The output device M1 (nfet_01v8, 40 µm, L 0.15 µm) is driven through C_c from an AC-coupled
inverter chain on vdd_pa. Its gate bias is the DAC current through R_F into the gate, returned
through R_B and a diode-connected foot of M1's own finger, so the bias pedestal follows M1's
threshold and the 32 codes only cover what is left. The drain is tuned by the off-core 3.75 nH
inductor (Q 10) with the on-core pi network Cs and Cp. The detector compares the square of
rf_out against a matched replica biased at the power of 0 dBm, and a StrongARM comparator
clocked on the falling edge of clk gives the FSM one decision a clock.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 16 56

   * - Port
     - Direction
     - Level
     - Function
   * - rf_in
     - input
     - 0 to vdd_pa
     - 2.45 GHz carrier, running before en rises. AC-coupled, 140 fF and 0.055 mW into the
       pin at tt (112 to 167 fF and 0.032 to 0.075 mW over the four corners, rf_in bench,
       extracted core)
   * - rf_out
     - output
     - RF
     - 50 Ω antenna port
   * - en
     - input
     - vdd18 logic
     - wake-up enable, asynchronous to clk; low resets the FSM and turns the bias and driver off
   * - clk
     - input
     - vdd18 logic
     - 10 MHz calibration clock
   * - vref
     - input
     - 1.20 V
     - detector and DAC reference
   * - code_in[4:0], code_load
     - input
     - vdd18 logic
     - code override for production test, steady before en rises
   * - code[4:0]
     - output
     - vdd18 logic
     - calibrated code
   * - done
     - output
     - vdd18 logic
     - asserted when the code is final
   * - clipped
     - output
     - vdd18 logic
     - asserted with done when the target is out of reach or the carrier was missing
   * - vdd_pa
     - supply
     - 1.0 V ±5 %
     - drain and driver rail
   * - vdd18
     - supply
     - 1.8 V ±10 %
     - DAC, detector, comparator and logic
   * - vss
     - ground
     -
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corner names
   * - vdd_pa
     - 0.95 to 1.05 V
     - 1.0 V at tt
   * - vdd18
     - 1.62 to 1.98 V
     - 1.8 V at tt
   * - Temperature
     - −20 to 85 °C
     - 27 °C at tt
   * - Carrier
     - 2.45 GHz, 0 to vdd_pa, 40 ps edges through 100 Ω
     -
   * - Load
     - 50 Ω
     -

The CI corners are tt (1.0 V, 1.8 V, 27 °C), ss_cold (0.95 V, 1.62 V, −20 °C, resistors and
capacitors high), ff_hot (1.05 V, 1.62 V, 85 °C, high), ff_cold (1.05 V, 1.62 V, −20 °C, high)
and ff_cold_hi18 (1.05 V, 1.98 V, −20 °C, low), the strongest stage.

Calibration sequence
--------------------

The carrier must run on rf_in before en rises. en is synchronised by two flip-flops, and from
its rise the FSM holds midscale (code 16), so the gate bias charges while the synchroniser
settles. The FSM then tries each bit from the top, one a clock. The comparator decides on the
falling edge of clk, 50 ns after each code change, and a decision high (output above target)
clears the bit under trial. After five decisions the code is final and done is asserted.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time from the rise of en
   * - midscale trial on the gate
     - at once (reset value)
   * - first decision
     - about 290 ns, after the synchroniser and one clock
   * - done
     - 790 ns at every CI corner (whole bench), within the 1000 ns limit

If all five decisions are low (target out of reach at the top, or no carrier), the FSM falls
back to code 8, which lies at or below every corner's landing, and raises clipped. If all five are high it ends at code 0 and raises
clipped. With code_load high at the first clock after the synchroniser, code_in is taken as the
final code and no search runs.

Results
-------

The tables below were made on the tree before the five corners, the DAC's resizing and the
detector's enlargement, and were not rerun; the README gives the five corners on this tree.

The figures below come from three kinds of run, all in ngspice 45 or Icarus 13.

- *Schematic*: ``signoff sim signoff/adamant_wren.toml whole --schematic`` at the four corners,
  every block at transistor level with estimated wire loads between blocks.
- *Extracted*: the ``signoff run`` that ``make test`` makes in CI, in which pa_core is the
  capacitance extraction of the drawn core and every other block is schematic.
- *Model*: the real-number model (``model/pa_model.sv``) with its parameters fitted from block
  runs at the same corner (``model`` bench, extracted core).

The schematic runs were made once at the four corners for the whole bench only, so the other
benches have no schematic column.

.. list-table:: Binding rows, whole circuit from enable (schematic / extracted)
   :header-rows: 1
   :widths: 30 12 14 14 14 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
   * - Final code
     - 8 to 30
     - 14 / 16
     - 19 / 25
     - 17 / 17
     - 8 / 9
   * - Output power (dBm)
     - 0 ± 1
     - −0.07 / 0.01
     - 0.02 / 0.08
     - 0.02 / −0.16
     - −0.28 / −0.37
   * - Worst landing within one code step (dB)
     - ≤ 1
     - 0.37 / 0.28
     - 0.26 / 0.26
     - 0.31 / 0.46
     - 0.63 / 0.78
   * - Efficiency from the 1.0 V rail (%)
     - ≥ 20
     - 25.5 / 25.4
     - 27.6 / 24.8
     - 22.1 / 21.7
     - 21.5 / 20.7
   * - Peak drain-source voltage from enable (V)
     - ≤ 1.95
     - 1.68 / 1.76
     - 1.63 / 1.59
     - 1.87 / 1.83
     - 1.84 / 1.79
   * - Peak gate-drain voltage from enable (V)
     - ≤ 1.95
     - 1.34 / 1.31
     - 1.15 / 1.11
     - 1.39 / 1.38
     - 1.54 / 1.50
   * - Second harmonic (dBc)
     - ≤ −20
     - −20.8 / −20.7
     - −24.6 / −30.5
     - −20.8 / −21.3
     - −26.5 / −25.6
   * - Third harmonic (dBc)
     - ≤ −20
     - −25.4 / −30.0
     - −30.4 / −32.2
     - −22.8 / −26.0
     - −22.8 / −25.2
   * - Enable to final code (ns)
     - ≤ 1000
     - 790 / 790
     - 790 / 790
     - 790 / 790
     - 790 / 790
   * - Total supply power, both rails (mW)
     - ≤ 7, tt only
     - 4.03 / 4.12
     - 3.77 / 4.24
     - 4.77 / 4.67
     - 4.51 / 4.58
   * - Code room after 3σ of bias mismatch (dB)
     - ≥ 0
     - 1.43 / 1.78
     - 2.31 / 0.55
     - 2.25 / 2.31
     - −0.30 / 0.04

.. list-table:: Carrier faults, extracted core
   :header-rows: 1
   :widths: 34 12 13 13 13 13

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
   * - Carrier missing: code, clipped
     - 16, 1
     - 16, 1
     - 16, 1
     - 16, 1
     - 16, 1
   * - Carrier missing: peak VDS, VGD once it arrives (V)
     - ≤ 1.95
     - 1.61, 1.31
     - 1.38, 0.92
     - 1.66, 1.46
     - 1.78, 1.57
   * - Carrier missing, rf_in held high: clipped
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Carrier missing, rf_in held high: peak VDS, VGD (V)
     - ≤ 1.95
     - 1.71, 1.24
     - 1.49, 0.90
     - 1.77, 1.33
     - 1.88, 1.49
   * - Carrier 400 ns after en: clipped
     - 1
     - 0 (open)
     - 0 (open)
     - 0 (open)
     - 0 (open)
   * - Carrier 400 ns after en: peak VDS, VGD (V)
     - ≤ 1.95
     - 1.80, 1.34
     - 1.59, 0.92
     - 1.82, 1.45
     - 1.99 (open), 1.61

.. list-table:: Other rows (extracted core, or logic)
   :header-rows: 1
   :widths: 44 16 40

   * - Figure
     - Limit
     - Result
   * - Threshold error at 0 dBm, 3σ about the mean, 40 samples at tt (dB)
     - ±0.6
     - −0.38 to +0.52
   * - Threshold error, σ (dB)
     - ≤ 0.2
     - 0.150
   * - Gate bias mismatch at codes 10 and 27, σ, 40 samples at tt (codes)
     - ≤ 0.32, ≤ 0.67
     - 0.25, 0.60
   * - Model against transistors, every code within 6 dB of 0 dBm (dB)
     - ≤ 0.5 at tt
     - 0.061 at tt over codes 5 to 31 (0.110, 0.203 and 0.237 at ss_cold, ff_hot and ff_cold, no row)
   * - Code step at the gate near midscale, as the model fits it (mV)
     - 14.5 to 24.5 at tt
     - 19.2 (tt), 14.9 (ss_cold), 21.8 (ff_hot), 17.5 (ff_cold)
   * - FSM around the model, failed checks; unknown outputs after reset
     - 0; 0
     - 0; 0 (37 cases, four corners)
   * - Routed FSM, worst slack at the slow and fast Liberty corners with 5 % derate (ns)
     - ≥ 0
     - 0.764 slow, 0.101 fast (hold at both)
   * - Routed FSM, routing and antenna violations
     - 0
     - 0

.. list-table:: Stretch rows (gate nothing)
   :header-rows: 1
   :widths: 30 12 14 14 14 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
   * - Efficiency (%)
     - ≥ 30, tt only
     - 25.5 / 25.4 (missed)
     -
     -
     -
   * - Second harmonic (dBc)
     - ≤ −25
     - −20.8 / −20.7 (missed)
     - −24.6 / −30.5
     - −20.8 / −21.3 (missed)
     - −26.5 / −25.6
   * - Third harmonic (dBc)
     - ≤ −25
     - −25.4 / −30.0
     - −30.4 / −32.2
     - −22.8 / −26.0
     - −22.8 / −25.2

In the stretch table a corner is marked missed only where the extracted figure misses. On the
schematic H2 at ss_cold and H3 at ff_hot and ff_cold also miss −25 dBc.

The goals of the calibrated power budget are open on the extracted core. The worst landing plus
3σ of the threshold error is 0.78 + 0.45 = 1.23 dB against 1.0 dB, and the code room less 3σ of
the threshold error is 0.04 − 0.45 = −0.41 dB at ff_cold against 0.

A fixed-seed mismatch run of the whole bench (``make mismatch``, 8 samples at each of ss_cold
and ff_cold, extracted core) lands every sample inside codes 8 to 30 and within −0.49 to
+0.15 dBm, with a worst landing of 0.91 dB.

Curves
------

``make datasheet`` draws the first three from the ``model`` bench at the four corners, which
runs the transistor pa circuit (driver, DAC, extracted core and inductor at a fixed code, with
the detector's input as a capacitor) at every code beside the model. ``make sweep`` draws the
fourth, and ``layout/plot_layout.py`` the last.

.. figure:: plots/pout_vs_code.png

   Output power against bias code at the four corners, transistors (dots) and model (lines),
   extracted core. Model against transistors over every code within 6 dB of 0 dBm: 0.061 dB at
   tt (the row), 0.110 dB at ss_cold, 0.203 dB at ff_hot and 0.237 dB at ff_cold.

.. figure:: plots/efficiency_vs_pout.png

   Efficiency from the 1.0 V rail (output stage and driver chain) against output power, codes 1
   to 31, transistors, extracted core.

.. figure:: plots/harmonics_vs_code.png

   Second and third harmonic against bias code, transistors (dots) and model (lines),
   extracted core.

.. figure:: plots/sweep_landing.png

   Calibrated output power and final code over vdd_pa, vdd18 and temperature at four process
   corners, from the model with the FSM (``make sweep``, 72 points). The table is in
   ``doc/sweep.rst``. Every point lands within 0 ± 1 dB, but the landing code falls by two to
   three codes when vdd18 rises from 1.62 to 1.98 V, so with vdd18 at 1.98 V and a cold die
   the code is low, H2 rises above −20 dBc at 12 points, and one point (ff, resistors and
   capacitors low, 1.05 V, −20 °C) lands at code 7, below the window. The whole bench on the
   extracted core confirms both at two of these points (next section).

.. figure:: plots/pa_core_layout.png

   The drawn core (pa_core without the inductor).

The pa circuit reads about 0.3 dB above the whole bench at the same code (0.29 against
0.01 dBm at code 16, tt), because the whole bench loads rf_out with the detector itself and
pa_top's wiring. The model follows the pa circuit, so its 0 dBm code lies below the whole
bench's landing by one code at tt and ff_hot and by three at ss_cold (codes 15, 22, 16 and 9
against 16, 25, 17 and 9). The sweep's landings are therefore the model's own calibration,
not a prediction of the whole bench's code.

Unmet and listed items
----------------------

Every item below is on ``signoff/pending`` with its figure.

- **Late carrier** (outside the port rule, which asks for the carrier before en). A carrier
  that starts 400 ns after en misses the first decisions, the search ends unclipped, and at
  ff_cold VDS reaches 1.99 V in the code-28 trial. A verify decision after the fifth was tried
  and not kept (design notes).
- **Calibrated power budget and code margin goals**: 1.23 dB against 1.0 dB, and −0.41 dB at
  ff_cold against 0. The span of landings from ff_cold to ss_cold follows the driver's gate
  swing (0.38 V at ss_cold, 0.58 V at ff_cold), so no shift of the code scale serves both ends.
- **Range crossing ss_hot_low** (ss, 0.95 V, 85 °C): 0 dBm near code 27.4, a code margin of
  −0.36 dB, interpolated between the pa bench's codes.
- **Detector recovery from a 6 dB step down**: 108 mV of det − rep after 45 ns at ff_cold. In
  the search this leaves about 0.25 dB of error at the decision after the first step.
- **Schematic code room at ff_cold**: −0.30 dB. The driver is sized for the extracted core,
  on which the row is met.
- **Efficiency budget of 22 %** on the schematic at every corner: 21.5 % at ff_cold.
- **Design map agreement at tt**: the map predicts 21.3 % at its own point against 25.4 % for
  the built stage.
- **vdd18 at 1.98 V with a cold die**, inside the operating range but at no CI corner. The
  DAC's step rises with vdd18, the landing falls by two to three codes, and H2 rises. The
  whole bench on the extracted core gives −18.5 dBc at tt, 1.0 V, −20 °C (code 12), and
  −19.3 dBc with a code room of −0.30 dB at ff with resistors and capacitors low, 1.05 V,
  −20 °C (code 8). ``make sweep`` misses H2 at 12 of its 72 points.
- **Stretch rows**: 30 % efficiency and −25 dBc of H2 at tt are missed.
