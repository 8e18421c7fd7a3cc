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
inverter chain on vdd_pa, whose first stage is biased at its switching point by a split
feedback with the enable switch between two RF grounds and takes its enable at the vdd_pa
level, so the drive does not follow vdd18. Its gate bias is the DAC current through R_F into the gate, returned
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
     - wake-up enable, asynchronous to clk. Low resets the FSM and turns the bias and driver
       off. en must be low while vdd_pa and vdd18 come up (see Calibration sequence)
   * - clk
     - input
     - vdd18 logic
     - 10 MHz calibration clock
   * - vref
     - input
     - 1.20 V behind 1 kΩ
     - detector and DAC reference. The detector's resistor string draws current from this
       pin, so the trip depends on the source, and every figure here is with 1.20 V behind
       1 kΩ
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

en must be low while vdd_pa and vdd18 come up, because en low is the FSM's only reset (an
asynchronous clear of every flip-flop). A wake-up is a rise of en with both supplies up.

The carrier must run on rf_in before en rises. en is synchronised by two flip-flops, and from
its rise the FSM holds midscale (code 16), so the gate bias charges while the synchroniser
settles. The FSM then tries each bit from the top, one a clock. The comparator decides on the
falling edge of clk, 50 ns after each code change, and a decision high (output above target)
clears the bit under trial. After five decisions the code is final and done is asserted.

The code is held from done until en falls, so the output power follows any later change of
vdd_pa or temperature until the next wake-up recalibrates it.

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

The figures below come from three kinds of run, all in ngspice 45 or Icarus 13.

- *Schematic*: ``signoff sim signoff/adamant_wren.toml whole --schematic`` at the five
  corners, every block at transistor level with estimated wire loads between blocks.
- *Extracted*: the ``signoff run`` that ``make test`` makes in CI, in which pa_core is the
  capacitance extraction of the drawn core and every other block is schematic, from the CI
  run on commit 744d944 (driver with the vdd_pa-level enable).
- *Model*: the real-number model (``model/pa_model.sv``) with its parameters fitted from block
  runs at the same corner (``model`` bench, extracted core).

The schematic runs were made once at the five corners for the whole bench only, so the other
benches have no schematic column.

.. list-table:: Binding rows, whole circuit from enable (schematic / extracted)
   :header-rows: 1
   :widths: 30 10 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - ff_cold_hi18
   * - Final code
     - 8 to 30
     - 15 / 16
     - 19 / 25
     - 17 / 18
     - 8 / 9
     - 9 / 9
   * - Output power (dBm)
     - 0 ± 1
     - −0.10 / −0.19
     - 0.14 / 0.04
     - −0.10 / −0.20
     - −0.17 / −0.29
     - −0.07 / −0.21
   * - Worst landing within one code step (dB)
     - ≤ 1
     - 0.44 / 0.47
     - 0.38 / 0.22
     - 0.40 / 0.44
     - 0.49 / 0.67
     - 0.44 / 0.60
   * - Efficiency from the 1.0 V rail (%)
     - ≥ 20
     - 24.7 / 24.3
     - 29.0 / 24.8
     - 21.3 / 20.1
     - 22.1 / 21.2
     - 22.2 / 22.2
   * - Peak drain-source voltage from enable (V)
     - ≤ 1.95
     - 1.66 / 1.75
     - 1.64 / 1.58
     - 1.79 / 1.74
     - 1.85 / 1.79
     - 1.92 / 1.87
   * - Peak gate-drain voltage from enable (V)
     - ≤ 1.95
     - 1.38 / 1.35
     - 1.13 / 1.09
     - 1.45 / 1.43
     - 1.53 / 1.47
     - 1.59 / 1.52
   * - Second harmonic (dBc)
     - ≤ −20
     - −22.6 / −22.1
     - −22.9 / −29.0
     - −28.2 / −28.0
     - −27.0 / −25.0
     - −21.5 / −21.5
   * - Third harmonic (dBc)
     - ≤ −20
     - −24.5 / −28.6
     - −32.2 / −33.2
     - −24.1 / −26.3
     - −23.0 / −25.5
     - −21.0 / −23.9
   * - Enable to final code (ns)
     - ≤ 1000
     - 790 / 790
     - 790 / 790
     - 790 / 790
     - 790 / 790
     - 790 / 790
   * - Total supply power (mW)
     - ≤ 7 at tt
     - 4.16 / 4.15
     - 3.72 / 4.23
     - 4.76 / 4.92
     - 4.52 / 4.58
     - 4.70 / 4.54
   * - Code room after bias 3σ (dB)
     - ≥ 0
     - 1.94 / 1.85
     - 2.27 / 0.56
     - 2.31 / 2.01
     - −0.27 / 0.04
     - 0.04 / 0.04

.. list-table:: Carrier faults, extracted core (CI run on commit 744d944)
   :header-rows: 1
   :widths: 30 10 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - ff_cold_hi18
   * - Carrier missing: code, clipped
     - 8, 1
     - 8, 1
     - 8, 1
     - 8, 1
     - 8, 1
     - 8, 1
   * - Carrier missing: peak VDS, VGD once it arrives (V)
     - ≤ 1.95
     - 1.39, 1.27
     - 1.20, 0.94
     - 1.39, 1.43
     - 1.59, 1.52
     - 1.66, 1.52
   * - Carrier missing, rf_in held high: clipped
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Carrier missing, rf_in held high: peak VDS, VGD (V)
     - ≤ 1.95
     - 1.59, 1.22
     - 1.37, 0.85
     - 1.52, 1.35
     - 1.76, 1.45
     - 1.85, 1.48
   * - Carrier 400 ns after en: clipped
     - 1
     - 0 (open)
     - 0 (open)
     - 0 (open)
     - 0 (open)
     - 0 (open)
   * - Carrier 400 ns after en: peak VDS, VGD (V)
     - ≤ 1.95
     - 1.81, 1.32
     - 1.58, 0.91
     - 1.79, 1.43
     - 1.93, 1.59
     - 2.03 (open), 1.60

.. list-table:: Driver first stage, extracted core (CI run on commit 744d944)
   :header-rows: 1
   :widths: 30 10 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - ff_cold_hi18
   * - Driver input's mean level (V)
     - 0.41 to 0.51
     - 0.461
     - 0.428
     - 0.491
     - 0.475
     - 0.475
   * - Carrier at the feedback switch, drv side and x side, peak to peak (mV)
     - ≤ 35
     - 12, 22
     - 11, 20
     - 13, 17
     - 13, 18
     - 12, 22
   * - Self-bias loop phase margin, no carrier (°)
     - ≥ 45
     - 53
     - 71
     - 69
     - 62
     - 61
   * - x settled within 2 mV from en, carrier running (ns)
     - ≤ 150
     - 48
     - 31
     - 99
     - 86
     - 55
   * - x settled within 2 mV after a carrier 400 ns late (ns)
     - ≤ 200
     - 89
     - 68
     - 147
     - 139
     - 85

.. list-table:: Other rows (extracted core, or logic)
   :header-rows: 1
   :widths: 44 16 40

   * - Figure
     - Limit
     - Result
   * - Threshold error at 0 dBm, 3σ about the mean, 40 samples at tt (dB)
     - ±0.6
     - −0.27 to +0.29
   * - Threshold error, σ (dB)
     - ≤ 0.2
     - 0.092
   * - Gate bias mismatch at codes 10 and 27, σ, 40 samples at tt (codes)
     - ≤ 0.32, ≤ 0.67
     - 0.13, 0.21
   * - Model against transistors, every code within 6 dB of 0 dBm (dB)
     - ≤ 0.5 at tt
     - 0.172 at tt
   * - Code step at the gate near midscale, as the model fits it (mV)
     - 14.5 to 24.5 at tt
     - 20.9 (tt)
   * - FSM around the model, failed checks; unknown outputs after reset
     - 0; 0
     - 0; 0 (45 cases and the reset test, five corners)
   * - Routed FSM, worst slack at the slow and fast Liberty corners with 5 % derate (ns)
     - ≥ 0
     - 0.750 slow, 0.097 fast
   * - Routed FSM, routing and antenna violations
     - 0
     - 0

.. list-table:: Stretch rows, extracted core (gate nothing)
   :header-rows: 1
   :widths: 30 12 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - ff_cold_hi18
   * - Efficiency (%)
     - ≥ 30, tt only
     - 24.3 (missed)
     - 
     - 
     - 
     - 
   * - Second harmonic (dBc)
     - ≤ −25
     - −22.1 (missed)
     - −29.0
     - −28.0
     - −25.0
     - −21.5 (missed)
   * - Third harmonic (dBc)
     - ≤ −25
     - −28.6
     - −33.2
     - −26.3
     - −25.5
     - −23.9 (missed)

The goal on the calibrated power budget is met on the extracted core: the worst landing plus
3σ of the threshold error is 0.675 + 0.277 = 0.95 dB (ff_cold) against the specification's
1.0 dB, and above the calibration budget's 0.9 dB (listed). The code room less 3σ of the
threshold error is 0.039 − 0.277 = −0.24 dB at ff_cold and ff_cold_hi18 against 0 (open).

Range record
------------

Every run below is on this tree, extracted core, outside CI, with the README giving the same
record in full. The ss_cold half of the mismatch record and the block runs of ``make
crossings`` predate the driver's vdd_pa-level enable, and say so.

*Crossings* on the whole bench (``signoff sim benches/crossings.toml whole``). The code
margin is the code room less 3σ of the threshold error (0.277 dB).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Crossing
     - Code
     - dBm
     - Efficiency (%)
     - H2 (dBc)
     - VDS (V)
     - Code margin (dB)
   * - ss, 0.95 V, 85 °C, RC high
     - 27
     - −0.04
     - 23.0
     - −33.9
     - 1.55
     - −0.12
   * - ff, 0.95 V, 85 °C, RC low
     - 23
     - −0.03
     - 23.1
     - −25.5
     - 1.62
     - 0.84
   * - ss, 0.95 V, −20 °C, RC low
     - 27
     - 0.16
     - 24.7
     - −28.0
     - 1.62
     - −0.14
   * - tt, 0.95 V, vdd18 1.98 V
     - 19
     - 0.00
     - 26.2
     - −23.5
     - 1.65
     - 2.26

``make crossings`` (pa bench at fixed codes, DAC, detector and comparator, before the driver
change) put 0 dBm near codes 25.5, 20.6, 21.1 and 17.6 and the detector's trip error at −0.08
to +0.16 dB there.

*Mismatch* (``make mismatch``, 8 fixed-seed samples at ff_cold_hi18, extracted core). Every
sample finished, at codes 9 and 10 within −0.23 to +0.24 dBm, with a worst landing of at most
0.62 dB, H2 at or below −21.5 dBc and VDS of at most 1.88 V. The ss_cold half was not rerun on
this driver. On the old driver its eight samples landed at codes 24 and 25 within −0.10 to
+0.25 dBm. Every sample is listed in the README.

*Sweep* (``make sweep``, six process corners by three vdd_pa, two vdd18 and three
temperatures, 108 points, model with the FSM, no threshold error). Every point lands unclipped
at codes 8 to 25 within −0.40 to 0.00 dBm, with at least 20.3 % and H3 at most −23.1 dBc.
H2 misses −20 dBc at 28 points, at −20 or 27 °C and mostly with resistors and capacitors low,
worst −17.5 dBc at ss with resistors and capacitors low, 1.05 V, 1.98 V, −20 °C.

*Confirmation* of each row's worst sweep point on the whole bench (extracted core, one run
each, or the CI run at the same conditions):

.. list-table::
   :header-rows: 1
   :widths: 22 38 10 10 10 10

   * - Row
     - Point
     - Code
     - dBm
     - Figure
     - Limit
   * - Worst landing
     - tt, 1.05 V, 1.98 V, −20 °C
     - 12
     - 0.19
     - 0.50 dB
     - ≤ 1 dB
   * - Stress
     - ff, RC low, 1.05 V, 1.62 V, −20 °C
     - 10
     - 0.14
     - 1.87 V
     - ≤ 1.95 V
   * - Efficiency
     - ff, RC high, 1.05 V, 1.98 V, 85 °C
     - 18
     - −0.13
     - 20.3 %
     - ≥ 20 %
   * - H2
     - ss, RC low, 1.05 V, 1.98 V, −20 °C
     - 15
     - −0.02
     - −18.9 dBc
     - ≤ −20 dBc
   * - H3
     - ff, RC low, 1.05 V, 1.62 V, −20 °C
     - 10
     - 0.14
     - −23.7 dBc
     - ≤ −20 dBc

The H2 miss is confirmed, and every other row holds at its worst point.

Curves
------

The first three curves predate the driver's vdd_pa-level enable and were not redrawn with it.
``make datasheet`` draws them from the ``model`` bench at the five CI corners, which
runs the transistor pa circuit (driver, DAC, extracted core and inductor at a fixed code, with
the detector's input as a capacitor) at every code beside the model. In this run the ff_cold
model bench timed out on a loaded machine and was rerun on its own before drawing. ``make
sweep`` drew the fourth, and ``layout/plot_layout.py`` the last.

.. figure:: plots/pout_vs_code.png

   Output power against bias code at the five CI corners, transistors (dots) and model (lines),
   extracted core. Model against transistors over every code within 6 dB of 0 dBm: 0.172 dB at
   tt (the row), 0.133 dB at ss_cold, 0.239 dB at ff_hot, 0.394 dB at ff_cold and 0.254 dB at
   ff_cold_hi18.

.. figure:: plots/efficiency_vs_pout.png

   Efficiency from the 1.0 V rail (output stage and driver chain) against output power, codes 1
   to 31, transistors, extracted core.

.. figure:: plots/harmonics_vs_code.png

   Second and third harmonic against bias code, transistors (dots) and model (lines),
   extracted core.

.. figure:: plots/sweep_landing.png

   Calibrated output power and final code over vdd_pa, vdd18 and temperature at six process
   corners, from the model with the FSM (``make sweep``, 108 points, this tree, with the new
   driver). The table is
   in ``doc/sweep.rst``.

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

- **Landing span (E1)**: the five CI corners land at codes 9 to 25 on the extracted core, and
  the step at the strong corners' landing is 0.38 dB against a 0.25 dB budget. Three attempts
  on the bias path are recorded in the design notes, and none is kept.
- **Code margin goal**: 0.039 − 0.28 = −0.24 dB at ff_cold and ff_cold_hi18 against 0, and the
  worst landing plus 3σ of the threshold is 0.95 dB against the calibration budget's 0.9 dB
  (the specification's 1.0 dB is met).
- **Late carrier** (outside the port rule, which asks for the carrier before en). A carrier
  that starts 400 ns after en leaves the search unclipped at code 16, and VDS reaches 2.03 V at
  ff_cold_hi18. A carrier that is missing through the search ends clipped at code 8, below
  every corner's landing. The carrier check before the search is planned and not built.
- **Driver input bias**: x's mean lies 17 and 21 mV from its old value at ff_cold and
  ff_cold_hi18 against 10 mV, with the enable at the vdd_pa level.
- **H2 margin of 1 dB**: met at the five CI corners (−21.5 dBc at worst); the range record
  below gives the crossings, sweep points and mismatch samples.
- **Detector systematic error** with −22 dBc harmonics (−0.16 to +0.19 dB against ±0.06 dB)
  and its recovery from a 6 dB step at ff_hot (−0.057 dB against 0.05 dB).
- **Efficiency budget of 22 %**: 20.1 % at ff_hot and 21.2 % at ff_cold on the extracted core,
  three attempts recorded.
- **Not built**: the carrier check, the −5 dBm setting and the second-harmonic trap.
- **Design map**: no point holds every corner, so ``make designmap`` marks a compromise, and
  its H2 and H3 estimates are not yet within 2 dB of the whole bench.
- **Stretch rows**: 30 % efficiency at tt and −25 dBc of H2 and H3 at the strong corners are
  missed.
