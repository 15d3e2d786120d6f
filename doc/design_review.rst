Design review
=============

The plan of Onest was reviewed before the first cut (findings 1 to 8), the
first cut raised two more (9 and 10), a review of the first cut added
findings 11 to 18, and a review of the drawn and modelled core added findings
19 to 28, of which 19 to 21, 27 and 28 are taken up here and 22 to 26 belong to
the power-down mode, which is not built yet. A mismatch run at the cold slow
corner added finding 29. This table restates each finding in the project's terms,
with the test or run that covers it here. Figures are from
``signoff run signoff/onest.toml`` on the extracted layout unless a line says
otherwise. Where a finding still fails, its row stays on the pending list
(``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A second stage that inverts makes the Cm loop positive, and the
       amplifier latches with both output devices on.
     - high
     - M11 (gate o1) feeds the PMOS mirror M12, which sources into both gate
       nodes o2 and gn, so both paths from o1 to out invert.
     - ``tests/test_dc_sign.py``: with the loop open, o1 up by 10 mV raises
       o2 and gn, lowers the MP current, raises the MN current and lowers out.
   * - 2
     - At 1.4 V the output sources 75 uA, GmL rises, and the inner loop loses
       its damping at 20 pF while the loop bench still reads a large margin.
     - high
     - The phase-margin row runs at 0.4, 0.9 and 1.4 V at 20 and 200 pF. The
       inner loop has its own bench and row (see 14).
     - ``loop``, ``inner`` and ``step`` benches.
   * - 3
     - A load and gain network returned to the source of inp corrupt the
       transfer error, the gain and the margin.
     - high
     - Every bench returns the load and the network to a stiff 0.9 V node and
       gives inp its own source.
     - ``transfer`` and ``loop`` benches.
   * - 4
     - On a falling step MP is cut off and the amplifier changes mode.
     - high
     - Both output devices are driven from the second stage, and a class-AB
       loop with a minimum selector holds the quiescent current. MP stays on
       through the falling edge, but at 1.9 to 2.7 uA, short of the 8 uA row.
     - ``settle`` bench, row ``output_current`` (pending); the model bench
       compares both edges with the transistors at every corner, row
       ``model_agreement``.
   * - 5
     - A doublet inside the loop bandwidth leaves a slow settling tail.
     - high
     - The Rz-Cz zero (23.6 MHz), the o2 pole (12.3 MHz) and the gn pole
       (7.8 MHz) lie far above the 1.5 MHz crossover (pole-zero table, schematic,
       tt). Settling is 1.02 us at worst.
     - ``make pz`` table; ``settle`` bench at every corner; the model carries
       o1 with Rz and Cz and is fitted at every corner (``model`` bench).
   * - 6
     - A long output device makes Cp2 large and the compensation exceed 3 pF.
     - medium
     - MP is pfet_01v8 at L = 0.18 um. The compensation is 2.52 pF, counting
       the extracted capacitance across each MIM.
     - ``comp`` bench, row ``comp_cap``.
   * - 7
     - The DC gain at the hot corners falls towards 90 dB.
     - medium
     - Long sources and mirror in stage 1, a boosted current buffer, and the
       quiescent current set by ratio, and the input cascodes' headroom at
       ss_hot. It reads 94.7 dB at ss_hot, and 92.2 dB at the crossing ss with
       low passives and 85 C (crossings document).
     - ``loop`` bench, row ``dc_gain``; ``make crossings``.
   * - 8
     - With sources equal to the tail, one branch empties in slew and Gma
       vanishes.
     - medium
     - Each PMOS source carries 3 uA against a 1 uA tail, so each branch keeps
       2 uA in full slew. The branch current is not printed any more, because
       the flat extracted netlist has no device to probe.
     - Sizing of M3 and M4 in ``cells/onest_input.sch``; not measured.
   * - 9
     - The loop bench passes an amplifier whose inner loop oscillates.
     - high
     - The 10 mV step and the inner loop are rows at every corner.
     - rows ``step_ring``, ``step_damping`` and ``inner_margin``.
   * - 10
     - Rows judged on the schematic alone.
     - high
     - The core is drawn (``layout/onest.tcl``), clean in DRC and LVS, and
       every row runs on the extracted netlist.
     - ``signoff/onest_layout.toml``; the layout key of ``signoff/onest.toml``.
   * - 11
     - Sinking at 10 kHz, the clamp on o2 held MP and shunted o2, so the
       second-stage path was lost: THD -55 dB, margin 30 degrees at 0.4 V.
     - high
     - MN is driven from gn, a second output of the second stage, and the
       minimum is held by a loop that injects current into o2 and gn instead
       of clamping them. THD is -74.8 dB at worst and the margin 48.8 degrees.
     - rows ``thd``, ``phase_margin`` and ``settling`` at every corner.
   * - 12
     - A Monticelli floating pair does not fit at ss, 1.62 V, -40 C.
     - high
     - A feedback class-AB control with a minimum selector, one VGS and one or
       two saturation voltages in each branch. The design notes give each
       branch's headroom at ss, 1.62 V, -40 C.
     - Every row at ss_cold; ``make crossings`` (ff at 1.62 V and 85 C).
   * - 13
     - A minimum selector built from sub-uA branches cannot follow the edges
       of the 1 V step, and the feedforward device adds idle current.
     - high
     - The sense and reference branches run at 0.5 to 2 uA. The loop itself is
       kept below the amplifier's crossover, so it holds the quiescent current
       but not the minimum on the edges (three attempts in the design notes).
       MF idles at 2.4 uA.
     - row ``output_current`` (pending).
   * - 14
     - At 20 pF, 1.4 V and ss_cold the inner loop is undamped with Gma = 2 Gm1.
     - high
     - A local feedback amplifier on the current buffer raises Gma to about
       1 mS (78 Gm1), and the layout keeps the g8 riser away from cb. The
       worst inner margin is 44.8 degrees (ff_hot, 20 pF, 0.4 V), and 41.3
       degrees at the crossings (see the crossings document).
     - ``inner`` bench, row ``inner_margin``; ``make crossings``.
   * - 15
     - The output noise is twice the DAC's quantisation noise.
     - medium
     - PMOS sources at 0.33 V overdrive and a long, degenerated bottom mirror.
       The noise reads 0.80 mV at tt and 0.84 mV at ff_hot against 0.51 mV.
     - ``noise`` bench, row ``output_noise`` (pending).
   * - 16
     - The ring figure passes a slowly decaying ring, and the flat extracted
       netlist has no device to probe.
     - high
     - A damping figure from whole ring periods in the first 0.5 us of the
       10 mV step, limit 0.3. The output devices have their own supply pins
       (vddo, vsso) and Cm its own plate pin (outc), so the settle and inner
       benches run on the extracted cell.
     - rows ``step_damping``, ``output_current`` and ``inner_margin``.
   * - 17
     - The pending list leaves out the faults not built yet.
     - low
     - The faults not built were listed under keys with no colon until they
       landed. The model's circuit fault (``narrow_input_tail.patch``) is
       caught by the model's settling row.
     - CI prints ``signoff/pending``.
   * - 18
     - The pole-zero table judged the inner loop by K/(a+b) and left out the
       mirror pole, the output pole and the o2 pole.
     - medium
     - The table carries those poles, the gn node, the Gma local loop and the
       Gmf path, and prints the inner-loop margin of the hand model beside the
       .ac figure at 0.4, 0.9 and 1.4 V.
     - ``make pz`` (``doc/pole_zero.txt``) and ``tests/test_pole_zero.py``.
   * - 19
     - Mismatch moves the output devices' idle current by a factor of ten
       (4.9 to 55.8 uA over 30 samples at tt), and with it the phase margin,
       the GBW and the supply current.
     - high
     - ``make variance`` shows that the single 1/0.15 um sense copy of MN
       carries 79% of the variance. Three repairs are recorded in the design
       notes: the two drawn and extracted held the idle current within 6.9%
       and 8.6% sigma over mean but lost the inner-loop margin at ss_cold or
       the phase margin at ff_hot, so the control is unchanged. The idle
       current reads 45% sigma over mean. The inner margin at 20 pF and
       1.4 V rested on the class-AB loop running out of range at ss_cold
       until the current buffer was strengthened (finding 29).
     - Rows ``idle_spread``, ``idle_spread_sink``, ``quiescent_mismatch``,
       ``phase_margin_mismatch``, ``gbw_mismatch`` and ``damping_mismatch``
       (pending), ``inner_mismatch`` (met).
   * - 20
     - The leaf schematics are device symbols on a grid joined by labels,
       written by a script.
     - medium
     - Each leaf is drawn by hand in xschem with wired branches and the
       reason for each size beside its device; the device table and its
       writer are gone.
     - The netlists compared device for device before any size changed; the
       drawn core's LVS (``signoff run signoff/onest_layout.toml``).
   * - 21
     - Mismatch rows judged against today's nominal margins fail in some
       samples even with a 15% idle-current spread.
     - high
     - Not re-centred, because the control was not changed. The mismatch
       rows run at tt and at each row's tightest corner, and the inner loop
       is among them.
     - The mismatch rows (pending).
   * - 27
     - Cz returns o1 to vdd while M11 and MF sit on vss: out/vdd is -17 dB
       at 100 kHz and +3 dB at 1 MHz.
     - medium
     - Cz returns to vss, a departure from the reference design recorded in
       the design notes with its figures. The cascodes of the input stage get
       room at ss_hot (MB5 and M9/M10 wider), where the rejection was -36 dB.
       out/vdd at 100 kHz reads -58.3 dB at tt and -48.9 dB at worst, out/vss
       -25.3 dB and -23.1 dB.
     - ``psrr`` bench, rows ``psrr_vdd`` and ``psrr_vss`` at every corner.
   * - 28
     - ``make results`` on a fresh clone does not build the layout that the
       sign-off simulates, and ends in SIGNOFF FAIL.
     - low
     - ``make results`` builds the netlists and the layout first.
     - ``make results`` and ``make test`` in a fresh clone with an empty HOME.
   * - 29
     - Mismatch samples at ss_cold, 20 pF and 1.4 V oscillate when MN idles
       high (8 of 60).
     - high
     - Four times the current in MG and MGP (Gma 1.0 mS), Rz 3.6 kOhm.
     - Row ``ring_mismatch`` (60 samples), and its crossing at 1.98 V.
