Onest datasheet
===============

Onest buffers the output of the 10-bit voltage DAC of a SKY130 microcontroller
onto its pin. It is a three-stage CMOS amplifier used as an inverting amplifier
of gain -1 with two 20 kOhm poly resistors. It drives up to 200 pF in parallel
with 10 kOhm over an output range of 0.4 to 1.4 V, from one 1.62 to 1.98 V
supply and from -40 to 85 C, with 2.5 pF of on-chip compensation. The
compensation is current-buffer Miller compensation (Cm from the output into the
low-impedance node cb of the folded cascode) merged with a parallel Rz-Cz
network at the first-stage output. The class-AB output stage holds the smaller
of its two devices at a minimum current through a slow feedback loop.

Unless a line says otherwise, every figure is from the extracted layout (Magic,
capacitance only) in the whole sign-off run ``signoff run signoff/onest.toml``
(``make results``), at the five corners of the specification:

==========  =======  ======  ======
Corner      Process  Supply  Temp.
==========  =======  ======  ======
tt          tt       1.80 V  27 C
ss_cold     ss       1.62 V  -40 C
ss_hot      ss       1.62 V  85 C
ff_cold     ff       1.98 V  -40 C
ff_hot      ff       1.98 V  85 C
==========  =======  ======  ======

Ports
-----

The subcircuit is ``.subckt onest vdd vss vddo vsso ibias inp inn out outc``
(``cells/onest.spice``), in that order, and the xschem symbol
``cells/onest.sym`` gives the same order.

=====  ==================  =========  ==================================================
Pin    Type                Direction  Range and function
=====  ==================  =========  ==================================================
vdd    supply              inout      1.62 to 1.98 V, core supply
vss    ground              inout      0 V, ground and the only substrate tie
vddo   supply              inout      source supply of the output PMOS MP, tied to vdd
vsso   ground              inout      source return of the output NMOS MN and MF, tied
                                      to vss
ibias  current             input      1 uA sunk into the cell from a source at vdd; the
                                      pin sits at 0.70 to 0.82 V over the corners
                                      (row ibias_compliance, at most 1.2 V)
inp    analog              input      non-inverting input, 0.9 V in the application;
                                      common-mode range 0.38 to 1.58 V at every corner
inn    analog              input      inverting input, the summing node of the network
out    analog              output     0.4 to 1.4 V into up to 200 pF in parallel with
                                      10 kOhm to 0.9 V; linear from 0.01 to 1.79 V at tt
outc   analog              input      output-side plate of Cm, tied to out at the pin
=====  ==================  =========  ==================================================

The common-mode range is the span in which the input error stays within 1 mV
of its value at 0.9 V, with the output following the inputs
(``signoff sim signoff/onest.toml cmr``, extracted layout): 0.28 to 1.78 V at
tt, 0.38 to 1.60 V at ss_cold, 0.30 to 1.58 V at ss_hot, 0.34 V up at ff_cold
and 0.20 V up at ff_hot, where the sweep ends at 1.8 V. The output swing
bounds the upper end at the low supply.

Operating conditions
--------------------

=====================  ========================================================
Condition              Range
=====================  ========================================================
Supply                 1.62 to 1.98 V
Temperature            -40 to 85 C
Bias                   1 uA into ibias
Load                   20 to 200 pF in parallel with 10 kOhm, to 0.9 V. With a
                       lighter resistive load the phase margin at ff_hot,
                       200 pF and 0.4 V falls (46.4 deg with 100 kOhm), and
                       with none it is 44.6 deg, below 45 deg
Gain network           two 20 kOhm res_high_po resistors (W = 1.41 um,
                       L = 85.6 um), 0.9 V common mode
Output range           0.4 to 1.4 V (the DAC's range)
=====================  ========================================================

The phase margin against a lighter load resistor is from the loop bench with
its load resistor changed (extracted layout, ff_hot, 200 pF, 0.4 V).

Application circuit
-------------------

The DAC voltage drives the input resistor into inn, and the second resistor
returns out to inn. inp sits on its own 0.9 V reference, and the load and the
resistor network return to a stiff 0.9 V node, so out = 1.8 V minus the DAC
voltage. vddo, vsso and outc are tied to vdd, vss and out next to the cell, and
the 1 uA reference is sunk from vdd into ibias. A netlist of the cell needs
``cells/onest.spice`` and the five leaf netlists that ``make netlist`` writes to
``build/netlist``.

::

             20 kOhm             20 kOhm
   DAC o----/\/\/\----+------/\/\/\-----+
                      |                 |
                      +--- inn          |
                           onest  out --+----o pin (up to 200 pF, 10 kOhm)
              0.9 V o---- inp    outc --+
              1 uA from vdd --> ibias

Performance
-----------

==================================================  ================  ==========  ================================  =======
Row                                                 Limit             tt          Worst (corner, condition)         Netlist
==================================================  ================  ==========  ================================  =======
DC gain, 150 pF and 10 kOhm                         at least 90 dB    101.9 dB    94.7 dB (ss_hot)                  extr.
Gain-bandwidth, 200 pF                              at least 2 MHz    3.08 MHz    2.44 MHz (ss_hot)                 extr.
Phase margin, 20/200 pF, 0.4/0.9/1.4 V              at least 45 deg   56.1 deg    48.3 deg (ff_hot, 200 pF, 0.9 V)  extr.
THD, 1.0 Vpp at 10 kHz                              at most -66 dB    -79.5 dB    -74.8 dB (ff_hot)                 extr.
Settling to 0.1% of a 1 V step                      at most 4 us      0.92 us     1.02 us (ss_hot)                  extr.
Input offset, sigma of 30 samples                   at most 3 mV      2.24 mV     tt only                           extr.
Quiescent supply current                            at most 90 uA     75.3 uA     tt only                           extr.
Compensation capacitance                            at most 3 pF      2.52 pF     no corner                         extr.
DC transfer error, 0.4 to 1.4 V, tt                 at most 1.76 mV   0.12 mV     tt only                           extr.
DC transfer error, 0.4 to 1.4 V                     at most 1.76 mV   0.12 mV     0.29 mV (ss_hot)                  extr.
Start-up to within 1 mV after a 10 us supply ramp   at most 50 us     0.10 us     0.29 us (ss_cold)                 extr.
Model against transistors, 1 V settling             at most 15%       8.9%        13.9% (ff_hot)                    model
Gain-bandwidth, 200 pF (stretch)                    at least 4 MHz    3.08 MHz    tt only, missed                   extr.
Model THD, 1 Vpp at 1 kHz (stretch)                 at most -75 dB    -98.6 dB    -92.9 dB (ff_hot)                 model
Gain margin (project)                               at least 6 dB     8.7 dB      7.7 dB (ff_cold, 200 pF)          extr.
Ring of a 10 mV step (project)                      at most 0.1 mV    below 1 nV  0.18 nV (ss_hot)                  extr.
Damping of a 10 mV step (project)                   at least 0.3      0.59        0.50 (ss_hot)                     extr.
Inner-loop margin (project)                         at least 30 deg   50.6 deg    44.8 deg (ff_hot, 20 pF, 0.4 V)   extr.
Output noise, 1 Hz to 10 MHz (project)              at most 0.51 mV   0.81 mV     0.85 mV (ff_hot), missed          extr.
Least output-device current (project)               at least 8 uA     2.6 uA      1.9 uA (ff_hot), missed           extr.
Model settling of the 1 V step (project)            at most 4 us      0.91 us     1.07 us (ss_hot)                  model
Model ramp INL, 10 bits (project)                   at most 0.25 LSB  0.0032 LSB  0.0056 LSB (ff_hot)               model
ibias pin voltage at 1 uA (project)                 at most 1.2 V     0.74 V      0.82 V (ss_cold)                  extr.
out/vdd at 100 kHz (project)                        at most -40 dB    -58.2 dB    -48.5 dB (ss_cold)                extr.
out/vss at 100 kHz (project)                        at most -20 dB    -25.3 dB    -23.1 dB (ss_hot)                 extr.
==================================================  ================  ==========  ================================  =======

"extr." is the extracted layout and "model" the real-number model fitted to it
at the same corner. The rows marked project are the project's own
(``signoff/onest.toml``); the others are the specification's. The output noise,
the least output-device current and the idle-current and outer-loop mismatch
rows below are missed and
stand in ``signoff/pending`` with their causes and the attempts made; the
design notes give the reasons. The gain-bandwidth stretch row gates nothing. Every row's
least, typical and greatest value over the corners is in the generated corner
table (``make corner-table``, below), and ``build/signoff/onest/spec/table.md``
holds the whole run.

Printed by the benches without a row (extracted layout, tt and worst corner):

- a 1-LSB step (1.76 mV) at 200 pF settles to half an LSB in 0.111 us, and in
  0.135 us at ss_hot (lsb bench);
- the model's worst DNL over the 10-bit ramp is 0.0031 LSB, at ff_hot (model
  bench);
- out/vdd reads -82 dB at 1 kHz and -25 dB at 1 MHz at tt, and out/vss -65 dB
  and -4.5 dB (psrr bench, the curves below).

Matching
--------

The output devices' idle current is set by a single-unit sense copy of MN in
the class-AB loop, and mismatch moves it by a third or more. The mismatch rows
run 30 fixed-seed samples of the extracted core at tt and at each row's
tightest corner, and 60 samples for the ring of a 10 mV step at ss_cold, 20 pF
and 1.4 V (``signoff run signoff/onest.toml``). The rows of the idle current
and of the outer loop are missed:

==========================================  ===============  =======  ========  ========  ========
Row (project)                               Limit            Corner   Least     Mean      Greatest
==========================================  ===============  =======  ========  ========  ========
Idle current of MP, sigma over mean         at most 0.15     tt                 0.45
Idle current of MN and MF, sigma over mean  at most 0.15     tt                 0.45
Quiescent supply current (uA)               at most 90       tt       46.9      75.9      108.3
Phase margin, 200 pF, 0.9 V (deg)           at least 45      tt       19.4      51.5      65.2
                                                             ff_hot   27.3      48.3      59.4
Gain-bandwidth, 200 pF, 0.9 V (MHz)         at least 2       tt       0.96      2.91      3.38
                                                             ss_hot   0.72      2.14      2.65
Damping of a 10 mV step, 200 pF, 0.9 V      at least 0.3     tt       0.23      0.47      0.73
Inner-loop margin, 20 pF, 1.4 V (deg)       at least 20      ff_cold  40.1      46.9      53.0
Ring of a 10 mV step, 20 pF, 1.4 V (nV)     at most 100000   ss_cold  0.0015    0.066     0.76
==========================================  ===============  =======  ========  ========  ========

A part whose idle current lands low has less phase margin and gain-bandwidth.
One whose MN idles several times high keeps its inner loop stable: no sample
of 60 rings at ss_cold, at ss with 1.98 V and -40 C, or at any of the five
corners with 20 pF at 0.4 or 1.4 V. ``make variance`` tables each device's
share of the idle-current spread; the repairs tried and why none was kept are
in the design notes. The input offset is 2.24 mV sigma (the row above).

Real-number model
-----------------

``model/onest.sv`` is a real-number SystemVerilog model of the amplifier in its
own nodes, for mixed-signal simulation of the DAC. Its ports are ``ibias`` (a
real current, in A), ``inp``, ``inn`` and ``out`` (real voltages), and ``vdd``
under ``USE_POWER_PINS``. The load (RL, CL and their return VREF) and the
feedback resistor RFB from out to inn are parameters, so the output sees the
network's current. The fitted parameters at tt are in ``model/onest_fit.svh``
(``make model-fit``), which is included into the instance's parameter list:

::

   onest #(
   `include "onest_fit.svh"
     .RL(10e3), .CL(150e-12), .VREF(0.9)
   ) buffer (.ibias(ibias), .inp(inp), .inn(inn), .out(out));

The model runs at a fixed 0.1 ns step. It runs in Icarus (``iverilog -g2012``)
and in Verilator (``--binary --timing``); ``make model`` runs its self-checking
testbench in both. At every corner the model bench fits the model to that
corner's extracted transistors and holds its 0.1% settling time on both edges
of the 1 V step to the transistors' within 15% (row model_agreement); the
records of every corner are in ``doc/model_records.rst`` (``make
model-records``).

Views
-----

===============================  ==============================================
File                             Contents
===============================  ==============================================
cells/onest.spice                top subcircuit (hand-written SPICE)
cells/onest_*.sch, .sym          leaf schematics and their symbols
cells/onest.sym                  symbol of the top for a user's schematic
layout/onest.tcl                 Magic script of the core (make layout)
model/onest.sv, onest_fit.svh    real-number model and its fit at tt
doc/corner_table.rst             every row over the corners (generated)
LICENSE                          Apache License 2.0
===============================  ==============================================

.. include:: corner_table.rst

Curves
------

Every plot is drawn by ``tools/plot_curves.py`` (``make plots``) from
``signoff sim`` runs of the named bench; the note at the foot of each image
gives the netlist and the corners.

.. figure:: loop_corners.png

   Loop gain magnitude and phase of the gain of -1 at 200 pF and 20 pF, output
   at 0.9 V, at the five corners (extracted layout, loop bench).

.. figure:: loop_tt.png

   Loop gain at tt with the crossover and the phase margin marked (extracted
   layout, loop bench).

.. figure:: step_tt.png

   1 V output step into 150 pF and 10 kOhm, with the 1 mV band (extracted
   layout, tt, settle bench).

.. figure:: step10mv_tt.png

   10 mV output step at 20 pF and 200 pF from 0.4 V and from 1.4 V
   (extracted layout, tt, step bench).

.. figure:: thd_spectrum.png

   Spectrum of a 1.0 Vpp, 1 kHz output over one period (model fitted at tt,
   model bench).

.. figure:: psrr.png

   Gain from vdd (with vddo) and from vss (with vsso) to out, gain of -1,
   150 pF and 10 kOhm (extracted layout, five corners, psrr bench).

.. figure:: noise_density.png

   Output noise density from 1 Hz to 10 MHz with the integrated noise, gain of
   -1, output at 0.9 V (extracted layout, five corners, noise bench).

.. figure:: transfer_error.png

   DC transfer error over the output range, against the ideal output taken at
   the input resistor (extracted layout, five corners, transfer bench).

.. figure:: model_step.png

   The model against the transistors on both edges of the 1 V step, with the
   settling times (model fitted at tt and the extracted layout at tt, model
   bench).

.. figure:: ramp_inl.png

   INL and DNL of the model buffering the 10-bit code ramp from 0.4 to 1.4 V
   (model fitted at tt, model bench).

Output stage
------------

.. figure:: onest_output.png

   The output stage's schematic, ``cells/onest_output.sch`` (``make
   schematic-png``): MP and MN with their sense copies MPS and MNS, the sense
   diodes, the minimum selector and the integrator CQ on dw, and the drives
   MQN and MQP.

Layout
------

.. figure:: layout.png

   The core, 14569 um2 (``make layout-png``; signoff's onest.area_um2). The
   layout configuration ``signoff/onest_layout.toml`` ends in SIGNOFF PASS:
   zero DRC errors (KLayout deck and Magic's full rules) and an LVS match with
   netgen.
