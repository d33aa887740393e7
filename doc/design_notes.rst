Design notes
============

These notes record why Hescap differs from the circuit it carries to SG13G2, how its unit capacitor and feedback capacitor were chosen, and each design failure met so far with its cause and fix. The circuit is the charge-amplifier SAR converter of *Energy-efficient 13-bit SAR capacitance-to-digital converter with a charge amplifier* (0.35 µm CMOS prototype paper), Sections 2 and 3.

Unit capacitor and CF
---------------------

The unit is a cap_cmim of 2.53 µm by 2.53 µm. With the kit's 1.5 fF/µm² and 40 aF/µm it is 10.0 fF, and the ``dnl`` bench measures 10.359 fF at tt, 11.317 fF at ss_cold and 9.401 fF at ff_hot on the extracted fine array, wiring included (10.056, 11.019 and 9.093 fF on the schematic with its former estimated wire loads). The kit's mismatch model gives σ(ΔC/C) = 1 % µm/√A for one capacitor, so σ is 0.40 % for the unit. The mid-scale step of the fine array sets code 64 against codes 0 to 63, and its DNL at 3σ is 3·√127·σ = 0.134 LSB against the 0.5 LSB limit (paper, Section 3.1, equations 16 to 19). Matching alone would allow a unit of 0.46 µm², so the 10 fF resolution sets the size. The ``dnl`` bench, 30 mismatch samples at tt on the extracted array, gives a σ of 0.042 LSB, which agrees with the 0.045 LSB that the kit's model predicts.

CF is 16 units (160 fF). The residue of half an LSB at the lowest VREF of 0.9 V is ΔVo,min = 0.9 V · 5 fF / 160 fF · T/(1 + T) = 25.5 mV at OUTP, where T = (A/2)·CF/(C_VG + CF) is the loop gain of the charge amplifier with only OUTP fed back. With 40 pF on VG and 74 dB of differential gain, T is 10. The condition ΔVo,min > Verr (paper, Section 2.2) holds with a combined offset and injection Verr of at most 17 mV. The ``margin`` bench measures this through the real phase sequence at VREF 0.9 V with 20 pF of stray, over 30 mismatch samples at tt (figures in the results table of the README).

Changes from the original design
--------------------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
     - Evidence so far
   * - MIM capacitors (cap_cmim) in place of PIP
     - SG13G2 offers MIM with a mismatch model and a 1.5 fF/µm² density.
     - ``dnl`` and ``fine_dnl`` on the drawn and extracted fine array, and ``range`` with it at every corner (see the layout of the fine array).
   * - Fully differential folded-cascode OTA in place of the single-ended Miller op-amp
     - The comparator sees OUTP against OUTN, and the switched-capacitor CMFB holds their mean at VREFF, so VREF drops out of the decision.
     - ``stability`` takes its AC operating point from the settled transient (within 0.2 mV) and prints 79.8 to 81.4 dB of DC gain and phase margins of 83.2° and more over the three corners.
   * - SAR logic on chip
     - The macro delivers its code itself, with START, DONE and the coarse thermometer decoder.
     - ``tests/test_sar_logic.py`` runs the RTL in Icarus against an ideal comparator at both sides of every coarse boundary.
   * - 2.7 to 3.6 V supply
     - The macro runs from the battery rail on sg13_hv devices, with 1.2 V logic.
     - Block benches at ss_cold (2.7 V) and ff_hot (3.6 V).

Layout of the fine array
------------------------

``layout/fine_array.tcl`` draws the fine array in Magic, and ``make layout`` (part of ``make all``) writes it to ``build/layout/fine_array.gds``. Each unit is the kit's own cap_cmim cell from its device generator, a 2.53 µm square MIM on a 3.73 µm Metal5 bottom plate, and the units are placed on a 4.0 µm pitch. The core holds 128 sites in two halves of 8 columns by 8 rows, mirrored about a central channel 7 µm wide. The whole array measures 3,392 µm².

.. figure:: fine_array.png

   The drawn fine array (``python3 layout/fine_array_png.py`` after ``make layout``): the dummy ring, the two halves, the VG spine and bit lines in the channel, and the Metal3 tracks along the rows.

Each unit drops its bottom plate through a Via4 and Via3 stack at its outer edge onto a Metal3 track of its bit, which runs along the row into the channel. There the tracks meet seven Metal2 lines, B6 to B0 from left to right, which leave the array at its bottom edge, where the ports are labelled. The top plates are strapped along each row on TopMetal1 and join a VG spine in the middle of the channel, which leaves the array at its top edge. Because any coupling from VG to a bit line adds to that bit's weight, the bottom-plate wiring is kept out of sight of VG:

- A Metal4 shield on VSS covers the whole channel between the bit lines and the straps and spine, and reaches 1 µm under the inner plates.
- A 0.4 µm Metal4 strip on VSS lies under every gap between two plates, where the straps would otherwise see the tracks.
- The tracks keep 0.18 µm or more outside the shadow of the straps.
- Each inner column has a 1.5 µm Metal5 plate on VSS beside it in the channel, 0.27 µm away, so that its plate edge has the same neighbour as every other unit.

A ring of 52 dummy units surrounds both halves, with their plates joined on Metal5 and TopMetal1 and tied to VSS. The ring's columns stand 4.8 µm from the outer core columns, so that the straps cover the outer plate edge of column 0 as they do between any two units and still clear the dummies' TopMetal1 by 1.64 µm. The 128th core site (the spare) holds one more dummy tied to the ring, so the schematic lists 53 dummies (CD[52:0]).

Each quadrant holds the same map of bits, mirrored about the channel and about the line between rows 3 and 4:

.. list-table::
   :header-rows: 1

   * - Quadrant row
     - Columns 0 (outer) to 7 (channel)
   * - outer
     - 6 5 6 4 6 5 6 3
   * - second
     - 5 6 4 6 5 6 3 6
   * - third
     - 6 4 6 5 6 2 6 5
   * - inner
     - S 6 5 6 4 6 5 6

The four S sites at column 0 of rows 3 and 4 are given point-symmetrically: bit 1 at the top left and the bottom right, bit 0 at the top right and the spare at the bottom left. Bits 2 to 6 then have their centroid exactly at the centre of the array, and so do bit 1 and the pair of bit 0 and the spare. The mid-scale step sets bit 6 against bits 0 to 5 plus one unit, and with the spare as that unit both sides have their centroid at the centre, so a linear gradient in either direction adds the same capacitance to both and cancels. Bits 0 and 1 share a track position in rows 3 and 4, so bit 1's line must lie left of bit 0's.

Extracted wiring
~~~~~~~~~~~~~~~~

``signoff extract signoff/hescap.toml fine_array`` writes ``build/extracted/fine_array.spice``, and ``python3 -m hescap.wiring`` reads its couplings. Magic extracts the wiring once, at no corner, so the couplings below hold at every corner, and only the MIM follows the corner. The capacitance of each bit to VG is from ``signoff sim signoff/fine_array.toml fine_dnl --corner tt --samples 0``.

.. list-table::
   :header-rows: 1

   * - Bit
     - Units
     - Capacitance to VG at tt
     - Wiring to VG
     - Wiring to VG a unit
   * - B0
     - 1
     - 10.362 fF
     - 0.355 fF
     - 0.355 fF
   * - B1
     - 2
     - 20.686 fF
     - 0.674 fF
     - 0.337 fF
   * - B2
     - 4
     - 41.475 fF
     - 1.450 fF
     - 0.363 fF
   * - B3
     - 8
     - 82.838 fF
     - 2.789 fF
     - 0.349 fF
   * - B4
     - 16
     - 165.77 fF
     - 5.670 fF
     - 0.354 fF
   * - B5
     - 32
     - 331.55 fF
     - 11.355 fF
     - 0.355 fF
   * - B6
     - 64
     - 662.95 fF
     - 22.556 fF
     - 0.352 fF

Over the 127 units the wiring gives, a unit:

.. list-table::
   :header-rows: 1

   * - Coupling
     - A unit
     - A coarse segment of 116 units
   * - Top to bottom plate
     - 0.3531 fF
     - 40.96 fF
   * - Bottom plate to VSS
     - 1.337 fF
     - 155.1 fF
   * - Bottom plate to the other bit lines
     - 5.170 fF
     - 599.7 fF
   * - Top plate to VSS
     - 0.2329 fF
     - 27.02 fF (189.1 fF over 812 units)

About 0.15 fF of the top-to-bottom coupling comes with the kit's unit cell itself, from its TopMetal1 contact over its own plate edge (an extraction of the generator's unit alone gives 0.154 fF), and the rest from the straps over the plate edges. The coupling between bit lines comes from tracks that pass under other bits' plates. The drivers see it as load, since they hold the other lines. The unit at each corner, wiring included, is 10.359 fF at tt, 11.317 fF at ss_cold and 9.401 fF at ff_hot.

The coarse array is still a schematic, and each of its segments carries the fine unit's top-to-bottom coupling, bottom-plate wiring to VSS and top-plate wiring to VSS, times 116, so that the coarse step stays 116 extracted fine units. Each of these loads is divided by cap_cpara in the schematic, which the kit's cparasitic multiplies back in, because the extracted fine array keeps one wiring value at every corner (see the design failures).

Figures on the extracted array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/fine_array.toml`` passes: no DRC error in the kit's decks, LVS matched (180 devices and 9 ports), the fine_array_dnl row met, and both faults caught. The locked row has no corners, so the sign-off runs its 30 samples at tt alone. The other two corners were run with ``signoff sim signoff/fine_array.toml fine_dnl --corner C``. ``signoff sim signoff/hescap.toml dnl --corner C`` gives the same figures, since it simulates the same extracted netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL at 3σ (30 samples)
     - Worst sample
     - σ
     - No mismatch
   * - tt
     - −0.121 to +0.132 LSB
     - +0.108 LSB
     - 0.042 LSB
     - −0.009 LSB
   * - ss_cold
     - −0.121 to +0.133 LSB
     - +0.109 LSB
     - 0.042 LSB
     - −0.008 LSB
   * - ff_hot
     - −0.122 to +0.130 LSB
     - +0.107 LSB
     - 0.042 LSB
     - −0.010 LSB

``signoff sim signoff/hescap.toml range --corner C -j 1`` ran the fine_overlap row with the extracted fine array, the coarse array with its new loads and the drivers as transistors. The worst value of all 90 is 1.10201, against 1.1019 on the schematic with the former estimated loads, and without mismatch the ratio is 1.10347 at tt and ss_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst of 30 samples
     - Mean − 3σ
     - Mean
   * - tt
     - 1.10202 (sample 7)
     - 1.10152
     - 1.10284
   * - ss_cold
     - 1.10201 (sample 7)
     - 1.10151
     - 1.10284
   * - ff_hot
     - 1.10202 (sample 7)
     - 1.10152
     - 1.10285

The ``margin`` bench reads bit 0 and its coupling capacitor by their schematic names (xc0 and xcc0), which the extracted netlist does not hold, so it stops with an error until it reads them from the extracted netlist. There bit 0's unit is X129 and its coupling to VG is Cw6 (``@c.xfront.xpca.xfine.x129.c1[capacitance]`` and ``@c.xfront.xpca.xfine.cw6[capacitance]``). Magic numbers the devices and capacitors in the order of its extraction, so any change of the layout may renumber them.

Faults
~~~~~~

``tests/faults/fine_line_order.patch`` draws the bit lines in the reverse order. The tracks of bits 0 and 1 in rows 3 and 4 then overlap, B0 and B1 are shorted, and the lvs check catches it. ``tests/faults/fine_msb_extra_unit.patch`` gives the schematic's bit 6 a 65th unit. Since every bench now simulates the drawn array, that slip no longer moves ``dnl`` (−0.0088 LSB with and without it at tt). The lvs check of the fine array catches it, so the fault is declared there, in ``signoff/fine_array.toml``.

Design failures
---------------

Each failure is kept with its cause and its fix.

#. Reset-switch injection with a one-finger main device and a half-width dummy was −0.46 fC at ff_hot, because the narrow-width effect made the dummy's channel charge differ from half of the main device's. The main device was split into two 0.5 µm fingers, matching the dummy's width, and the ``drivers`` bench now gives +0.12 fC at worst.
#. The first ``range`` bench integrated the current of the VG source, and the trapezoidal sum of nanosecond spikes lost up to 1 % of a bit's charge. A bench charge amplifier now counts the charge on an ideal feedback capacitor, and a slow drift of the count is taken from the settled part of each window and removed. The fine full scale over the coarse step at tt went from a false 1.0997 to 1.1036.
#. The middle node of the half-unit rounding capacitor (two units in series) had no DC path, so the whole-circuit operating point was singular. A minimum hv NMOS now clears the node to VSS in every precharge.
#. The ``convert`` bench loops over its test points with alterparam and reset. The co-simulated SAR logic is loaded into ngspice's process once, and after the first reset d_cosim finds no ports, so the logic stops. The bench must instead run its points as back-to-back conversions in one transient, with the bench capacitance stepped during precharge. A bench capacitance built from an ideal capacitor behind a behavioural voltage source moves exactly its charge, while a behavioural current source with ddt() was 2.8 % off.
#. One whole conversion costs about 4.5 minutes of CPU at tt (8129 time points for the first 60 µs, 18 ms a point), against a budget of 2 minutes. KLU was no faster than the default solver. Loosening reltol to 1e-3 cuts the time points by four, and its effect on the code is still to be checked.

#. The co-simulated SAR took two steps a clock period, because the adc_bridge's band between its two thresholds reached Icarus as 0 to X to 1. Every input bridge now has one threshold at DVDD/2, and ``tests/test_sar_cosim.py`` runs the logic through the bridges in ngspice and checks every step and code.
#. An operating point or AC analysis before the transient left d_cosim without ports. Every whole-circuit deck now runs one transient and nothing else, and reads the fine unit from a charge meter on a probe copy of the fine array inside that transient.
#. The comparator's internal nets had no wire load, and in a strobe that passed P1 went to −0.93 V and LCKN to 3.38 V. Every net now carries 2 fF. Its diode-loaded preamplifier went into triode at a low input common mode at ff_hot (gain 0.47 at 0.6 V), so the loads are now rppd near 0.4 V. The latch reset then kicked AP to −1.04 V, which a 165 fF cmim on each preamplifier output limits to −0.22 V. CK was pushed to −0.37 V by CKN's edge, and a 10 fF cmim on CK with a slower STBN brings it to −0.13 V. The ``comparator`` bench shows a worst excursion of 224 mV outside the rails.
#. The output common mode sat 52 mV off after the preset, because the cascodes were switched off in preset and the sinks put the difference onto VCTRL at release. The OTA now keeps running in preset and only OUTN is preset, since a preset of OUTP fought the loop through the reset switch.
#. The CMFB's replica bias latched low at ss_cold (VBN 0.58 V in place of 0.92 V), because VBN and VBPC depended on each other. MB7 now takes its gate from VBNC.
#. The refresh capacitors of the CMFB switched onto the held VREFF at every evaluate. They now refresh from VREFC, the filter node ahead of the hold switch, which has a 2 pF capacitor of its own.
#. The common-mode error after one CMFB refresh (6.3 mV at tt, 9.5 mV at ff_hot in ``stability``) hid its build-up. Over several periods the error grows until the switch charge left each period equals what the refresh pulls back, and with the level shifter's phases the output common mode sat 21 to 42 mV under VREFF in evaluate, the 18 to 34 mV seen at the fine strobes of a conversion. The charge came from the refresh switches, not from the replica: with ideal switches the error was within 0.9 mV. The dummies on VCTRL were sized for an even split of MS3's charge, but with the CM loop holding VCTRL about two thirds of it landed there, and MS7 left its charge on the floating RB node for the next share. The level shifter's PH and PHB also overlap by about 0.6 ns, so MS3 and MS7 joined VCTRL to VBN at every edge. A larger CR with resized dummies brought the one-refresh error to 1.6 mV but left evaluate 13 to 22 mV off with the real phases, and a two-phase generator left 6 to 12 mV, because MS1N opens before MS3 on the same edge and RA then floats. The OTA now makes three ordered, non-overlapping phases of its own from PH and PHB (28 hv devices): the VCTRL side opens first and closes last, the output side switches in between, and MS5 to MS8 conduct only while the output side is open. CS is unchanged, because it sets the evaluate time constant (0.419 µs at ss_cold against 0.5 µs). The ``cmfb`` bench runs six 100 kHz periods through the level shifter and swings OUTP 0.5 V each way. It gives the common mode within 0.73 mV of VREFF in precharge and within 2.4 mV in evaluate at every corner, and ``stability`` gives 0.47, −0.32 and 1.16 mV after one refresh at tt, ss_cold and ff_hot.
#. The hold switch's own step was −0.1 mV, which reached OUTP times 240. A 0.5 µm long NMOS with a one-finger dummy brings it to 1.5 to 5 µV over corners and VREF 0.9 to 1.1 V (``vref_filter``).
#. A plate whose only DC path is its closed VREF switch failed the ss_cold operating point of the ``drivers`` bench. The bench now gives the plate 1 GΩ.
#. The fallback timer of ``phase_gen`` shrank to 429 ns at ff_hot once its Schmitt trigger was replaced by an inverter, which trips at DVDD/2. Its resistor went from 8 to 14 legs, so the fallback is 0.75 to 1.3 µs.
#. The ``range`` bench took the drift of the charge count 50 ns after the evaluate edge. With the EXC driver in the bench (it now hands the plate drivers their phases), VREF was still recovering there and every bit gained about 0.6 fC, fine bit 0 by 6.4 %. The drift is now taken at 0.35 µs, and the bit charges agree with the first method within 0.04 %, fine bit 0 within 0.2 %.
#. Every whole-circuit transient stopped with "timestep too small", either 1 to 1.5 ns into a CLK fall or at an internal edge, with trouble at node VREF. Loads on the comparator's nets, d_cosim's delay and irreversible flag, trtol 7, KLU, rshunt, gmin, chgtol, abstol, maxord 2, reltol 1e-3, a 20 ns or 50 ns maximum step, fixed bench capacitors, a fixed fine unit and removing the SAR did not cure it, and neither did itl4 of 3, 5, 30 or 100. With ``set ngdebug`` ngspice reports "non-convergence, node vref is nan" at every retry, VREF being the first node that no source fixes. Trapping the first invalid floating-point operation in ngspice (gdb with FE_INVALID enabled) showed its cause. The trial step had grown to 2 ns on the slow 5 ns CLK edge before the phase generator switched, and the whole cascade behind it (phase generator, EXC driver, the fourteen plate drivers) fell into one step. The kit's MOS models, loaded through OSDI, limit no Newton step, so in that step the iterate of the small internal nets of the plate drivers ran to 5·10⁵ V, VREF to 138 V, and PSP103 took the logarithm of −14.1 in the hv PMOS MB5 of the OTA. The solution became NaN, and since ngspice retries a cut step from the last iterate the NaN never left. The same happened with the iterate of the OTA's replica bias nodes during the 10 µs supply ramp (a 33 ns trial step at AVDD 1.5 V) and at the timer-driven EXC edge in ``margin`` (a 7.8 ns trial step). Three changes cure it. The bench clock and reset take 100 ps edges, as from a standard-cell buffer, and the trial code of ``margin`` does the same. The whole-circuit and ``margin`` benches ramp their supplies in 200 ns with RST_N low, in place of 10 µs, since start-up over a slow ramp is the ``startup`` bench's. An operating point at full supply served as well until the CMFB's own phase generator came in, and then it no longer converged at tt. trtol is 0.5 in place of the 1 that ngspice sets when XSPICE devices are present, so that the step is already small when an internal timer sets off a cascade. With the fast edges alone 4 of 18 ``margin`` runs (six mismatch samples at each corner) still stopped, two in the supply ramp and two at an internal edge. trtol 0.5 or 0.3 made all four run. With trtol 0.5 a further sample (sample 1 at tt) still stopped in the 10 µs supply ramp, and a start without the slow ramp made it run.

   trtol 0.5 was measured against trtol 1 on the ``power`` deck at tt (reltol 1e-4, gear, one conversion after the run-up, twelve strobes). The residue OUTP − OUTN at the strobes differs by up to 5.4 mV where the residue is 0.47 V and by 0.04 to 1.65 mV at the fine strobes, so it misses the 1 mV agreement that a change of simulator setting must show. Between trtol 0.5 and 0.3 the residues still differ by up to 2.5 mV, and between trtol 1 and 0.3 by up to 7.0 mV, which is the numerical error of the reltol 1e-4 run itself rather than of the new setting. A rerun of ``power`` at tt on the present circuit, with the residues saved, gives differences of 0.04 to 1.85 mV between trtol 1 and 0.5 over the eleven strobes, the largest at the eighth, still above the 1 mV. trtol 0.5 is kept because it is a tightening, needed for the runs to finish, and it costs 20 % more CPU (326 s against 272 s for that deck).
#. reltol 1e-3 was tried three times for speed. With gear on the first cut it halved the time points, but the residue at the first strobe differed from the reltol 1e-4 run by 6.7 mV, against the 1 mV allowed, and later runs with it stopped during the supply ramp and at reset release. With trap it stopped 115 ns after reset release. reltol stays at 1e-4 or tighter (7e-5 now, see Simulator settings).

#. The ``range`` bench cost 84 minutes of one CI run (90 runs of 46 to 110 s), although its step was not the cause: a 50 ns maximum step saved 7 s and moved fine bit 0 by 0.4 %. Of the 12,151 time points of a run, about 10,000 follow the 56 edges of EXC and the trial bits, since both EXC edges of every window switch the EXC driver and all fourteen plate drivers. The bench now raises EXC once and releases the trial bits one after another, 0.3 µs apart, so that each edge switches one driver and its plate stays at VSS. A run takes 3,073 points and 12.4 s in place of 50 s at tt. The count is also read as its difference from the VG level, because a measure keeps seven digits and the count's 1 V level cost the small bits 20 aC of resolution. With reltol 1e-5, where both methods have settled, every coarse segment and the fine full scale agree within 0.01 % between the two benches, fine_fs_ratio within 0.003 %, and each fine bit within 53 aC. The first method moves its fine bits by up to 82 aC by itself when only its time step goes from 5 ns to 2 ns. At reltol 1e-4 the fine full scale of the new bench is 0.012 % below the first method at tt and 0.005 % at ss_cold (no mismatch, ``signoff sim`` and direct ngspice runs of both decks).
#. The ``noise`` bench needs evaluate as a DC operating point. A 1 PΩ resistor from OUTP to VG in place of the open reset switch let the pA of gmin on VG hold OUTP 1.2 V above VG, with the OTA at its rail, and any smaller resistor (1 GΩ down to 1 Ω) or an inductor left Newton without a solution. The bench now pins VG, OUTP and OUTN to the precharge level and VCTRL to VBN, each through 1 PH, and holds VREFF at VREFC through 1 TΩ.
#. The bit drivers' dynamic nodes (PULL of a trial bit sits between two off PMOS) stopped that operating point at ss_cold, and 1 TΩ to each such node did not help. The bench drives the plates from VREF and VSS through 1 kΩ instead, whose noise stands in for the drivers'. At tt the drivers gave 7 % of the reset term's power and the resistors give 8 %.
#. The ``convert`` run at ss_cold stopped with "timestep too small" at 155.157 µs in its second conversion, 157 ns after the CLK fall, where C of the phase generator falls and starts the reset phase through RS, its level shifter and the OTA's own phase generator. C came from one minimum inverter on the RC ramp of D2, which rises at about 4 mV/ns at ss_cold, so its edge took 16 ns (90 to 10 %) and the step grew to 2.8 ns on it. The next trial step of 5.6 ns held the whole cascade. In that solve the Newton iterate of X in the level shifter ran to 170 V, and then the OTA's phase nodes (PHOD, PC2, PHCB, PHCM, PHEM) went round a cycle of eight iterations between −10 V and +28 V until the solve gave up after 100 iterations. ngspice cut the step to 0.7 ns and started again from that iterate, which reached 10⁶ V within five iterations, and PSP103 took the logarithm of −1.0 in MB5 of the OTA. The iterates were read with a library preloaded into ngspice that wraps the OSDI eval function and writes the solution vector seen by one instance. Over the same ss_cold run it found the same failed solve at the RS edge of the first and fifth periods (15.16 µs and 55.16 µs), where the cut step happened to converge. Two minimum inverters now follow the inverter on each RC node, so that B, C and D switch in under 0.5 ns and the step is already short when the cascade starts. The delays of ``phase_gen`` move by 2.4 ns at most. With them the trace of a copy of that run finds no failed solve at any internal edge, and ``signoff sim signoff/hescap.toml convert --corner ss_cold`` runs to the end with 0.05 LSB (code 812 for 811.95 and 812.05 units), as do tt and ff_hot.
#. The whole-circuit runs spent part of their Newton iterations on the bench. The bench capacitors (``bench_capacitor``, ``bench_stray``) were ideal capacitors behind behavioural voltage sources, and the reference came from a voltage source behind 100 Ω, so each of them put a branch current into every solve. In quiet evaluate at ss_cold those currents moved by about 2 pA between iterations, against the abstol of 1 pA, and about 380 solves of a ``convert`` run went to 100 iterations and cut the step. Each bench capacitor now sits on a node that a behavioural current into 1 Ω holds at its set voltage, and its current, read as that node's offset, is mirrored into the other pin. The reference is the same source in its Norton form, a current of the board voltage over 100 Ω into 100 Ω. Both are the same circuit to the converter. For the first 30 µs of the ss_cold ``vref`` deck the iterations fell from 36,133 to 31,856 and the analysis time from 193 s to 166 s (two runs at a time, direct ngspice runs), and ``signoff sim signoff/hescap.toml power --corner tt`` took 274 s of analysis (three runs at a time) against 5.4 minutes in the last CI run (eight at a time), with 0.2564 mW against 0.256 mW. The same change to the clock and reset sources behind 1 kΩ and to the fine unit meter's amplifier saved nothing (31,895 iterations).

#. The first drawn fine array gave its units 0.29 to 0.47 fF of coupling from VG to the bottom plate, and a mid-scale DNL of −0.035 LSB without mismatch. A probe extraction with each plate on a net of its own showed three causes. The straps could not cover the outer plate edge of column 0 (0.06 fF less), the inner column saw its strap over the open channel (0.06 fF more), and the tracks of bits 4 and 5 lay under the straps in the gaps between plates (0.18 and 0.23 fF in all). The ring columns now stand 4.8 µm out, the inner columns have a Metal5 neighbour on VSS, Metal4 strips on VSS cover the tracks in every gap, and the tracks lie outside the straps' shadow. The units now range from 0.31 to 0.37 fF, with the spread left in the outer rows (beside the ring's VSS straps) and beside the spare, and the DNL without mismatch is −0.009 LSB.
#. With the extracted fine array, ``range`` at ss_cold missed fine_overlap in 27 of 30 samples (1.09859 worst). The coarse segments' estimated coupling was a kit cparasitic, which the wcs corner scales by 1.1, while the extracted fine wiring keeps one value at every corner, so each coarse step grew by 4.1 fF against 116 fine units. Each estimated load of the coarse array is now divided by cap_cpara, so that it follows the extraction. The worst sample at ss_cold is now 1.10201.
#. The first trials after reset decided wrong at ss_cold. While RST_N was low the OTA alone charged VG's 36 pF with about its reference current, so VG stood at 0.817 V against VREFF at 0.897 V when RST_N rose at 6 µs, and the CMFB preset stored that state. The output common mode was 37 mV under VREFF at the first strobe and 9.5 mV at the second, and ``margin`` at ss_cold without mismatch gave a keep residue of −14.9 mV, a wrong decision. A switch of two 0.5 µm hv NMOS fingers (``xvg_preset`` in ``hescap_analog``) now holds VG at VREFC, the filter's reference node, while RST_N is low, as the filter itself is bypassed. At ss_cold VG, VREFF, OUTP and OUTN then stand within 0.5 mV of one another 1.5 µs after the supply ramp, the common mode is 1.6 mV over VREFF after the release, −0.1 mV at the first strobe and −2.1 mV at the second (direct ngspice run of the ``margin`` deck at ss_cold with its waveforms written). ``margin`` without mismatch now gives 25.8 mV at ss_cold and 26.4 mV at ff_hot (``signoff sim signoff/hescap.toml margin --corner C --samples 0``), and both are rows of the project's own configuration.
#. Once VG was held through the reset, the run-up of every whole-circuit and ``margin`` bench was shortened. RST_N now rises at 2 µs, 1.8 µs after the 200 ns supply ramp, and CLK stays low until its first rise at 3 µs, one microsecond of precharge after the release, in place of a release at 6 µs and a first rise at 10 µs with CLK running through the reset.
#. The comparator's trip point had σ = 3.9 mV at tt and 4.8 mV at ff_hot in OUTN − OUTP over 30 samples, so \|mean\| + 3σ was 12 to 15 mV against the plan's 10 mV. The latch dominated: its cross-coupled pairs of 0.4 and 0.45 µm² have σ(ΔVt) of 10 and 15 mV, which reached the input through a preamplifier gain of 4.6. The preamplifier's loads are now 600 µm of rppd (about 280 kΩ) in place of 300 µm, so its gain is 9.2 at tt, 11.6 at ss_cold and 7.5 at ff_hot with its outputs near 0.8 V, and the latch's pairs are four times larger (2 µm by 0.8 and 0.9 µm) with its input pair twice as wide. Over 30 samples σ is now 1.45, 1.22 and 1.81 mV at tt, ss_cold and ff_hot, and \|mean\| + 3σ at most 5.5 mV, of which the preamplifier's input pair gives about 1.07 mV of σ and the latch about 1 mV. The larger latch kicked AP and AN to −0.32 V at its reset, so their capacitors went from 165 to 294 fF, which holds them within 0.27 V of VSS at every corner. The decision takes 1.8 ns at tt and 4.0 ns at most at ss_cold.
#. KEEP floated while the strobe was low, since both of the latch's pull-downs on SN and RN were off, and it sagged from 1.08 V to 0.84 V within 2.5 µs at ff, 2.7 V, 85 C. Two long minimum lv NMOS, cross-coupled from SN and RN to VSS, now hold the low side, and ``comparator`` reads KEEP unchanged from the end of each strobe to the next at every corner.
#. The comparator bench's trip-point search spanned ±3.94 mV and so printed a larger offset as the end of its reach. It now searches ten steps from 32 mV, so that it reaches ±63.9 mV, and stops with an error where a search ends at its reach. Three ways of making the halving step each stopped some mismatch samples with "timestep too small" at a strobe edge: a behavioural source that computed the step from time, one PWL source repeating the steps, and a behavioural current that cleared the search capacitor before each search. The windows are now ten pulse sources in series, one a step, and a search starts where the last one ended. Even so the strobe edges of some searches converged only with a 5 ns step (at ff_hot the nominal run stopped at 137.5 µs with a 10 ns or 20 ns step), so the bench runs with a 5 ns step.


#. The first ``stray`` threshold bench tried the coarse pair under 20 pF in the period right after the stray step, and trial code 811 was rejected. The bench strays, switched onto VG and EXC in 0.2 µs of precharge, draw 20 pC from VG faster than the OTA can supply it through the closed reset switch. The next residue was 3.15 V at tt (2.68 V at ss_cold), and the one after it 31 mV in place of about 66 mV. Over a 3 µs ramp VG still sagged by 107 mV and was 16 mV short when the reset switch opened, so the first residue was 1.46 V, and the common-mode error left in the next precharge (3.5 mV) was gone a period later. The strays first ramped in over 3 µs and the pairs under 20 pF started two periods after the step. They now ramp in over 2 µs while RST_N is held low, which holds VG at its reference, and the pairs start in the next period. A stray does not step in use, so the converter is unchanged.
#. The first CI run with reltol 7e-5 and pivtol 1e-15 failed: ``convert`` at ff_hot stopped with "timestep too small" (a step of 2.5·10⁻¹⁹ s) at 63.0 µs, the seventh CLK rise, at the clock source's breakpoint and before any node had moved. The same stop came in ``power`` at ff_hot (which CI runs at tt alone) with reltol 1e-4 and with the reltol 1e-5 reference, so it was not a matter of the settings. itl4 of 20 or 40 did not cure it, nor did pivtol 3e-15 or 1e-16 or reltol 8e-5, while pivrel 5e-3 or 1e-2, reltol 6e-5, a clock 1.7 ns later, 200 ps clock edges, a clock from an explicit PWL source and 5 fF on KEEP each ran through (direct ngspice runs of the decks that ``signoff sim`` wrote). Where ngspice named a node it was VREF, TRK_H or TRK_HB. KEEP, the comparator's output to the SAR, had no capacitance but the drain junctions of the comparator's output inverter, because the SAR's input in the benches is a bridge without load, and the trial code lines and the two bias lines had no wire load either, since no leaf schematic holds them. Each of these nets now carries an estimated 5 fF in ``hescap_analog``. With them ``convert`` at ff_hot runs through with reltol 7e-5 and pivtol 1e-15 or 1e-16 and with pivtol 1e-15 alone, and ``power`` at ff_hot with reltol 1e-4. The loads changed the reference residues as well, so the settings were compared again (see Simulator settings).

Conversions on transistors
--------------------------

In the ``signoff run signoff/hescap.toml`` of the latest CI run (schematic with the extracted fine array, gear, reltol 7e-5, trtol 0.5, pivtol 1e-16) every whole-circuit conversion ran to the end at all three corners. ``convert`` converted 812.05 units, in the first conversion after RST_N, to 812, an error of 0.05 LSB, and ``convert_200k`` converted 811.95 units to 812. ``stray`` and ``vref``, which then still converted 812.45 units under each of their two conditions, gave 812 under both, a shift of 0 LSB. They now measure decision thresholds instead (see below). In earlier runs, when ``convert`` still converted 811.95 and 812.05 units, its ss_cold run stopped with "timestep too small" at 155 µs, in its second conversion, until the phase generator's RC stages were sharpened (see the design failures). ``power`` gave 0.256 mW at tt, and the row ``pressure_code``, which now reads the conversion of the model bench (see Real-number model), converted the bench sensor at 2.5 bar, 367.53 units, to 367 at tt. Before the fine array was drawn, ``signoff sim signoff/hescap.toml pressure --corner tt --at pressure=2.5`` printed code 378.

Residue margin
--------------

``margin`` is a command bench (``python3 -m hescap.margin``) that runs two decks in its run folder, both through the netlist that ``signoff`` gives it, so that the extracted fine array is used and the mismatch sample is the same in both. The first, ``benches/margin.sp``, runs the front end with the trial code from the bench at VREF 0.9 V and 20 pF of stray on each sensor terminal. Its sensor is placed on the converter's own threshold between codes 464 and 465 before the trials, so that the split of the two residues holds only the offset, common-mode error and injection that the row is about. The array's mismatch is judged by ``dnl`` and ``range``. An operating point at zero supply sets up the instances, and the deck then reads CREF(464) as the 464 units of coarse segments S0 to S3 with their coupling capacitors to VG, C(bit 0) as the unit and wiring capacitors between VG and B0, and the half unit as the series value of its two units. The sensor is set to CREF(464) + ½ C(bit 0) − C(half unit). Bit 0's devices are found in the extracted netlist by their nets, and the command lists them for the deck in ``fine_bit0.txt``. The residues (OUTN − OUTP)/2 are read 20 ns before each strobe, with the decisions after it and the common mode of OUTP and OUTN.

The second deck, ``benches/comparator_trip.sp``, searches the trip point of the comparator cell at each of those two common modes, ten strobes a search reaching ±63.9 mV, and the command stops with an error where a search ends at its reach. Since a bit is kept when OUTN − OUTP exceeds the trip point, the keep residue is reduced by half the trip point and the reject residue raised by it, and the smaller of the two is ``residue_margin_mv``. A wrong decision in the front end counts as a negative margin whatever the residues. Note that the comparator cell of the second deck draws its own mismatch from the sample's seed, apart from the front end's comparator, so each sample combines a residue and a trip point drawn independently from their distributions, which is what the 3σ figure of their difference needs.

Without mismatch and with reltol 1e-4, before the present settings, ``signoff sim signoff/hescap.toml margin --samples 0`` gave 25.14 mV at tt (residues 25.06 and 31.67 mV, trip points −0.17 and +0.13 mV), 25.82 mV at ss_cold and 26.35 mV at ff_hot. The same two decks at reltol 1e-5 (direct ngspice runs of the run folder's decks at tt) gave 24.99 mV, so the figure moved by 0.16 mV at the tighter setting, and the reject side by 1.55 mV.

In the ``signoff run signoff/hescap.toml`` of the latest CI run the 30 samples at tt gave a residue margin of 6.61 mV at 3σ (mean 22.11 mV, σ 5.17 mV), every decision right, and 9.90 mV in the worst sample (sample 3), and the runs without mismatch gave 25.09 mV at ss_cold and 24.91 mV at ff_hot. In the CI run before, with reltol 1e-4, they gave 6.58 mV at 3σ and 9.86 mV in sample 3. In that run the split of the two residues, half the keep residue less the reject residue, has a mean of −3.70 mV and a σ of 5.70 mV, and the comparator's trip point a σ of 1.44 mV in OUTN − OUTP. The split is an offset and not a placement error of the sensor: sample 3 gives −15.85 mV at VREF 0.9 V and −15.96 mV at 1.1 V, while the residues themselves grow with VREF. In that sample the OTA's input offset is 2.27 mV, and the output common mode stands 7.25 mV under VREFF in precharge, above the plan's 4 mV CMFB term (direct runs of the sample's deck with the precharge levels measured). The same sample with the earlier comparator gives the same split within 0.6 mV, so the split comes from the OTA and its CMFB under mismatch. The residue margin holds, and the CMFB's error over mismatch is the first term to reduce if the margin must grow.

Simulator settings
------------------

A simulator setting is taken only where every decision of one conversion agrees with a converged reference and its largest residue difference from that reference is no larger than that of the settings it replaces. The reference is the ``power`` deck (463.55 units, the first conversion after RST_N) with reltol 1e-5 and every other setting as in CI, and the residue OUTP − OUTN is read 2 ns before each of its eleven strobes (direct ngspice runs of the deck that ``signoff sim signoff/hescap.toml power`` wrote, with the measures added, four to twelve runs at a time on this machine, so the CPU times compare only roughly).

The table below is that comparison on the present circuit, with the wire loads of KEEP, the trial code and the bias lines (see the design failures), which moved the reference's residues by up to 3.4 mV at tt and turned its eighth decision at ss_cold (−0.84 mV before, +0.39 mV now).

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting
     - Largest residue difference
     - Where the residue is under 300 mV
     - Decisions
     - Accepted time points, CPU time
   * - tt
     - reference: reltol 1e-5
     -
     -
     -
     - 61,207, 697 s
   * - tt
     - earlier: gear, reltol 1e-4, trtol 0.5
     - 4.62 mV (seventh strobe, at 498 mV)
     - 2.12 mV
     - all eleven as the reference
     - 29,490, 370 s
   * - tt
     - pivtol 1e-15 alone
     - 4.62 mV (seventh strobe)
     - 2.50 mV
     - all eleven as the reference
     - 29,496, 332 s
   * - tt
     - reltol 7e-5, pivtol 1e-15
     - 4.63 mV (first strobe, at 748 mV)
     - 3.81 mV
     - all eleven as the reference
     - 33,001, 421 s
   * - tt
     - in use: reltol 7e-5, pivtol 1e-16
     - 4.63 mV (first strobe), the same run as with pivtol 1e-15
     - 3.81 mV
     - all eleven as the reference
     - 33,001, 362 s
   * - tt
     - reltol 6e-5, pivtol 1e-15
     - 500 mV (ninth strobe)
     - 500 mV
     - the eighth differs (+2.25 mV in the reference), and the trials after it
     - 34,632, 380 s
   * - ss_cold
     - reference: reltol 1e-5
     -
     -
     -
     - 62,583, 1,709 s
   * - ss_cold
     - earlier
     - 498 mV (ninth strobe)
     - 498 mV
     - the eighth differs (+0.39 mV in the reference), and the trials after it
     - 30,128, 905 s, 18,563 fill-ins
   * - ss_cold
     - pivtol 1e-15 alone
     - 494 mV (ninth strobe)
     - 494 mV
     - the eighth differs, and the trials after it
     - 30,107, 339 s
   * - ss_cold
     - reltol 7e-5, pivtol 1e-15
     - 499 mV (ninth strobe)
     - 499 mV
     - the eighth differs, and the trials after it
     - 33,730, 424 s
   * - ss_cold
     - in use: reltol 7e-5, pivtol 1e-16
     - 4.11 mV (sixth strobe, at −501 mV)
     - 2.38 mV
     - all eleven as the reference
     - 33,755, 363 s, 2,233 fill-ins
   * - ss_cold
     - reltol 6e-5, pivtol 1e-15
     - 6.38 mV (sixth strobe)
     - 4.32 mV
     - all eleven as the reference
     - 35,445, 380 s

On this circuit the eighth strobe, the one 0.05 LSB from its threshold, reads +2.25 mV in the reference at tt and +0.39 mV at ss_cold, inside the few millivolts by which every one of these settings moves a residue. The earlier settings and pivtol 1e-15, with or without reltol 7e-5, decide it wrong at ss_cold, and reltol 6e-5 at tt. Of the settings tried only reltol 7e-5 with pivtol 1e-16 keeps all eleven decisions at both corners. At tt its run is the same as with pivtol 1e-15, the settings it replaces, and 0.013 mV further from the reference at the worst strobe than the earlier reltol 1e-4 (4.635 against 4.622 mV), a difference far inside the floor. The sign-off therefore uses gear, reltol 7e-5, trtol 0.5 and pivtol 1e-16. With it ``convert`` at ff_hot converts 812.05 units to 812 (direct ngspice run of the deck that ``signoff sim`` wrote).

Before the wire loads the same comparison gave the table below. Other settings were tried on that circuit as well, each at tt and ss_cold against the references of this table: reltol 6e-5 with pivtol 1e-15 gave 4.99 and 7.48 mV; pivrel 5e-3 or 1e-2 with reltol 7e-5 and pivtol 1e-15 gave 3.58 mV at tt and decided the eighth strobe wrong at ss_cold; reltol 6e-5 with pivtol 1e-15 and pivrel 1e-2 gave 4.80 and 6.81 mV; pivtol 3e-15 and 1e-16 with reltol 7e-5 gave the same run as pivtol 1e-15 at tt and 5.51 and 3.81 mV at ss_cold; reltol 6.5e-5 with pivtol 1e-15 gave 5.79 and 6.23 mV; reltol 8e-5 with pivtol 1e-15 decided the eighth strobe wrong at tt. With reltol 7e-5 and pivtol 1e-15, 3e-15 or 1e-16, and with reltol 8e-5, ``convert`` stopped at ff_hot (see the design failures).

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting
     - Largest residue difference
     - Where the residue is under 300 mV
     - Decisions
     - Accepted time points, CPU time
   * - tt
     - earlier: gear, reltol 1e-4, trtol 0.5
     - 4.21 mV (seventh strobe, at 500 mV)
     - 2.79 mV
     - all eleven as the reference
     - 29,445, 446 s against 729 s for the reference
   * - tt
     - reltol 7e-5, pivtol 1e-15 (then in use)
     - 3.05 mV (seventh strobe)
     - 1.66 mV
     - all eleven as the reference
     - 32,953, 383 s
   * - tt
     - pivtol 1e-15 alone
     - 3.55 mV (seventh strobe)
     - 3.25 mV
     - all eleven as the reference
     - 29,453, 346 s
   * - tt
     - reltol 7e-5, chgtol 1e-13
     - 3.95 mV (first strobe)
     - 3.31 mV
     - all eleven as the reference
     - 17,423, 303 s
   * - tt
     - chgtol 1e-13, alone or with reltol 5e-5
     - stopped with "timestep too small" at 53.1 µs and 73.1 µs, 115 ns after a CLK rise
     -
     -
     -
   * - ss_cold
     - earlier
     - 8.61 mV (first strobe, at 750 mV)
     - 3.61 mV
     - all eleven as the reference
     - 30,106, 980 s against 1,658 s for the reference
   * - ss_cold
     - reltol 7e-5, pivtol 1e-15 (then in use)
     - 6.88 mV (seventh strobe)
     - 1.99 mV
     - all eleven as the reference
     - 33,762, 377 s
   * - ss_cold
     - pivtol 1e-15 alone
     - 508 mV (ninth strobe)
     - 508 mV
     - the eighth differs (−0.84 mV in the reference), and the trials after it
     - 30,106, 340 s
   * - ss_cold
     - reltol 5e-5, chgtol 1e-13
     - 8.98 mV (ninth strobe)
     - 8.98 mV
     - all eleven as the reference
     - 19,915, 724 s
   * - ss_cold
     - chgtol 1e-13, alone or with reltol 7e-5
     - stopped with "timestep too small" at 23.1 µs, 140 ns after a CLK rise
     -
     -
     -

The strobe 0.05 LSB from its threshold reads +0.60 mV in the reference at tt and −0.84 mV at ss_cold, so any setting moves it by more than its size and only a setting closer to the reference keeps it reliably. pivtol 1e-15 gives the ss_cold matrix 2,251 fill-ins against 18,569, as at tt (2,211), and cuts that corner's run to about a third. Alone it changes the decision next to its threshold at ss_cold, and with reltol 7e-5 it lies closer to the reference than the earlier settings at both corners, so the sign-off then used gear, reltol 7e-5, trtol 0.5 and pivtol 1e-15. It costs about 12 % more time points at tt and ff_hot. chgtol 1e-13 halves the time points but lets the step grow on the slow RC node of the phase generator, so the cascade behind EV starts with a long step and the run stops. The ``range`` deck gave 1.10346 for ``fine_fs_ratio`` at tt with the settings then in use, 1.10347 with the earlier ones and 1.10353 at reltol 1e-5, and at ss_cold 1.10346, 1.10347 and 1.10346, with its ss_cold run at 12 s against 24 s. These differences set the resolution of every figure read from a residue, about 0.03 LSB. rshunt 1e12 is not used, because it moves a residue next to its threshold by about 50 mV, and trtol 0.5 is kept as a tightening that every run needs (see the design failures).

Crossed corners
---------------

Every block bench ran once at five crossings of the specification's ranges beyond CI's three corners, through ``make crossings``, which runs ``signoff sim`` on ``signoff/crossings/hescap_crossings.toml``, a configuration outside CI that adds the corners to ``signoff/hescap.toml``, and leaves each run in ``build/crossings``. ``margin``, ``range`` and ``dnl`` ran without mismatch, and ``range`` also over its 30 samples at the crossing with its lowest figure. The supplies of the passives crossings are taken at both ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - Temperature
     - AVDD, DVDD
   * - ff_hot_low
     - ff
     - bcs
     - 85 C
     - 2.7 V, 1.08 V
   * - ff_wcs_cold_low, ff_wcs_cold_high
     - ff
     - wcs
     - −40 C
     - 2.7 V, 1.08 V and 3.6 V, 1.32 V
   * - ss_bcs_hot_low, ss_bcs_hot_high
     - ss
     - bcs
     - 85 C
     - 2.7 V, 1.08 V and 3.6 V, 1.32 V

Every block worked and every row held at every crossing. The figures below were read from each run's log, and give the worst of the five crossings.

.. list-table::
   :header-rows: 1

   * - Bench
     - Worst figures over the five crossings
   * - ``drivers``
     - EXC and plate skew 3.26 ns (ss_bcs_hot_low), VREF dip 186 mV, gate overlap 21 mV, plate overlap 65 mV
   * - ``cmfb``
     - common mode within 1.01 mV of VREFF in precharge and 2.23 mV in evaluate
   * - ``margin``
     - 24.15 mV (ff_hot_low), every decision right
   * - ``range``
     - fine_overlap 1.10346 without mismatch, and 1.10202 worst of 30 samples at ss_bcs_hot_low
   * - ``comparator``
     - every decision right at full-scale overdrive, on recovery and at ±1 mV from 0.6 to 1.4 V, trip point within 0.18 mV, gain 7.2 to 12.1, decision within 3.5 ns, KEEP held, worst node 254 mV outside its rails
   * - ``level_shifter``
     - delay 4.03 ns (ss_bcs_hot_low), static current 3.1 nA
   * - ``phase_gen``
     - reset to EXC 81 to 116 ns, fallback 0.75 to 1.12 µs
   * - ``stability``
     - differential margin 81.6°, common-mode margin 90.7°, DC gain 79.8 dB, evaluate τ 0.41 µs, common-mode error 1.49 mV
   * - ``startup``
     - bias within 10 % before the ramp ends, 3.5 to 7.0 µA
   * - ``vref_filter``
     - hold step 5 µV, τ 4.7 to 6.8 µs
   * - ``dnl``
     - −0.0097 LSB without mismatch
   * - ``noise``
     - 0.104 LSB (an estimate from .noise)

The 60 runs took about 12 minutes of wall time, three at a time, on this machine while other runs shared it.

Decision thresholds
-------------------

Each decision follows its own reset, so it depends only on the trial code, the sensor and the conditions. The ``stray`` and ``vref`` benches therefore judge the code shift from the decision thresholds of the front end rather than from converted codes. They run ``hescap_analog`` on transistors with the trial code from DVDD-level sources behind 1 kΩ (100 ps edges, set 2 ns after each rising CLK edge) in place of the SAR, and with the bench sources, sensor and strays of the whole-circuit benches. The sensor is set in fine units of the unit meter of the same run. There is no d_cosim in these decks.

For a sensor of n units the residue OUTP − OUTN, read 2 ns before the strobe, is negative at trial code n (kept) and positive at n + 1 (rejected). The threshold is placed between the two codes where the straight line through the two residues crosses zero, in units of trial code. The ideal threshold is n + 0.5. Two thresholds are taken:

.. list-table::
   :header-rows: 1

   * - Trial codes
     - Array
     - Why
   * - 938 and 939
     - coarse code 7 with fine codes 126 and 127
     - the largest charge on VG, near the top of the span
   * - 811 and 812
     - six segments with fine code 115, and seven segments with fine code 0
     - the seventh segment replaces six segments and the fine array

Both thresholds are taken under both conditions in one transient, in this order: the fine pair and the coarse pair under the first condition, the change of condition, then the coarse pair and the fine pair under the second. The first pair starts at t_first, the first rising CLK edge after RST_N, which the benches take from ``bench_common.sp`` as the converting benches do. The sensor changes 0.2 period after a strobe, with EXC at VSS, and needs no settling (the thresholds of the pairs that follow agree with later ones within their scatter). The condition changes in a reset. RST_N falls 0.05 period after the strobe and rises one microsecond of precharge before the next pair, as after the supply ramp, and in between VREF steps in 1 µs or the strays ramp in 2 µs. The reset bypasses the filter, so VREFF follows VREF at once, and holds VG at its reference while the strays charge. Without the reset the benches needed settling periods after the change (below).

``python3 -m hescap.post threshold_shift`` reads the residues that the deck writes to ``residues.txt``, prints each threshold and its signed shift from the first condition to the second, and prints code_shift_lsb as the larger magnitude of the two shifts. It fails the run when the two residues of a pair lie on one side of zero (the threshold has left the pair, a shift of about half an LSB or more), when they differ by less than 50 mV (about half of what one LSB gives at VREF 0.9 V with 40 pF on VG), or when a pair, a condition or a column is missing. The tests are in ``tests/test_thresholds.py``.

Settling after a change of condition
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck ``tests/cases/threshold_settling.sp`` tries the fine pair twice, the coarse pair twice, changes the condition as the benches do, and then alternates the coarse pair to the end of the run, so that every two neighbouring periods give a threshold. You run it with ``signoff sim signoff/hescap.toml threshold_settling --corner tt --at vref_first=0.9 --at vref_second=1.1`` (or ``--at stray_first=0 --at stray_second=20``). It is used by no row, so CI does not run it.

After a VREF step from 0.9 to 1.1 V the threshold moves until VREFF has followed VREF. VREFF follows it only while the hold switch is closed, and its shortfall falls by 2.3 to 2.7 times a period. VREF cancels from the charge on VG, but OUTP precharges to VREFF while the CMFB refreshes from VREFC, which follows VREF within a microsecond, so their difference shifts the threshold. The thresholds below come from the periods after the step, where period 0 is the first evaluate after it:

.. list-table::
   :header-rows: 1

   * - Periods after the step
     - 1 and 2
     - 2 and 3
     - 3 and 4
     - 4 and 5
     - 5 and 6
     - 6 to 11, settled
     - 0.9 V, before the step
   * - tt, threshold
     - 811.083
     - 811.191
     - 811.393
     - 811.430
     - 811.441
     - 811.441 to 811.464
     - 811.442 to 811.445
   * - tt, VREFF short of its final level at the second period
     - 15.4 mV
     - 5.8 mV
     - 2.2 mV
     - 0.8 mV
     - 0.3 mV
     - under 0.2 mV
     -
   * - ss_cold, threshold
     - 811.058
     - 811.137
     - 811.361
     - 811.403
     - 811.433
     - 811.421 to 811.444
     - 811.443 to 811.462
   * - ss_cold, VREFF short of its final level at the second period
     - 23.0 mV
     - 10.1 mV
     - 4.4 mV
     - 1.9 mV
     - 0.8 mV
     - under 0.4 mV
     -

The threshold has stopped moving five periods after the step, with VREFF within 1 mV of its final level. The ``vref`` bench first started its pairs at 1.1 V five periods after the step, and now changes VREF in a reset instead and starts them in the next period. The tt run is the deck as committed, before the merge of the VG hold in reset. The ss_cold run is on the present circuit.

After the stray step the first period decides wrong and the second is still disturbed (see the design failures). With the 3 µs ramp the residues are back within their scatter from the second period after the step at tt (811.452 for periods 2 and 3, against 811.426 to 811.445 later), so the ``stray`` bench first waited two periods. It now ramps the strays in a reset and starts its pairs in the next period. With the earlier 0.2 µs ramp the residue of the second period after the step was still 35 mV off at tt and 32 mV at ss_cold, and the third was back within the scatter.

The residues of one state scatter from period to period by up to ±5 mV, although the circuit repeats, and the thresholds of one state by up to ±0.02 LSB. The scatter follows the time steps (two decks that differ only in the breakpoints of their trial sources gave residues 4 mV apart in the same period), and it is the numerical floor of the settings in use that the design review's finding on simulator settings records. A shift of a few hundredths of an LSB is therefore at that floor.

Results
~~~~~~~

``signoff sim signoff/hescap.toml stray --corner C`` and ``vref --corner C``, on the present circuit with the extracted fine array and schematic leaf cells and with the condition changed in a reset, gave the thresholds and shifts below. Every decision was right.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - 938/939 first
     - 938/939 second
     - 811/812 first
     - 811/812 second
     - Shifts (LSB)
     - code_shift_lsb
   * - ``stray`` tt (0 and 20 pF)
     - 938.4373
     - 938.4170
     - 811.4267
     - 811.4270
     - −0.0203, +0.0003
     - 0.0203
   * - ``stray`` ss_cold
     - 938.4787
     - 938.4349
     - 811.4374
     - 811.4234
     - −0.0438, −0.0140
     - 0.0438
   * - ``stray`` ff_hot
     - 938.4872
     - 938.4186
     - 811.4686
     - 811.4695
     - −0.0687, +0.0009
     - 0.0687
   * - ``vref`` tt (0.9 and 1.1 V)
     - 938.4554
     - 938.4547
     - 811.4402
     - 811.4623
     - −0.0007, +0.0221
     - 0.0221
   * - ``vref`` ss_cold
     - 938.4449
     - 938.4449
     - 811.4362
     - 811.4600
     - 0.0000, +0.0238
     - 0.0238
   * - ``vref`` ff_hot
     - 938.4697
     - 938.4674
     - 811.4585
     - 811.4641
     - −0.0023, +0.0056
     - 0.0056

Every shift lies within 0.07 LSB, against the specification's 1 LSB. The fine threshold at the largest charge on VG moves down with 20 pF of stray at every corner, by 0.02 to 0.07 LSB, most at ff_hot. That is the direction of a residue not fully settled at the strobe, since the stray lengthens the evaluate time constant and the fine pair starts from the largest step on VG. The runs with settling periods in place of the reset gave the same thresholds within 0.02 LSB (−0.0022 to −0.0512 LSB for the fine pair with 20 pF, 0.0023 to 0.0512 LSB in all).

Check against whole conversions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the threshold T between trial codes n and n + 1, measured with a sensor of n units, a sensor of x units moves the threshold to T + x − n, so the converted code steps from n to n + 1 at x = 2n + 1 − T. The ``stray`` bench at tt gave T = 938.4373 and 811.4267 under 0 pF, so the codes should step at 938.563 and 811.573 units. ``convert`` converted a point 0.1 unit to each side with ``signoff sim signoff/hescap.toml convert --corner tt --at stray_first=0 --at stray_second=0 --at p0=X``, each a first conversion after RST_N:

.. list-table::
   :header-rows: 1

   * - Point (units)
     - Code
     - Expected
     - Analysis time
   * - 938.46
     - 938 (coarse 7, fine 126)
     - 938
     - 319 s
   * - 938.66
     - 939 (coarse 7, fine 127)
     - 939
     - 411 s
   * - 811.47
     - 811 (coarse 6, fine 115)
     - 811
     - 387 s
   * - 811.67
     - 812 (coarse 6, fine 116)
     - 812
     - 354 s

The codes step where the thresholds say. The last fine decision of a conversion near 938.5 units tries trial code 939 with the same array as the bench. Near 811.5 units it tries 812 as six segments and fine code 116, where the bench tries seven segments, so that check also holds the difference between the seventh segment and 116 fine units.

Code noise
----------

ngspice has no periodic noise analysis, so the ``noise`` bench estimates the code noise from ``.noise`` on the schematic (figures below from ``signoff sim signoff/hescap.toml noise`` at each corner). It holds the front end in evaluate at trial code 460, with a 4.6 pF bench sensor and 10 pF on each of its terminals. Each term is referred to the decision as charge on VG over VREF·Cu, where the fine unit Cu is read from an AC probe copy of the fine array in the same run. Three terms add in power:

- the noise of OUTP − OUTN in evaluate from 1 Hz to 1 GHz, over the charge gain to OUTP − OUTN;
- the noise of VG with the reset switch closed, which is frozen on the whole VG capacitance as the switch opens;
- kT/C of the whole VG capacitance, for the opening itself, because the closed loop holds back the switch's own noise (0.1 % of VG's power at tt).

.. list-table::
   :header-rows: 1

   * - Corner
     - VG capacitance
     - Evaluate
     - Reset
     - kT/C
     - Code noise
   * - tt
     - 24.7 pF
     - 0.037 LSB
     - 0.075 LSB
     - 0.032 LSB
     - 0.090 LSB
   * - ss_cold
     - 25.7 pF
     - 0.031 LSB
     - 0.063 LSB
     - 0.026 LSB
     - 0.075 LSB
   * - ff_hot
     - 23.7 pF
     - 0.044 LSB
     - 0.087 LSB
     - 0.038 LSB
     - 0.105 LSB

Half of the evaluate term's power and an eighth of the reset term's lie below 30 kHz, mostly flicker noise of the input pair and the sinks. The reset at every bit cancels that part in the converter, so the figure errs high. The comparator's own noise, about 50 µV at its input against 122 mV for one LSB at the decision, is left out.

A hand estimate at tt agrees. The input pair (0.374 mS), the sinks (0.158 mS) and the sources (0.035 mS) give 9.5 nV/√Hz at the input, and with the noise gain of 299 to OUTP − OUTN and the closed-loop bandwidth of 447 kHz that is 2.37 mV of channel noise at the decision, which the channel noise that ngspice reports matches. kT/C of 24.7 pF is 0.032 LSB. In precharge the OTA follows with about 2.4 MHz of bandwidth and leaves 18 µV of its channel noise on VG against the 30.8 µV simulated, where the bias cell adds a further 28 % of the power.

CPU time of a conversion
------------------------

A conversion must cost at most 2 minutes of CPU at tt. It costs about 6 minutes (386 s of analysis for the one conversion and the 3 µs run-up of ``convert`` at tt in the latest CI run, 353 s in the CI run before it with reltol 1e-4, and 316 s with the 10 µs run-up before that). In ``signoff run signoff/hescap.toml``, with eight runs at a time on this machine, the tt runs of ``convert``, ``stray`` and ``vref`` took 674 to 688 s of analysis for two conversions after a 10 µs run-up, and ``power`` took 336 s for one. On an idle machine the same deck runs about 15 % faster (the first 30 µs of the ``vref`` deck at tt took 76.6 s idle against 88.7 s loaded). Nine tenths of the time goes into evaluating the MOS models: for those 30 µs ngspice spent 60.7 s loading the matrix, 7.3 s factoring and 3.2 s solving it, over 9,405 time points (a quarter of them rejected) and 31,661 iterations. Its 4,016 equations are mostly the internal nodes of about 450 MOS. Most time points fall in the first 200 ns after each CLK edge, where the phase generator, the plate drivers and the comparator switch. The attempts, each measured at tt:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Lean plate drivers with the level shift merged in (815 to 425 MOS in the converter)
     - about 12.7 ms a time point against 29 ms, with the time points a period nearly unchanged (front end, fixed code, 847 and 871 points a period against 899 and 941)
   * - reltol 1e-3
     - residue 6.7 mV off at the first strobe, and stops (see the design failures). With trtol 0.3 it ran a conversion in 189 s against 373 s, but the residues differ from the reltol 1e-4 run by up to 7.6 mV.
   * - trtol 7 in place of the 1 set for XSPICE devices
     - the transient stopped at reset release
   * - Trapezoidal integration
     - runs seven conversions at about the same cost, but its residues differ from gear's by up to 10.8 mV, so it is not used
   * - KLU in place of the default solver
     - 117 s against 89 s for the first 30 µs of ``vref`` at tt, because it needs 60 % more iterations
   * - No buffer cells between the SAR's output bridges and the plate drivers, and RST_N released after the CLK fall before the first conversion
     - 56 MOS fewer (an eighth of the load time), and about 1,000 time points fewer a run
   * - chgtol 1e-13 in place of 1e-14
     - ``margin`` at tt took 3,379 time points and 38 s against 6,300 and 71 s, with both of its residues within 0.08 mV, but ``power`` at tt stopped with "timestep too small" at 55.12 µs, 120 ns after a CLK fall, so it is not used
   * - Bench capacitors and the reference source without branch currents (see the design failures)
     - ``power`` 274 s of analysis against 5.4 minutes in the last CI run, and 12 % fewer iterations at ss_cold

The step is set by the truncation error of the small charges. With trtol 0.5 a second trtol of 5 or an itl4 of 40 left the time points of ``margin`` at tt unchanged (6,300 accepted, 2,353 rejected), while chgtol 1e-13 halved them. Each logic transition thus costs about 20 to 35 time points whatever its speed, because the allowed error on a node of a few femtofarads is fixed and a slower edge only lengthens the steps in proportion. The points of an event follow from the number of transitions that switch one after another. At the strobe of ``margin`` (CLK fall at 15 µs) 25 transitions run in sequence over 5.4 ns and take about 470 time points: the phase generator's clock buffer and STB, the comparator's latch and RDY, the phase generator's EV, the EXC driver's break-before-make and the plate drivers' GATE_DOWN, RELEASE and GATE_UP. The CLK rise costs about 190 points for the hold switch and its level shifter, the opening of the reset switch about 290 (its level shifter and the OTA's three ordered CMFB phases), and the rise of EV with EXC and the plates about 270. A conversion gets markedly cheaper only with fewer transitions in sequence after each edge, which is a change of the phase sequence and not of one block.

At ss_cold the default solver orders the matrix badly: for the same 30 µs of ``vref`` the factors hold 18,441 fill-ins against 2,209 at tt, and factoring takes 121 s against 8 s. So each ss_cold run costs 2.7 times its tt run. KLU orders ss_cold well (125 s) but is slower at tt, and pivrel of 1e-2 or 1e-5 does not change the ordering. pivtol 1e-20 (or rshunt 1e12) restores it: 2,237 fill-ins and 73 s against 216 s, with the residues of the first two strobes within 0.01 mV. It is not taken, because over the eleven strobes of one conversion of ``power`` at tt it moves the residues by up to 5.5 mV (0.1 to 1.3 mV at the fine strobes), against the 1 mV allowed. The residues differ by the same amounts 2 ns, 20 ns and 200 ns before each strobe as at the strobe itself (2.80 against 2.83 mV at the first strobe, 5.50 against 5.20 mV at the sixth, in reruns of ``power`` at tt with the residues saved), so the difference lies in the settled residue and not in the timing of the strobe. The same holds for trtol 1 against 0.5 (1.53 and 1.58 mV at the first strobe, 1.73 and 1.84 mV at the sixth). A change of pivot order alone thus moves the residues by as much as trtol does, so the 1 mV comparison cannot be met by any setting, however exact, and the rule for simulator settings needs a review against this numerical floor. The order is taken at the first Newton iteration of the operating point at zero supply, where every MOS is off and each node holds only the leakage of the channels on it. At −40 °C in the ss models those are below pivtol (1e-13 S), so the solver cannot pivot on the diagonal. The cause is spread over the whole circuit: a 1 TΩ resistor to ground on every internal net of one cell type restores the order only in part (6,187 fill-ins for the plate drivers, 13,635 for the OTA, 17,563 for the level shifters, against 2,261 with pivtol 1e-15), and a supply that starts at 30 %, 60 % or 100 % of its value made it worse (about 129,000 fill-ins and a 285 s operating point). Against the converged reference of Simulator settings, pivtol 1e-16 with reltol 7e-5 is now in use, and it orders the ss_cold matrix as pivtol 1e-15 does (2,233 fill-ins).

Because a conversion stays above 2 minutes, CI is held down by the number of points: ``convert`` converts one point (n + 0.05 units at the boundary from coarse code 6 to 7, right after RST_N), and ``convert_200k`` the point n − 0.05 units. The point n − 0.05 units at 100 kHz, the second coarse boundary, both ends of the span and the point past the span are left out. These are the fewest conversions that the rows allow. ``stray`` and ``vref`` no longer convert, because they measure decision thresholds on the front end (see Decision thresholds). CI came within its budget only once the ss_cold matrix was ordered as well as tt's (see below).

CPU time of the benches
-----------------------

User CPU time of one ``signoff sim`` run on this machine, unless noted.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - CPU time
   * - ``dnl``
     - one mismatch sample at tt
     - 0.011 s
   * - ``range``
     - tt, no mismatch, signoff overhead included
     - 12.7 s (50 s with one trial bit a window)
   * - ``dnl``, ``fine_dnl``
     - 30 mismatch samples at one corner on the extracted array, signoff overhead included
     - 7 to 9 s (0.015 s of analysis a sample)
   * - ``signoff extract signoff/hescap.toml fine_array``
     - extraction and LVS match of the drawn fine array
     - 1.6 s
   * - ``signoff run signoff/fine_array.toml``
     - DRC, LVS, extraction, 30 ``fine_dnl`` samples at tt and both faults
     - 19.5 s, and 2.5 s of system time (7.5 s of wall time)
   * - ``make layout``
     - Magic draws the fine array
     - 0.4 s
   * - ``range``
     - 30 mismatch samples with the extracted fine array, ``-j 1``
     - 391 s at tt, 620 s at ss_cold, 374 s at ff_hot
   * - ``stability``
     - tt, ss_cold, ff_hot
     - about 4 s each
   * - ``startup``
     - tt, ss_cold, ff_hot
     - 6 to 7 s each
   * - ``vref_filter``
     - tt, ss_cold, ff_hot
     - 2 to 3 s each
   * - ``comparator``
     - tt, ss_cold, ff_hot, with the ten-step searches and a 5 ns step
     - about 30 s each, and 5 to 6 minutes for 30 samples
   * - ``drivers``
     - tt, ss_cold, ff_hot
     - 22 s, 44 s, 22 s
   * - ``phase_gen``
     - tt, ss_cold, ff_hot
     - about 15 s each
   * - ``level_shifter``
     - tt, ss_cold, ff_hot
     - about 1.8 s each
   * - ``margin``
     - 30 mismatch samples at tt and one run at ss_cold and ff_hot, in a CI run with reltol 1e-4 and the default pivtol (wall time of each run, eight at a time)
     - 96 s a run on average, 51 minutes in all, of which the trip-point deck takes about 8 s a run
   * - ``noise``
     - tt, signoff overhead included
     - 5 s
   * - ``range``
     - 30 mismatch samples at ff_hot, ``signoff sim``
     - 5.9 min in all, 11.7 s a run (with one trial bit a window, 46 to 58 s a run at tt and ff_hot and 71 to 110 s at ss_cold in ``signoff run``)
   * - ``pressure``
     - tt, one conversion after a 10 µs run-up, eight runs at a time; run by hand only since the row ``pressure_code`` reads the model bench
     - 303 s
   * - ``stray``
     - four threshold pairs, the condition changed in a reset, after a 3 µs run-up, at tt, ss_cold, ff_hot
     - 280 s, 727 s, 263 s (276, 722 and 260 s of analysis), against 646, 1,520 and 597 s of analysis for two conversions; with two settling periods in place of the reset 270 s, 686 s and 273 s on a loaded machine
   * - ``vref``
     - four threshold pairs, the condition changed in a reset, as above
     - 311 s, 703 s, 280 s (307, 699 and 277 s of analysis), against 615, 1,476 and 619 s of analysis for two conversions; with five settling periods in place of the reset 346 s, 839 s and 378 s on a loaded machine
   * - ``threshold_settling``
     - 20 periods, run outside CI
     - 600 s of analysis at tt, 1,626 s at ss_cold
   * - ``convert``
     - one conversion after a 3 µs run-up at tt, ss_cold, ff_hot, in the latest CI run
     - 386 s, 397 s, 368 s of analysis (353, 886 and 348 s with reltol 1e-4 and the default pivtol)
   * - ``convert_200k``
     - as ``convert``, at 200 kHz
     - 359 s, 355 s, 328 s of analysis (381, 1,039 and 371 s with reltol 1e-4 and the default pivtol)
   * - ``pressure``
     - one conversion at 2.5 bar at tt, in a CI run before the model bench took over its row; run by hand only since then
     - 339 s of analysis (377 s in the CI run before)
   * - ``range``
     - 30 mismatch samples at each of tt, ss_cold and ff_hot with the trial windows merged, in the last clean-clone CI run on two cores
     - 779 s of run time for the 90 runs, 8.7 s a run
   * - ``model``
     - the block runs and the conversion of the bench sensor at 2.5 bar at tt, ss_cold, ff_hot, in the last clean-clone CI run on two cores
     - 470 s, 498 s, 418 s of run time, of which 363, 378 and 323 s are the conversion's analysis
   * - ``transfer``
     - the charge run of the bit weights and the model's whole transfer at tt, ss_cold, ff_hot, as above
     - 15 to 17 s of run time each
   * - ``sar_bench``
     - the self-checking bench around the model in Icarus, as above
     - about 1 s
   * - ``sar_reset``
     - the Icarus reset test, ``signoff sim`` at tt
     - 1.5 s
   * - ``sar_flow``
     - the stock flow and three timing sessions, ``signoff sim`` at tt
     - 107 s (user and system)
   * - ``make gate_cosim``
     - ``convert`` at tt with the routed netlist, run outside CI
     - 437 s of analysis, 432 s of CPU in all

A trace of the failed Newton solves of the ss_cold ``convert`` run (through a library preloaded into ngspice that wraps the OSDI eval function) found about 380 failed solves in the quiet part of evaluate, each of 100 iterations followed by a cut of the step. They failed on the branch currents of the bench capacitors and of the VREF source, which are now built without branch currents (see the design failures).

``time signoff run signoff/hescap.toml`` on this machine (eight cores, the build and tests not included) took 51.7 minutes and 311 minutes of user CPU, against 160 for all of CI. Added over its runs, ngspice's analysis time was 3,225 s for ``stray``, 3,224 s for ``vref``, 2,574 s for ``convert`` (its ss_cold run stopped early), 1,576 s for ``convert_200k`` and 336 s for ``power``. ``range`` and ``margin`` took about 97 and 42 minutes of run time. The two largest items are therefore the ``range`` bench and the ss_cold ordering of the solver. ``bash .ci/run`` on a clean clone then took 45.7 minutes and 282 minutes of user CPU, and ``signoff/pending`` then listed the overrun.

``bash .ci/run`` on a clean clone of the tree with the shorter ``range`` bench, the placed ``margin`` sensor and the sharpened phase generator took 39.2 minutes on eight cores and 236.8 minutes of user CPU, against 160. Its runs took, one after another, 19.5 minutes for ``range`` (90 runs), 35.0 for ``margin``, 50.7 for ``convert`` (now run to the end at ss_cold), 51.9 for ``stray``, 49.7 for ``vref``, 23.6 for ``convert_200k`` and 5.4 for ``power``. The ss_cold runs of ``convert``, ``stray`` and ``vref`` took 1,686 to 1,759 s each against 611 to 694 s at tt and ff_hot. Four attempts were made to bring CI's CPU time down, and it is still above its budget:

.. list-table::
   :header-rows: 1

   * - Attempt
     - CI's CPU time
   * - Fewer points: two conversions in ``convert``, one a condition in ``stray`` and ``vref``, one in ``convert_200k``
     - 282 minutes
   * - ``range`` with the trial bits released one after another under one EXC edge (the same CI run also held the margin and phase generator changes)
     - 236.8 minutes, with ``range`` at 19.5 in place of 84
   * - pivtol 1e-20, which orders the ss_cold matrix as well as tt's (three times faster at ss_cold)
     - not taken, because it moves the strobe residues by up to 5.5 mV against the 1 mV allowed
   * - Bench capacitors and VREF source without branch currents, and one conversion in ``convert``
     - 197.6 minutes

``bash .ci/run`` on a clean clone of that tree took 33.4 minutes on eight cores and 197.6 minutes of user CPU. ngspice's analysis took 316, 862 and 285 s for ``convert`` at tt, ss_cold and ff_hot (one conversion), 646, 1,520 and 597 s for ``stray``, 615, 1,476 and 619 s for ``vref``, 268, 712 and 259 s for ``convert_200k`` and 335 s for ``power``. The 30 ``margin`` runs took 33.5 minutes and the 90 ``range`` runs 20.8 minutes, one after another. Every figure of the sign-off was unchanged, with the residue margin at 8.7 mV at 3σ and 11.9 mV in the worst sample.

With the fewest conversions that the rows allow (one each in ``convert`` and ``convert_200k``, two each in ``stray`` and ``vref``), the whole-circuit runs took 142 minutes of analysis and ``margin`` and ``range`` 54 more, so CI cannot reach 160 minutes by the number of points alone. The ss_cold runs of the four converting benches took 76 minutes against 31 for their tt runs, so about 45 minutes are the ss_cold ordering. It comes within its budget only once a conversion is cheaper, which needs fewer transitions in sequence after each edge, or once the rule for simulator settings is reviewed against the numerical floor recorded above.

``bash .ci/run`` on a clean clone of the tree with the threshold benches, the margin command, the extracted fine array and the shorter run-up took 35.6 minutes on eight cores and 184.6 minutes of user CPU, against 160. ngspice's analysis took 1,587 s for ``convert`` (353, 886 and 348 s at tt, ss_cold and ff_hot), 1,791 s for ``convert_200k``, 1,232 s for ``stray``, 1,201 s for ``vref``, 377 s for ``pressure`` and 349 s for ``power``, and the 32 ``margin`` runs and 90 ``range`` runs took 51 and 24 minutes of run time. Per period a whole-circuit or front-end run takes about 2,400 accepted time points, whether the clock is 100 kHz or 200 kHz (29,600 and 29,300 for a conversion of ``convert`` and ``convert_200k`` at tt), and the supply ramp and reset about 2,000.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - ``stray`` and ``vref`` as decision-threshold benches on the front end
     - 41 minutes of analysis over the three corners in place of 91
   * - VG held in reset and the first trial 3 µs after the start in place of 10 µs
     - a run-up of 3 µs in place of 10 µs, but ``convert`` at tt still took 353 s against 316 s in the CI run before, with the larger comparator and the extracted array in it
   * - The condition of ``stray`` and ``vref`` changed in a reset, in place of two and five settling periods
     - ``vref`` 20 minutes against 26, ``stray`` unchanged within the load of the machine
   * - trtol 1 in place of 0.5
     - not taken: ``power`` at tt differs from the reltol 1e-5 reference by 4.25 mV against 4.21 mV for the settings in use (3.28 against 2.79 mV where the residue is under 300 mV), and took 388 s against 362 s
   * - reltol 7e-5 with pivtol 1e-15, which orders the ss_cold matrix as at tt (see Simulator settings)
     - 143.4 minutes of CPU on a clean clone, but ``convert`` stopped at ff_hot (see the design failures), so that run failed
   * - reltol 7e-5 with pivtol 1e-16, and the wire loads of KEEP, the trial code and the bias lines
     - 158.3 minutes of CPU on a clean clone, within the budget (below)

Two more ``bash .ci/run`` on clean clones, after the commits that record these figures, took 33.7 and 36.3 minutes and 179.9 and 203.3 minutes of user CPU with every figure the same, so the same tree varies by about 12 % in CPU time from run to run on this machine. CI thus stays above its budget by 20 to 43 minutes. The added work of this tree (the trip point in ``margin``, ``margin`` at ss_cold and ff_hot, and the ``pressure`` row) costs about 13 minutes, and ``margin`` alone, at 30 samples of two periods and a run-up each, is the largest item.

``bash .ci/run`` on a clean clone of the tree with those wire loads and with reltol 7e-5 and pivtol 1e-16 took 22.9 minutes on eight cores and 158.3 minutes of user CPU, within the 160 minutes, with SIGNOFF PASS for the fine array and SIGNOFF OPEN for the converter (only the rows listed in signoff/pending open). ngspice's analysis took 1,150 s for ``convert`` (386, 397 and 368 s at tt, ss_cold and ff_hot), 1,042 s for ``convert_200k``, 854 s for ``stray``, 853 s for ``vref``, 387 s for ``power`` and 339 s for ``pressure``, so the ss_cold runs now cost about what the tt runs cost. The margin of 1.7 minutes lies inside the 12 % by which the CPU time of one tree has varied from run to run on this machine, so a rerun may land above 160 minutes, and the model's transistor conversion at each corner and the logic flow, which are still to come, will not fit without a cheaper conversion.

``bash .ci/run`` on a clean clone of 4bf7387, with the model bench, the logic benches, the flow and the merged ``range`` windows in it, run with an empty HOME and pinned to two cores (``taskset -c 0,1``), took 76.8 minutes of wall time and 151.9 minutes of CPU (150.6 user and 1.3 system), within the 120 and 160 minutes. Both sign-off runs ended SIGNOFF PASS, with all 20 items of the converter's spec check and both of its planted faults passed (4,520 s for the spec check and 49 s for the faults), and the fine array's DRC, LVS, extraction, spec check and both of its faults passed. ngspice's analysis took 421, 417 and 357 s for ``convert`` at tt, ss_cold and ff_hot, 347, 365 and 338 s for ``convert_200k``, 295, 301 and 275 s for ``stray``, 272, 276 and 239 s for ``vref``, 331 s for ``power`` and 363, 378 and 323 s for the conversion of ``model``. The 30 ``margin`` runs took 39.8 minutes of run time and the 90 ``range`` runs 13.0 minutes (times from the logs and file times of the run folders). Every figure of the sign-off was the one of the run before, within the digits printed. The estimate of the paragraph before, that the model's conversions and the flow would not fit, did not hold, because in this tree the conversion of the ``pressure`` bench and the margin extremes are folded into the model bench, and the ``range`` windows are merged. The CPU saved by each of these changes alone was not measured. The margin to 160 minutes is 8 minutes, inside the 12 % by which one tree has varied from run to run, so a rerun may still land above the budget.

``bash .ci/run`` on a clean clone of e89fd03, which differs from 4bf7387 only in the documents, the text of the pending list and the printer of the datasheet's tables, none of which a simulation reads, run the same way, took 93.0 minutes of wall time and 182.7 minutes of user CPU (1.6 system), above the 160 minutes, with SIGNOFF PASS for both configurations and the same figures within the digits printed. Its spec check took 5,472 s. ngspice's analysis took 413, 414 and 407 s for ``convert`` at tt, ss_cold and ff_hot, 388, 377 and 330 s for ``convert_200k`` and 424, 441 and 356 s for the conversion of ``model``. The same tree has now varied by about 20 % in CPU time, and ``signoff/pending`` lists the overrun.

Real-number model
-----------------

The model converts in Icarus with the SAR's own RTL. ``rtl/hescap_model.sv`` instantiates ``hescap_sar`` unchanged and puts the settled residue of the front end in place of the analog blocks. The SAR sets its trial code on each CLK rise, the model computes the residue from that code and the sensor on the CLK fall (the strobe), and the SAR takes KEEP on the next rise, as in the circuit. The residue is (OUTN − OUTP)/2 at the strobe:

.. code-block:: text

   C_trial = Σ fine_trial[i]·C_fine,i + Σ segment[k]·C_segment,k
   C_VG    = C_stray,VG + C_sens + Σ C_fine,i + Σ C_segment,k + C_half + C_parasitic
   T       = (A/2)·CF/(C_VG + CF)
   r       = VREF·(C_sens + C_half − C_trial)/CF · T/(1 + T) + shift
   KEEP    = r ≥ 0

.. list-table::
   :header-rows: 1

   * - Symbol
     - Parameter
     - Unit
     - Meaning
     - Nominal
   * - VREF
     - ``vref``
     - V
     - reference and excitation level
     - 1.0
   * - C_fine,i
     - ``fine0`` to ``fine6``
     - fF
     - switched capacitance of fine bit i
     - 2^i·Cu
   * - C_segment,k
     - ``segment0`` to ``segment6``
     - fF
     - switched capacitance of coarse segment k
     - 116·Cu
   * - C_half
     - ``half``
     - fF
     - rounding capacitor
     - Cu/2
   * - CF
     - ``cf``
     - fF
     - feedback capacitor
     - 16·Cu
   * - C_stray,VG
     - ``stray_vg``
     - fF
     - stray on the VG pin
     - 10,000
   * - C_parasitic
     - ``parasitic``
     - fF
     - any other capacitance on VG
     - 0
   * - A
     - ``gain``
     - V/V
     - differential DC gain of the OTA
     - 10,000 (80 dB)
   * - shift
     - ``shift``
     - mV
     - offset of the decision, referred to the residue
     - 0
   * - C_sens
     - set by the testbench (``CSENS_FF``)
     - fF
     - sensor
     -

Cu is 10 fF in the nominal set. The stray on EXC is driven and does not appear. Since only the sign of r sets the code, VREF, A and CF act only through shift, which moves every threshold down by shift·CF/(VREF·T/(1 + T)) of sensor capacitance. A residue of exactly zero keeps the trial, as the comparator keeps a bit at OUTP ≤ OUTN. The code reads the sensor in fine units Cu = Σ C_fine,i / 127, and with the nominal parameters it is round(C_sens/Cu) inside the span and 939 above it.

The parameters are read at time 0 from the file that ``+parameters=FILE`` names, one name and value a line, with ``#`` starting a comment. Every one of the 21 names must be given exactly once. A missing, unknown or repeated name, a value that is not a number, or a VREF, CF or A that is not positive stops the run with ``$fatal`` and a non-zero exit.

Running the model
~~~~~~~~~~~~~~~~~

The runner ``sim/hescap_model_run.sv`` reads one C_sens in fF a line from ``+sensors=FILE``. It holds START high, releases RST_N 12 µs into a 100 kHz CLK in its low phase, and converts every sensor back to back as the transistor benches do. C_sens changes 1 ns after DONE rises, in the idle period between two conversions. Each conversion prints a line ``code CSENS_FF COARSE FINE CODE``, and a conversion without DONE within 12 periods stops the run.

From Python, ``hescap.model.convert(parameters, sensors_ff, folder)`` compiles the model into the folder once, writes both files, runs vvp and returns the codes. It raises ``MeasureError`` on a non-zero exit, a line it cannot read, a code whose parts do not add up, a capacitance other than the one asked for, or a count of codes that does not match. A conversion costs 0.1 to 0.25 ms of CPU, depending on the load of the machine.

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``make model`` (part of ``make all``)
     - ``build/model/hescap_model.vvp``
   * - ``python3 -m hescap.model --nominal FILE``
     - the nominal parameters in FILE
   * - ``python3 -m hescap.model --parameters FILE 8120 9400``
     - the code of each sensor (fF)
   * - ``make transfer PARAMETERS=FILE``
     - ``build/model/transfer.csv`` and the DNL and INL
   * - ``make temperature PARAMETERS=FILE``
     - ``build/model/temperature.csv`` and the pressure errors
   * - ``python3 -m hescap.sar_bench``
     - the SAR bench, in ``$SIGNOFF_DIR`` or else ``build/model/sar_bench``

``PARAMETERS`` defaults to ``build/model/tt/parameters.txt``, the set fitted from the block simulations at tt. Where that file does not exist, ``make`` runs the model bench at tt to write it (see Fitting the model), which takes about 10 minutes of CPU.

Fitting the model
~~~~~~~~~~~~~~~~~

The model bench, ``model`` (``python3 -m hescap.agreement``), fits the parameters at each corner from block runs through the netlist that ``signoff`` gives it, so that the extracted fine array and the corner's models are used, and then converts one point on transistors and in the model. It runs four decks in its run folder, one after another:

#. ``benches/charges.sp`` raises EXC once and then each trial bit in turn through its plate driver, with VG held by a bench charge counter, as ``range`` did before it released the fine bits together. Each bit's charge over VREF is its weight ``fine0`` to ``segment6``.
#. The margin deck ``benches/margin.sp`` at its own values (VREF 0.9 V, 20 pF on each sensor terminal) runs the front end's strobe pair, with the sensor on the threshold between trial codes 464 and 465, and reads CF, the half unit and bit 0 from the capacitances of the netlist.
#. ``benches/comparator_trip.sp`` finds the comparator's trip point at the common modes of the two strobes, as in ``margin``.
#. ``benches/pressure.sp`` converts the bench sensor at 2.5 bar (or ``benches/convert.sp`` a bench capacitance, when the run is given ``--at point=P`` in fine units) after the release of RST_N, with the SAR co-simulated.

The two trials of the pair differ by bit 0 alone, so the keep and reject residues add up to VREF·C(bit 0)/CF·T/(1 + T) whatever the offset, which gives the loop gain T. The OTA's gain follows as A = 2T·(C_VG + CF)/CF with the capacitance on VG of the pair (20 pF, the pair's sensor, the arrays and the half unit), and the model scales it to the 10 pF of the conversion. Half the difference of the two residues is the offset, and with half the mean trip point taken off it is ``shift``. The model then converts C_sens, the sensor's fine units in the transistor run times the fine unit that the same run measured, and the bench prints ``code_diff_lsb``, the magnitude of the difference between the two codes. From the same strobe pair it prints ``residue_margin_mv`` as ``margin`` does, which the project's row residue_margin_extremes reads at ss_cold and ff_hot, and from the conversion ``sensor_code_error_lsb``, which the project's row pressure_code reads at every corner.

In the ``signoff run signoff/hescap.toml`` of a clean clone of the tree that added the model bench (83effef), the model and the transistors gave the same code at every corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - fine unit Cu (fF)
     - 10.359
     - 11.317
     - 9.401
   * - CF (fF)
     - 160.10
     - 175.42
     - 144.77
   * - loop gain T with 20 pF on each terminal
     - 31.5
     - 17.8
     - 17.7
   * - OTA gain A
     - 82.7 dB
     - 77.3 dB
     - 78.2 dB
   * - shift
     - −3.43 mV (−0.061 LSB)
     - −2.68 mV (−0.049 LSB)
     - −1.93 mV (−0.035 LSB)
   * - bench sensor at 2.5 bar
     - 367.53 units
     - 340.95 units
     - 400.28 units
   * - code on transistors
     - 367
     - 341
     - 400
   * - code of the model
     - 367
     - 341
     - 400
   * - ``code_diff_lsb``
     - 0
     - 0
     - 0
   * - ``residue_margin_mv``
     - 24.88
     - 24.80
     - 25.79
   * - ``transfer`` DNL and INL (LSB)
     - −0.012, +0.014
     - −0.012, −0.012
     - −0.010, −0.013

At tt the sensor lies 0.03 unit above the ideal threshold between 367 and 368, and the shift of −0.061 LSB moves that threshold above it, so both the transistors and the model give 367, an error of 0.53 LSB. The gain comes from a small difference, because T/(1 + T) is 0.969 at tt and 0.947 at the extremes, so a 0.1 % error of the residue split moves A by about 3 % at tt. The code does not depend on A, only the residue's size does.

Outside CI the same bench converted three bench capacitances at tt (``signoff sim signoff/hescap.toml model --corner tt --at point=P``), at both ends of the span and just under the coarse boundary at 464, where the coarse search and the fine preset decide:

.. list-table::
   :header-rows: 1

   * - Point (fine units)
     - Transistors
     - Model
   * - 0.3
     - 0
     - 0
   * - 463.8
     - 464
     - 464
   * - 938.7
     - 939
     - 939

A residue read at the strobe moves by up to about 1 mV between two runs of decks that describe the same circuit. With the margin deck's strays set from a parameter in place of a literal 20p, and its first .param line split in two, its keep residue at ff_hot went from 25.06 mV (``margin`` in the CI run before) to 25.94 mV (``model``), and the residue margin from 24.91 to 25.79 mV, while the 30 samples at tt gave 6.61 mV at 3σ both times. The shift and the residue margin are therefore known to about 1 mV, which is 0.02 LSB of threshold.

The transfer bench, ``transfer`` (``python3 -m hescap.linearity``), runs ``benches/charges.sp`` at each corner and finds every transition of the model with those weights (see Transfer curve). The half unit, CF, the OTA's gain and the shift move every transition alike, so they keep their design values there and do not touch the DNL or the endpoint INL. The project's row transfer_dnl holds the largest DNL within 0.5 LSB. The planted fault ``coarse_segment_short`` draws coarse segment S3 with 115 units, a slip in the vector range of its instance name. ``signoff sim signoff/hescap.toml transfer --corner tt`` gave a worst DNL of −0.9707 LSB at code 469 on a patched copy, where the coarse decision with its 6-unit fine preset falls, against −0.0117 LSB at code 411 on the clean tree, so the row fails.

SAR bench
~~~~~~~~~

``sim/sar_bench.sv`` runs the model with the nominal parameters and checks each result against codes that it computes itself, round(C_sens/Cu) inside the span and the coarse code that the 6-unit fine preset gives. Every check that fails prints its case by name, and ``python3 -m hescap.sar_bench`` prints ``failures = N`` last. It exits non-zero only when the bench cannot be built or run, or when its output cannot be read.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - back_to_back
     - six conversions with START held high from the release of RST_N, each code right, DONE after 11 periods, DONE low one period after each end, and DONE and the code held for six periods once START falls
   * - start_pulsed
     - START high again in periods 3, 7, 8 and 11 of a conversion is ignored, DONE stays low and the outputs hold the last code until the end, the code is right, and DONE and the code hold for four periods after it
   * - reset
     - RST_N low in the middle of a conversion and after DONE clears COARSE, FINE and DONE within 1 ns, they stay clear while RST_N is low with START high, and the next conversion is right
   * - clock_stopped
     - CLK held low, then high, for 50 periods in the middle of a conversion, DONE stays low, and the conversion ends right after 11 rising edges in all
   * - past_span
     - 939.3, 945, 1200 and 5000 units give 939
   * - coarse_boundaries
     - 116k − 0.7, −0.3, +0.3 and +0.7 units, and 116k + 5.2 and + 5.8 units on both sides of the coarse decision, for k = 1 to 7, and both sides of the fine MSB (116k + 63.2 and + 63.8 units, k = 0 to 7)
   * - span_ends
     - 0, 0.3, 0.7, 938.3 and 938.7 units

``python3 -m hescap.sar_bench`` on this tree ran 187 checks and printed ``failures = 0``. ``tests/faults/thermometer_one_short.patch`` decodes the coarse thermometer one segment short. With it applied to a copy of the tree (``git archive HEAD`` unpacked, then ``patch -p1``), the same command printed ``failures = 68``: every coarse boundary and fine MSB point, four of the six back-to-back conversions, the start_pulsed conversion, both conversions of the reset and clock_stopped cases, and the span end at 938.3 units. The points past the span still give 939 with the fault. ``tests/test_sar_bench.py`` runs both. No case fails on the present RTL.

Transfer curve
~~~~~~~~~~~~~~

``make transfer`` finds every transition from code 0 to full scale. The model first converts a sweep in steps of 0.5 Cu from −5.17 Cu to 10 Cu above the full array, and two points at 1.5 and 3 times the full array. For each code k from 1 to 939 the last point below k and the first at or above it bracket its transition, and eight rounds of bisection, each one run of the model for all 939 brackets, narrow it to 0.002 LSB. A transition is the lowest C_sens that gives code k or more, so a code that is never reached has a width of zero. The DNL and INL are endpoint figures. The LSB is the span from the first to the last transition over 938, the DNL of code k is its width over that LSB less one, and the INL of code k is its transition's distance from the straight line through the two end transitions. ``dnl_lsb`` and ``inl_lsb`` are the largest magnitudes, and a code narrower than the search's resolution counts as missing. The sweep also lists any drop of the code as C_sens rises, and fails when it does not run from code 0 to 939.

``transfer.csv`` holds, for each code, its lower transition (fF), its width (fF), its DNL and its INL. ``hescap.transfer.transfer(parameters, folder)`` returns the same as a dictionary. With fine6 at 630 fF in place of 640 fF, ``tests/test_transfer.py`` finds codes 116c + 63 missing for c = 0 to 7 and code 122 two units wide.

``python3 -m hescap.model --nominal build/model/nominal/parameters.txt`` and then ``make transfer PARAMETERS=build/model/nominal/parameters.txt`` gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal parameters
   * - LSB (endpoints)
     - 10.0000 fF
   * - first transition against half an LSB
     - +0.0003 LSB
   * - ``dnl_lsb``
     - 0.0000
   * - ``inl_lsb``
     - 0.0000
   * - missing codes
     - none
   * - code drops up to 3 times the full array
     - none
   * - CPU time
     - 4.4 s (9,423 conversions)

The nominal converter is ideal by construction, so these figures show only that the search finds the transitions to within its resolution.

With the parameters that the model bench fitted at tt (``build/model/tt/parameters.txt``, copied from the ``model`` run at tt of the ``signoff run`` named in Fitting the model), ``make transfer`` gave an LSB of 10.3595 fF between the end transitions, the first transition 0.073 LSB above half an LSB (the shift of −0.061 LSB and the rounding), a worst DNL of −0.0117 LSB at code 875 and a worst INL of +0.0147 LSB at code 401, with no missing code and no drop of the code as C_sens rises. The DNL is the mismatch-free spread of the measured weights: each coarse segment lies within 0.06 fF of the others, 0.006 unit.

Temperature read
~~~~~~~~~~~~~~~~

``make temperature`` converts the bench sensor C = Co(θ) + (S·P + NL(P))(θ), with Co = 0.5 pF, S = 1.25 pF/bar and NL = 0.025·7.5 pF·4·(P/6)(1 − P/6). Co scales by 1 − 59 ppm/C·(θ − 27 C) and the pressure part by 1 − 222 ppm/C·(θ − 27 C), as the tc1 of the sensor's capacitors in the benches, whose decks set no tnom, so ngspice takes its default of 27 C. The sensor is read at −40, −20, 0, 27, 50 and 85 C and at 0, 1, 2.5, 4 and 6 bar, with the converter held at one set of parameters. The pressure is recovered from code·Cu with the sensor model at the known temperature, by the root of its quadratic inside the span, and once more with the 27 C model to show the error that an uncompensated read leaves. ``temperature.csv`` holds every point with both recovered pressures and their errors.

``make temperature PARAMETERS=build/model/nominal/parameters.txt`` gave:

.. list-table::
   :header-rows: 1

   * - Temperature
     - Largest error, compensated
     - Largest error, read with the 27 C model
   * - −40 C
     - +0.0037 bar
     - +0.0980 bar
   * - −20 C
     - −0.0025 bar
     - +0.0712 bar
   * - 0 C
     - +0.0038 bar
     - +0.0445 bar
   * - 27 C
     - −0.0031 bar
     - −0.0031 bar
   * - 50 C
     - +0.0026 bar
     - −0.0355 bar
   * - 85 C
     - +0.0038 bar
     - −0.0887 bar

The largest error is 0.0038 bar, 0.063 % of the 6 bar span, which is the rounding of the code to half a unit over the sensor's slope. Read with the 27 C model it is 0.0980 bar, 1.633 % of the span, at −40 C and 6 bar. The run took 2.0 s of CPU.

With the parameters fitted at tt, ``make temperature`` gave a largest error of 0.0042 bar (0.070 % of the span) at 50 C after the recovery with the sensor model at the known temperature, and 0.0995 bar (1.658 %) at −40 C and 6 bar when read with the 27 C model. The converter's own shift of −0.061 LSB adds to the rounding, and the fine unit of 10.36 fF makes the code coarser than the nominal 10 fF by 3.6 %.

What was not run
~~~~~~~~~~~~~~~~

The model holds one set of parameters at every temperature, so ``make temperature`` moves the sensor and not the converter. It carries no noise, settling or charge injection other than what ``shift`` stands for, and its shift is measured at the first trials after reset on one threshold (464/465). The SAR bench runs with the nominal parameters only. The model was compared with the transistors at one point a corner in CI and at three more points at tt outside it, and not at ss_cold or ff_hot beyond the bench sensor.

SAR logic and its flow
----------------------

hescap_sar holds the trial register (three coarse and seven fine bits), the thermometer decoder of the seven coarse segments, a four-bit step counter, the output registers and DONE, 25 registers in all, each cleared asynchronously by RST_N. The trial code (SEGMENT and FINE_TRIAL) changes on the CLK rise, the comparator strobes on the CLK fall, and KEEP is taken on the next rise. In each step exactly one register takes KEEP into its next state, so a slow decision can only move that one bit. The outputs of the logic are:

.. list-table::
   :header-rows: 1

   * - Output
     - Bits
     - Source
     - Load in the flow
   * - SEGMENT
     - 7
     - decoded from the coarse trial register, without a register of its own
     - 15 fF (level shifter and wire)
   * - FINE_TRIAL
     - 7
     - fine trial register
     - 15 fF
   * - COARSE, FINE
     - 3, 7
     - output registers, loaded after the last fine decision
     - 50 fF (pin)
   * - DONE
     - 1
     - register, set with COARSE and FINE and cleared when START is taken
     - 50 fF (pin)

Review of the RTL
~~~~~~~~~~~~~~~~~

The RTL was reviewed against the conversion sequence of the architecture and left unchanged, because every whole-circuit bench depends on its cycle timing. No functional fault was found. Three points matter to an integrator:

#. RST_N has no synchroniser. If it is released within the recovery window of a CLK rise while START is high, some registers can take the first step while others are still held, for example the step counter at 1 with the coarse trial still cleared, and the first conversion is then wrong. A release with START low is harmless, because the reset state and the idle state are the same. You must therefore release RST_N while CLK is low or stopped, as every bench does, or while START is low. A synchroniser would take the first START two periods later and so move every whole-circuit bench.
#. The segments are decoded from the coarse trial register, so a segment can glitch for under a nanosecond after a CLK rise (SEG1 when the coarse trial goes from 100 to 010). The plate drivers act only in the evaluate phase, about 80 ns later, so only the level shifters switch.
#. The unused step values 11 to 15 count up to 0 within five periods, so an upset of the step counter ends in idle.

Constraints
~~~~~~~~~~~

``flow/constraint.sdc`` holds one clock and the port budgets below. Times count from CLK at the pin, where the phase generator takes it too, so the clock tree's latency is part of every port path once the tree is built.

.. list-table::
   :header-rows: 1

   * - Item
     - Constraint
     - Reason
   * - CLK
     - 5 µs period
     - the 200 kHz stretch rate, the tighter of the two clock rates
   * - KEEP
     - input delay 0 to 500 ns after the CLK fall
     - the comparator decides within 500 ns of its strobe, and the SAR takes KEEP on the next rise
   * - START
     - input delay 0 to 2.5 µs after the CLK rise
     - synchronous to CLK from the host's logic, which may change it right at the edge
   * - RST_N
     - input delay 0 to 2 µs after the CLK fall, with recovery and removal checks
     - the release rule above, timed as a release in the low phase of CLK
   * - SEGMENT, FINE_TRIAL
     - output delay of 4,950 ns, so the code must arrive within 50 ns of the CLK rise
     - the evaluate phase moves the plates about 80 ns after the rise
   * - COARSE, FINE, DONE
     - output delay of half a period, 50 fF each
     - the host reads them with its own registers at least half a period after the rise that sets them
   * - drivers
     - sg13g2_buf_4 on CLK, RST_N and START, sg13g2_inv_1 on KEEP
     - the chip's logic, and the comparator's DVDD output stage
   * - derate
     - 5 % early and late, on cells and nets
     - on-chip variation, also set again in the timing sessions

Flow settings
~~~~~~~~~~~~~

``python3 -m hescap.sar_flow`` runs the stock OpenROAD-flow-scripts flow of ``$FLOW_HOME`` (platform ihp-sg13g2) with ``flow/config.mk``, in ``$SIGNOFF_DIR`` or the folder that ``--out`` names, and then times the routed design in one OpenROAD session for each corner (``flow/timing.tcl``): the slow Liberty (1.08 V, 125 °C) for setup and recovery, the fast one (1.32 V, −40 °C) for hold and removal, each with the routed SPEF of OpenRCX. A third session at the typical Liberty writes the SDF for the gate-level co-simulation and estimates the power. ``make flow`` runs it into ``build/flow``. Settings that differ from the platform's defaults:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog
   * - CORNERS
     - slow fast, with SLOW_LIB_FILES and FAST_LIB_FILES
     - the flow then repairs setup at the slow corner and hold at the fast one, as the timing sessions judge them
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.1 ns each
     - leaves room for the 5 % derate and for the difference between the flow's estimate and the routed parasitics
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 µm
     - Liberty's fanout limit of 8 binds the clock tree too, at the leaves and at the root
   * - SKIP_CTS_REPAIR_TIMING with POST_CTS_TCL
     - 1, ``flow/post_cts.tcl``
     - the hook sets ``::clock_tree_built``, reads the SDC again (from HESCAP_SDC, since ORFS has unset SDC_FILE by then) so that the clock is propagated, and then repairs timing and legalises the placement
   * - MAKE_TRACKS
     - ``flow/make_tracks.tcl``: 0.48 µm across and 0.42 µm up on Metal1 to Metal5
     - the platform's tracks miss the cells' grid. With its tracks and its layer adjustment of 0.05 the route stage took 141 s of CPU (64 s in global routing alone) against 43 to 64 s
   * - FASTROUTE_TCL
     - ``flow/fastroute.tcl``: layer adjustment 0.3
     - as above
   * - FILL_CELLS
     - sg13g2_fill_1 and sg13g2_fill_2
     - decaps are clean only when placed before detailed routing, and the stock flow fills after it
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 35 %, 0.60
     - a small square core. 25 % and 0.45 routed in the same time.
   * - IO_CONSTRAINTS
     - ``flow/pins.tcl``
     - CLK, RST_N, START and KEEP on the left, the trial code on the right towards the level shifters, the result at the bottom

The script fails if a stage stops, if a report or log is missing or cannot be read, if the routing DRC report and the router's log disagree on the count, if the antenna checks of the router and of the final database disagree, if any driver other than the clock tree's dummy loads lacks parasitics, or if ``check_setup`` reports anything. ``tests/test_sar_flow.py`` checks its readers against known reports and garbled ones. The flow's own ``make lvs`` is not used.

Results of the flow
~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/hescap.toml sar_flow --corner tt`` printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - violations (routing DRC and antenna nets)
     - 0
     - flow_violations, at most 0
   * - setup_slack_ns (slow corner, derated)
     - 48.589 ns, CLK to SEGMENT[6] in 1.41 ns against 50 ns
     - flow_setup_slack, at least 0
   * - hold_slack_ns (fast corner, derated)
     - 0.186 ns, FINE[0] back into its own register
     - flow_hold_slack, at least 0

The recovery slack of RST_N is 499 ns at the slow corner and the removal slack 2.5 µs at the fast one. The design has 179 cells besides fill (25 registers, 5 clock buffers, 3 dummy clock loads and 41 buffers from timing repair), 2,700 µm² of cells at 41 % utilisation of a 6,592 µm² core, on a die 118.5 µm square that mostly holds the platform's power ring. The clock tree's latency is 0.33 to 0.37 ns at the slow corner. At the typical corner with OpenSTA's default switching activity and a 200 kHz clock the logic draws 0.94 µW (0.78 µA from DVDD), of which 33 nW is leakage, against the 5 µA of the budget. The CPU time of each stage, from the same run:

.. list-table::
   :header-rows: 1

   * - Stage
     - CPU time
   * - synthesis
     - 5.7 s
   * - floorplan
     - 9.5 s
   * - placement
     - 13.9 s
   * - clock tree and timing repair
     - 9.2 s
   * - global and detailed routing
     - 50.8 s
   * - finish (fill, extraction, reports, GDS)
     - 14.8 s
   * - timing at three corners
     - 1.2 s
   * - whole bench (``signoff sim``, user and system)
     - 107 s

``make flow`` gave the same figures with 119 s of CPU in the flow while another run shared the machine.

Reset test
~~~~~~~~~~

``sim/sar_reset.sv`` starts with every input undriven, asserts RST_N, sets CLK, START and KEEP to X, and then runs CLK with RST_N held, stops CLK high and then low, releases RST_N in the low phase with START and KEEP known, idles with KEEP unknown (the comparator has not strobed yet), converts once with known decisions, and asserts RST_N again in the middle of a second conversion. After every CLK rise and fall it counts the output bits that are X or Z, 64 checks of 25 bits. ``python3 -m hescap.sar_reset`` runs it in Icarus and prints ``unknown_outputs``, and it fails when the testbench stops early or a check line cannot be read. ``tests/test_sar_reset.py`` checks the reader and shows that the test catches a trial register left out of the reset.

``signoff sim signoff/hescap.toml sar_reset --corner tt`` printed unknown_outputs = 0 (row logic_reset, at most 0) in 1.0 s of wall time. The same testbench on the routed netlist with the kit's cell models, with ``--netlist``, also gives 0, and its 64 lines of output bits are identical to the RTL's.

Gate-level co-simulation
~~~~~~~~~~~~~~~~~~~~~~~~

``make gate_cosim`` runs outside CI. It builds an Icarus binary of ``6_final.v`` with the kit's cell models, the wrapper ``sim/hescap_sar_cosim.sv`` and the typical-corner SDF of the flow, runs the reset test and ``tests/test_sar_cosim.py`` on the routed netlist, and then runs the ``convert`` bench at tt through ``signoff sim`` in ``build/gate_cosim/project``. That folder links the project's benches, netlists and layouts and holds the gate-level binary as ``build/sar/hescap_sar.vvp``, so the deck's ``$ROOT`` names the gate-level binary and every other input is the project's own.

``make gate_cosim`` converted 812.05 units at the coarse boundary from code 6 to 7 to code 812 (coarse 6, fine 116, error −0.05 LSB), with DONE at 103.10 µs, the same code as the RTL in the latest CI run. It took 437 s of ngspice analysis (386 s for the RTL run in CI) and 7.2 minutes of CPU in all. In the bridge test the trial code of the routed netlist reaches the output bridges 3.8 ns after CLK crosses the input bridge's threshold, of which 2 ns is the wrapper's output delay (see the failures below).

Failures met in the flow and the co-simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

#. The routed netlist in zero-delay Icarus failed 154 of the conversions of ``tests/sar_check.sv``. The testbench reads the code in the same time step in which DONE rises, and computes KEEP combinationally from the trial code, so it races with the registers of a netlist, which do not all change in one step. With KEEP strobed on the CLK fall and the outputs compared with the RTL's at every CLK fall over three conversions, the routed netlist with its typical delays and the RTL agree. It is a limit of that testbench, not of the logic.
#. Icarus's SDF reader stops at OpenSTA's COND expressions, at header triples without a typical value and at empty delay lists, and warns at every TIMINGCHECK. ``hescap/gate_cosim.py`` drops the conditional copies of each delay (OpenSTA writes each one unconditionally as well), the header triples and the timing checks, fills an empty rise or fall delay from the other, and fails if the binary then complains about the SDF.
#. With the SDF annotated, d_cosim dropped some of the output changes that follow one clock edge at different times: in ``tests/cases/sar_cosim.sp`` SEG3 stayed high at the second trial, and both conversions gave wrong trials. The zero-delay netlist and a test module whose two outputs change 1.0 and 1.3 ns after one input passed. Under the define HESCAP_SDF the wrapper therefore passes all outputs through one inertial delay of 2 ns, so they change together, and the test passes. Glitches shorter than 2 ns then do not reach the analog part.

Not run
~~~~~~~

``signoff run`` was not run. The flow's GDS was neither checked by KLayout's DRC nor by LVS, and the routing DRC is the detailed router's own. Timing uses the single RC corner of the platform's OpenRCX rules, and the Liberty corners are 125 °C and −40 °C, so the converter's ss_cold corner (1.08 V, −40 °C) is covered only through the slow Liberty at 125 °C. The gate-level co-simulation ran once, at tt, for one point, and the release hazard of RST_N was not simulated. The ``sar_flow`` bench adds about 1.8 minutes of CPU to CI and ``sar_reset`` about 1 s, against the 1.7 minutes of margin in the latest CI run.
