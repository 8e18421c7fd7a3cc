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
| rf_in | input | 0 to vdd_pa | 2.45 GHz carrier, running before en rises; AC-coupled, about 100 fF and 0.047 mW into the pin at tt (79 to 121 fF over the corners, `benches/rf_in.sp`, schematic) |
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

Two runs give the table below, both on this tree in ngspice 45. The schematic column is
`signoff sim signoff/adamant_wren.toml whole --schematic` at the four corners (transistor level,
estimated wire loads between blocks). The extracted column is `signoff sim
signoff/adamant_wren.toml whole`, in which pa_core is the capacitance extraction of the drawn core
and every other block is schematic, as `make test` runs it in CI. No figure comes from the model,
which is not built yet. "–" marks a run that stopped: the schematic run at tt ended with a
timestep too small at the second done, before the 130 ps logic delays that now avoid it.

| Figure | Limit | tt sch / ext | ss_cold sch / ext | ff_hot sch / ext | ff_cold sch / ext |
|---|---|---|---|---|---|
| Final code | 8 to 30 | – / 18 | 23 / 16 | 18 / 19 | 10 / 16 |
| Output power (dBm) | 0 ± 1 | – / −0.15 | 0.09 / −3.67 | 0.00 / −0.05 | −0.02 / 1.33 |
| Worst landing within one code step (dB) | ≤ 1 | – / 0.39 | 0.26 / 4.22 | 0.26 / 0.33 | 0.29 / 1.52 |
| Efficiency from the 1.0 V rail (%) | ≥ 20 | – / 25.7 | 27.0 / 16.7 | 23.0 / 22.9 | 23.1 / 26.2 |
| Peak drain-source voltage from enable (V) | ≤ 1.95 | – / 1.71 | 1.58 / 1.53 | 1.85 / 1.79 | 1.81 / 1.91 |
| Peak gate-drain voltage from enable (V) | ≤ 1.95 | – / 1.31 | 1.12 / 1.04 | 1.45 / 1.43 | 1.53 / 1.51 |
| Second harmonic (dBc) | ≤ −20 | – / −21.9 | −29.7 / −25.7 | −21.2 / −22.7 | −25.7 / −28.8 |
| Third harmonic (dBc) | ≤ −20 | – / −32.0 | −31.7 / −35.0 | −22.8 / −26.4 | −23.0 / −25.4 |
| Enable to final code (ns) | ≤ 1000 | – / 790 | 790 / 790 | 790 / 790 | 790 / 790 |
| Total supply power (mW) | ≤ 7 at tt | – / 3.92 | 3.92 / 2.70 | 4.58 / 4.55 | 4.46 / 5.34 |
| Code room after bias 3σ (dB) | ≥ 0 | – / 2.03 | 0.92 / 3.66 | 2.21 / 2.71 | 0.28 / 1.26 |

On the schematic every corner lands within 0.1 dB of 0 dBm, because the power detector follows
the fundamental. On the extracted core the gate swing at ss_cold falls from 0.42 to 0.31 V
(driver bench), because the wiring at cpl and the gate loads a last stage that is already slow at
0.95 V and −20 °C, so ss_cold misses its window; this and every other open item is listed in
`signoff/pending` with its figure. Other figures:

- Detector and comparator threshold error, 40 mismatch samples at tt (`detector_mc`, CI): σ
  0.150 dB and 0.52 dB as 3σ about the mean, against 0.6 dB. The detector bench with −22 dBc of
  H2 or H3 at four phases moves the trip by −0.135 to +0.061 dB over five conditions.
- rf_in takes 0.027 to 0.065 mW over the corners in the whole bench (`rf_in_drive_mw`).
- The carrier missing through the search ends clipped at code 16 at every corner, with VDS at
  most 1.74 V (rf_in idling low) and 1.87 V (idling at vdd_pa) at ff_cold on the extracted core.
- The design map at tt chooses W 52 µm, VGB 0.85 V, VGA 0.40 V and 3.02 nH and predicts 25.0 %
  (`make designmap`, map model with the driver bench's power and gate swing). The built stage is
  40 µm with 3.75 nH (reasons in `doc/design_notes.rst`).
- `make crossings` was not rerun on this stage. The pa bench before the carrier's AC coupling put
  ss_rc_low's landing near code 25.6 and ss_hot_low's near code 30 (schematic).
- `make mismatch` (whole bench, 8 samples at each of ss_cold and ff_cold) is built and has not
  been run, so no sample's landing is recorded yet.
- The stretch rows (30 % at tt, −25 dBc) are missed.

## Getting started
## Getting started

```
make pa      # whole amplifier from enable at tt, 27 °C, beside the design map's prediction
make test    # unit tests, FSM test, then signoff run on every configuration in signoff/
```

## Make targets

| Target | What it does |
|---|---|
| `make designmap POUT=0 VDD=1.0 QIND=10 CORNER=tt` | prints the efficiency design map and its chosen point, writes `build/designmap/CORNER.json` and `doc/plots/designmap_eta_CORNER.png` |
| `make pa CORNER=tt TEMP=27` | runs the whole bench at one corner (`ss`, `ff`, or a corner name) and prints code, power, harmonics, efficiency and stress beside the map |
| `make rtl` | compiles the FSM for the d_cosim runs |
| `make crossings` | runs the pa, dac, detector_mc and comparator benches once at the range crossings of `benches/crossings.toml` |
| `make test` | pytest, the FSM's Icarus test, then `signoff run` on every configuration in `signoff/` (adamant_wren, bias_dac, pa_core) |
| `make layout-gds` | draws pa_core in Magic into `build/layout/pa_core.gds` (CI calls it before `signoff run`) |
| `make layout` | draws the core, runs `signoff run signoff/pa_core.toml` (DRC, LVS, extraction and its row), then the whole bench at tt on the extraction beside the schematic |
| `make mismatch` | the whole bench with 8 fixed-seed mismatch samples at each of ss_cold and ff_cold (`benches/mismatch.toml`), outside CI |
| `make sweep` | not built yet (listed in `signoff/pending`) |

The design map plots in `doc/plots/` are generated by `make designmap`, and
`doc/plots/pa_core_layout.png` by `layout/plot_layout.py` (run through `$PYTHON_EXE`, which has
the klayout module) from the drawn core. Both are committed with their generators.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Tcl 8.6 with tcllib, Python 3 with
NumPy, Matplotlib and pytest, GNU make, Magic, Netgen and KLayout, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the
project's sign-off command. `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list. `.ci/run` installs the
Python packages (and Magic and Netgen from Debian where they are missing) and runs `make test`.

## Documents

- `doc/design_review.rst`: the review findings with the test or run that covers each.
- `doc/design_notes.rst`: failures met while building, with cause and fix.
