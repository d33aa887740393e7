# Hescap

Hescap is a successive-approximation capacitance-to-digital converter for the pressure channel of a wearable health-monitoring chip, delivered as hard IP on IHP SG13G2. It resolves 10 fF over a 9.4 pF span and runs from a 2.7 to 3.6 V battery rail with 1.2 V logic.

A charge amplifier holds the sensor's virtual-ground pin (VG). A coarse-fine array of cap_cmim units is switched against the sensor, and only the sign of the residue VREF·(CREF − CSENS − ½Cu)/CF is taken at each step. Strays on VG and EXC change the loop gain but never that sign, and the value of VREF cancels from the decision. The converted code is COARSE·116 + FINE, rounded by a half-unit capacitor.

```
            VREF ──┬───────────────► exc_driver ──► EXC ──┤├── sensor ──┐
                   │                                                    │
                   └─► vref_filter ─► VREFF                             │
                                        │           ┌──── CF ──────┐    │
                                        ▼           │              │    │
   pca: fine_array (127 Cu) ───────────────────────┼── VG ──┬─────┼────┘
        coarse_array (7 × 116 Cu)                   │        │     │
        bit_driver × 14                             │    reset_switch
                                                    ▼        │     │
                                        ota_fc (folded cascode, SC CMFB)
                                          OUTP ─┴─────────────┘ OUTN
                                            │                    │
                                            └──► comparator ◄────┘
                                                     │ KEEP, RDY
   CLK, RST_N ──► phase_gen ──► level_shifter ──► switches, drivers
   START ───────► hescap_sar (SystemVerilog) ──► trial code, COARSE, FINE, DONE
   bias_cgm ──► ota_fc, comparator
```

## Results

Each figure below comes from the `signoff run` of each configuration in the latest CI run, on the schematic leaf cells with the fine array drawn and extracted (`signoff/fine_array.toml` signs the drawn array off on its own). Rows that are not met, and parts that are not built, are listed in `signoff/pending`, and the design notes (`doc/design_notes.rst`) record the runs and their CPU time.

| Row | Limit | Figure | Run |
|---|---|---|---|
| conversion_typical | 1 LSB at tt | 0.05 LSB (812.05 units gives 812 in the first conversion after RST_N) | `signoff run signoff/hescap.toml` |
| code_error | 1 LSB | 0.05 LSB at tt, ss_cold and ff_hot, with the extracted fine array | the same run |
| stray_shift | at most 1 LSB | 0.059 LSB worst (ff_hot), the largest shift of two decision thresholds | the same run |
| vref_shift | at most 1 LSB | 0.033 LSB worst (ff_hot), as above | the same run |
| power | at most 0.55 mW | 0.256 mW | the same run |
| conversion_200k (stretch) | 1 LSB | 0.05 LSB at tt, ss_cold and ff_hot (811.95 units gives 812) | the same run |
| dnl_midscale | ±0.5 LSB at 3σ | −0.121 to +0.132 LSB on the extracted fine array | the same run, 30 samples at tt |
| fine_overlap | at least 1.10 | 1.10201 worst of 90 values, with the extracted fine array | the same run, 30 samples at tt, ss_cold and ff_hot |
| pm_differential | at least 55° | 83.2° worst (ff_hot) | the same run |
| pm_common_mode | at least 55° | 94.3° worst (ff_hot) | the same run |
| bias_startup | at most 20 µs | within 10 % before the supply ramp ends | the same run |
| residue_margin | 0 mV at 3σ | 6.61 mV at 3σ of 30 samples at tt (worst sample 9.90 mV), less the comparator's own trip point, every decision right | the same run |
| code_noise (stretch) | at most 0.2 LSB rms | 0.101 LSB worst (ff_hot), an estimate from .noise | the same run |
| pressure_code (own row) | 1 LSB at tt | 0.53 LSB (2.5 bar, 367.53 units gives 367) | the same run |
| residue_margin_extremes (own row) | 0 mV | 25.1 mV (ss_cold) and 24.9 mV (ff_hot) without mismatch | the same run |
| fine_array_dnl | ±0.5 LSB at 3σ | 0.132 LSB at 3σ of 30 samples at tt, drawn and extracted; DRC clean, LVS matched | `signoff run signoff/fine_array.toml` |

The whole-circuit benches (convert, power, convert_200k, pressure) run the transistors with the SAR logic co-simulated through d_cosim, as one transient of back-to-back conversions with START held high. The first conversion follows the release of RST_N and counts. The fine unit is read inside the same transient by a charge meter on a probe copy of the fine array, and the bench capacitance is set in those units. The stray and vref benches run the front end with the trial code from the bench in place of the SAR, and place two decision thresholds between adjacent trial codes from their residues under each of their two conditions, changed in a reset. The margin bench runs the front end's strobe pair the same way and subtracts the comparator cell's own trip point.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| AVDD | supply | 2.7 to 3.6 V | battery rail, analog and switch supply |
| DVDD | supply | 1.2 V ±10% | logic supply |
| VSS | ground | 0 V | the one ground of both domains |
| VREF | input | 1.0 V ±10% | reference and excitation level |
| EXC | output | VSS or VREF | sensor excitation terminal |
| VG | input | VREFF | sensor virtual-ground terminal |
| CLK | input | DVDD | conversion clock, 100 kHz (200 kHz stretch), 50% duty |
| RST_N | input | DVDD | asynchronous reset, active low |
| START | input | DVDD | conversion request, sampled on the rising edge of CLK |
| COARSE[2:0] | output | DVDD | coarse code |
| FINE[6:0] | output | DVDD | fine code |
| DONE | output | DVDD | high from the end of a conversion until the next START |

A conversion takes 11 clock periods. START during a conversion is ignored, and START held high gives back-to-back conversions. RST_N low clears the SAR, the outputs and DONE, and presets the CMFB.

## Using it

You need the tools of the `chip` machine (xschem, Magic, ngspice with XSPICE and Icarus co-simulation, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`) and the sign-off command `signoff`, which this project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

To convert the bench sensor at a pressure of 2.5 bar at the typical corner and print the code (about 5 minutes of CPU; with the extracted fine array it printed code=367 for a sensor of 367.53 fine units, and the project's row pressure_code runs the same conversion in CI):

```
make all && signoff sim signoff/hescap.toml pressure --corner tt --at pressure=2.5
```

To run the tests:

```
make test
```

`bash .ci/run` installs what it needs, builds everything, runs the tests and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. `make crossings` runs every block bench once at five crossed corners outside CI, through `signoff/crossings/hescap_crossings.toml`.

`make flow` runs the SAR logic through the stock OpenROAD flow into `build/flow` (about 2 minutes of CPU), as the `sar_flow` bench does in CI. `make gate_cosim` then runs the `convert` bench at tt with the routed netlist in place of the RTL (about 7 minutes of CPU), outside CI.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | one leaf cell a schematic, netlisted into `build/xschem/` |
| `layout/` | the Magic script that draws the fine array into `build/layout/`, and the script of its picture |
| `spice/` | charge_amp, pca, hescap_analog and hescap, above the leaves |
| `rtl/`, `sim/` | SAR logic, its co-simulation wrapper and reset testbench, the real-number model of the converter, its runner and the SAR bench |
| `flow/` | the SAR logic's design files for the stock OpenROAD flow, and its timing script |
| `benches/` | ngspice testbenches, one a figure group |
| `hescap/` | measurement code for the benches, and the model's conversions, transfer curve and temperature read |
| `tests/` | tests of the measurement code and the logic (the SAR in Icarus and co-simulated in ngspice through its bridges), test decks in `tests/cases/`, planted faults |
| `signoff/` | sign-off configurations (the converter and the drawn fine array), locked limits, the pending list, and the crossed corners in `signoff/crossings/` |
| `doc/` | design notes, the design review and the picture of the drawn fine array |
