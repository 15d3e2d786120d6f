Onest datasheet
===============

Onest buffers the output of the 10-bit voltage DAC onto its pin. It is used as
an inverting amplifier of gain -1 with two 20 kOhm poly resistors and drives up
to 200 pF in parallel with 10 kOhm over an output range of 0.4 to 1.4 V.

All figures are from schematic simulation with estimated wire loads (no layout
exists yet), from the sign-off run of ``make results`` unless a line says
otherwise.

Ports
-----

=====  =========  =============================================================
Port   Direction  Function
=====  =========  =============================================================
vdd    supply     1.62 to 1.98 V
vss    supply     ground
ibias  input      bias reference: 1 uA drawn into the cell from a current
                  source at vdd
inp    input      non-inverting input, held at 0.9 V in the application
inn    input      inverting input, the summing node of the resistor network
out    output     buffer output, 0.4 to 1.4 V
=====  =========  =============================================================

Application circuit
-------------------

The DAC voltage drives the input resistor (20 kOhm, res_high_po W = 1.41 um,
L = 85.6 um) into inn, and a second equal resistor returns out to inn. inp sits
on its own 0.9 V reference, and the load and the resistor network return to a
stiff 0.9 V node, so out = 1.8 V minus the DAC voltage.

Performance at tt (1.8 V, 27 C)
-------------------------------

==============================================  ===========  ================
Parameter                                       Limit        tt
==============================================  ===========  ================
DC gain, 150 pF and 10 kOhm                     90 dB min    108.8 dB
Gain-bandwidth, 200 pF                          2 MHz min    3.31 MHz
Phase margin, 200 pF, output 0.9 V              45 deg min   51.9 deg
Phase margin, 200 pF, output 0.4 V              45 deg min   32.5 deg (missed)
THD, 1 Vpp at 10 kHz                            -66 dB max   -55.3 dB (missed)
Settling to 0.1% of a 1 V step, worse edge      4 us max     3.61 us
Input offset, sigma of 30 samples               3 mV max     2.53 mV
Quiescent current                               90 uA max    76.8 uA
Compensation capacitance                        3 pF max     2.32 pF
DC transfer error, output 0.4 to 1.4 V          1.76 mV max  0.059 mV
Start-up to within 1 mV                         50 us max    0.27 us
==============================================  ===========  ================

The worst case of each row over the five corners is in
``build/signoff/onest/spec/table.md`` after ``make results``, and the rows still
missed are listed in ``signoff/pending``.

Curves
------

.. figure:: loop_tt.png

   Loop gain of the gain of -1 at 200 pF and 20 pF, output 0.9 V (schematic, tt,
   ``make plots``).

.. figure:: step_tt.png

   1 V output step into 150 pF and 10 kOhm, with the 1 mV band (schematic, tt,
   settle bench).

.. figure:: step10mv_tt.png

   10 mV output step at 20 pF and 200 pF from 0.4 V and 1.4 V (schematic, tt).
   The ringing at 200 pF from 0.4 V is the low phase margin at the sinking end.
