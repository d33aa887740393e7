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

Each figure below comes from a run of `signoff` on the schematic (no layout has been extracted yet). Rows that are not met, and parts that are not built, are listed in `signoff/pending`, and the design notes (`doc/design_notes.rst`) record the runs and their CPU time.

| Row | Limit | Figure | Run |
|---|---|---|---|
| conversion_typical | 1 LSB at tt | 0.05 LSB (812.05 units gives 812 in the first conversion after RST_N) | `signoff run signoff/hescap.toml` |
| code_error | 1 LSB | 0.05 LSB at tt, ss_cold and ff_hot on the schematic; the array is not extracted | the same run |
| stray_shift | at most 1 LSB | 0.051 LSB worst (ss_cold), the largest shift of two decision thresholds, with the extracted fine array | `signoff sim signoff/hescap.toml stray` at tt, ss_cold and ff_hot |
| vref_shift | at most 1 LSB | 0.034 LSB worst (ff_hot), as above | `signoff sim signoff/hescap.toml vref` at tt, ss_cold and ff_hot |
| power | at most 0.55 mW | 0.256 mW | the same run |
| conversion_200k (stretch) | 1 LSB | 0.05 LSB at tt, ss_cold and ff_hot (811.95 units gives 812) | the same run |
| dnl_midscale | ±0.5 LSB at 3σ | −0.123 to +0.121 LSB | the same run, 30 samples at tt |
| fine_overlap | at least 1.10 | 1.1019 worst of 90 values | the same run, 30 samples at tt, ss_cold and ff_hot |
| pm_differential | at least 55° | 83.2° worst (ff_hot) | `signoff sim signoff/hescap.toml stability` at tt, ss_cold and ff_hot |
| pm_common_mode | at least 55° | 94.3° worst (ff_hot) | the same runs |
| bias_startup | at most 20 µs | within 10 % before the supply ramp ends | `signoff run signoff/hescap.toml` |
| residue_margin | 0 mV at 3σ | 8.7 mV at 3σ of 30 samples at tt (worst sample 11.9 mV), every decision right | `signoff run signoff/hescap.toml` |
| code_noise (stretch) | at most 0.2 LSB rms | 0.105 LSB worst (ff_hot), an estimate from .noise | `signoff sim signoff/hescap.toml noise` at tt, ss_cold and ff_hot |

The whole-circuit benches (convert, power, convert_200k, pressure) run the transistors with the SAR logic co-simulated through d_cosim, as one transient of back-to-back conversions with START held high. The first conversion follows the release of RST_N and counts. The fine unit is read inside the same transient by a charge meter on a probe copy of the fine array, and the bench capacitance is set in those units. The stray and vref benches run the front end with the trial code from the bench in place of the SAR, and place two decision thresholds between adjacent trial codes from their residues under each of their two conditions.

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

You need the tools of the `chip` machine (xschem, ngspice with XSPICE and Icarus co-simulation, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`) and the sign-off command `signoff`, which this project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

To convert the bench sensor at a pressure of 2.5 bar at the typical corner and print the code (about 5 minutes of CPU; it printed code=378):

```
make all && signoff sim signoff/hescap.toml pressure --corner tt --at pressure=2.5
```

To run the tests:

```
make test
```

`bash .ci/run` installs what it needs, builds everything, runs the tests and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | one leaf cell a schematic, netlisted into `build/xschem/` |
| `spice/` | charge_amp, pca, hescap_analog and hescap, above the leaves |
| `rtl/`, `sim/` | SAR logic and its co-simulation wrapper |
| `benches/` | ngspice testbenches, one a figure group |
| `hescap/` | measurement code for the benches |
| `tests/` | tests of the measurement code and the logic (the SAR in Icarus and co-simulated in ngspice through its bridges), test decks in `tests/cases/`, planted faults |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design notes and the design review |
