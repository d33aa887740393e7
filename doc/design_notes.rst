Design notes
============

These notes record why Hescap differs from the circuit it carries to SG13G2, how its unit capacitor and feedback capacitor were chosen, and each design failure met so far with its cause and fix. The circuit is the charge-amplifier SAR converter of *Energy-efficient 13-bit SAR capacitance-to-digital converter with a charge amplifier* (0.35 µm CMOS prototype paper), Sections 2 and 3.

Unit capacitor and CF
---------------------

The unit is a cap_cmim of 2.53 µm by 2.53 µm. With the kit's 1.5 fF/µm² and 40 aF/µm it is 10.0 fF, and the ``dnl`` bench measures 10.056 fF at tt, 11.019 fF at ss_cold and 9.093 fF at ff_hot on the schematic with its estimated wire loads. The kit's mismatch model gives σ(ΔC/C) = 1 % µm/√A for one capacitor, so σ is 0.40 % for the unit. The mid-scale step of the fine array sets code 64 against codes 0 to 63, and its DNL at 3σ is 3·√127·σ = 0.134 LSB against the 0.5 LSB limit (paper, Section 3.1, equations 16 to 19). Matching alone would allow a unit of 0.46 µm², so the 10 fF resolution sets the size. The ``dnl`` bench, 30 mismatch samples at tt, gives a σ of 0.041 LSB, which agrees with the 0.045 LSB that the kit's model predicts.

CF is 16 units (160 fF). The residue of half an LSB at the lowest VREF of 0.9 V is ΔVo,min = 0.9 V · 5 fF / 160 fF · T/(1 + T) = 25.5 mV at OUTP, where T = (A/2)·CF/(C_VG + CF) is the loop gain of the charge amplifier with only OUTP fed back. With 40 pF on VG and 74 dB of differential gain, T is 10. The condition ΔVo,min > Verr (paper, Section 2.2) holds with a combined offset and injection Verr of at most 17 mV. The ``margin`` bench, which measures this through the real phase sequence, is written but not yet run, so CF has not been checked against simulated offsets.

Changes from the original design
--------------------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
     - Evidence so far
   * - MIM capacitors (cap_cmim) in place of PIP
     - SG13G2 offers MIM with a mismatch model and a 1.5 fF/µm² density.
     - ``dnl`` and ``range`` on the schematic; the drawn array is still to come.
   * - Fully differential folded-cascode OTA in place of the single-ended Miller op-amp
     - The comparator sees OUTP against OUTN, and the switched-capacitor CMFB holds their mean at VREFF, so VREF drops out of the decision.
     - ``stability`` prints 80.7 dB of DC gain at tt, but its operating point is not yet confirmed by the transient (see the failures below).
   * - SAR logic on chip
     - The macro delivers its code itself, with START, DONE and the coarse thermometer decoder.
     - ``tests/test_sar_logic.py`` runs the RTL in Icarus against an ideal comparator at both sides of every coarse boundary.
   * - 2.7 to 3.6 V supply
     - The macro runs from the battery rail on sg13_hv devices, with 1.2 V logic.
     - Block benches at ss_cold (2.7 V) and ff_hot (3.6 V).

Design failures
---------------

Each failure is kept with its cause and its fix.

#. Reset-switch injection with a one-finger main device and a half-width dummy was −0.46 fC at ff_hot, because the narrow-width effect made the dummy's channel charge differ from half of the main device's. The main device was split into two 0.5 µm fingers, matching the dummy's width, and the ``drivers`` bench now gives +0.12 fC at worst.
#. The first ``range`` bench integrated the current of the VG source, and the trapezoidal sum of nanosecond spikes lost up to 1 % of a bit's charge. A bench charge amplifier now counts the charge on an ideal feedback capacitor, and a slow drift of the count is taken from the settled part of each window and removed. The fine full scale over the coarse step at tt went from a false 1.0997 to 1.1036.
#. The middle node of the half-unit rounding capacitor (two units in series) had no DC path, so the whole-circuit operating point was singular. A minimum hv NMOS now clears the node to VSS in every precharge.
#. The ``convert`` bench loops over its test points with alterparam and reset. The co-simulated SAR logic is loaded into ngspice's process once, and after the first reset d_cosim finds no ports, so the logic stops. The bench must instead run its points as back-to-back conversions in one transient, with the bench capacitance stepped during precharge. A bench capacitance built from an ideal capacitor behind a behavioural voltage source moves exactly its charge, while a behavioural current source with ddt() was 2.8 % off.
#. One whole conversion costs about 4.5 minutes of CPU at tt (8129 time points for the first 60 µs, 18 ms a point), against a budget of 2 minutes. KLU was no faster than the default solver. Loosening reltol to 1e-3 cuts the time points by four, and its effect on the code is still to be checked.

CPU time of the benches
-----------------------

Measured from ngspice's own report or the shell's user time, one run at one corner on this machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - CPU time
   * - ``dnl``
     - one mismatch sample at tt
     - 0.011 s
   * - ``range``
     - tt, no mismatch
     - 40 s
   * - ``drivers``
     - tt, ss_cold, ff_hot
     - 44 s, 99 s, 44 s
   * - ``stability``
     - tt
     - 146 s (its operating point is not yet trusted)
   * - whole circuit, first 60 µs
     - tt, reltol 1e-4
     - 146 s
