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
5. Rz 6 kOhm, Cz 1.8 pF, Cm 0.39 pF, 1 uA tail, 16 uA second stage with a
   1:4 mirror at L = 0.7 um, MP doubled to 48 units (48 uA): the inner loop
   reads about 20 degrees and the step decays. This is the first cut.

The cost of the fix sits at the sinking end. With the output at 0.4 V the
PMOS output device is held at its minimum current, the GmL path is gone and
the amplifier works as Gm1 into Gmf. With Rz at 6 kOhm the Miller action of Cm
through o1 is too weak at 200 pF, and the phase margin there reads about 33
degrees against the 45 degree limit. A larger Rz or Cm restores the sinking end
and brings back the inner-loop oscillation. Both rows stay open in the pending
list with these figures.
