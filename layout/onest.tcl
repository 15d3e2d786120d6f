source [file join [file dirname [info script]] lib.tcl]
load onest
units internal
snap internal

# DEVICE ROWS
# {inst type w l nf left gate right}. Units of a matched pair that face the
# other way have their left and right nets swapped, so that the shared nets
# meet in the middle.

set rows(mirror) [concat [interleave ABba {
    A {M9 nfet_01v8 2.5 10 1 s9 xa ya}
    a {M9 nfet_01v8 2.5 10 1 ya xa s9}
    B {M10 nfet_01v8 2.5 10 1 s10 xa cb}
    b {M10 nfet_01v8 2.5 10 1 cb xa s10}
}] {
    {MIR nfet_01v8 1 4 2 sr vbn vss}
    {MT nfet_01v8 0.5 16 1 ss vbn vss}
    {MMA nfet_01v8_lvt 2 1 1 dw sa ss}
    {MMB nfet_01v8_lvt 2 1 1 dw sb ss}
    {MMR nfet_01v8_lvt 2 1 1 dr sr ss}
    {MDB nfet_01v8 2 1 1 sp sp vss}
    {MDB2 nfet_01v8 2 1 4 sb sp vss}
}]

set rows(ncascode) {
    {RG res 0.35 40 vcn g8}
    {M8 nfet_01v8_lvt 2 0.35 1 o1 g8 cb}
    {MG nfet_01v8_lvt 4 0.35 2 g8 cb vss}
    {M7 nfet_01v8_lvt 2 0.35 1 xa vcn ya}
    {M11 nfet_01v8 0.7 0.5 1 d11 o1 vss}
    {MF nfet_01v8 0.7 0.5 1 out o1 vsso}
    {at 50.64}
    {MNP nfet_01v8 1 1 1 np np vss}
    {MNP2 nfet_01v8 1 1 1 vss np o2}
    {M14 nfet_01v8 6.26 4 1 vss vbn o2}
    {MNa nfet_01v8 1 0.15 8 out gn vsso}
    {MNS nfet_01v8 1 0.15 1 sa gn vss}
    {MNb nfet_01v8 1 0.15 8 out gn vsso}
    {M14N nfet_01v8 3.42 4 1 gn vbn vss}
    {MC3 nfet_01v8 1 6.6 1 vcs vbn vss}
}

# The second-stage mirror is interdigitated (ABANA) between its cascodes,
# with the o2 cascodes next to MP and the gn cascode next to MQN.
set rows(pcascode) [concat {
    {RZ res 0.35 2.66 rz o1}
    {M6 pfet_01v8_lvt 4 1.5 1 o1 vcp fb}
    {MGP pfet_01v8_lvt 5 4 2 g8 vbp vdd}
    {M5 pfet_01v8_lvt 4 1.5 1 fa vcp xa}
    {at 44.39}
    {MPa pfet_01v8 2 0.18 24 out o2 vddo}
    {MPS pfet_01v8 2 0.18 1 sp o2 vdd}
} [interleave CCCABANAK {
    C {M13C pfet_01v8_lvt 1 0.35 1 o2 vcs c13}
    A {M13 pfet_01v8_lvt 1 0.35 1 c13 d11 vdd}
    B {M12 pfet_01v8_lvt 1 0.35 1 d11 d11 vdd}
    N {M13N pfet_01v8_lvt 1 0.35 1 c13n d11 vdd}
    K {M13NC pfet_01v8_lvt 1 0.35 1 c13n vcs gn}
}] {
    {MQN pfet_01v8_lvt 1 2 1 gn dw qn}
    {MQP pfet_01v8_lvt 1 2 1 np dw qp}
    {MC2 pfet_01v8_lvt 1 1.4 1 vcs vcs r11}
    {MC1 pfet_01v8_lvt 1 1.4 1 r11 r11 vdd}
}]

set rows(sources) [concat [interleave ABba {
    A {M3 pfet_01v8_lvt 3 8 1 vdd vbp fa}
    a {M3 pfet_01v8_lvt 3 8 1 fa vbp vdd}
    B {M4 pfet_01v8_lvt 3 8 1 vdd vbp fb}
    b {M4 pfet_01v8_lvt 3 8 1 fb vbp vdd}
}] {
    {at 52.69}
    {MPb pfet_01v8 2 0.18 24 out o2 vddo}
    {MW pfet_01v8_lvt 2 2 1 dw dr vdd}
    {MR pfet_01v8_lvt 2 2 1 dr dr vdd}
    {MDA pfet_01v8_lvt 2 1 1 sa sa vdd}
    {MDB3 pfet_01v8_lvt 2 1 1 sb sb vdd}
    {MDR pfet_01v8_lvt 2 1 1 sr sr vdd}
}]

set pair {
    A {M1 nfet_01v8_lvt 5 2 1 fa inn tail}
    B {M2 nfet_01v8_lvt 5 2 1 fb inp tail}
    D {DP nfet_01v8_lvt 5 2 1 vss vss vss}
}
set rows(pair1) [interleave DABBAD $pair]
set rows(pair2) [concat [interleave DBAABD $pair] {{M0 nfet_01v8 1 4 1 tail vbn vss}}]

set rows(bias_n) {
    {MB0 nfet_01v8_lvt 1 0.15 1 ibias vdd vbn}
    {MB1 nfet_01v8 1 4 1 vbn vbn vss}
    {MB2 nfet_01v8 1 4 1 vbp vbn vss}
    {MB4 nfet_01v8 1 4 1 vcp vbn vss}
    {MB8 nfet_01v8 1 4 1 vab vbn vss}
    {MB7 nfet_01v8_lvt 1 0.35 1 vcn vcn vcm}
    {MB10 nfet_01v8_lvt 1 0.35 1 vcm vcm vss}
    {MB12 nfet_01v8 0.42 0.15 1 van van vss}
}
set rows(bias_p) {
    {MB3 pfet_01v8_lvt 2 8 1 vbp vbp vdd}
    {MB6 pfet_01v8_lvt 2.5 8 1 vcn vbp vdd}
    {MB11 pfet_01v8_lvt 2 8 1 van vbp vdd}
    {MB5 pfet_01v8_lvt 0.55 8 1 vcp vcp vdd}
    {MB9 pfet_01v8 2 0.18 1 vab vab vdd}
}

# RISERS
# x of every net's m3 risers, which its tracks reach. Supplies and bias run
# in a spine at the left. Each of o1, cb, g8, o2 and gn has one short riser,
# and o2 and gn rise straight into the bottom ends of RO and RN. g8 keeps its
# riser well away from cb's, because 5 fF between them slowed the local loop
# of the current buffer and cost 4 degrees of inner-loop margin.
array set reach {
    vss -7.0  vdd {-7.8 40.5}  vbn -8.6  vbp -9.4  vcn -10.2  vcp -11.0  ibias -11.8
    vab 38.9  van 39.7  vcm 23.3
    rz 14.982  inn 18.47  inp 21.65  o1 22.0  cb 22.9  g8 30.0  fb 24.7
    xa 26.0  ya 26.8  fa 28.0  tail 29.0
    s9 44.0  out 45.5  vddo 47.0  s10 51.5  sp 57.5  o2 59.435  qn 62.5
    d11 66.1  dw 67.2  sb 68.2  sr 69.2  dr 70.2  sa 71.2  gn 72.55
    np 77.5  vcs 80.5  r11 83.0  qp 84.5
}

# CORE
# The input cascodes, the second stage and the output devices share the
# middle rows. MP is split over two rows on the o2 riser, and the sense
# copies MPS and MNS sit beside MP and MN.
set gap 1.6
set y 30
set y [row mirror 0 $y $rows(mirror)]
set y [row ncascode -4.1 $y $rows(ncascode)]
enclose ring_c p vss {mirror ncascode}
set y [row pcascode 13.9 [expr {$y + $gap}] $rows(pcascode)]
set y [row sources 0 $y $rows(sources)]
enclose ring_b n vdd {pcascode sources}

# INPUT PAIR AND BIAS
set field [expr {$y + $gap}]
set y [row pair1 14 $field $rows(pair1)]
set y [row pair2 14 $y $rows(pair2)]
enclose ring_a p vss {pair1 pair2}
set y [row bias_n 0 [expr {$y + $gap}] $rows(bias_n)]
enclose ring_e p vss bias_n
set y [row bias_p 0 [expr {$y + $gap}] $rows(bias_p)]
enclose ring_f n vdd bias_p

# RESISTORS
# Upright chains with their first ends at the bottom, on the risers of o2,
# gn, qn, qp, s9 and s10. R1 and R2 end at the bottom on the ring (vss), and
# the top ends rise to tracks above the chains, which run left to the bias.
set bottom [expr {$field + 2.2}]
set top $bottom
foreach {inst w l n x pitch} {
    R1 1.41 108 4 44.0 1.9  R2 1.41 108 4 51.5 1.9
    RO 0.35 86.2 3 59.435 0.8  RQN 0.35 292.4 11 62.5 0.8
    RN 0.35 675 13 72.55 0.8  RQP 0.35 292.4 11 84.5 0.8
} {
    set half [expr {$l / $n / 2.0 + 0.9975}]
    res_chain $inst $w $l $n $x [expr {$bottom + $half}] $pitch
    set top [expr {max($top, $bottom + 2 * $half)}]
}
foreach {inst net} {R1 s9  R2 s10  RO o2  RN gn  RQN qn  RQP qp} {
    pad $net $term($inst,1) [lindex $reach($net) end]
}
foreach inst {R1 R2} {
    lassign $term($inst,2) x1 y1 x2 y2
    rect m1 $x1 $field $x2 $y2
}
set y [expr {$top + 1.0}]
foreach {net insts} {vab RO  van RN  vdd {RQN RQP}} {
    foreach inst $insts {
        lassign $term($inst,2) x1 y1 x2 y2
        set x [on_grid [expr {($x1 + $x2) / 2.0}]]
        pad $net $term($inst,2) $x
        track $net $y [lindex $reach($net) end] [expr {$x + 0.3}]
        riser $net $x [expr {$y1 - 1}]
    }
    set y [expr {$y + 0.8}]
}
ring field p 42.5 $field 94.5 $y

# CAPACITORS
# Top plates come up on m4 to via stacks below the rows, 2.5 um clear of
# the plates; the bottom plates are on outc and vss.
track vss 0.5 [lindex $reach(vss) 0] 79.9
mim CZ 26.5 9.35 11.6
mim CM 16.0 40.0 16.85
mim CQ 15.6 66.0 15.0
foreach {inst net} {CZ rz  CM cb  CQ dw} {
    plate $inst $net $reach($net) 27.5
}
strip CZ vss 26.6
strip CQ vss 79.9
riser vss 26.6 0 20
riser vss 79.9 0 20

# WIRING
foreach net [lsort [array names reach]] {
    if {$net eq "ibias"} continue
    foreach x $reach($net) { riser $net $x }
}

# PORTS
port_on vdd [lindex $reach(vdd) 0]
port_on vss $reach(vss)
port_on vddo
port_on vsso
port_on ibias
port_on inp $reach(inp)
port_on inn $reach(inn)
port_on out $reach(out)
lassign $term(CM,bottom) x y
pin outc m4 $x [expr {$y - 0.25}] [expr {$x + 0.6}] [expr {$y + 0.25}]

select top cell
gds write build/layout/onest.gds
quit -noprompt
