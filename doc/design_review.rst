Design review
=============

The plan was read by reviewers who had no part in it, and each finding below was worked through a concrete case. The table keeps the failing case, its severity, the fix in the design and the bench or run that covers it. Benches are named as in ``signoff/hescap.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With OUTN fed back to VG the loop gain is positive, VG latches to a rail and every code is 0 or full scale.
     - fatal
     - OUTP is fed back through CF and the reset switch. A bit is kept when OUTP <= OUTN (the comparator sees OUTN on its non-inverting input).
     - ``stability`` (both margins at unity feedback), ``convert``
   * - 2
     - "Kept if CREF <= CSENS" truncates. Csens = 300.05 units with 0.5 fC of injection converts to 299 (-1.05 LSB).
     - fatal
     - Half-unit rounding capacitor (two units in series) from EXC to VG, so the code is round(Csens/Cu).
     - ``convert`` at n + 0.05 units, where a truncating converter with injection gives n - 1
   * - 3
     - A binary coarse array puts the mismatch of 812 units on the step from code 3 to 4, and the fine overlap fails in most seeds.
     - fatal
     - Seven equal 116-unit segments behind a thermometer decoder in the SAR.
     - ``range`` (fine_overlap, 30 samples at every corner)
   * - 4
     - EXC and the plates returned on the strobe edge and moved the OTA outputs while the latch decided.
     - serious
     - Evaluate ends from the latch-ready signal, with a fallback delay in the phase generator.
     - ``margin`` through the real phase sequence, ``phase_gen``
   * - 5
     - With 60 dB, T = 2 at 40 pF on VG and the half-LSB residue fell under Verr.
     - serious
     - At least 74 dB of differential gain at every corner, CMFB error in Verr, CF checked with T.
     - ``margin`` (residue_margin), ``stability`` prints dc_gain_db
   * - 6
     - An uncharged switched-capacitor CMFB leaves 0.9 LSB at the first conversion after start-up.
     - serious
     - CMFB capacitors are preset while RST_N is low.
     - ``convert``, whose every conversion follows a supply ramp and a release of RST_N
   * - 7
     - VREF on the non-inverting input follows the EXC edge, and OUTP starts evaluate from its limit.
     - serious
     - VREFF from an rppd and cap_cmim filter feeds the non-inverting input and the CMFB target.
     - ``convert_200k``, ``convert`` at ss_cold, ``stability`` prints tau_eval_us
   * - 8
     - A systematic coarse-step error of 0.1 unit with truncation gives -1.1 LSB at 8.0 pF.
     - serious
     - Code-error budget of 0.5 LSB rounding, 0.15 LSB threshold and 0.3 LSB gain.
     - ``convert`` with points on coarse codes 6 and 7
   * - 9
     - 186 whole conversions would take 47 minutes of CI.
     - serious
     - The 30-sample rows are short front-end runs. Every bench's CPU time is tabled.
     - CPU table in the design notes, CI log
   * - 10
     - The mid-scale DNL bound was quoted as 0.095 LSB instead of 3 sqrt(127) sigma = 0.134 LSB.
     - minor
     - Corrected.
     - ``dnl``
   * - 11
     - The block budgets add to 0.47 mW, above a 0.45 mW target.
     - minor
     - The target is set at the block sum, against the 0.55 mW limit.
     - ``power``

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Test points at n +- 0.3 units pass a converter whose thresholds are shifted by 0.7 LSB, whose worst error is 1.2 LSB.
     - serious
     - Test points at n +- 0.05 units, so any shift above 0.55 LSB gives an error above 1 LSB at one of them.
     - ``convert`` at n + 0.05 units and ``convert_200k`` at n - 0.05 units
   * - 13
     - The charge that EXC and the plates draw through the filter resistor moves VREFF during evaluate, and OUTP follows it with a gain of 1 + C_VG/CF, about 240.
     - serious
     - A hold switch in the filter opens before the reset switch and stays open through evaluate, so its capacitor holds VREFF.
     - ``vref_filter``, ``convert``, ``vref`` (decision thresholds at the largest charge on VG, with VREF at 0.9 and 1.1 V behind 100 Ω)

Review of the first transistor-level cut
----------------------------------------

The first cut was simulated whole at the typical corner, and its blocks one at a time at ss_cold and ff_hot. These findings were measured on it, each with the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - No conversion finished. The transient stopped with "timestep too small" 1.5 ns into a CLK fall, because the comparator's internal nets had no wire load, and nodes of a strobe that passed went 0.9 V outside the rails.
     - fatal
     - An estimated wire load on every internal net of every leaf cell. The stops that remained were NaN from the MOS model at a Newton iterate far off, once a trial step took in a whole switching cascade. The bench clock and reset take 100 ps edges, the bench supplies ramp in 200 ns and trtol is 0.5 (see the design notes).
     - ``comparator`` prints the worst excursion outside the rails; ``convert``, ``stray``, ``vref``, ``power``, ``convert_200k`` and ``margin`` run to the end
   * - 15
     - One conversion cost about 11.5 minutes of CPU, most of it in the switching after each CLK edge, and 516 of the 815 MOS were plate drivers and level shifters.
     - serious
     - Lean plate drivers with the level shift merged in (815 to 425 MOS), and no buffer cells between the SAR's output bridges and the drivers. A conversion still costs about 5 minutes, and no setting that saves time matches the settings in use against a reltol 1e-5 reference (finding 29), so CI is kept within budget by fewer points and by the threshold benches.
     - CPU tables in the design notes
   * - 16
     - Only OUTP is fed back, so the output common-mode error is a threshold shift at OUTP. It settled 41 mV (ss_cold) and 69 mV (ff_hot) off, against about 58 mV for one LSB.
     - fatal
     - The CMFB refresh bias is taken from a replica of the whole half circuit, cascodes included, and the CMFB switches run on three ordered non-overlapping phases made inside the OTA, so that their charge no longer builds up on VCTRL. The common mode is within 0.73 mV of VREFF in precharge and 2.4 mV in evaluate at every corner.
     - ``stability`` and ``cmfb`` print the common-mode error at every corner, ``margin``, ``convert``
   * - 17
     - The comparator was benched at +-0.5 mV only, while it sees rail-to-rail inputs at every coarse step.
     - serious
     - Bench at full-scale overdrive both ways, with recovery and offset over the common-mode range.
     - ``comparator``
   * - 18
     - Code-shift points at whole units let a 1.5 LSB shift change the code by one.
     - serious
     - The benches measure the decision thresholds under both conditions from the residues at two adjacent trial codes, at a fine threshold near the top of the span and at a coarse boundary, so a shift either way is seen to a few hundredths of an LSB.
     - ``stray``, ``vref``
   * - 19
     - The preset hung VG's 35 pF on the 330 kohm filter, so VREFF and the output common mode were still settling during the first conversion after reset.
     - serious
     - The filter is bypassed while RST_N is low and the CMFB is preset with the OTA running, so VREFF has settled before RST_N is released.
     - ``convert``, whose first conversion follows RST_N; ``vref_filter``
   * - 20
     - At ff_hot the comparator preamplifier's loads pushed its input pair toward triode at a low input common mode.
     - minor
     - The preamplifier keeps its input pair saturated over the common-mode range that the converter gives it.
     - ``comparator`` prints offset and gain over common mode
   * - 21
     - The range bench took 816 s of a 14-minute CI.
     - minor
     - A 50 ns maximum step in place of 5 ns moved fine bit 0 by 0.40 % (tt, no mismatch) and saved 7 s, because the time points follow the edges. EXC now rises once and the trial bits follow one after another, so each edge switches one driver, and a run takes a quarter of the time. The bit charges agree with the first method as the design notes record.
     - CPU table in the design notes
   * - 22
     - The adc_bridge's unknown band turned every CLK edge into two edges in Icarus, so the SAR took two steps a period.
     - fatal
     - One threshold for each input bridge, at DVDD/2.
     - ``tests/test_sar_cosim.py`` runs the co-simulated SAR through the bridges and checks each step and code; the whole-circuit benches check that conversions are 11 periods apart
   * - 23
     - The CMFB refresh capacitors switched onto the held VREFF at the start of every evaluate and walked OUTP down by 45 to 160 mV before EXC moved.
     - fatal
     - The CMFB refreshes from the filter node ahead of the hold switch, and the hold switch is compensated so that its own step is small.
     - ``vref_filter``; ``convert``, whose first conversion after RST_N lies 0.05 unit over a coarse boundary; ``vref``, whose thresholds would move with any charge on the held VREFF
   * - 24
     - An operating point or AC analysis before the transient left d_cosim without ports, so the SAR never ran.
     - fatal
     - A deck with d_cosim runs one transient and nothing else. The fine unit is read in the same transient by a charge meter on a probe copy of the array.
     - ``convert``, ``power``, ``convert_200k``, ``model``

Review of the converting circuit
--------------------------------

The converting circuit was built from a clean clone, its netlists read device by device, and its blocks run at seven crossed corners. These findings were measured on it, each with the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - While RST_N was low the OTA alone charged VG's 36 pF, so at ss_cold VG was 80 mV short of VREFF when RST_N rose and the CMFB preset stored that state. The first trial after reset decided wrong at ss_cold (keep residue −14.9 mV in ``margin`` without mismatch), and the coarse overlap hid it in ``convert``.
     - serious
     - A switch holds VG at VREFC, the filter's reference node, while RST_N is low. The run-up is then shortened to a first trial 1 µs after the release.
     - ``margin`` over 30 samples at tt, and the project's row residue_margin_extremes on the same strobe pair in ``model`` at ss_cold and ff_hot without mismatch
   * - 26
     - The comparator's trip point had σ of 3.9 mV at tt and 4.8 mV at ff_hot in OUTN − OUTP, mostly from the latch through a preamplifier gain of about 4.6, and the margin figure left it out. The comparator bench's search spanned ±3.94 mV and clipped larger offsets.
     - serious
     - Preamplifier gain of 7.5 to 11.6 and a latch with four times larger cross-coupled pairs, so that σ is 1.2 to 1.8 mV. ``margin`` subtracts the comparator cell's own trip point at the common mode of each strobe. The searches reach ±63.9 mV and fail at their end.
     - ``margin``; ``comparator`` over 30 samples at tt, ss_cold and ff_hot, recorded in the design notes
   * - 27
     - KEEP floated while the strobe was low and sagged from 1.08 V to 0.84 V within 2.5 µs at ff, 2.7 V, 85 C.
     - minor
     - Weak cross-coupled pull-downs on SN and RN.
     - ``comparator`` reads KEEP within a tenth of DVDD of its rail through each reset of the latch
   * - 28
     - ``stray`` and ``vref`` converted one point at n + 0.45 units under each condition, so a downward shift up to 1.95 LSB went unseen, and the two benches took 98 of CI's 190 CPU minutes.
     - serious
     - Both benches measure a fine threshold near the top of the span and the threshold at a coarse boundary under each condition, from the residues at two adjacent trial codes, and change the condition in a reset. The method was checked against whole conversions at tt.
     - ``stray``, ``vref``
   * - 29
     - The rule that a simulator setting may move no strobe residue by more than 1 mV lies under the numerical floor of the reltol 1e-4 run itself.
     - serious
     - A setting is judged against a reltol 1e-5 reference: it is taken where every decision is the same and its largest residue difference is no larger than that of the settings it replaces. On the present circuit reltol 7e-5 with pivtol 1e-16 keeps every decision at tt and ss_cold (4.63 and 4.11 mV), where the earlier reltol 1e-4 decides one strobe wrong at ss_cold.
     - the comparison table in the design notes
   * - 30
     - The README's first command (the pressure bench) was run by no row, and the review table named ``convert`` at both ends of the span for finding 23.
     - minor
     - The project's row pressure_code holds the code of the bench sensor at 2.5 bar, the README's first command, which the model bench converts at every corner with the same deck, and every "covered by" line names a run that exists.
     - ``model``

