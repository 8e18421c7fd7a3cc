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
| en | input | vdd18 logic | wake-up enable, asynchronous to clk |
| clk | input | vdd18 logic | 10 MHz calibration clock |
| vref | input | 1.20 V | detector and DAC reference |
| code_in[4:0], code_load | input | vdd18 logic | code override for production test |
| code[4:0], done, clipped | output | vdd18 logic | calibrated code, completion, target out of reach |
| vdd_pa | supply | 1.0 V ±5 % | drain and driver rail |
| vdd18 | supply | 1.8 V ±10 % | DAC, detector, comparator and logic |
| vss | ground | | |

## Results

The table below comes from two runs on this tree in ngspice 45. The extracted column is the
`signoff run` of `.ci/run` on a clean clone (commit ae43fcc, 44.7 min on 8 cores), in which pa_core is the
capacitance extraction of the drawn core and every other block is schematic. The schematic
column is `signoff sim signoff/adamant_wren.toml whole --schematic` at the five corners
(estimated wire loads between blocks). No figure in this table comes from the model.

| Figure | Limit | tt sch / ext | ss_cold sch / ext | ff_hot sch / ext | ff_cold sch / ext | ff_cold_hi18 sch / ext |
|---|---|---|---|---|---|---|
| Final code | 8 to 30 | 15 / 16 | 19 / 24 | 17 / 18 | 9 / 10 | 8 / 9 |
| Output power (dBm) | 0 ± 1 | 0.05 / −0.09 | 0.01 / 0.09 | −0.09 / −0.20 | −0.02 / 0.01 | −0.15 / 0.02 |
| Worst landing within one code step (dB) | ≤ 1 | 0.38 / 0.36 | 0.26 / 0.24 | 0.39 / 0.42 | 0.41 / 0.32 | 0.49 / 0.38 |
| Efficiency from the 1.0 V rail (%) | ≥ 20 | 25.7 / 25.0 | 27.2 / 24.7 | 21.4 / 20.2 | 22.1 / 21.7 | 22.7 / 23.5 |
| Peak drain-source voltage from enable (V) | ≤ 1.95 | 1.66 / 1.75 | 1.64 / 1.61 | 1.79 / 1.74 | 1.84 / 1.78 | 1.93 / 1.89 |
| Peak gate-drain voltage from enable (V) | ≤ 1.95 | 1.36 / 1.33 | 1.15 / 1.11 | 1.43 / 1.40 | 1.54 / 1.48 | 1.58 / 1.51 |
| Second harmonic (dBc) | ≤ −20 | −21.7 / −21.2 | −26.1 / −31.6 | −28.1 / −27.8 | −27.5 / −27.0 | −20.3 / −20.0 |
| Third harmonic (dBc) | ≤ −20 | −25.1 / −29.7 | −29.9 / −32.2 | −24.2 / −26.4 | −22.7 / −24.9 | −21.8 / −25.1 |
| Enable to final code (ns) | ≤ 1000 | 790 / 790 | 790 / 790 | 790 / 790 | 790 / 790 | 790 / 790 |
| Total supply power (mW) | ≤ 7 at tt | 4.14 / 4.12 | 3.84 / 4.29 | 4.75 / 4.91 | 4.68 / 4.80 | 4.52 / 4.52 |
| Code room after bias 3σ (dB) | ≥ 0 | 1.88 / 1.79 | 2.39 / 0.63 | 2.29 / 1.95 | 0.04 / 0.32 | −0.29 / 0.04 |

On the extracted core every binding row is met at the five corners, with little margin in
efficiency at ff_hot (20.2 %) and in H2 and code room at ff_cold_hi18. The same CI run gives:

- Threshold error (`detector_mc`, 40 fixed-seed samples at tt): σ 0.092 dB, 0.29 dB as 3σ
  about the mean. The detector bench with −22 dBc of H2 or H3 at four phases moves the trip by
  −0.162 to +0.186 dB over the five corners (schematic), against a ±0.06 dB budget (open).
- Goals: worst landing plus 3σ is 0.42 + 0.28 = 0.70 dB (met); the code margin is
  0.04 − 0.28 = −0.24 dB at ff_cold_hi18 (open).
- Carrier faults: a search with no carrier ends clipped at code 8 at every corner, and a
  carrier arriving afterwards gives at most 1.87 V of VDS (ff_cold_hi18, rf_in held high). A
  carrier 400 ns after en gives 2.03 V at ff_cold_hi18 and 2.00 V at ff_cold (open).
- Model agreement 0.172 dB at tt (row met), the model's code step 20.9 mV at tt, logic bench
  0 failures and 0 unknown outputs over the five corners' parameter files.
- vdd18 and the driver, whole bench at tt, 1.0 V, −20 °C (extracted core, trip +0.20 dB):
  code 14, −0.06 dBm, H2 −22.1 dBc at vdd18 1.62 V, and code 13, −0.05 dBm, H2 −19.1 dBc at
  1.98 V. The driver still takes en at the vdd18 level (three attempts in the design notes,
  open). The DAC's fitted step moves +2.2 % between vdd18 1.62 and 1.98 V at tt, −20 and 85 °C,
  and its offset −0.2 and −0.5 % (`dac` bench).
- The design map's built-stage prediction at tt (`make designmap CORNER=tt`, final Cp) is
  24.8 % against 25.0 % on the whole bench; with efficiency held at every corner the tt map
  finds no point of its own.

### Range crossings

`make crossings` on this tree, extracted core, outside CI (pa bench at fixed codes, dac,
detector_mc without samples, comparator). The pa bench runs were repeated once on their own,
because the first ones timed out on a loaded machine. The code of 0 dBm is interpolated by
hand between the pa bench's codes 8, 12, 16, 20, 24, 28 and 31, so it is an estimate and no row
judges it. The pa bench reads about 0.3 dB above the whole bench at the same code, so the whole
bench lands one to two codes higher.

| Crossing | 0 dBm near code (pa bench) | Efficiency there (%) | H2 there (dBc) | DAC smallest step (mV) | Detector trip error (dB) |
|---|---|---|---|---|---|
| ss_hot_low (ss, 0.95 V, 85 °C, RC high) | 25.5 | 23.3 | −31.8 | 18.2 | −0.08 |
| ff_hot_low (ff, 0.95 V, 85 °C, RC low) | 20.6 | 23.8 | −22.4 | 21.0 | +0.08 |
| ss_rc_low (ss, 0.95 V, −20 °C, RC low) | 21.1 | 25.3 | −24.1 | 16.1 | +0.16 |
| rails_crossed (tt, 0.95 V, vdd18 1.98 V) | 17.6 | 27.4 | −20.4 | 19.4 | +0.04 |

The whole bench at the four crossings (`signoff sim benches/crossings.toml whole --samples 0`,
extracted core, outside CI, 24 min on 4 cores):

| Crossing | Code | dBm | Worst (dB) | Step (dB) | Efficiency (%) | H2 / H3 (dBc) | VDS (V) | Code room (dB) | Code margin (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 27 | −0.04 | 0.17 | 0.14 | 22.7 | −35.7 / −32.5 | 1.56 | 0.13 | −0.15 |
| ff_hot_low | 23 | 0.07 | 0.26 | 0.19 | 24.2 | −24.5 / −26.6 | 1.62 | 1.01 | 0.73 |
| ss_rc_low | 25 | 0.10 | 0.29 | 0.19 | 25.4 | −28.1 / −30.1 | 1.65 | 0.58 | 0.30 |
| rails_crossed | 19 | 0.07 | 0.32 | 0.25 | 27.4 | −21.4 / −32.8 | 1.64 | 2.36 | 2.08 |

The code margin is the code room less 3σ of the threshold error (0.28 dB, `detector_mc` in the
CI run). Every crossing lands inside the window and meets the power, efficiency, harmonic and
stress limits. ss_hot_low lands at code 27 and misses the code margin by 0.15 dB, so with
ff_cold_hi18 at code 9 the landings span codes 9 to 27 (E1, open).

### Whole-bench mismatch

`make mismatch` on this tree, extracted core (`signoff sim benches/mismatch.toml whole`,
8 fixed-seed mismatch samples at each of ss_cold and ff_cold_hi18, outside CI, 51 min on
8 cores with the machine otherwise near idle). Fifteen of the sixteen samples finished.
ff_cold_hi18 sample 3 landed at code 9 (VDS 1.88 V up to then) and then stopped at 1.542 µs,
inside the forced-code window after the second wake-up, with a timestep too small at the
enable source. Its power, worst landing and code room were not measured, so the mismatch rows
are not measured and the sample stays listed.

| Sample | ss_cold code | dBm | worst (dB) | H2 (dBc) | ff_cold_hi18 code | dBm | worst (dB) | H2 (dBc) | VDS (V) |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 24 | 0.09 | 0.24 | −31.6 | 9 | 0.02 | 0.38 | −20.0 | 1.89 |
| 1 | 24 | 0.09 | 0.24 | −33.0 | 9 | −0.03 | 0.40 | −20.2 | 1.88 |
| 2 | 25 | 0.25 | 0.41 | −31.1 | 9 | 0.06 | 0.42 | −19.9 | 1.88 |
| 3 | 24 | 0.02 | 0.18 | −31.3 | 9 | stopped | | | 1.88 |
| 4 | 24 | 0.17 | 0.31 | −32.6 | 9 | 0.08 | 0.48 | −20.1 | 1.89 |
| 5 | 25 | 0.14 | 0.31 | −33.4 | 9 | −0.10 | 0.46 | −20.0 | 1.88 |
| 6 | 24 | 0.06 | 0.21 | −31.9 | 9 | −0.04 | 0.41 | −20.1 | 1.88 |
| 7 | 24 | 0.20 | 0.34 | −33.7 | 9 | 0.06 | 0.44 | −20.3 | 1.89 |
| 8 | 24 | 0.16 | 0.32 | −34.3 | 9 | 0.07 | 0.43 | −20.4 | 1.89 |

Every sample lands inside codes 8 to 30 (24 or 25 at ss_cold, 9 at ff_cold_hi18), and every
measured one within 0 dBm ± 1 dB with its worst landing within 0.48 dB. The code room stays
0.50 to 0.66 dB at ss_cold and 0.036 to 0.040 dB at ff_cold_hi18, which is less than 3σ of the
threshold error (code_margin_db, open). ff_cold_hi18 sample 2 misses the H2 limit at
−19.9 dBc, at the corner whose nominal H2 is −20.0 dBc (E2, open). The efficiency of the
samples lies between 24.2 and 25.2 % at ss_cold and 23.1 and 23.8 % at ff_cold_hi18.

### Supply and temperature sweep

`make sweep` on this tree covers six process corners (tt, tt with resistors and capacitors
low, and ss and ff with both low and with both high) at three vdd_pa, two vdd18 and three
temperatures, 108 points of the model with the FSM in Icarus. Each point is fitted from its
own block runs (schematic blocks and the extracted core). The block runs took 63 min on 6 cores and the FSM 15 min, which was run
again from the same fits with `--fits` after a folder-matching error (design notes). The model
has no threshold error, so these landings trip exactly at 0 dBm. The table is in
`doc/sweep.rst`.

- Landing: every point lands unclipped inside codes 8 to 25, within −0.34 to 0.00 dBm, and
  within 0.73 dB one code step away (tt_rc_low, 1.05 V, vdd18 1.62 V, −20 °C).
- Efficiency: at least 20.8 % (ff_rc_high, 1.05 V, 1.62 V, 85 °C), below 22 % at 9 points.
- H2: 32 of the 108 points miss −20 dBc, every one at vdd18 1.98 V or at −20 °C. The worst is
  −16.8 dBc (ss_rc_low, 1.05 V, 1.98 V, −20 °C). These are the only misses (76 points met).
- H3: at most −22.6 dBc (ff_rc_low, 1.05 V, 1.62 V, −20 °C).

The worst sweep point of each row was run on the whole bench (`signoff sim benches/sweep.toml
whole --corner P --at vdd=V --at vdd18=V --at temp=T --samples 0`, extracted core, outside CI,
one run each). Three of the points are CI corners or crossings, whose runs are cited. The model
has no VDS, so the stress points are the two with the lowest code. Five points share the
highest code (25), and the one run is the ss_hot_low crossing.

| Row | Point (process, vdd_pa, vdd18, temp) | Model code / figure | Whole code | dBm | Worst (dB) | Eff. (%) | H2 / H3 (dBc) | VDS (V) | Code room (dB) |
|---|---|---|---|---|---|---|---|---|---|
| Worst landing | tt_rc_low, 1.05, 1.62, −20 | 11 / 0.73 dB | 13 | 0.11 | 0.46 | 23.7 | −21.3 / −25.4 | 1.79 | 1.33 |
| Largest power error | ff_rc_high, 0.95, 1.62, −20 | 12 / −0.34 dBm | 14 | 0.16 | 0.42 | 25.6 | −25.2 / −26.8 | 1.59 | 1.24 |
| Lowest code, stress | ff_rc_low, 1.05, 1.98, −20 (ff_cold_hi18, CI) | 8 | 9 | 0.02 | 0.38 | 23.5 | −20.0 / −25.1 | 1.89 | 0.04 |
| Lowest code, stress | ff_rc_high, 1.05, 1.98, −20 | 8 | 9 | 0.00 | 0.39 | 22.7 | −22.9 / −26.8 | 1.80 | 0.04 |
| Highest code | ss_rc_high, 0.95, 1.62, 85 (ss_hot_low crossing) | 25 | 27 | −0.04 | 0.17 | 22.7 | −35.7 / −32.5 | 1.56 | 0.13 |
| Efficiency | ff_rc_high, 1.05, 1.62, 85 (ff_hot, CI) | 18 / 20.8 % | 18 | −0.20 | 0.42 | 20.2 | −27.8 / −26.4 | 1.74 | 1.95 |
| H2 | ss_rc_low, 1.05, 1.98, −20 | 13 / −16.8 dBc | 15 | 0.05 | 0.35 | 25.5 | −18.0 / −33.4 | 1.73 | 1.71 |
| H3 | ff_rc_low, 1.05, 1.62, −20 | 9 / −22.6 dBc | 10 | 0.05 | 0.38 | 22.7 | −22.4 / −23.5 | 1.86 | 0.34 |

The whole bench confirms every row's worst point: the landing, power, efficiency (20 %),
H3 and stress limits hold, and the H2 miss at vdd18 1.98 V with a cold die is confirmed
(−18.0 dBc, E2, open). An earlier confirmation at tt_rc_low, 1.0 V, 1.98 V, −20 °C gave code 13
and H2 −17.8 dBc. The whole bench lands one to two codes above the model, because the model
follows the pa circuit, which reads about 0.3 dB high. Both lowest-code points keep only
0.04 dB of code room, less than 3σ of the threshold error (code_margin_db, open), and their
steps are 0.37 and 0.39 dB against the 0.25 dB budget (E1, open).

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
