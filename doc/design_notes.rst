Design notes
============

These notes keep each failure met while the first cut of Onest was built, with
its cause and the fix. Figures come from schematic simulations at tt (1.8 V,
27 C) unless a note says otherwise; the run that made each is named.

Input pair connected the wrong way round
----------------------------------------

The first assembly closed the gain of -1 around an amplifier whose inverting
input drove the wrong half of the folded cascode. The loop latched and the
output sat at a rail. The device whose drain feeds o1 through the cascode must
take inp, so M2 (drain fb, towards o1) has inp at its gate and M1 (drain fa,
towards the mirror side) has inn. The DC sign test of the second and output
stages (``tests/test_dc_sign.py``) guards the rest of the path.

Multiplier given as nf
----------------------

Device ratios written with ``nf`` on the kit's FETs gave currents far from the
intended ratio in ngspice. The cause was not traced further. Every ratio is now
set with ``mult``/``m`` and nf stays 1.

High-threshold PMOS in the bias and mirror branches
---------------------------------------------------

pfet_01v8 at 1 uA with W = 2 um and L = 2 um needs about 1.15 V of source-gate
voltage, which leaves no headroom for the cascoded sources at 1.62 V. The bias
and mirror PMOS devices are pfet_01v8_lvt (0.64 to 0.81 V). Only the output
device MP and its replicas stay pfet_01v8, for the short channel.

Clamp on o2 leaked at quiescent
-------------------------------

A plain clamp device from o2 to vss, meant to keep MP on while the output
sinks, conducted about 0.85 uA at quiescent and lowered the second-stage gain.
It was replaced by a minimum-current loop: a unit replica of MP (MS) compares
its current with a 0.22 uA sink (ML) and turns on MD, which holds o2 down only
when MP falls towards 20% of its quiescent current. At quiescent MD is off and
draws no current.

Inner Cm loop oscillated at 20 pF and 1.4 V
-------------------------------------------

With the plan's first-cut values (Rz about 100 kOhm, Cm 0.88 pF, Cz 0.33 pF,
a 3 uA tail, a 4 uA second stage) the loop bench at 20 pF and an output of
1.4 V read a phase margin of 91 degrees, yet a 10 mV output step rang without
decay at about 29 MHz (138 mV peak to peak). At 1.4 V the output sources
75 uA, GmL rises from 0.31 mS to 1.24 mS and the inner loop through o1, o2,
out, Cm and cb has far more gain than its poles allow. The loop bench breaks
only the outer loop, so the instability stays hidden inside T.

Breaking Cm with the outer loop still closed at AC gave a misleading inner-loop
figure, because the amplifier then has no compensation at all. The inner-loop
bench now keeps the feedback network closed at DC only (a large series
inductor and shunt capacitor at inn), so that the loop at Cm is measured alone.
With the plan's values it reads -43 degrees at 58 MHz.

Attempts, each on the schematic at tt:

1. Rz lowered to 30 kOhm with Cz 0.9 pF and Cm 1.4 pF: the 20 pF, 1.4 V step
   still rang.
2. Rz 25 kOhm, second-stage sink doubled to 8 uA: still rang (110 mV).
3. A regulated cascode (auxiliary common-source amplifier on the gate of M8)
   to raise Gma: the local loop rang with Cm on node cb and the step grew to
   370 mV. Removed.
4. Cm halved with the tail current (Cm 0.45 pF, tail 2 uA): 46 mV of
   sustained ringing.
5. Rz 6.4 kOhm, Cz 1.8 pF, Cm 0.39 pF, 1 uA tail, 16 uA second stage with a
   1:4 mirror at L = 0.7 um, MP doubled to 48 units (40 uA): the inner loop
   reads about 20 degrees at 20 pF and 1.4 V and the step decays. With Cm
   raised to 0.45 pF for the outer loop (see the offset note below) the first
   cut reads 16.1 degrees at tt and 13.1 at ss_cold, and no step rings at any
   corner (``step_ring`` at most 0.08 mV).

The mirror at L = 0.7 um instead of 1 um added 29 degrees to the inner loop
on its own, because the pole at the mirror gate (d11) sits close to the inner
crossover. A larger output quiescent current halves the growth of GmL between
quiescent and full sourcing, which is why MP and MN run at 40 uA.

The cost of the fix sits at the sinking end. With the output at 0.4 V the
PMOS output device is held at its minimum current, the GmL path is gone and
the amplifier works as Gm1 into Gmf. With Rz at 6.4 kOhm the Miller action of
Cm through o1 is too weak at 200 pF: the phase margin there reads 32.5 degrees
at tt against the 45 degree limit, the loop gain at 10 kHz falls on the sinking
half of the swing, and THD reads -55.3 dB against -66 dB.

Recorded trials of the same sizing with other Rz, Cz, Cm and tail current
(schematic at tt, before the offset sizing below and without wire loads; inner
margin at 20 pF and 1.4 V, phase margin at 200 pF and 0.4 V, THD at 150 pF):

=========================================  ========  ========  ========
Change from the first cut                  inner     PM 0.4 V  THD
=========================================  ========  ========  ========
none (Rz 6.4k, Cz 1.8p, Cm 0.39p, 1 uA)     +20 deg   33 deg   -55 dB
Rz 25k, tail 2 uA, Cm 0.58p                 -13 deg   42 deg   -61 dB
Rz 25k, Cz 0.8p, tail 2 uA, Cm 0.58p        -17 deg   45 deg   -67 dB
Rz 50k, Cz 1.8p, tail 3 uA, Cm 0.88p        -36 deg   59 deg   -64 dB
Rz 100k, Cz 0.33p, tail 3 uA, Cm 0.88p      -59 deg   44 deg   -69 dB
Rz 12k, Cz 0.45p                            -11 deg   46 deg   not run
Rz 12k, Cz 0.45p, 0.39 pF MIM at o2          +4 deg   46 deg   not run
=========================================  ========  ========  ========

Every setting that meets THD and the sinking-end phase margin makes the inner
loop oscillate at 20 pF, and the reverse. The conflict sits in the output
stage: while MP is held at its minimum current by a clamp on o2, the GmL path
is lost and the compensation must work as a two-stage amplifier, which needs a
large Rz; the inner loop at the sourcing end needs a small one. The next step
is an output stage that keeps a controlled GmL path while sinking, in place of
the clamp. Until then phase_margin, thd and inner_margin stay on the pending
list with these figures.

Offset from the small input transconductance
--------------------------------------------

With the tail at 1 uA, Gm1 is 13 uS, and the mismatch of the PMOS sources and
of the degenerated bottom mirror, referred to the input through their own
transconductance, gave an offset sigma of 4.7 mV (30 samples, tt) against the
3 mV limit. Copies made with ``m`` were replaced by single wide devices first,
which changed little (4.74 mV), so the matched devices were given area: PMOS
sources W/L = 24/8, bottom mirror 4.5/6, its degeneration resistors W = 1.41
um, and the input pair 20/2. Poly degeneration of the PMOS sources was tried
first and made the offset worse (5.2 mV), because narrow res_high_po
resistors mismatch more than the devices they degenerate. The larger devices
load the folding nodes and took 7 degrees from the phase margin at 200 pF and
0.9 V, which Cm at 0.45 pF instead of 0.39 pF gave back (51.9 degrees). The
offset sigma now reads 2.53 mV.

Minimum output current during the step
--------------------------------------

The settle bench shows MP falling to 0.12 uA on the falling edge of the 1 V
step at tt, far below 20% of its 40 uA quiescent current. The minimum-current
loop (MS, ML, MD) holds MP at about 6 uA when the output sinks in steady
state, but its 0.22 uA reference branch is too slow to follow a 10 ns edge.
The row output_current holds this figure open.

Measurement faults
------------------

- The settling script first took the final value as the average over the end
  of each window. A slow drift then stayed inside 1 mV of that average and
  the script reported a settling time for an output that had not settled. It
  now fails unless the last exit from the band lies in the first half of the
  window.
- The loop bench first took the phase margin at the last unity crossing of
  either sense. The series injection lifts the loop gain above one again near
  600 MHz, and the figure read -113 degrees. It now takes the last falling
  crossing.

Departures from the plan's first-cut table
------------------------------------------

=======================  ==================  ===========================
Quantity                 Plan                First cut (tt)
=======================  ==================  ===========================
Gm1                      30 uS               13 uS (1 uA tail)
Gma                      60 uS or more       99 uS (plain common gate,
                                             no boosting loop)
Cm                       0.9 pF              0.45 pF
GmL                      0.6 mS              0.62 mS at 40 uA
Rz                       100 kOhm            6.4 kOhm
Gm2                      about 29 uS         0.26 mS (16 uA, 1:4 mirror)
Cz                       about 0.3 pF        1.8 pF
Cp1                      50 fF or less       35 fF
Cp2                      0.2 pF              0.21 pF
GBW into 200 pF          5.3 MHz             3.31 MHz
Quiescent current        50 to 60 uA         76.8 uA
Phase margin at 0.9 V    above 60 deg        51.9 deg (200 pF), 58.0 deg
                                             (150 pF)
DC gain                  above 105 dB        108.8 dB
Compensation             near 1.2 pF         2.25 pF of MIM
=======================  ==================  ===========================

All of these follow from the inner-loop fix above. The current buffer is a
plain common-gate device, because the boosted version rang (attempt 3). The
o1 level is set by the loop and MN follows M11 by size ratio, with no replica
in the bias block. Figures are from ``make pz`` and ``make results`` on the
schematic at tt.
