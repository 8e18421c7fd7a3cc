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
                            │ R_F ─ R_B ─ bias foot    │               Cp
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

Two runs on this tree in ngspice 45 give the table below. The schematic column is `signoff sim
signoff/adamant_wren.toml whole --schematic` at the four corners (transistor level, estimated wire
loads between blocks). The extracted column is `signoff sim signoff/adamant_wren.toml whole`, in
which pa_core is the capacitance extraction of the drawn core and every other block is schematic,
as `make test` runs it in CI. No figure in this table comes from the model. The datasheet
(`doc/datasheet.rst`) gives every row with its run, the main curves and the model's figures.

| Figure | Limit | tt sch / ext | ss_cold sch / ext | ff_hot sch / ext | ff_cold sch / ext |
|---|---|---|---|---|---|
| Final code | 8 to 30 | 14 / 16 | 19 / 25 | 17 / 17 | 8 / 9 |
| Output power (dBm) | 0 ± 1 | −0.07 / 0.01 | 0.02 / 0.08 | 0.02 / −0.16 | −0.28 / −0.37 |
| Worst landing within one code step (dB) | ≤ 1 | 0.37 / 0.28 | 0.26 / 0.26 | 0.31 / 0.46 | 0.63 / 0.78 |
| Efficiency from the 1.0 V rail (%) | ≥ 20 | 25.5 / 25.4 | 27.6 / 24.8 | 22.1 / 21.7 | 21.5 / 20.7 |
| Peak drain-source voltage from enable (V) | ≤ 1.95 | 1.68 / 1.76 | 1.63 / 1.59 | 1.87 / 1.83 | 1.84 / 1.79 |
| Peak gate-drain voltage from enable (V) | ≤ 1.95 | 1.34 / 1.31 | 1.15 / 1.11 | 1.39 / 1.38 | 1.54 / 1.50 |
| Second harmonic (dBc) | ≤ −20 | −20.8 / −20.7 | −24.6 / −30.5 | −20.8 / −21.3 | −26.5 / −25.6 |
| Third harmonic (dBc) | ≤ −20 | −25.4 / −30.0 | −30.4 / −32.2 | −22.8 / −26.0 | −22.8 / −25.2 |
| Enable to final code (ns) | ≤ 1000 | 790 / 790 | 790 / 790 | 790 / 790 | 790 / 790 |
| Total supply power (mW) | ≤ 7 at tt | 4.03 / 4.12 | 3.77 / 4.24 | 4.77 / 4.67 | 4.51 / 4.58 |
| Code room after bias 3σ (dB) | ≥ 0 | 1.43 / 1.78 | 2.31 / 0.55 | 2.25 / 2.31 | −0.30 / 0.04 |

On the extracted core every binding row is met at the four corners, and each corner lands on the
code just below its crossing of the detector's trip. The driver chain is sized for the
extraction's wiring at cpl and the gate, so on the schematic, which carries only estimated wire
loads, ff_cold is stronger and lands at code 8 with a code room of −0.30 dB. That schematic
figure is a listed miss; CI judges the extracted core. Open items, each with its figure, are in
`signoff/pending`. Other figures:

- Goals on the extracted core: the calibrated power budget (worst landing plus 3σ of the
  threshold error) is 0.78 + 0.45 = 1.23 dB against 1.0 dB, and the code margin (code room less
  3σ of the threshold error) is 0.04 − 0.45 = −0.41 dB at ff_cold. Both are open.
- Detector and comparator threshold error, 40 mismatch samples at tt (`detector_mc`, CI): σ
  0.150 dB, 0.52 dB as 3σ about the mean, against 0.6 dB. The detector bench with −22 dBc of
  H2 or H3 at four phases moves the trip by −0.135 to +0.061 dB over five conditions.
- rf_in takes 0.033 to 0.077 mW over the corners in the whole bench (`rf_in_drive_mw`, extracted).
- With the carrier missing through the search, every corner ends clipped at code 16. At ff_cold
  on the extracted core VDS reaches 1.78 V with rf_in idling low and 1.88 V idling at vdd_pa. A
  carrier that starts 400 ns after en (`whole_late`) leaves ff_cold at code 24 with 1.99 V,
  outside the port rule and listed.
- The design map at tt (`make designmap`, map model with the driver bench's power and gate swing
  on the extracted core) chooses W 53.5 µm, 2.38 nH and VGB 0.825 V and predicts 21.3 % with
  1.32 mW of driver, against 25.4 % for the built 40 µm stage with 3.75 nH on the whole bench
  (extracted). The built stage is not the map's point (reasons in `doc/design_notes.rst`).
- The FSM through the stock OpenROAD flow for sky130hd at a 100 ns clock with a 5 % derate
  (`signoff sim signoff/adamant_wren.toml flow`, routed): the worst slack is 0.764 ns at the slow
  corner (ss, 100 °C, 1.60 V) and 0.101 ns at the fast corner (ff, −40 °C, 1.95 V), both on hold,
  with no routing or antenna violation. Setup slack is 43 ns at both corners.
- The real-number model (`model/pa_model.sv`, parameters fitted from block runs at the same
  corner) agrees with the transistor pa circuit within 0.061 dB at tt over codes 5 to 31
  (`signoff sim signoff/adamant_wren.toml model`, extracted core), and within 0.110, 0.203 and
  0.237 dB at ss_cold, ff_hot and ff_cold (`make datasheet`, no row there).
- The FSM around the model (`logic` bench, four corners' parameter files, 37 cases) has no
  failed check and no unknown output after reset.
- `make sweep` runs the model with the FSM over vdd_pa, vdd18 and temperature at four process
  corners (72 points, model only); the table is `doc/sweep.rst`. Every point lands within
  0 ± 1 dB, but with vdd18 at 1.98 V and a cold die the DAC's larger step puts the landing
  two to three codes lower, where H2 is higher. The whole bench on the extracted core confirms
  it at tt, 1.0 V, vdd18 1.98 V, −20 °C (code 12, H2 −18.5 dBc) and at ff with resistors and
  capacitors low, 1.05 V, 1.98 V, −20 °C (code 8, H2 −19.3 dBc, code room −0.30 dB). No CI
  corner has that combination; both are listed as open.
- The stretch rows are missed: 25.4 % at tt against 30 %, and H2 −20.7 dBc at tt against
  −25 dBc (extracted). H3 meets −25 dBc at every corner.

### Range crossings

`make crossings` on the extracted core (pa bench at fixed codes, dac, detector_mc without
samples, comparator). The code of 0 dBm and the code margin are interpolated by hand between the
pa bench's codes 8, 12, 16, 20, 24, 28 and 31, with the room as the whole bench's code_room
computes it less 3 × 0.150 dB, so they are estimates and no row judges them. The DAC step and
the detector trip error are the benches' own figures.

| Crossing | 0 dBm near code | Code margin with 3σ threshold (dB) | DAC smallest step (mV) | Detector trip error (dB) |
|---|---|---|---|---|
| ss_hot_low (ss, 0.95 V, 85 °C, RC high) | 27.4 | −0.36 (open) | 13.8 | −0.06 |
| ff_hot_low (ff, 0.95 V, 85 °C, RC low) | 20.9 | +1.04 | 20.4 | +0.02 |
| ss_rc_low (ss, 0.95 V, −20 °C, RC low) | 23.6 | +0.26 | 4.5 | +0.11 |
| rails_crossed (tt, 0.95 V, vdd18 1.98 V) | 17.3 | +1.60 | 18.5 | +0.03 |

The comparator decides in 0.6 to 1.3 ns at every crossing.

### Whole-bench mismatch

`make mismatch` on the extracted core (`signoff sim benches/mismatch.toml whole`, 8 fixed-seed
mismatch samples at each of ss_cold and ff_cold, outside CI). Every sample lands inside codes 8
to 30 and within 0 dBm ± 1 dB, and its worst landing within one code step stays within 1 dB.

| Sample | ss_cold code | ss_cold dBm | ss_cold worst (dB) | ff_cold code | ff_cold dBm | ff_cold worst (dB) |
|---|---|---|---|---|---|---|
| nominal | 25 | 0.08 | 0.26 | 9 | −0.37 | 0.78 |
| 1 | 24 | −0.15 | 0.33 | 10 | −0.02 | 0.35 |
| 2 | 24 | 0.02 | 0.18 | 9 | −0.19 | 0.62 |
| 3 | 24 | 0.01 | 0.18 | 9 | −0.30 | 0.68 |
| 4 | 24 | 0.15 | 0.30 | 9 | −0.19 | 0.58 |
| 5 | 26 | 0.08 | 0.23 | 10 | −0.18 | 0.50 |
| 6 | 24 | 0.11 | 0.27 | 9 | −0.25 | 0.66 |
| 7 | 24 | −0.10 | 0.26 | 9 | −0.49 | 0.91 |
| 8 | 24 | 0.06 | 0.22 | 10 | 0.08 | 0.40 |

The worst sample, ff_cold sample 7, lands at code 9 with 0.91 dB within one code step, which
leaves 0.09 dB to the 1 dB limit.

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
| `make mismatch` | the whole bench with 8 fixed-seed mismatch samples at each of ss_cold and ff_cold (`benches/mismatch.toml`), outside CI |
| `make model CORNER=tt` | fits the real-number model from block runs at one corner and compares it with the transistor pa circuit at every code (`model` bench) |
| `make model-params` | fits the model at the five CI corners and writes `model/params/CORNER.txt`, which the logic bench reads |
| `make sweep` | the model with the FSM over vdd_pa 0.95/1.0/1.05 V, vdd18 1.62/1.98 V and −20/27/85 °C at four process corners; writes `doc/sweep.rst` and `doc/plots/sweep_landing.png`, outside CI |
| `make datasheet` | runs the model bench at the five CI corners and draws the datasheet's curves for tt, ss_cold, ff_hot and ff_cold into `doc/plots/`, outside CI |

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
