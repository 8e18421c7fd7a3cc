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
                            │ R_F ─ R_B‖C_B ─ RF foot  │               Cp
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

ss_hot_low is the weakest point of the range. With the pa bench's offset its whole-bench
landing lies near code 27, inside the window, but its room to code 30 is near the 3σ of bias
mismatch, so it stays listed.

### Whole-bench mismatch

`make mismatch` on this tree, extracted core (`signoff sim benches/mismatch.toml whole`,
8 fixed-seed mismatch samples at each of ss_cold and ff_cold_hi18, outside CI). Eight of the
sixteen samples did not finish within the bench's 40 minutes, because the machine was running
the sweep and the crossings at the same time (about three processes a core). They are listed
as not run; they were not rerun for lack of time.

| Sample | ss_cold code | dBm | worst (dB) | code room (dB) | ff_cold_hi18 code | dBm | worst (dB) | code room (dB) |
|---|---|---|---|---|---|---|---|---|
| nominal | 24 | 0.09 | 0.24 | 0.63 | 9 | 0.02 | 0.38 | 0.04 |
| 1 | 24 | 0.09 | 0.24 | 0.63 | not run | | | |
| 2 | 25 | 0.25 | 0.41 | 0.50 | not run | | | |
| 3 | 24 | 0.02 | 0.18 | 0.64 | not run | | | |
| 4 | 24 | 0.17 | 0.31 | 0.58 | not run | | | |
| 5 | 25 | 0.14 | 0.31 | 0.52 | not run | | | |
| 6 | 24 | 0.06 | 0.21 | 0.66 | not run | | | |
| 7 | not run | | | | 9 | 0.06 | 0.44 | 0.04 |
| 8 | not run | | | | 9 | 0.07 | 0.43 | 0.04 |

Every sample that ran lands inside codes 8 to 30, within 0 dBm ± 1 dB and with its worst
landing within 0.44 dB. The code room of the row is computed from the bias_mc rows' spread,
not from the sample, so it moves only with the landing's code and step.

### Supply and temperature sweep

`make sweep` was widened to six process corners (tt and ss with resistors and capacitors low
added), 108 points of the model with the FSM in Icarus. The model has no threshold error, so
these landings trip exactly at 0 dBm. On this tree the sweep did not complete: the model_fit
block runs finished at 100 of the 108 points (the six ss_rc_high points at 85 °C and two
ss_rc_low points at −20 °C, 0.95 V timed out on the loaded machine), so `make sweep` stopped
and `doc/sweep.rst` still holds the earlier 72-point run. The FSM around the model was then run
by hand, with the sweep's own bench (`benches/sweep_tb.sv`), at 48 of the fitted points (all
of tt and tt_rc_low, 12 of ss_rc_high). The ss_rc_low, ff_rc_low and ff_rc_high rows were not
evaluated.

- Landing: every one of the 48 points lands inside codes 8 to 30 within 0 dBm ± 1 dB. The lowest
  code is 10 (tt and tt_rc_low, 1.05 V, vdd18 1.98 V, −20 °C), and the largest worst landing
  within one code step 0.73 dB (tt_rc_low, 1.05 V, 1.62 V, −20 °C).
- Efficiency: at least 22.1 % (ss_rc_high, 1.05 V, 1.62 V, 27 °C).
- H2: 19 of the 48 points miss −20 dBc, every one at vdd18 1.98 V or, with resistors and
  capacitors low, at −20 °C. The worst is −17.0 dBc at tt_rc_low, 1.0 V, 1.98 V, −20 °C.
- H3: at most −24.0 dBc.

Confirmation on the whole bench (extracted core, outside CI), at the worst H2 point, tt_rc_low,
1.0 V, vdd18 1.98 V, −20 °C: code 13, −0.16 dBm, worst landing 0.50 dB, 26.0 %, H2 −17.8 dBc,
H3 −30.8 dBc, VDS 1.71 V. The H2 miss is confirmed (it follows the driver's vdd18 path, E2). The
worst points of the other rows were not confirmed on the whole bench in this run.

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
| `make designmap POUT=0 VDD=1.0 QIND=10 CORNER=tt` | prints the efficiency design map, its chosen point and the built stage's prediction at every CI corner, and writes `build/designmap/CORNER.json` and `doc/plots/designmap_eta_CORNER.png`; it fails when no point holds the stress rule and 22 % efficiency at every corner |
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

The design map plots in `doc/plots/` are generated by `make designmap` at tt, ss_cold and ff_hot.
At ff_cold the map finds no point within its 10000 stress checks that meets the rules at every
corner, so `make designmap CORNER=ff_cold` fails and draws no plot. `doc/plots/pa_core_layout.png` is drawn by `layout/plot_layout.py` (run through `$PYTHON_EXE`, which has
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
