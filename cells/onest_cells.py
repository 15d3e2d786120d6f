"""Device tables of the Onest leaf cells; tools/schematic.py writes the .sch and .sym files."""


def nfet(name, d, g, s, w, l, m=1, why="", lvt=False, b="vss"):
    return dict(kind="fet", model="nfet_01v8_lvt" if lvt else "nfet_01v8",
                name=name, d=d, g=g, s=s, b=b, W=w, L=l, m=m, why=why)


def pfet(name, d, g, s, w, l, m=1, why="", lvt=False, b="vdd"):
    return dict(kind="fet", model="pfet_01v8_lvt" if lvt else "pfet_01v8",
                name=name, d=d, g=g, s=s, b=b, W=w, L=l, m=m, why=why)


def res(name, p, n, w, l, why, b="vss"):
    return dict(kind="res", name=name, p=p, n=n, b=b, W=w, L=l, why=why)


def mim(name, top, bottom, side, why):
    return dict(kind="cap", name=name, top=top, bottom=bottom, W=side, L=side, why=why)


# BIAS
# Every sink is a W = 1, L = 4 unit of MB1 (1 uA) or a scaled copy of it.
BIAS = dict(
    name="onest_bias",
    ports=[("vdd", "inout"), ("vss", "inout"), ("ibias", "in"), ("vbn", "out"), ("vcn", "out"),
           ("vbp", "out"), ("vcp", "out"), ("vab", "out"), ("van", "out")],
    devices=[
        nfet("MB0", "ibias", "vdd", "vbn", 1, 0.15, lvt=True,
             why="Series switch, on; room for the power-down\ngate. lvt: its source sits at vbn, and a\nstandard device put ibias at 2.3 V at ss_cold"),
        nfet("MB1", "vbn", "vbn", "vss", 1, 4, why="1 uA reference diode.\nL = 4 for matching"),
        nfet("MB2", "vbp", "vbn", "vss", 1, 4, why="1 uA into MB3"),
        pfet("MB3", "vbp", "vbp", "vdd", 2, 8, lvt=True,
             why="Source diode, 0.5 uA/um at L = 8:\nVsat 0.33 V, low gm for noise"),
        nfet("MB4", "vcp", "vbn", "vss", 1, 4, why="1 uA into MB5"),
        pfet("MB5", "vcp", "vcp", "vdd", 0.42, 8, lvt=True,
             why="Weak diode: vcp sits a VSG + 0.5 V\nbelow vdd for the PMOS cascodes"),
        pfet("MB6", "vcn", "vbp", "vdd", 2.5, 8, lvt=True, why="1.25 uA into the vcn stack"),
        nfet("MB7", "vcn", "vcn", "vcm", 1, 0.35, lvt=True,
             why="Replica of M7/M8 at their\ncurrent density"),
        nfet("MB10", "vcm", "vcm", "vss", 1, 0.35, lvt=True,
             why="Replica of MG: vcn is the\ng8 level of the boosted buffer"),
        nfet("MB8", "vab", "vbn", "vss", 1, 4, why="1 uA into MB9"),
        pfet("MB9", "vab", "vab", "vdd", 2, 0.18,
             why="One MP unit: vab is the MP gate\nlevel for 48 uA, RO returns here"),
        pfet("MB11", "van", "vbp", "vdd", 2, 8, lvt=True, why="1 uA into MB12"),
        nfet("MB12", "van", "van", "vss", 0.42, 0.15,
             why="Narrow MN unit: van is near the MN\ngate level, RN returns here"),
    ],
)

# INPUT STAGE
INPUT = dict(
    name="onest_input",
    ports=[("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"), ("cb", "inout"),
           ("o1", "out"), ("vbn", "in"), ("vcn", "in"), ("vbp", "in"), ("vcp", "in")],
    devices=[
        nfet("M0", "tail", "vbn", "vss", 1, 4, why="1 uA tail: Gm1 = 13 uS"),
        nfet("M1", "fa", "inn", "tail", 20, 2, lvt=True,
             why="Input pair, lvt for headroom.\n40 um2 each for offset"),
        nfet("M2", "fb", "inp", "tail", 20, 2, lvt=True, why="Feeds o1 through M6"),
        pfet("M3", "fa", "vbp", "vdd", 6, 8, lvt=True,
             why="3 uA source at 0.33 V overdrive:\ngm 15 uS keeps the noise factor low"),
        pfet("M4", "fb", "vbp", "vdd", 6, 8, lvt=True,
             why="3 times the half tail, so each\nbranch keeps 2 uA in full slew"),
        pfet("M5", "xa", "vcp", "fa", 4, 1.5, lvt=True, why="PMOS cascode"),
        pfet("M6", "o1", "vcp", "fb", 4, 1.5, lvt=True, why="PMOS cascode on o1"),
        nfet("M7", "xa", "vcn", "ya", 2, 0.35, lvt=True, why="Mirror-side cascode,\nsame as M8"),
        nfet("M8", "o1", "g8", "cb", 2, 0.35, lvt=True,
             why="Current buffer: Cm enters at cb.\nSmall, so the g8 node stays fast"),
        nfet("M9", "ya", "xa", "s9", 3, 10, why="Bottom mirror, long L and\ndegenerated for noise"),
        nfet("M10", "cb", "xa", "s10", 3, 10, why="Bottom mirror, cb side"),
        res("R1", "s9", "vss", 1.41, 108, "25 kOhm degeneration,\nwide for matching"),
        res("R2", "s10", "vss", 1.41, 108, "25 kOhm degeneration"),
        nfet("MG", "g8", "cb", "vss", 2, 0.35, lvt=True,
             why="Local feedback: boosts Gma\nabout 3 times for the 20 pF inner loop"),
        pfet("MGP", "g8", "vbp", "vdd", 5, 8, lvt=True, why="2.5 uA load of MG"),
        res("RG", "g8", "vcn", 0.35, 40,
            "38 kOhm sets the boost near 3, so the\nlocal loop stays far above the inner one"),
    ],
)

# SECOND STAGE
SECOND = dict(
    name="onest_second",
    ports=[("vdd", "inout"), ("vss", "inout"), ("o1", "in"), ("o2", "out"), ("gn", "out"),
           ("vbn", "in"), ("vab", "in"), ("van", "in")],
    devices=[
        nfet("M11", "d11", "o1", "vss", 0.7, 0.5,
             why="Gm2 input, 2.4 uA. VGS keeps o1\nabove cb by 0.12 V at every corner"),
        pfet("M12", "d11", "d11", "vdd", 1, 0.35, lvt=True,
             why="Mirror diode. Short and small, so the\nd11 pole stays above 200 MHz"),
        pfet("M13", "c13", "d11", "vdd", 1, 0.35, m=3, lvt=True, why="Times 3 into o2, the MP gate"),
        pfet("M13C", "o2", "vcs", "c13", 1, 0.35, m=3, lvt=True,
             why="Cascode: M13 sees the VSD of M12,\nso the two gate currents keep their ratio"),
        pfet("M13N", "c13n", "d11", "vdd", 1, 0.35, lvt=True,
             why="Times 1 into gn: the MN gate is\nfive times lighter than the MP gate"),
        pfet("M13NC", "gn", "vcs", "c13n", 1, 0.35, lvt=True, why="Cascode of M13N"),
        pfet("MC1", "r11", "r11", "vdd", 1, 1.4, lvt=True,
             why="Replica of M12 at a quarter of\nits current density"),
        pfet("MC2", "vcs", "vcs", "r11", 1, 1.4, lvt=True, why="vcs: one VSG below the M12 level"),
        nfet("MC3", "vcs", "vbn", "vss", 1, 6.6, why="0.6 uA for the cascode bias"),
        nfet("M14", "o2", "vbn", "vss", 6.26, 4,
             why="6.26 uA: 1 uA below M13 at balance,\nthe class-AB drive makes it up"),
        nfet("M14N", "gn", "vbn", "vss", 3.42, 4,
             why="3.42 uA: 1 uA above M13N,\nMQN makes it up"),
        res("RO", "o2", "vab", 0.35, 86.2,
            "About 80 kOhm: the o2 pole near 10 MHz,\nlow enough gain for the 20 pF inner loop"),
        res("RN", "gn", "van", 0.35, 675, "About 630 kOhm for the light gn node"),
    ],
)

# OUTPUT STAGE
OUTPUT = dict(
    name="onest_output",
    ports=[("vdd", "inout"), ("vss", "inout"), ("vddo", "inout"), ("vsso", "inout"), ("o1", "in"),
           ("o2", "in"), ("gn", "in"), ("out", "out"), ("vbn", "in")],
    devices=[
        pfet("MP", "out", "o2", "vddo", 2, 0.18, m=48,
             why="GmL: 27 uA idle, 110 uA at 1.4 V\nwithin 0.22 V of vdd at ss, 1.62 V"),
        nfet("MN", "out", "gn", "vsso", 1, 0.15, m=16, why="Sinking device, 27 uA idle"),
        nfet("MF", "out", "o1", "vsso", 0.7, 0.5,
             why="Gmf: copy of M11 on o1,\nidles at 2.4 uA"),
        pfet("MPS", "sp", "o2", "vdd", 2, 0.18,
             why="Sense: one whole MP unit, 1/48.\nA narrower copy mismatches at fs"),
        nfet("MNS", "sa", "gn", "vss", 1, 0.15, why="Sense: one whole MN unit, 1/16"),
        nfet("MDB", "sp", "sp", "vss", 2, 1, why="Turns the MP sense round"),
        nfet("MDB2", "sb", "sp", "vss", 2, 1, m=4,
             why="Times 4, so both senses reach\nthe selector at the same density"),
        pfet("MDB3", "sb", "sb", "vdd", 2, 1, lvt=True,
             why="sb falls as MP current rises"),
        pfet("MDA", "sa", "sa", "vdd", 2, 1, lvt=True, why="sa falls as MN current rises"),
        pfet("MDR", "sr", "sr", "vdd", 2, 1, lvt=True, why="Reference level for the minimum"),
        nfet("MIR", "sr", "vbn", "vss", 1, 4, m=2, why="2 uA reference: sets the quiescent\ncurrent near 27 uA"),
        nfet("MMA", "dw", "sa", "ss", 2, 1, lvt=True,
             why="Selector: the higher of sa and sb,\nthe smaller output current, wins"),
        nfet("MMB", "dw", "sb", "ss", 2, 1, lvt=True, why="Selector, MP side"),
        nfet("MMR", "dr", "sr", "ss", 2, 1, lvt=True, why="Selector, reference side"),
        nfet("MT", "ss", "vbn", "vss", 0.5, 16, why="0.125 uA tail: slow class-AB loop"),
        pfet("MR", "dr", "dr", "vdd", 2, 2, lvt=True, why="Mirror load"),
        pfet("MW", "dw", "dr", "vdd", 2, 2, lvt=True, why="Mirror load, integrating node dw"),
        mim("CQ", "dw", "vss", 15.6,
            "0.49 pF: class-AB loop well below\nthe amplifier's own crossover"),
        pfet("MQN", "gn", "dw", "qn", 1, 2, lvt=True, why="Raises gn when the minimum is low"),
        pfet("MQP", "np", "dw", "qp", 1, 2, lvt=True, why="Pulls o2 down through MNP2"),
        res("RQN", "vdd", "qn", 0.35, 292.4,
            "280 kOhm: about 1 uA drive,\nlow gain for a slow loop", b="vss"),
        res("RQP", "vdd", "qp", 0.35, 292.4, "Same as RQN", b="vss"),
        nfet("MNP", "np", "np", "vss", 1, 1, why="Turns MQP round"),
        nfet("MNP2", "o2", "np", "vss", 1, 1, why="Pulls o2 down"),
    ],
)

# RZ-CZ NETWORK
RZCZ = dict(
    name="onest_rzcz",
    ports=[("vdd", "inout"), ("o1", "inout")],
    devices=[
        mim("CZ", "rz", "vdd", 26.5,
            "1.4 pF to vdd: zero of Rz Cz near 24 MHz,\nabove the o2 and gn poles"),
        res("RZ", "o1", "rz", 0.35, 3.8,
            "4.2 kOhm: keeps the inner Cm loop\nstable at 20 pF and 1.4 V", b="vdd"),
    ],
)

CELLS = [BIAS, INPUT, SECOND, OUTPUT, RZCZ]
