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

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the ports, the operating conditions, every row of the sign-off with its figure, worst corner, view and run, the rows that are not met, and the main curves. Rows that are not met, and parts that are not built, are listed in `signoff/pending`, and the design notes (`doc/design_notes.rst`) record the runs and their CPU time.

The whole-circuit benches (convert, power, convert_200k and the conversion of the model bench) run the transistors with the SAR logic co-simulated through d_cosim, as one transient with START held high. The first conversion follows the release of RST_N and counts. The fine unit is read inside the same transient by a charge meter on a probe copy of the fine array, and the bench capacitance is set in those units. The stray and vref benches run the front end with the trial code from the bench in place of the SAR, and place two decision thresholds between adjacent trial codes from their residues under each of their two conditions, changed in a reset. The margin bench runs the front end's strobe pair the same way and subtracts the comparator cell's own trip point. The model bench fits the real-number SystemVerilog model from block runs at each corner (the bit charges through the drivers, the margin's strobe pair, and the loop gain from its settled residues) and compares the model's code with the transistors' code for the bench sensor.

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

You need the tools of the `chip` machine (xschem, Magic, ngspice with XSPICE and Icarus co-simulation, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`) and the sign-off command `signoff`, which this project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

To convert the bench sensor at a pressure of 2.5 bar at the typical corner and print the code (about 6 minutes of CPU):

```
make all && signoff sim signoff/hescap.toml pressure --corner tt --at pressure=2.5
```

The model bench converts the same sensor at the same pressure at every corner in CI, where the row pressure_code holds its code within 1 LSB.

To run the tests:

```
make test
```

`bash .ci/run` installs what it needs, builds everything, runs the tests and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. `make crossings` runs every block bench once at five crossed corners outside CI, through `signoff/crossings/hescap_crossings.toml`.

`make transfer` and `make temperature` run the real-number model with its parameters fitted at tt (the model bench at tt, about 10 minutes of CPU the first time): every transition with the DNL and INL, and the bench sensor read from −40 to 85 C. `make plots` draws the datasheet's curves from a sign-off run folder and those two records.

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
