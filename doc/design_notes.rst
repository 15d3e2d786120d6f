Design notes
============

These notes keep each failure met while Onest was built, with its cause and
the fix. Figures come from schematic simulation unless a note says otherwise,
and each names the run that made it. The sizes and the reason for each are
written beside the devices in the leaf schematics (``cells/*.sch``).

Output stage
------------

The first cut drove MP from o2 and MN from o1. While the output sank current,
o2 rose until MP turned off, and a clamp on o2 held MP at a minimum. The clamp
shunted o2, so the second-stage path and the Miller action through Cm were lost
exactly when the load needed them: THD read -55.3 dB and the phase margin at
0.4 V and 200 pF 30 degrees at ss_cold.

The stage now drives both gates from the second stage. M11 feeds the PMOS
mirror M12, which copies its current three times into o2 (the MP gate) and once
into gn (the MN gate) through the cascodes M13C and M13NC. Each gate node has a
poly resistor to a replica of its output device (RO to vab, RN to van), which
sets go of the node. Both paths from o1 to out invert, and the sinking device
keeps a high-impedance gate driven by the second stage, so the Miller action
stays on both halves of the swing.

The quiescent current is set by a feedback class-AB control with a minimum
selector, after the feedback class-AB control of de Langen and Huijsing,
"Compact low-voltage power-efficient operational amplifier cells for VLSI"
(IEEE Journal of Solid-State Circuits, 1998), as described in the project's
notes on class-AB control. We did not read the paper itself. Whole sense units
of MP and MN (MPS, MNS) feed diodes whose voltages fall as the currents rise.
The selector pair MMA/MMB against MMR passes the higher of the two voltages,
that is the smaller current, and compares it with the reference diode MDR. The
error integrates on CQ at node dw, and MQN and MQP (through MNP2) push gn up and
pull o2 down, which raises both output currents together. At tt the output
devices idle at 27.6 uA, and over the five corners MP idles at 23.7 to
25.3 uA, 0.86 to 0.92 times that figure (operating point of the schematic at
each corner, ``signoff sim`` with a development deck).

Headroom at ss, 1.62 V, -40 C, quiescent (operating point of the same run):

==========================  ================================================
Branch                      Voltages
==========================  ================================================
Output devices              MP VSG 0.93 V, MN VGS 0.75 V
o2 drive                    M13 VSD 0.71 V (equal to M12), M13C 0.21 V,
                            o2 at 0.69 V over M14
gn drive                    gn at 0.75 V over M14N
Sense, MP side              MPS VSG 0.93 V into MDB at 0.66 V
Sense, MN side              MDA VSG 0.77 V, MNS VDS 0.85 V
Selector                    tail MT at 0.29 V, MMA VDS 0.02 V (in triode)
Class-AB drive              RQN 0.36 V, MQN VSG 0.96 V
==========================  ================================================

At this corner the class-AB loop sits at the end of its range: dw is at 0.30 V,
the selector is in triode and MQN drives all it can. The quiescent current is
then set by the passive balance of o2 and gn, and still reads 0.92 times its
typical value. At the other four corners dw lies between 0.57 and 1.33 V.

Each branch holds one VGS and one or two saturation voltages, about 1.2 V, as
the plan asks. A Monticelli floating pair would need about 1.8 V here.

The class-AB loop crosses over at 0.2 to 0.8 MHz, well below the amplifier's
own crossover near 1.5 MHz. Faster versions of it are among the attempts below.

Minimum output current on the 1 V step
--------------------------------------

The project's row output_current asks for 8 uA in the weaker output device
through both edges of the 1 V step. The design reaches 3.2 uA at tt and
0.39 uA at ss_cold (``signoff run signoff/onest.toml``, schematic): on the
falling edge the surge of the second-stage current lifts o2 for about 0.4 us,
faster than the slow class-AB loop can follow. Settling and THD are not hurt
(0.94 us worst settling, -78.8 dB worst THD), and o2 does not reach its rail.
Three attempts, each on the development circuit at tt unless stated:

1. A series current limiter above M13, so that the o2 drive cannot exceed its
   balance current by more than 6%: the limiter upset the DC balance of the two
   gate nodes and both output devices turned on (2.2 mA).
2. The class-AB loop at 5 to 8 MHz (1 uA tail, no degeneration of MQN/MQP):
   1.1 uA at tt, and its own margin fell to 14 degrees at 0.4 V because it
   then acts inside the amplifier's crossover.
3. A faster loop with 2 uA in the selector and a mirror gain of 2: 4.4 to
   12.9 uA over the corners, but the inner-loop margin at 20 pF and 0.4 V fell
   to 20 degrees at ss_cold and the quiescent current rose to 124 uA at ff_hot.

The row stays on the pending list with its best figure.

Inner Cm loop at 20 pF
----------------------

With both output devices on the second stage, GmL roughly doubles, and the
inner loop (o1, o2 and gn, out, Cm, cb) reached -35 degrees at 20 pF in the
first assembly of the new stage. The inner-loop gain at 20 pF is ten times its
value at 200 pF, so the loop at 200 pF (which sets the outer phase margin) and
the loop at 20 pF pull the sizing in opposite directions. Four changes made
room for both:

- The current buffer got a local feedback amplifier (MG with MGP and RG on the
  gate of M8). At tt gm8 was 48 uS and MG's 51 uS into RG (about 21 kOhm), so
  Gma = gm8 (1 + A) was about 99 uS, 7.6 times Gm1 (13 uS) instead of the
  reference's 2 Gm1. MG now carries four times that current (see "Inner Cm
  loop under mismatch"). The low local gain keeps the g8 pole above the local
  crossover, so the buffer does not ring with Cm on cb, which is what made
  the first cut's boosted buffer ring.
- o2 and gn each got a resistor (RO, RN) so that their poles sit near the Rz-Cz
  zero. Without RN the gn node integrated from low frequency and the inner loop
  at 200 pF and 0.4 V read -180 degrees between 4 and 14 MHz.
- The class-AB loop was slowed below the amplifier's crossover (see above).
- The mirror M12/M13 went from L = 0.7 to 0.35 um, which moves the d11 pole
  above 200 MHz, and the gn path carries a third of the o2 drive because its
  gate is five times lighter.

The remaining sizes were set by a search over the development circuit that
held the inner margin at 35 degrees at the five corners (20 degrees at the
crossings) and the outer margin at 52 degrees. The worst inner margin is now
35.7 degrees (ff_cold, 20 pF, 0.4 V) and the worst outer margin 52.3 degrees
(ff_hot, 200 pF, 0.9 V), from ``signoff run signoff/onest.toml`` on the
schematic.

Departures from the reference's two conditions, with the figure that forced
each:

========================  ==================  =================================
Quantity                  Reference           Onest (tt)
========================  ==================  =================================
Gma                       2 Gm1               about 78 Gm1 (1.0 mS): the
                                              inner loop oscillated at 20 pF
                                              and 1.4 V under mismatch
Cm                        sqrt(1.16 Gm1 Cp2   0.53 pF, set by GBW (3.2 MHz) and
                          CL / (Gm2 Rz GmL))  the noise, with Rz lowered
Rz Cz against Cp2/go2     equal               zero near 31 MHz above the o2
                                              pole near 13 MHz: the 200 pF
                                              inner loop gets more gain below
                                              the doublet than the 20 pF one
========================  ==================  =================================

Headroom of the current buffer
------------------------------

The local feedback amplifier MG holds cb one lvt VGS above vss, and o1 sits one
VGS of M11 above vss. At ff_hot the first sizing left M8 in triode (o1 0.57 V,
cb 0.49 V), the DC gain fell to 85 dB and the GBW to 1.6 MHz. M11 went from
L = 0.15 to 0.5 um, which raises o1 by about 0.1 V, and o1 now stays at least
0.12 V above cb at every corner.

Passive balance of the two gate nodes
-------------------------------------

Without cascodes, M13 and M13N saw drain voltages 0.4 to 0.9 V apart from the
diode M12, and their short channels (0.35 um) turned that into 10 to 27% of
current error at ff_hot. The class-AB loop then ran out of range: dw sat at
vdd at ff_hot (the loop could not lower the current) and at 0.3 V at ss_cold.
The cascodes M13C and M13NC, biased one VSG below a replica of M12 (MC1, MC2,
MC3), hold the drain of each mirror output at the diode's level, and dw now
stays between 0.57 and 1.33 V at four of the five corners (at ss_cold it
reaches the end of its range, see above).

Sense copies at fs
------------------

The crossing run (``make crossings``) found the inner loop oscillating at fs,
1.62 V, -40 C, 20 pF and 1.4 V (a sustained 2.2 mV ring after the 10 mV step).
The sense copy of MN was half a unit wide (0.5 um against 1 um), and at fast
NMOS and cold its threshold differed from MN's, so the loop held MN at 43 uA
instead of 24 uA and the extra GmL used up the inner margin. MPS and MNS are
now whole units (1/48 and 1/16), MDB2 scales the MP side by four, and the
same corner reads 20.8 degrees with no ring.

Idle current under mismatch
---------------------------

Thirty fixed-seed mismatch samples of the extracted core at tt put MP's idle
current between 4.9 and 55.8 uA, a sigma of 35% of the mean (row idle_spread,
``signoff run signoff/onest.toml``), and the low samples fail the phase margin,
the GBW and the step damping. ``make variance`` gives each MOS device's share
of that variance: the kit's threshold sigma for the device's area (its delvto
terms, including the geometry terms of nfet_01v8) times the slope of MP's idle
current against a 1 mV offset in series with the device's gate, from operating
points of the schematic at tt. The linear estimate is 30.4%, and one device
carries most of it:

==================  ==================  ===========  =======  ========
Device              Size                sigma Vt     uA/mV    share
==================  ==================  ===========  =======  ========
MNS (MN sense)      1/0.15 um, one      20.4 mV      -0.37    78.5%
MN                  1/0.15 um, x16      5.1 mV       0.38     5.2%
MDR (reference)     2/1 um              7.7 mV       0.24     4.6%
MDA (MN side)       2/1 um              7.7 mV       -0.18    2.7%
M13N                1/0.35 um           18.4 mV      -0.06    1.4%
MMR (selector)      2/1 um              3.9 mV       -0.24    1.2%
==================  ==================  ===========  =======  ========

A 1/0.15 um nfet_01v8 has five times the threshold sigma of its area alone,
because the kit scales its draw with terms in 1/W and 1/L, and the MN sense is
the minimum that the selector passes at idle, so its error is the idle
current's. We tried these repairs, each on the development netlists first
(``signoff sim`` at the five corners and with 30 samples) and the last two
drawn and extracted as well:

1. The MP sense as the one that sets the idle current (four or eight MP units,
   the diodes in strong inversion): 7.2% sigma, but the phase margin at
   ff_hot, 200 pF and 0.9 V fell from 51.9 to 40.5 degrees on the schematic.
   Holding MP's current raises the output stage's transconductance below the
   class-AB loop's bandwidth (the DC gain rose by 13 dB), which adds phase lag
   at the crossover. Holding MN, as today, lowers it and adds phase lead: with
   the class-AB node frozen by a large capacitor, both controls read 54 degrees
   at tt (54.2 and 53.5), against 59.6 for today's control and 49.9 for the MP
   control with their class-AB loops running.
2. Both senses weighted alike: MN rebuilt as eight 2.7/0.22 um units with two
   of them as its sense, four MP units as MP's, 16 um2 sense diodes, a faster
   class-AB loop (CQ 0.24 pF) and Cm 0.48 pF. Extracted: idle current sigma
   6.9% of the mean, but the phase margin at ff_hot read 45.0 degrees (35.9 in
   the worst sample), the gain margin 5.3 dB and the inner margin at ss_cold,
   20 pF and 1.4 V 22 degrees. The layout's longer class-AB nets slowed the
   faster loop.
3. The MN sense in control as today, on the rebuilt MN array, with 8 um2
   reference and MP-side diodes, an 8 um2 selector, a 16 um2 mirror load, drive resistors of 190 kOhm,
   Cz 1.8 pF and RO and RN retuned. Extracted: 8.6%, the phase margin 49.0
   degrees at ff_hot (43.0 in the worst sample) and the GBW 1.67 MHz in the
   worst sample at ss_hot, but the inner margin at ss_cold, 20 pF and 1.4 V
   fell to 13.5 degrees, against 49.4 on the schematic. Four times the current
   in MG (MGP 16 um wide) brought it to 27.8 degrees for 5.5 uA more supply
   current.

The cause of the last failure is the range of the class-AB loop. The drive
resistors RQN and RQP (280 kOhm) give MQN and MQP about 2 uA at most (by hand
from the operating point), and the
mismatch of the second-stage mirror (M13, M13N at 0.35 um2, 10 to 18 mV) asks
for more in a few samples: the loop then runs to the end of its range and the
idle current falls to a few uA, at tt with today's sense as well as with the
rebuilt one (4.6 uA in the worst of 30 schematic samples with only MN and its
sense rebuilt). With 190 kOhm the loop has the range, but then it also
regulates at ss_cold, where today it sits at the end of its range: MN is held
at 30 uA at 1.4 V instead of 16.6 uA, and the inner Cm loop, whose
phase crossover on the extracted layout lies near 60 MHz at ss_cold, crosses
over at 52 MHz. No setting of the drive resistors gave both: from 280 down to
220 kOhm the worst of 30 schematic samples at tt rises from 6.6 to 16.2 uA,
while MN at ss_cold and 1.4 V rises from 19 to 31 uA.

The same held for the circuit as it then stood: with RQN and RQP at 190 kOhm
and nothing else changed, the extracted inner margin at ss_cold, 20 pF and
1.4 V fell from 30.6 to 3.4 degrees (crossover 42 to 57 MHz) and at tt from
33.3 to 27.8 degrees (``signoff sim signoff/onest.toml inner`` on the drawn
core). Its inner margin at 1.4 V rested on the class-AB loop running out of
range at ss_cold. The next section mends the inner loop. The idle-current
control itself is unchanged, and the mismatch rows stand on the pending list
with the figures of the sign-off run.

Inner Cm loop under mismatch
----------------------------

Sixty fixed-seed mismatch samples of the extracted core at ss_cold, 20 pF,
10 kOhm and 1.4 V (row ring_mismatch, the step bench) showed 8 samples
oscillating at the pin, up to 0.9 V peak to peak. With no step at all, the
worst of them grows at 59 MHz from its operating point and reaches 0.8 V
peak to peak within 1.5 us, after which it runs in bursts. At ss, 1.98 V, -40 C with high passives
(the crossing ``ss_high_cold``) 15 of 60 oscillated, and the nominal part read
5.3 degrees of inner margin there. A probe of the operating point in each
sample (extracted layout, 4 us transient without a step) gave the cause. MN's
idle current at 1.4 V spread from 2.2 to 70 uA at ss_cold and from 2.5 to
101 uA at 1.98 V, and the samples that oscillated were those at or above
about 64 and 52 uA. In them the class-AB loop holds MN's sense at the
reference while MN itself carries several times the nominal current, since
the single-unit sense has a threshold sigma of 20 mV. The added GmL lifts the
inner crossover into the lag of the current buffer, whose zero Gma/Cm sat near 109 MHz on the
schematic and lower on the layout, where cb and g8 carry their wiring. A Bode
margin at the outc cut is no stability test once the opened loop is itself
unstable, so the row reads the ring of a transient.

Each attempt below changed the previous layout's extracted netlist in place
(the same mismatch draws), and counts the samples of 60 that ring above
0.1 mV at ss_cold and at ``ss_high_cold`` (``signoff sim`` with a development
configuration):

1. 40 fF from gn to vss, which slows the MN gate path: 3 and 6.
2. Rz cut to 0.7 times (3.6 kOhm): 2 and 4.
3. Two and four times the current in MG and MGP at the same current density:
   4 and 6, then 0 and 1. The one left has MN at 101 uA, and a 66 MHz ring
   grows in it after the step until g8 swings from rail to rail. Six times the
   current, or three times with Rz at 0.7, also left one.

Four times the current with Rz at 0.7 times left none at either corner (worst
ring 6.5e-7 mV), and that is the fix. MGP is now two 5/4 um units (10 uA from
vbp) and MG two 4/0.35 um units at MG's former current density, so cb keeps
its level (7 mV lower at tt) and o1 stays at least 0.18 V above cb at every
corner (0.17 V before; operating points of the extracted core). The local
gain rises from 6 to 20 and Gma from 0.36 to 1.0 mS, which moves the zero Gma/Cm from
109 to 310 MHz; the local loop's own pole pair sits near 160 MHz with a
damping of 0.3 (``make pz``, schematic, tt). RZ is 2.66 um long (3.6 kOhm,
the Rz-Cz zero at 31 MHz). The price is 7.6 uA of supply current (75.3 uA at
tt) and 0.5 degrees of outer phase margin at ff_hot.

On the drawn and extracted core, with the layout's own mismatch draws, none of
60 samples rings at ss_cold (worst 7.6e-7 mV) or at ``ss_high_cold`` (worst
1.9e-7 mV), and none of 60 at any of the five corners at 0.4 or 1.4 V with
20 pF (worst 3.4e-5 mV, ``signoff sim signoff/onest.toml step`` with the
corners and levels set on the command line). The nominal inner margin is
44.8 degrees at worst over the corners and 52.1 degrees at ``ss_high_cold``,
20 pF and 1.4 V, and the inner_mismatch row now holds (40.1 degrees in the
worst of 30 samples at ff_cold). Whether the loop now also keeps its margin
with RQN and RQP at 190 kOhm, which the idle-current repair needs, was not run.

The drawn core's devices are numbered afresh by the change, so the sign-off's
mismatch rows now draw other samples. On the previous draws the change leaves
the idle spread at 0.352 and the worst damping of the 10 mV step at 200 pF at
0.19 (development configuration, 30 samples at tt), while the sign-off run
now reads 0.45 and 0.23 on the new draws. Those rows stay on the pending list
with the new figures.

Supply rejection
----------------

Cz returned o1 to vdd while M11 and MF, the devices that o1 drives, have their
sources on vss, so vdd ripple appeared across their gates. The psrr bench
(ripple on vdd and vddo, then on vss and vsso, gain of -1, 150 pF) read out/vdd
at -57, -17 and +3 dB at 1 kHz, 100 kHz and 1 MHz at tt on the schematic.
Cz now returns to vss and reads -75, -60 and -27 dB there, with no change to
the loop rows. ss_hot then read -41 dB at 100 kHz, because the input stage's
cascodes had no headroom there (see the DC gain above). With MB5 and the bottom
mirror resized ss_hot reads -56 dB on the schematic, and the worst corner on
the extracted layout is -48.9 dB at ss_cold (rows psrr_vdd and psrr_vss,
``signoff run signoff/onest.toml``).

Output noise
------------

The project holds the output noise from 1 Hz to 10 MHz at 0.51 mV rms at every
corner. The first cut read 0.98 mV. The PMOS sources now run at 0.33 V of
overdrive and the bottom mirror is long and degenerated, which took the noise
to 0.60 mV at tt and 0.66 mV at ff_hot on the schematic, and the larger Cz
and smaller Rz of the extracted retune to 0.78 and 0.82 mV on the extracted
layout (``signoff run signoff/onest.toml``). The wider bottom mirror that gives
the cascodes room at ss_hot adds a little: 0.80 mV at tt and 0.84 mV at ff_hot.
The largest share is the thermal noise of M11: with Rz at 4.5 kOhm the first
stage has little gain above 1/(Rz Cz), so the second stage's input noise
reaches the output. The input pair, the sources, the bottom mirror and its
resistors follow. Three attempts, on the development circuit:

1. M11 and MF at 1 um2 of gate (1.5/0.65 um): 0.55 mV at ff_hot, but o1 fell
   towards cb and the search later returned M11 to 0.7/0.5 um for headroom.
2. The bias line vbn decoupled by a 20 x 20 um NMOS capacitor: 0.576 to
   0.541 mV at tt. Not kept, because 400 um2 bought 6%.
3. The bottom-mirror degeneration doubled (50 kOhm): 0.562 mV at tt, and the
   transfer error at ss_hot rose to 2.4 mV, over its 1.76 mV limit.

The row stays on the pending list. Lower noise needs a larger Cm or a larger
Rz, and both cost inner-loop margin at 20 pF.

DC gain at the hot corners
--------------------------

RO was lowered to about 80 kOhm for the inner loop, which costs stage-2 gain.
The DC gain read 91.9 dB at ss_hot and 89.7 dB at the crossing ss with low
passives and 85 C. Longer PMOS cascodes (M5, M6 at L = 2.5 and 3 um) changed it
by less than 0.1 dB. The cause was their headroom, not their length: at ss_hot
vcp sat at 0.25 V, which left M5 0.07 V short of saturation and M6 only 0.06 V
above it (operating point of the schematic). MB5 went from 0.42/8 to 0.55/8,
which lifts vcp to 0.35 V at ss_hot, and the bottom mirror M9/M10 from 3/10 to
5/10, which lowers xa by 80 mV. M5 and M6 now keep at least 0.09 V over VDSAT
and M3 and M4 at least 0.11 V at every corner. On the extracted layout the DC
gain reads 94.7 dB at ss_hot (``signoff run signoff/onest.toml``) and 92.2 dB
at the crossing (``make crossings``). The same
change mends the supply rejection at ss_hot (see below).

Layout and extraction
---------------------

The core is drawn by ``layout/onest.tcl`` (14516 um2, ``signoff run
signoff/onest_layout.toml``). On the first extracted netlist the inner margin
fell from 35.7 to 11.6 degrees (ff_cold, 20 pF, 1.4 V), and a crossing (fs,
1.62 V, -40 C) read 1.4 degrees. A stage-by-stage probe of the inner loop at
50 MHz showed the difference in the current buffer: the wiring on cb (10.5 fF
besides the 24 fF across Cm) and g8 (7.7 fF) slows the local loop of MG and M8,
which cost about 16 degrees from Cm to o1. The parts that the layout can change
without moving devices were then set on the extracted netlist itself, by
scaling resistor segments and MIM sizes in it and searching: RG from 22 to
40 um, RN from 450 to 675 um, RZ from 4.12 to 3.8 um, RQN and RQP from 348.9 to
292.4 um, Cz from 22.2 to 26.5 um square, Cm from 16.3 to 16 um, CQ from 18.4 to
15.6 um. The inner margin was then 27.7 degrees at ss_cold and the outer
margin 49.8 degrees at ff_hot.

Every setting of the passives that raised the inner margin further cost outer
margin at 200 pF: the search that also held the crossing ff with high passives
at -40 C at 15 degrees brought the outer margin down to 40 to 44 degrees, below
the specification's 45. The last 3.4 degrees came from the layout instead. The
extracted netlist had 5.3 fF between cb and g8, from their m3 risers 0.9 um
apart, which is the Miller capacitance of MG. Scaling it to 0.8 fF in the
extracted netlist gave 4.8 degrees back, so the g8 riser moved 7 um away: the
coupling is now 2.0 fF, the inner margin 31.1 degrees at ss_cold, and the outer
margin 49.7 degrees at ff_hot (``signoff run signoff/onest.toml``). The
crossing ff with high passives at -40 C kept little inner margin (6.7 degrees)
until the current buffer was strengthened (see "Inner Cm loop under
mismatch").

The extracted netlist carries parasitic capacitors everywhere, about 0.97 pF in
all. The capacitor count of the first cut summed every plain capacitor, which
on a schematic meant the wire estimates. It now counts the MIM capacitors and
the extracted capacitance across their plates (0.10 pF, mostly the m4-to-m3
coupling at each plate), and prints the rest apart: 2.52 pF of compensation.

Bias pin compliance
-------------------

The benches sink the 1 uA reference with an ideal current source, which hides
what the ibias pin asks of a real one. At ss, 1.62 V, -40 C the series switch
MB0 (nfet_01v8, 1/0.15 um, gate at vdd) has its source at vbn, 0.79 V, and
left only about its threshold of gate drive, so the pin sat at 2.33 V with
1 uA flowing (operating point of the schematic). No source from the supply
reaches that. MB0 is now nfet_01v8_lvt of the same size, and the pin sits at
0.70 to 0.82 V over the five corners (``signoff sim signoff/onest.toml iq``,
extracted layout); a 4 um wide standard device gave 0.84 V as well. The
project row ibias_compliance holds the pin at 1.2 V or below, which leaves a
PMOS source at 1.62 V 0.4 V of headroom.

Real-number model
-----------------

The model (``model/onest.sv``) carries the amplifier's own nodes: the input
pair's current into o1 (half of it through the input mirror and its pole), Cz
at o1, Cm returned through cb with the lag Cm/Gma, o2 and gn as DC curves of o1
and dw with their own poles, the minimum selector integrating on dw, and MP, MN
and MF as DC laws of their gates and of the output level. The model bench
(``benches/post/model.py``) fits it at every corner to its own transistor runs
on the extracted layout and compares the 0.1% settling of the 1 V step on both
edges. The failures met on the way, each with its fix:

- The first class-AB node was a lag towards a target curve of dw against o1.
  The DC sweeps span two degrees of freedom (output level and load current), and
  the gate curves o2(o1, dw) and gn(o1, dw) fitted on the same points make any
  such target consistent, so the fitted loop had unit gain and dw wound up.
  The selector is now written as the circuit works: dw integrates the log of the
  smaller sensed current against a reference, with a leak. Its gain and leak
  come from dw against gn at 0.9 V (where the MN sense is the minimum), and the
  weight of the MP sense from the sinking point at 0.4 V.
- The output stage was at first fitted on one load sweep at 0.9 V. At the end
  of the falling step, where MN carries 300 uA at 0.4 V, the model rang at
  8 MHz (ff_hot, settling 30% long), because the device laws had never seen
  high current at the ends of the range. The load sweeps now run at 0.4, 0.9
  and 1.4 V, the device laws carry drain terms that bend with the gate, and MF
  is fitted apart from MN, since it carries the NMOS side when MN is starved.
- A single AC fit at 0.9 V matched the open-loop gain within 2 degrees there but
  missed 6 to 10 degrees at 0.4 and 1.4 V, where the steps end. The fit now runs
  over the three levels together, in the band 0.1 to 20 MHz around the
  crossover, and takes the DC gain from the lowest AC point and the DC transfer
  polynomial.
- Without a pole on the input current ahead of the mirror, o1 showed no
  resistive floor over that band: it looked like 2 to 3 pF up to 40 MHz, so
  every corner fitted Rz near zero, an ideal current buffer and a Cz near
  2.5 pF. The input current passes the folding nodes (fa, fb) before it reaches
  o1, and a pole there (1 to 2 ns) brings the fit back to the circuit: Rz 1.7 to
  6.3 kOhm and Cz 1.6 to 2.0 pF at four corners (drawn 4.75 kOhm and 1.4 pF
  plus wiring), with the AC residual 10 to 15% lower. At ss_hot the fit still
  puts Rz near zero. The gate poles of o2 and gn are held at their node fits,
  since letting the three-level fit move them doubled them and cost 5 points
  of settling agreement at tt.
- Once the current buffer carried four times its current, the fit at tt
  settled on a minimum where the input pole and the mirror's lag trade places
  (TAU1 4.8 ns, TAUXA 36 ns, Rz 0.76 kOhm), and the model settled the falling
  edge 19.5% faster than the transistors. Two more starts with TAU1 the longer
  lag find a lower AC residual there (Rz 3.2 kOhm, TAU1 15 ns, TAUXA 4.7 ns)
  and a settling error of 8.9%. The other corners keep their fits.
- Cm and Gm1 scale together in the AC response. Cm is taken from the slew rate
  and the 1 uA tail, and the tail current also charges Cz while o1 moves, so one
  model step sets the slew current of each edge to the transistors' slew.
- Under the kit's hsa mode (the sign-off's ngspice start-up) every point of a
  DC sweep takes gmin steps, and the first sweeps took three minutes a corner.
  The sweeps are coarse now: 37 output levels and 29 load currents at each of
  three levels.

Result (``signoff sim signoff/onest.toml model -j 5``, extracted layout): see
the model records (``make model-records``); the settling error is printed by
the model bench at every corner and held to the specification's 15% by the row
model_agreement. The step ends are sensitive: at ff_hot the transistors ring
by 9 mV after the rising edge and dip 1.5 mV below the final value, the model
rings by 5.5 mV and stays inside the 1 mV band, and that alone moves the
settling time by 13%. The model runs identically in Icarus and Verilator (the
two step records agree to the last printed digit).

Planted fault on the model
--------------------------

The planted fault that the model must catch was first sought on the model's
ramp INL (row model_inl, a quarter LSB). No size slip that keeps the amplifier
working moved it there: the loop gain is about 108 dB, o1 moves only 7 to
16 mV over the output range, and a quarter LSB needs about 0.12 mV of bow at
the input. Thirty slips of sizes in every stage bowed the transfer by 0.001 to
0.06 LSB at tt (transfer bench, extracted layout), and M14 and M14N drawn with
each other's widths reached 0.37 LSB only at ss_hot, where it also left the
output stage in class B at 2 uA, which the model fit does not follow. Slips of
device flavour or wiring break LVS, and the extracted netlist then has no o1,
o2, gn or dw for the model decks to probe. The planted fault is therefore a
slip that the model carries through: the tail of the input pair drawn at
0.42/8 um (the size of the weak diode MB5) instead of 1/4 um. The transistors
and the model then settle the 1 V step in 3.9 us at tt and 4.4 us at ss_cold,
within 2% of each other, and the model's settling row (4 us, the
specification's limit held on the model) fails.

Leaf schematics
---------------

The leaf schematics were first written by a script from a device table, as
device symbols on a grid joined by net labels, which no designer could read.
They are now drawn by hand in xschem, one block a file, with the branches
wired, labels only on ports, bias lines and long nets, and the reason for each
size beside its device. The netlists that xschem writes from them were
compared device for device with the old ones before any size changed, and the
drawn core's LVS holds them to the layout.

First cut
---------

The notes of the first cut still apply where they describe the input stage:

- The device whose drain feeds o1 through the cascode takes inp (M2), and M1
  takes inn. The DC sign test (``tests/test_dc_sign.py``) guards the rest of
  the path, now including gn.
- Ratios are set with ``m`` and nf stays 1, because ratios written with nf gave
  currents far from the intended ratio in ngspice.
- The bias and mirror PMOS devices are pfet_01v8_lvt, since pfet_01v8 at 1 uA
  needs about 1.15 V of VSG. Only MP and its replicas stay pfet_01v8.
- The input pair (20/2 um) and the long sources and mirror are sized for the
  offset, which reads 2.38 mV sigma over 30 samples at tt (limit 3 mV).

Measurement faults
------------------

- The settling script first took the final value as the average over the end
  of each window. A slow drift then passed the band test. It now fails unless
  the last exit from the band lies in the first half of the window.
- The loop bench first took the phase margin at the last unity crossing of
  either sense. The series injection lifts the loop gain above one again near
  600 MHz. It now takes the last falling crossing.
- The first damping figure of the 10 mV step took the ratio of the undershoot
  to the overshoot. A small overshoot followed by the slow approach of another
  pole read as a growing ring (0.28 at ff_cold, 200 pF, 0.4 V, for a step with
  1.5% overshoot and no ring). The damping is now read from the overshoot and
  from the decay of whole ring periods only.
