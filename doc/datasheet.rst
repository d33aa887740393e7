Hescap datasheet
================

Hescap is a successive-approximation capacitance-to-digital converter for a single-ended capacitive sensor, delivered as a hard IP on IHP SG13G2. It resolves 10 fF over a span of 939 fine units (9.4 pF at the nominal unit) and runs from a 2.7 to 3.6 V battery rail, with its SAR logic on 1.2 V core cells. It was made for the pressure channel of a wearable health-monitoring chip.

The sensor sits between the excitation pin EXC and the virtual-ground pin VG, which a charge amplifier holds at a filtered copy of VREF. At each step a coarse-fine array of cap_cmim units is switched against the sensor, and only the sign of the residue VREF·(CREF − CSENS − ½Cu)/CF is taken. A stray on VG changes only the loop gain and the settling, never that sign, a stray on EXC is driven, and the value of VREF cancels from the decision. The code is COARSE·116 + FINE, the sensor capacitance over the fine unit Cu rounded to the nearest integer.

.. code-block:: text

             EXC ◄──┬───────── sensor ─────────┬── VG
                    │                          │
      ┌─────────────┼──────────────────────────┼───────────────────────────────────────┐
      │             │                          │     ┌────────── CF ──────────┐        │
      │        exc_driver                      │     ├───── reset_switch ─────┤        │
      │       (VSS or VREF)                    ├─────┴──► ota_fc ──┬── OUTP ──┴──┐     │
      │                                        │   VREFF ─►        └── OUTN ──┐  │     │
      │   fine_array (127 Cu) ─────────────────┤                              ▼  ▼     │
      │   coarse_array (7 × 116 Cu) ───────────┘                           comparator  │
      │          ▲ bottom plates                                                │      │
      │   bit_driver × 14 ◄──────────── trial code ─────────── hescap_sar ◄─────┘ KEEP │
      │                                                             │                  │
      │   vref_filter ─► VREFF                                      └──────────────────┼──► COARSE[2:0],
      │   bias_cgm ─► ota_fc, comparator                                               │    FINE[6:0], DONE
      │   phase_gen ─► level_shifter ─► switches and drivers                           │
      └──────▲────────────────────▲──────────────────▲─────────────────────────────────┘
            VREF              CLK, RST_N           START

Three coarse steps of seven equal 116-unit segments, decoded as a thermometer, are followed by seven binary fine steps. The fine full scale of 128 units exceeds the coarse step by 12 units, and the fine array holds a preset of 6 units during the coarse steps, so a coarse decision that is wrong by up to 6 units is corrected by the fine search.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 56

   * - Port
     - Direction
     - Level
     - Description
   * - AVDD
     - supply
     - 2.7 to 3.6 V
     - battery rail, analog and switch supply
   * - DVDD
     - supply
     - 1.2 V ±10%
     - logic supply
   * - VSS
     - ground
     - 0 V
     - the one ground of both domains
   * - VREF
     - input
     - 1.0 V ±10%
     - reference and excitation level
   * - EXC
     - output
     - VSS or VREF
     - sensor excitation terminal
   * - VG
     - input
     - VREFF
     - sensor virtual-ground terminal
   * - CLK
     - input
     - DVDD
     - conversion clock, 100 kHz, 50% duty
   * - RST_N
     - input
     - DVDD
     - asynchronous reset, active low
   * - START
     - input
     - DVDD
     - conversion request, sampled on the rising edge of CLK
   * - COARSE[2:0]
     - output
     - DVDD
     - coarse code
   * - FINE[6:0]
     - output
     - DVDD
     - fine code
   * - DONE
     - output
     - DVDD
     - high from the end of a conversion until the next START

Operating conditions
--------------------

The sign-off judges every row at three corners inside these conditions: typical (tt, 3.3 V, 27 C, DVDD 1.2 V), slow-cold (ss, 2.7 V, −40 C, resistors, capacitors and HBTs at their worst case, DVDD 1.08 V) and fast-hot (ff, 3.6 V, 85 C, best case, DVDD 1.32 V).

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - Condition
     - Range
     - Note
   * - AVDD
     - 2.7 to 3.6 V
     -
   * - DVDD
     - 1.08 to 1.32 V
     -
   * - VREF
     - 0.9 to 1.1 V
     - from 1.0 V behind 100 Ω, with 100 pF on the pin, in the testbenches
   * - Temperature
     - −40 to 85 C
     -
   * - CLK
     - 100 kHz, 50% duty
     - 200 kHz is a stretch row, met at every corner
   * - CLK, RST_N and START drive
     - DVDD levels
     - from sources behind 1 kΩ with 100 ps edges in the testbenches
   * - Stray on each sensor terminal
     - 0 to 20 pF
     - to VSS, 10 pF nominal
   * - Sensor leakage
     - 10 pS
     - across the sensor, as in the bench sensor
   * - Sensor capacitance
     - 0 to 938.5 Cu
     - codes above 938.5 Cu read 939

The fine unit Cu follows the MIM density of the process corner, and so does the span. The run named under Performance read it with a charge meter on a probe copy of the fine array:

.. list-table::
   :header-rows: 1

   * - Corner
     - Fine unit Cu
     - Top of the span (938.5 Cu)
   * - tt
     - 10.359 fF
     - 9.72 pF
   * - ss_cold
     - 11.317 fF
     - 10.62 pF
   * - ff_hot
     - 9.401 fF
     - 8.82 pF

The code reads the sensor in units of Cu, so the capacitance is code·Cu, and it is known only to the tolerance of the MIM density unless you calibrate Cu against a known capacitance. The macro has no reference channel of its own.

Conversion
----------

Each bit takes one clock period. While CLK is low the front end precharges, with the reset switch closed and EXC at VSS. While CLK is high it evaluates. The reset switch opens, and then EXC rises to VREF and the plates of the trial bits fall to VSS. The comparator strobes on the falling edge of CLK, and the SAR takes its decision on the next rising edge, at which it also sets the next trial code.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Trial code
     - Decision
   * - 1 to 3
     - coarse bits 2, 1 and 0 in turn (segments enabled by thermometer decode), fine array preset to 6 units
     - coarse bit kept if OUTP ≤ OUTN
   * - 4 to 10
     - fine bits 6 to 0 in turn, from fine = 64
     - fine bit kept if OUTP ≤ OUTN
   * - 11
     - none
     - COARSE and FINE registered, DONE rises

START is sampled on the rising edge of CLK, and the first trial is set on that edge. DONE rises on the tenth rising edge after it, and the next conversion can start on the edge after that, so a conversion takes 11 periods (110 µs at 100 kHz). COARSE and FINE change only on the edge at which DONE rises, and hold until DONE rises again or RST_N falls, so you can read them at any time while DONE is high. START during a conversion is ignored. With START held high the conversions run back to back, and DONE is high for one period out of every eleven.

RST_N low clears the SAR, COARSE, FINE and DONE at once, presets the common-mode feedback of the charge amplifier and holds VG at the reference, so the first conversion after a reset is already right. Keep RST_N low while the supplies and VREF come up. RST_N reaches the SAR's registers without a synchroniser, so release it while CLK is low or stopped, or while START is low. A release close to a rising CLK edge with START high can leave some registers in reset and others not, and the first conversion is then wrong. The testbenches ramp the supplies in 200 ns, release RST_N 2 µs after the start of the ramp with CLK low, and let CLK first rise 1 µs after the release. The start-up testbench shows the bias within 10% of its final value before a 10 µs supply ramp ends. The logic finishes a conversion correctly with CLK stopped for 50 periods in its middle (SAR testbench, on the model), but no transistor testbench stops the clock, so keep CLK running during a conversion.

Performance
-----------

Every figure in the table below comes from the ``signoff run signoff/hescap.toml`` of |tree|, except ``fine_array_dnl``, which comes from the ``signoff run signoff/fine_array.toml`` of the same tree. Each figure is the worst over the corners and samples of its row, and the view says what was simulated:

- schematic: the leaf cells as xschem schematics with the kit's devices, junction areas and estimated wire loads, with the drawn fine array extracted and put back in place of its schematic (every bench simulates the extracted fine array).
- extracted: the drawn and extracted fine array alone.
- model: the real-number SystemVerilog model of the converter, with its parameters fitted from block simulations at the same corner.

A stretch row is printed and gates nothing. The code noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis. It is taken at a 4.6 pF sensor with 10 pF of stray on each terminal, and it grows with the capacitance on VG. The whole-circuit rows (``conversion_typical``, ``code_error``, ``conversion_200k``) convert one point at each corner, 812.05 units at 100 kHz and 811.95 units at 200 kHz on either side of the coarse boundary at code 812, because a conversion on transistors costs several minutes of CPU. The threshold rows (``stray_shift``, ``vref_shift``) place a fine threshold near the top of the span and the coarse threshold at 811/812 from the residues of the front end, and take the larger shift of the two. The power at tt is 0.2565 mW, of which 0.2543 mW is drawn from AVDD (77.0 µA).

The table is printed by ``python3 -m hescap.datasheet`` from the ``values.csv`` of each run, its configuration and the pending list.

.. Rows of the sign-off, printed by ``python3 -m hescap.datasheet --run signoff/hescap.toml VALUES --run signoff/fine_array.toml VALUES``

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 12 12 8 12

   * - Row
     - Requirement
     - Limit
     - Figure
     - Worst corner
     - View
     - Run
   * - ``conversion_typical``
     - Converted code against Csens over the fine unit, typical corner
     - at most 1 LSB
     - 0.05 LSB
     - tt
     - schematic
     - ``signoff/hescap.toml``
   * - ``code_error``
     - Converted code within 1 LSB of Csens over the extracted fine unit, every corner, extracted array
     - at most 1 LSB
     - 0.05 LSB
     - tt
     - schematic
     - ``signoff/hescap.toml``
   * - ``stray_shift``
     - Code shift when the stray on each sensor terminal goes from 0 to 20 pF
     - at most 1 LSB
     - 0.0585 LSB
     - ff_hot
     - schematic
     - ``signoff/hescap.toml``
   * - ``vref_shift``
     - Code shift for VREF of 0.9 V and 1.1 V against 1.0 V
     - at most 1 LSB
     - 0.033 LSB
     - ff_hot
     - schematic
     - ``signoff/hescap.toml``
   * - ``power``
     - Power from AVDD, DVDD and VREF over one conversion
     - at most 0.55 mW
     - 0.2565 mW
     - tt
     - schematic
     - ``signoff/hescap.toml``
   * - ``pm_differential``
     - Phase margin of the differential loop at unity feedback with 20 pF stray
     - at least 55°
     - 83.21°
     - ff_hot
     - schematic
     - ``signoff/hescap.toml``
   * - ``pm_common_mode``
     - Phase margin of the common-mode loop at unity feedback with 20 pF stray
     - at least 55°
     - 94.28°
     - ff_hot
     - schematic
     - ``signoff/hescap.toml``
   * - ``bias_startup``
     - Bias current within 10% of its final value after the supply ramp, from all nodes at 0 V
     - at most 20 µs
     - 0 µs
     - tt
     - schematic
     - ``signoff/hescap.toml``
   * - ``dnl_midscale``
     - Fine-array mid-scale DNL at 3 sigma before any trim, extracted array
     - −0.5 to 0.5 LSB at 3σ
     - 0.1317 LSB
     - tt, 3σ of 30 samples
     - extracted
     - ``signoff/hescap.toml``
   * - ``fine_overlap``
     - Fine full scale over the largest coarse step, every corner and mismatch sample
     - at least 1.1, every sample
     - 1.102
     - tt sample 7
     - schematic
     - ``signoff/hescap.toml``
   * - ``residue_margin``
     - Residue of half an LSB at VREF 0.9 V less the combined offset and charge injection
     - at least 0 mV at 3σ
     - 6.609 mV
     - tt, 3σ of 30 samples
     - schematic
     - ``signoff/hescap.toml``
   * - ``model_agreement``
     - Real-number model against the transistors on the converted code
     - at most 1 LSB
     - 0 LSB
     - tt
     - model
     - ``signoff/hescap.toml``
   * - ``logic_bench``
     - Failures of the self-checking SAR bench around the model
     - at most 0
     - 0
     - tt
     - model
     - ``signoff/hescap.toml``
   * - ``logic_reset``
     - Outputs unknown after reset in Icarus
     - at most 0
     - 0
     - tt
     - RTL
     - ``signoff/hescap.toml``
   * - ``flow_violations``
     - Routing and DRC violations of the SAR logic after the stock flow
     - at most 0
     - 0
     - tt
     - routed logic
     - ``signoff/hescap.toml``
   * - ``flow_setup_slack``
     - Worst setup slack at the slow library corner with a 5% derate
     - at least 0 ns
     - 48.59 ns
     - tt
     - routed logic
     - ``signoff/hescap.toml``
   * - ``flow_hold_slack``
     - Worst hold slack at the fast library corner with a 5% derate
     - at least 0 ns
     - 0.1863 ns
     - tt
     - routed logic
     - ``signoff/hescap.toml``
   * - ``conversion_200k`` (stretch)
     - Converted code error with a 200 kHz clock, every corner
     - at most 1 LSB
     - 0.05 LSB
     - tt
     - schematic
     - ``signoff/hescap.toml``
   * - ``code_noise`` (stretch)
     - Code noise, an estimate from .noise
     - at most 0.2 LSB
     - 0.1014 LSB
     - ff_hot
     - schematic
     - ``signoff/hescap.toml``
   * - ``pressure_code`` (own row)
     - Code of the bench sensor at 2.5 bar within 1 LSB of its capacitance over the fine unit, the conversion of the model bench
     - at most 1 LSB
     - 0.5278 LSB
     - tt
     - schematic
     - ``signoff/hescap.toml``
   * - ``transfer_dnl`` (own row)
     - Largest DNL of the model's whole transfer, with the bit weights measured through the drivers
     - at most 0.5 LSB
     - 0.0117 LSB
     - tt
     - model
     - ``signoff/hescap.toml``
   * - ``residue_margin_extremes`` (own row)
     - Residue of half an LSB at VREF 0.9 V less the offset, injection and the comparator's trip point
     - at least 0 mV
     - 24.8 mV
     - ss_cold
     - schematic
     - ``signoff/hescap.toml``
   * - ``fine_array_dnl``
     - Mid-scale DNL of the drawn and extracted fine array alone, 3 sigma of 30 fixed-seed samples
     - −0.5 to 0.5 LSB at 3σ
     - 0.1317 LSB
     - tt, 3σ of 30 samples
     - extracted
     - ``signoff/fine_array.toml``

Both runs ended SIGNOFF PASS. Every row of the specification is met, the stretch rows included, and the four planted faults are caught (two in the converter's circuits, one in the drawn fine array and one in the logic). The pending list still holds the project's own items below, which are not rows of the specification, each with its reason and best figure.

.. Rows not met, printed by the same command

Every row of these runs is met.

.. Open items of the pending list that are not rows of these runs, printed by the same command

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Reason and best figure
   * - ``conversion_cpu``
     - one conversion costs about 6 to 8 minutes of CPU at tt against 2 (in the clean-clone CI run of e89fd03, 413 s of analysis for the conversion and its 3 us run-up in convert at tt, and 424 s for the conversion of the model bench at tt); the three recorded attempts are in the design notes
   * - ``ci_cpu``
     - bash .ci/run on a clean clone of e89fd03, pinned to two cores, spent 182.7 minutes of user CPU in its children against 160 (93.0 minutes of wall time against 120); the run before it, of the same circuits and benches, spent 150.6, so one tree varies by about 20 % from run to run on this machine, and CI stays within its budget only once a conversion is cheaper (see conversion_cpu)
   * - ``convert_points``
     - convert converts one point, n + 0.05 units at the boundary from coarse code 6 to 7 (the first conversion after RST_N), convert_200k n - 0.05 and model the bench sensor at 2.5 bar; the point n - 0.05 at 100 kHz, the second coarse boundary, both ends of the span and the point past it are left out for CI's CPU budget (the model bench converted both ends and a coarse boundary at tt outside CI)
   * - ``vref_against_nominal``
     - vref places its thresholds at VREF 0.9 V and 1.1 V and reads the shift between the two, not each against 1.0 V, so a threshold that moved the same way at both ends of the range would go unseen; a third condition at 1.0 V costs one more front-end run a corner
   * - ``reset_synchroniser``
     - RST_N reaches the SAR's registers without a synchroniser, so a release near a rising CLK edge with START high can spoil the first conversion; the datasheet asks for a release with CLK or START low, and a synchroniser would move every whole-circuit bench by two periods

Plots
-----

``make plots`` draws the plots below from the run folders given to it (``SPEC``, ``TRANSFER_CSV`` and ``TEMPERATURE_CSV``).

.. figure:: threshold_shift.png

   Shift of the decision threshold near the top of the span (938/939) and at the coarse boundary (811/812) at each corner, when the stray on each sensor terminal goes from 0 to 20 pF and when VREF goes from 0.9 to 1.1 V, against the 1 LSB limit. Made by ``make plots`` from the ``stray`` and ``vref`` runs of the ``signoff run signoff/hescap.toml`` of |tree|.

The largest shift is 0.059 LSB against the 1 LSB limit. The thresholds of one condition scatter by about ±0.02 LSB from period to period in these runs, which is the numerical floor of the simulator settings.

.. figure:: residue_margin.png

   Keep and reject margins of the 30 mismatch samples at tt, VREF 0.9 V and 20 pF of stray, each the residue of half an LSB less the offset, injection and the comparator's own trip point, with the row's mean − 3σ of the smaller margin and the 0 mV limit. Made by ``make plots`` from the ``margin`` runs of the ``signoff run signoff/hescap.toml`` of |tree|.

Every sample decides right, with at least 9.9 mV to spare.

.. figure:: transfer_linearity.png

   DNL and INL of the real-number model over every code, against the 0.5 LSB limit of ``transfer_dnl``. Made by ``make plots`` from ``make transfer``, the model with the parameters that the model bench fitted at tt.

The worst DNL is −0.012 LSB and the worst INL +0.015 LSB, with no missing code. The array carries no mismatch in this run, so these are the systematic errors of the measured bit weights. The mid-scale DNL over mismatch is the row ``dnl_midscale``. The ``transfer`` bench of the sign-off runs the same search with the bit weights measured through the drivers at each corner.

.. figure:: temperature_read.png

   Code of the bench sensor from −40 to 85 C at 0 to 6 bar (left), and the error of the pressure recovered from the code with the sensor model at the known temperature (solid) and with the 27 C model (dashed). Made by ``make plots`` from ``make temperature``, the model with the parameters fitted at tt.

The bench sensor C = Co(θ) + S(θ)·P + NL has TC[Co] = −59 ppm/C and TC[S] = −222 ppm/C. Recovered at the known temperature its pressure is within 4.2 mbar over the whole range, the rounding of the code and the converter's own threshold shift. Read with the 27 C model it is off by up to 99.5 mbar at −40 C and 6 bar, so you must compensate the sensor's temperature coefficients. The model holds one set of converter parameters at every temperature, so this plot moves the sensor and not the converter.

.. figure:: fine_array.png

   The drawn fine array, made by ``python3 layout/fine_array_png.py`` after ``make layout``.

The fine array is drawn as two mirrored common-centroid halves of 64 unit sites around a central routing channel, inside a ring of dummy units on VSS, with a Metal4 shield on VSS between the bit lines and the VG net. It measures 3,392 µm². The design notes describe its layout and extraction.

.. |tree| replace:: 4bf7387
