Onest datasheet
===============

Onest buffers the output of the 10-bit voltage DAC onto its pin. It is used as
an inverting amplifier of gain -1 with two 20 kOhm poly resistors and drives up
to 200 pF in parallel with 10 kOhm over an output range of 0.4 to 1.4 V, from
1.62 to 1.98 V and -40 to 85 C.

All figures are from the extracted layout (Magic, capacitance only) in the
sign-off run of ``make results`` unless a line says otherwise.

Ports
-----

=====  =========  =============================================================
Port   Direction  Function
=====  =========  =============================================================
vdd    supply     1.62 to 1.98 V, core supply
vss    supply     ground, the only substrate tie
vddo   supply     source supply of the PMOS output device, tied to vdd
vsso   supply     source return of the NMOS output devices, tied to vss
ibias  input      bias reference: 1 uA drawn into the cell from a current
                  source at vdd
inp    input      non-inverting input, held at 0.9 V in the application
inn    input      inverting input, the summing node of the resistor network
out    output     buffer output, 0.4 to 1.4 V
outc   input      out-side plate of the Miller capacitor, tied to out
=====  =========  =============================================================

Application circuit
-------------------

The DAC voltage drives the input resistor (20 kOhm, res_high_po W = 1.41 um,
L = 85.6 um) into inn, and a second equal resistor returns out to inn. inp sits
on its own 0.9 V reference, and the load and the resistor network return to a
stiff 0.9 V node, so out = 1.8 V minus the DAC voltage. vddo, vsso and outc are
tied to vdd, vss and out next to the cell.

Performance
-----------

==============================================  ===========  ==========  =====================
Parameter                                       Limit        tt          Worst corner
==============================================  ===========  ==========  =====================
DC gain, 150 pF and 10 kOhm                     90 dB min    103.7 dB    90.6 dB (ss_hot)
Gain-bandwidth, 200 pF                          2 MHz min    3.14 MHz    2.45 MHz (ss_hot)
Phase margin, 20 and 200 pF, 0.4 to 1.4 V       45 deg min   57.9 deg    49.7 deg (ff_hot)
THD, 1 Vpp at 10 kHz                            -66 dB max   -79.5 dB    -74.9 dB (ff_hot)
Settling to 0.1% of a 1 V step, worse edge      4 us max     0.93 us     1.02 us (ss_hot)
Input offset, sigma of 30 samples               3 mV max     2.90 mV     tt only
Quiescent current                               90 uA max    67.7 uA     tt only
Compensation capacitance                        3 pF max     2.52 pF     no corner
DC transfer error, output 0.4 to 1.4 V          1.76 mV max  0.16 mV     1.50 mV (ss_hot)
Start-up to within 1 mV                         50 us max    0.25 us     0.64 us (ss_cold)
Output noise, 1 Hz to 10 MHz (project)          0.51 mV max  0.78 mV     0.82 mV (ff_hot)
Inner-loop margin, 20 pF (project)              30 deg min   33.8 deg    31.1 deg (ss_cold)
Least output-device current, 1 V step           8 uA min     2.5 uA      1.8 uA (ss_cold)
Settling of a 1-LSB step to 0.5 LSB, 200 pF     none         0.108 us    0.133 us (ss_hot)
==============================================  ===========  ==========  =====================

The last four rows are the project's own. The noise and the least
output-device current are missed and listed in ``signoff/pending``. The 1-LSB settling comes from
``signoff sim signoff/onest.toml lsb`` at each corner. Every row at every
corner is in ``build/signoff/onest/spec/table.md`` after ``make results``.

Curves
------

.. figure:: loop_tt.png

   Loop gain of the gain of -1 at 200 pF and 20 pF, output 0.9 V (extracted
   layout, tt, ``make plots``).

.. figure:: step_tt.png

   1 V output step into 150 pF and 10 kOhm, with the 1 mV band (extracted
   layout, tt, settle bench).

.. figure:: step10mv_tt.png

   10 mV output step at 20 pF and 200 pF from 0.4 V and 1.4 V (extracted
   layout, tt, step bench).

.. figure:: layout.png

   The core, 14516 um2 (``make layout-png``).
