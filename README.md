# adamant-wren

adamant-wren is a 2.45 GHz class-C power amplifier IP for the IEEE 802.15.4 radio of a
duty-cycled sensor chip on SKY130. It delivers 0 dBm into 50 Ω from a 1.0 V rail, and at every
wake-up a 5-bit successive-approximation loop sets the gate bias so that the output power lands
on target at whatever process, supply and temperature it finds.

```
  vdd_pa ────────────────────────────────┬──────────────┐
                                         │        [inductor_q10]  off core, Q 10
 rf_in ─>[pa_driver]─ drv ─>┌─ pa_core (drawn) ───────┐  │
 en ────>│                  │ last inverter ─ C_c ─┐   │  │
                            │           gate ──────┴─ M1 drain ── Cs ──┬── rf_out ─> 50 Ω
                            │ R_F ─ R_B ─ foot diode   │               Cp
                            └──▲──────────────────────┘               │
                               │ ibias                                 │
 code[4:0] ───────────────>[bias_dac]                  [peak_detector]<┘<── vref
    ▲                                                    det │   │ rep
 [sar_fsm] <──────────── cmp ────────────────────────── [strongarm] <── clk inverted
  ▲    ▲
 clk   en   code_in, code_load              outputs: code[4:0], done, clipped
```

The output stage is sized from an efficiency design map (`designmap/`), which sweeps the kit's
nfet_01v8 in ngspice and follows Sections II and III of "A design flow for class C RF power
amplifiers with on-chip passive output network in nanometric technologies". The detector is a
square-law power detector against a matched pair biased at mid ± Δ, so its trip follows the
power of rf_out and not its crest.

The gate bias is the DAC's current through R_F and R_B into a static foot diode, a
48-finger copy of M1's finger, so the code sets a gate voltage that follows M1's threshold.
A bias path with an RF-driven foot, meant to make the landings independent of the driver's
swing, was planned, reviewed and built, and was not kept because the extracted core could no
longer reach 0 dBm at ss_cold (`doc/architecture.rst`).

The driver's first stage is AC-coupled to rf_in and biased at its switching point by a
feedback from drv, split in two halves with the enable switch between two RF grounds. Its stack
nfet and hold-high pfet take en through an inverter pair on vdd_pa, so the driver's strength no
longer follows vdd18.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| rf_in | input | 0 to vdd_pa | 2.45 GHz carrier, running before en rises; AC-coupled, about 140 fF and 0.055 mW into the pin at tt (112 to 167 fF and 0.032 to 0.075 mW over the four corners, `benches/rf_in.sp`, extracted core) |
| rf_out | output | RF | 50 Ω antenna port |
| en | input | vdd18 logic | wake-up enable, asynchronous to clk. en must be low while vdd_pa and vdd18 come up, because en low is the FSM's only reset. A wake-up is a rise of en with both supplies up |
| clk | input | vdd18 logic | 10 MHz calibration clock |
| vref | input | 1.20 V behind 1 kΩ | detector and DAC reference. The detector's resistor string draws current from this pin, so the trip depends on the source, and every figure here is with 1.20 V behind 1 kΩ |
| code_in[4:0], code_load | input | vdd18 logic | code override for production test |
| code[4:0], done, clipped | output | vdd18 logic | calibrated code, completion, target out of reach |
| vdd_pa | supply | 1.0 V ±5 % | drain and driver rail |
| vdd18 | supply | 1.8 V ±10 % | DAC, detector, comparator and logic |
| vss | ground | | |

## Results

The table below comes from two runs on this tree in ngspice 45. The extracted column is the
`signoff run` of `.ci/run` on a clean clone (commit 744d944, 27.9 min on 8 cores), in which
pa_core is the capacitance extraction of the drawn core and every other block is schematic. The
schematic column is `signoff sim signoff/adamant_wren.toml whole --schematic` at the five
corners (estimated wire loads between blocks), outside CI. No figure in this table comes from
the model.

| Figure | Limit | tt sch / ext | ss_cold sch / ext | ff_hot sch / ext | ff_cold sch / ext | ff_cold_hi18 sch / ext |
|---|---|---|---|---|---|---|
| Final code | 8 to 30 | 15 / 16 | 19 / 25 | 17 / 18 | 8 / 9 | 9 / 9 |
| Output power (dBm) | 0 ± 1 | −0.10 / −0.19 | 0.14 / 0.04 | −0.10 / −0.20 | −0.17 / −0.29 | −0.07 / −0.21 |
| Worst landing within one code step (dB) | ≤ 1 | 0.44 / 0.47 | 0.38 / 0.22 | 0.40 / 0.44 | 0.49 / 0.67 | 0.44 / 0.60 |
| Efficiency from the 1.0 V rail (%) | ≥ 20 | 24.7 / 24.3 | 29.0 / 24.8 | 21.3 / 20.1 | 22.1 / 21.2 | 22.2 / 22.2 |
| Peak drain-source voltage from enable (V) | ≤ 1.95 | 1.66 / 1.75 | 1.64 / 1.58 | 1.79 / 1.74 | 1.85 / 1.79 | 1.92 / 1.87 |
| Peak gate-drain voltage from enable (V) | ≤ 1.95 | 1.38 / 1.35 | 1.13 / 1.09 | 1.45 / 1.43 | 1.53 / 1.47 | 1.59 / 1.52 |
| Second harmonic (dBc) | ≤ −20 | −22.6 / −22.1 | −22.9 / −29.0 | −28.2 / −28.0 | −27.0 / −25.0 | −21.5 / −21.5 |
| Third harmonic (dBc) | ≤ −20 | −24.5 / −28.6 | −32.2 / −33.2 | −24.1 / −26.3 | −23.0 / −25.5 | −21.0 / −23.9 |
| Enable to final code (ns) | ≤ 1000 | 790 / 790 | 790 / 790 | 790 / 790 | 790 / 790 | 790 / 790 |
| Total supply power (mW) | ≤ 7 at tt | 4.16 / 4.15 | 3.72 / 4.23 | 4.76 / 4.92 | 4.52 / 4.58 | 4.70 / 4.54 |
| Code room after bias 3σ (dB) | ≥ 0 | 1.94 / 1.85 | 2.27 / 0.56 | 2.31 / 2.01 | −0.27 / 0.04 | 0.04 / 0.04 |

On the extracted core every binding row is met at the five corners. H2 now has 1.5 dB of
margin at its worst corner (−21.5 dBc at ff_cold_hi18), while efficiency keeps only 0.13 points
at ff_hot (20.1 %) and both strong corners land at code 9 with 0.04 dB of code room. The
schematic lands ff_cold at code 8 with a code room of −0.27 dB (listed). The same CI run gives:

- Threshold error (`detector_mc`, 40 fixed-seed samples at tt): σ 0.092 dB, 0.29 dB as 3σ
  about the mean. Bias mismatch (`bias_mc`, 40 samples): σ 0.127 codes at code 10 and 0.210 at
  code 27. The detector bench with −22 dBc of H2 or H3 at four phases moved the trip by
  −0.162 to +0.186 dB over the five corners (schematic, earlier run), against a ±0.06 dB budget
  (open).
- Goals: worst landing plus 3σ is 0.675 + 0.277 = 0.95 dB (met against the specification's
  1.0 dB, above the calibration budget's 0.9 dB, listed); the code margin is
  0.039 − 0.277 = −0.24 dB at ff_cold and ff_cold_hi18 (open).
- Carrier faults: a search with no carrier ends clipped at code 8 at every corner, and a
  carrier arriving afterwards gives at most 1.85 V of VDS (ff_cold_hi18, rf_in held high). A
  carrier 400 ns after en ends unclipped at code 16 at ff_cold_hi18 with 2.03 V (open), and
  gives 1.93 V at ff_cold.
- Driver first stage: x's mean 0.428 to 0.491 V, 11 to 22 mV of carrier at the feedback
  switch's terminals, 53 to 71° of phase margin with no carrier (`driver_loop`), and x settled
  within 2 mV in 31 to 99 ns from en and 68 to 147 ns after a late carrier (`driver_startup`),
  all rows met at the five corners. The planted fault that leaves out a switch terminal's
  capacitor is caught.
- Model agreement 0.172 dB at tt (row met), the model's code step 20.9 mV at tt, logic bench
  0 failures and 0 unknown outputs over the five corners' parameter files, and the FSM's flow
  with 0.75 and 0.097 ns of slack at the slow and fast corners and no violation.

The trip sits +0.185 dB above 0 dBm, half of the 0.37 dB step at ff_cold_hi18's landing on the
extracted core when it was set (`whole` in the CI run on ae43fcc); the detector benches apply it
through `benches/detector_stimulus.inc`.

### vdd18 and the driver

With the driver's enable at the vdd_pa level the pa bench at tt, −20 °C, code 12 (extracted
core) gives −0.321 and −0.234 dBm and H2 −19.63 and −19.68 dBc at vdd18 1.62 and 1.98 V,
0.087 dB and 0.05 dB apart (met, against 0.1 and 0.5 dB; before the change 0.43 and 2.3 dB).
The whole bench at tt, 1.0 V, −20 °C (extracted core, outside CI) lands at code 14 with
+0.10 dBm and H2 −20.99 dBc at 1.62 V, and at code 13 with −0.21 dBm and H2 −20.52 dBc at
1.98 V (before: −22.1 and −19.1 dBc). Both now meet −20 dBc, and neither meets the −21 dBc
margin (listed). The driver's power is at or below its old figure at every CI corner.

### CI time

`.ci/run` on a clean clone of this tree with an empty HOME (commit 744d944) took 27.9 min of wall
time on this 8-core machine, with 11 561 CPU-seconds (193 CPU-minutes) for `make test`, as
`.ci/run` prints it. Machines of our kind differ two to three times in speed, so the budget is
set on the scale of a reference run: the whole deck at tt cut at 400 ns (`set num_threads=1`,
saves of rf_out, done and the code bits, `tran 6.37755p 400n 0 5p`, `rusage`) took 3.61
CPU-minutes here alone and 7.0 on the slowest machine seen, a factor of 1.94. On that scale
the run needs about 374 CPU-minutes against a budget of 480 (aim 300), about 47 min of wall
time on 8 cores if packed perfectly.

The table gives each bench's CPU at its slowest corner, from `ps` during that CI run (so under
CI's own load, which reads higher than alone), except where it says alone. Each time-out
(`minutes`, wall time under the whole load) is at least three times the reference-scale CPU.

| Bench | Runs in `signoff run` | CPU at the slowest corner, here (s) | Reference scale (min) | `minutes` |
|---|---|---|---|---|
| whole | 5 corners | 667 (ff_cold) | 21.6 | 80 |
| whole_late | 5 corners | 360 (ff_cold_hi18) | 11.6 | 40 |
| whole_missing | 5 corners | 237 (ff_cold_hi18) | 7.7 | 40 |
| whole_missing_high | 5 corners | 222 (ff_hot) | 7.2 | 40 |
| detector_mc | 40 samples at tt | 44 a sample | 1.4 | 10 |
| bias_mc | 40 samples at tt | 2 a sample | 0.1 | default |
| driver | 5 corners, and 5 for its fault | 41 | 1.3 | default |
| driver_startup | 5 corners | 139 (ff_cold_hi18) | 4.5 | 20 |
| driver_loop | 5 corners | too short for the 5 s sampling of `ps` | under 0.2 | default |
| model | tt, nine decks at once | 860 in all, alone | 27.8 | 85 |
| model_fit | tt, and tt for its fault | 116 in all, alone | 3.7 | 15 |
| logic | one run, and one for its fault | 45, alone | 1.5 | 10 |
| flow | one run | 155, alone (285 under load) | 5.0 (9.2) | 20 |
| core (pa_core) | 5 corners | 30 | 1.0 | default |
| dac (bias_dac) | 5 corners, and 5 for its fault | 3 | 0.1 | default |

Before the changes in the design notes ("CI time"), one whole run at ff_cold took more than
1150 CPU-seconds here without finishing, the late carrier bench about 700 and each missing
carrier bench about 520, and the logic bench 403 CPU-seconds with eight processes at once.

### Range crossings

The whole bench at the four crossings (`signoff sim benches/crossings.toml whole --corner
ss_hot_low,ff_hot_low,ss_rc_low,rails_crossed --samples 0`, extracted core, outside CI, run
beside other jobs on 8 cores):

| Crossing | Code | dBm | Worst (dB) | Step (dB) | Efficiency (%) | H2 / H3 (dBc) | VDS (V) | Code room (dB) | Code margin (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 27 | −0.04 | 0.19 | 0.15 | 23.0 | −33.9 / −32.8 | 1.55 | 0.15 | −0.12 |
| ff_hot_low | 23 | −0.03 | 0.24 | 0.21 | 23.1 | −25.5 / −25.8 | 1.62 | 1.11 | 0.84 |
| ss_rc_low | 27 | 0.16 | 0.30 | 0.14 | 24.7 | −28.0 / −30.7 | 1.62 | 0.14 | −0.14 |
| rails_crossed | 19 | 0.00 | 0.27 | 0.27 | 26.2 | −23.5 / −30.2 | 1.65 | 2.54 | 2.26 |

The code margin is the code room less 3σ of the threshold error (0.277 dB, `detector_mc` in the
CI run). Every crossing lands inside the window and meets the power, efficiency, harmonic and
stress limits, and H2 is at most −23.5 dBc. ss_hot_low and ss_rc_low land at code 27 and miss
the code margin by 0.12 and 0.14 dB, so with the strong corners at code 9 the landings span
codes 9 to 27 (E1, open). The block runs of `make crossings` (pa, dac, detector_mc and
comparator at the crossings) were not rerun on this driver, and their table in the datasheet
predates it.

### Whole-bench mismatch

`signoff sim benches/mismatch.toml whole --corner ff_cold_hi18` (the ff_cold_hi18 half of
`make mismatch`, 8 fixed-seed mismatch samples and the nominal run, extracted core, outside CI,
run beside other jobs on 8 cores). Every sample finished. The sample that had stopped on a
timestep error in the forced-code window of the old bench's second wake-up now runs through
(sample 3).

| Sample | Code | dBm | Worst (dB) | H2 / H3 (dBc) | Efficiency (%) | VDS (V) | Code room (dB) |
|---|---|---|---|---|---|---|---|
| nominal | 9 | −0.21 | 0.60 | −21.5 / −23.9 | 22.2 | 1.87 | 0.039 |
| 1 | 9 | −0.23 | 0.62 | −21.5 / −23.9 | 22.2 | 1.87 | 0.040 |
| 2 | 9 | −0.23 | 0.62 | −21.5 / −23.9 | 22.2 | 1.87 | 0.040 |
| 3 | 9 | −0.16 | 0.54 | −21.7 / −23.8 | 22.3 | 1.88 | 0.039 |
| 4 | 10 | 0.22 | 0.53 | −22.0 / −23.7 | 23.4 | 1.87 | 0.325 |
| 5 | 10 | 0.24 | 0.57 | −22.1 / −23.7 | 23.5 | 1.87 | 0.339 |
| 6 | 9 | −0.17 | 0.57 | −21.6 / −23.9 | 22.3 | 1.88 | 0.040 |
| 7 | 9 | −0.20 | 0.57 | −21.6 / −23.9 | 22.3 | 1.87 | 0.038 |
| 8 | 9 | −0.17 | 0.55 | −21.6 / −23.9 | 22.3 | 1.88 | 0.038 |

Every sample lands at code 9 or 10 within 0 dBm ± 1 dB, with its worst landing within 0.62 dB,
H2 at or below −21.5 dBc and VDS at most 1.88 V. The code room of the samples at code 9 is
0.038 to 0.040 dB, less than 3σ of the threshold error (code_margin_db, open). The ss_cold half
was not rerun on this driver: its eight samples (extracted core, old driver and old bench)
landed at codes 24 and 25 within −0.10 to +0.25 dBm with a worst landing of at most 0.41 dB
and H2 at or below −31.1 dBc.

### Supply and temperature sweep

`make sweep` on this tree covers six process corners (tt, tt with resistors and capacitors
low, and ss and ff with both low and with both high) at three vdd_pa, two vdd18 and three
temperatures, 108 points of the model with the FSM in Icarus. Each point is fitted from its
own block runs (schematic blocks and the extracted core). It ran for 82 min beside the
recording runs above. The model has no threshold error, so these landings trip exactly at
0 dBm. The table is in `doc/sweep.rst`.

- Landing: every point lands unclipped inside codes 8 to 25, within −0.40 to 0.00 dBm, and
  within 0.81 dB one code step away (tt, 1.05 V, vdd18 1.98 V, −20 °C).
- Efficiency: at least 20.3 % (ff_rc_high, 1.05 V, 1.98 V, 85 °C), below 22 % at 11 points.
- H2: 28 of the 108 points miss −20 dBc, and these are the only misses (80 points met). The
  misses lie at −20 or 27 °C and mostly with resistors and capacitors low, at both vdd18
  levels, so the vdd18 dependence has gone and the cold die with low capacitors remains. The
  worst is −17.5 dBc (ss_rc_low, 1.05 V, 1.98 V, −20 °C). Before the driver change 32 points
  missed, every one at vdd18 1.98 V or −20 °C, worst −16.8 dBc.
- H3: at most −23.1 dBc (ff_rc_low, 1.05 V, 1.62 V, −20 °C).

Worst sweep points on the whole bench (`signoff sim benches/sweep.toml whole --corner P --at
vdd=V --at vdd18=V --at temp=T --samples 0`, extracted core, outside CI, one run each, or the
CI run at the same conditions):

| Row | Point (process, vdd_pa, vdd18, temp) | Model code / figure | Whole code | dBm | Worst (dB) | Eff. (%) | H2 / H3 (dBc) | VDS (V) | Code room (dB) |
|---|---|---|---|---|---|---|---|---|---|
| Worst landing | tt, 1.05, 1.98, −20 | 10 / 0.81 dB | 12 | 0.19 | 0.50 | 24.5 | −21.4 / −27.4 | 1.77 | 0.89 |
| Efficiency | ff_rc_high, 1.05, 1.98, 85 | 17 / 20.3 % | 18 | −0.13 | 0.37 | 20.3 | −28.3 / −26.3 | 1.74 | 2.03 |
| Lowest code, stress, H3 | ff_rc_low, 1.05, 1.62, −20 | 8 / −23.1 dBc | 10 | 0.14 | 0.46 | 23.2 | −22.0 / −23.7 | 1.87 | 0.33 |
| Lowest code, stress | ff_rc_low, 1.05, 1.98, −20 (ff_cold_hi18, CI) | 8 | 9 | −0.21 | 0.60 | 22.2 | −21.5 / −23.9 | 1.87 | 0.04 |
| Low code, stress | ff_rc_high, 1.05, 1.98, −20 | 9 | 9 | −0.24 | 0.62 | 21.3 | −25.1 / −25.5 | 1.80 | 0.04 |
| H2 | ss_rc_low, 1.05, 1.98, −20 | 13 / −17.5 dBc | 15 | −0.02 | 0.32 | 24.9 | −18.9 / −31.4 | 1.72 | 1.75 |
| H2 (earlier worst) | tt_rc_low, 1.00, 1.98, −20 | 13 / −18.6 dBc | 14 | 0.06 | 0.36 | 26.0 | −19.6 / −28.2 | 1.70 | 1.43 |

The whole bench confirms the H2 miss at a cold die with the capacitors low (−18.9 and
−19.6 dBc, listed), and every other row holds at the points run. The whole bench lands one
to two codes above the model, because the model follows the pa circuit, which reads about
0.3 dB high. The highest landing, code 25 at ss with 0.95 V, 1.62 V and 85 °C, is the
ss_hot_low crossing (code 27 on the whole bench, above).

### Bias path with an RF-driven foot

The plan in `doc/architecture.rst` replaced the static foot by a two-finger foot AC-coupled to
the gate, with a 30-unit pedestal and R_B halved. It was reviewed (B1 to B4 in
`doc/design_review.rst`), built and drawn (DRC clean, LVS match). On the schematic pa bench the
five CI corners landed within codes 12.6 to 20.9 at 0.15 to 0.21 dB a code. On the extracted
core (whole bench, outside CI) tt landed at code 13, ff_cold at 9 and ff_cold_hi18 at 7 (code
room −0.35 dB), ss_cold clipped with every decision low, and ff_hot stopped on a timestep
error. The foot clamps the gate's peak, so the weak corners saturate near 0 dBm. The path was
not kept, and E1 stays open with its three attempts in the design notes.

## Getting started

```
make pa      # whole amplifier from enable at tt, 27 °C, beside the design map's prediction
make test    # unit tests, FSM test, then signoff run on every configuration in signoff/
```

## Make targets

| Target | What it does |
|---|---|
| `make designmap POUT=0 VDD=1.0 QIND=10 CORNER=tt` | prints the efficiency design map, its chosen point and the built stage's prediction at every CI corner, and writes `build/designmap/CORNER.json` and `doc/plots/designmap_eta_CORNER.png`; when no point holds the stress rule, the reach rule and 22 % efficiency at every corner, it marks the point with the highest worst-corner efficiency among those that hold VDS and VGD at 1.85 V and reach the calibrated target everywhere, and prints each rule that point misses and by how much; it fails when a run fails, a table cannot be read, no point reaches 22 % at the map's corner, or no point qualifies as a compromise |
| `make pa CORNER=tt TEMP=27` | runs the whole bench at one corner (`ss`, `ff`, or a CI corner name) and prints code, power, harmonics, efficiency and stress beside the map's chosen point and the built stage's prediction |
| `make rtl` | compiles the FSM for the d_cosim runs |
| `make logic` | runs the FSM's self-checking bench around the model with every corner's parameter file, and its reset test, into `build/logic` |
| `make flow` | takes the FSM through the stock OpenROAD flow for sky130hd into `build/flow` and prints the routed slack at the slow and fast corners and the violations |
| `make crossings` | runs the pa, dac, detector_mc and comparator benches once at the range crossings of `benches/crossings.toml` |
| `make test` | pytest, the FSM's Icarus test, then `signoff run` on every configuration in `signoff/` (adamant_wren, bias_dac, pa_core) |
| `make layout-gds` | draws pa_core in Magic into `build/layout/pa_core.gds` when it is missing or older than `layout/pa_core.tcl` or `spice/pa_core.spice`; every target that simulates depends on it |
| `make layout` | draws the core, runs `signoff run signoff/pa_core.toml` (DRC, LVS, extraction and its row), then the whole bench at tt on the extraction beside the schematic |
| `make mismatch` | the whole bench with 8 fixed-seed mismatch samples at each of ss_cold and ff_cold_hi18 (`benches/mismatch.toml`), outside CI |
| `make model CORNER=tt` | fits the real-number model from block runs at one corner and compares it with the transistor pa circuit at every code (`model` bench) |
| `make model-params` | fits the model at the five CI corners and writes `model/params/CORNER.txt`, which the logic bench reads |
| `make sweep` | the model with the FSM over vdd_pa 0.95/1.0/1.05 V, vdd18 1.62/1.98 V and −20/27/85 °C at six process corners (tt and tt with resistors and capacitors low, ss with both high and both low, ff with both low and both high); writes `doc/sweep.rst` and `doc/plots/sweep_landing.png`, outside CI |
| `make datasheet` | runs the model bench at the five CI corners and draws the datasheet's curves for the five CI corners into `doc/plots/`, outside CI |

The design map plots in `doc/plots/` are generated by `make designmap` at tt, ss_cold and ff_hot;
the tt plot was redrawn with its compromise point marked, and the other two predate that change. `doc/plots/pa_core_layout.png` is drawn by `layout/plot_layout.py` (run through `$PYTHON_EXE`, which has
the klayout module) from the drawn core. `pout_vs_code.png`, `efficiency_vs_pout.png` and
`harmonics_vs_code.png` are drawn by `make datasheet` (`scripts/plot_datasheet.py`), and
`sweep_landing.png` with `doc/sweep.rst` by `make sweep` (`scripts/sweep.tcl`). All are committed
with their generators.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Tcl 8.6 with tcllib, Python 3 with
NumPy, Matplotlib and pytest, GNU make, Magic, Netgen and KLayout, the SKY130 kit under
`$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (with its Yosys and OpenROAD), and `signoff`, the
project's sign-off command. `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list. `.ci/run` installs the
Python packages (and Magic and Netgen from Debian where they are missing) and runs `make test`.

## Documents

- `doc/datasheet.rst`: the datasheet, with ports, operating conditions, calibration timing,
  every row at each corner, and the main curves.
- `doc/design_review.rst`: the review findings with the test or run that covers each.
- `doc/design_notes.rst`: failures met while building, with cause and fix.
