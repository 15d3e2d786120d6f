Design review
=============

The plan of Onest was reviewed before the first cut, and a second review added
two cases. This table restates each finding in the project's terms, with the
test or run that covers it here. Where a finding still fails, the row of the
specification or of the project stays on the pending list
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
     - A second stage that inverts (an NMOS input followed by two mirrors)
       makes the Cm loop positive. The amplifier latches with both output
       devices on.
     - high
     - The second stage is non-inverting: M11 (NMOS, gate o1) feeds the
       single PMOS mirror M12/M13 into o2 against the sink M14.
     - ``tests/test_dc_sign.py``: with the loop open, o1 up by 10 mV raises
       o2, lowers the MP current, raises the MN current and lowers out.
   * - 2
     - At 1.4 V the output sources 75 uA, GmL rises about fourfold and the
       inner loop (o1, o2, out, Cm, cb) loses its damping at 20 pF. The loop
       bench, which breaks only the outer loop, still reads a large phase
       margin.
     - high
     - The phase-margin row runs at 0.4, 0.9 and 1.4 V at 20 pF and 200 pF.
       The first cut lowers Rz to 6.4 kOhm and Cm to 0.45 pF and raises the
       second-stage and output currents (see the design notes). No step rings
       at any corner, but the inner-loop margin (16 degrees at tt) is below
       its own limit, and the sinking end at 200 pF pays for the fix.
     - ``loop`` bench rows ``phase_margin`` and ``gain_margin``; the
       project's ``step`` bench (10 mV step, row ``step_ring``) and
       ``inner`` bench (row ``inner_margin``).
   * - 3
     - A load and gain network returned to the source that feeds inp moves
       inp with the output and corrupts the transfer error, the gain and the
       phase margin.
     - high
     - Every bench returns the load and the gain network to a stiff 0.9 V
       node (VREF) and gives inp its own 0.9 V source. The transfer error is
       taken against 2 v(inp) minus the voltage at the input resistor.
     - ``transfer`` and ``loop`` benches.
   * - 4
     - On a falling step o2 runs to its rail and cuts off MP. The amplifier
       changes mode and recovers slowly on the next edge.
     - high
     - A minimum-current loop in the output stage (MS, ML, MD) holds MP at
       about 15% of its quiescent current (5.9 uA) while MN sinks in steady
       state, short of the 20% the plan asks for. It
       is too slow for the falling edge of the 1 V step, where MP falls to
       0.12 uA at tt.
     - ``settle`` bench prints both edges and the least output-device
       current; the project's row ``output_current`` (open).
   * - 5
     - An Rz-Cz doublet inside the loop bandwidth leaves a slow settling
       tail when Rz Cz and Cp2/go2 drift apart at the corners.
     - high
     - go2 is set by the poly resistor RO at o2 so that it tracks Rz. The
       pole-zero table puts the doublet above the 2.1 MHz loop crossover at
       tt, but not cancelled: zero 13.6 MHz, pole 6.6 MHz, because Cz was
       raised for the inner loop.
     - ``make pz`` table; ``settle`` bench at every corner.
   * - 6
     - A long-channel output device needs more than 1 pF of gate, and the
       sizing then asks for more than 3 pF of compensation.
     - medium
     - MP is pfet_01v8 at L = 0.18 um (Cp2 0.21 pF). Cm + Cz is 2.25 pF.
     - ``comp`` bench (row ``comp_cap``); the pole-zero table line for
       Cm + Cz.
   * - 7
     - The DC gain at the hot corners falls towards the 90 dB limit.
     - medium
     - Long PMOS sources and bottom mirror in stage 1; output quiescent
       current set by ratio (MP against the replica MB9, MN against M11).
     - ``loop`` bench row ``dc_gain`` at every corner.
   * - 8
     - With PMOS sources equal to the tail current, one cascode branch
       empties in full slew and Gma vanishes.
     - medium
     - Each PMOS source carries 4.5 uA against a 1 uA tail; the least
       branch current in the 1 V step reads 2.6 uA at tt.
     - ``settle`` bench prints the least cascode-branch current
       (``branch_min_ua``).
   * - 9
     - The loop bench passes an amplifier whose inner Cm loop oscillates at
       20 pF with the output at 1.4 V. Confirmed on the plan's first-cut
       values: the 10 mV step rang at 29 MHz while the loop bench read
       91 degrees.
     - high
     - The 10 mV step is a row of the project at 20 pF and 200 pF and at
       0.4 and 1.4 V at every corner, and the inner loop is broken at Cm in
       its own bench (outer loop closed at DC only) with a margin row. The
       circuit was changed as in finding 2; the step now decays at every
       corner, and the inner margin row stays open.
     - ``step`` and ``inner`` benches; rows ``step_ring`` and
       ``inner_margin``.
   * - 10
     - Rows that must hold on the extracted layout are judged on the
       schematic alone.
     - high
     - Not built yet: there is no layout. The estimated wire loads stay in
       the top cell that the models configuration simulates. When the layout
       exists, a configuration of kind analog holds dc_gain, gbw,
       phase_margin and settling on the extracted netlist at every corner.
     - Pending list, key ``layout``.
