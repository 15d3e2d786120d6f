* The cells of bench comp
* onest
.subckt onest_bias vdd vss ibias vbn vcn vbp vcp vab
XMB0 ibias vdd vbn vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMB1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMB2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=3 m=3
XMB3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=2 m=2
XMB4 vcp vbn vss vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMB5 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMB6 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMB7 vcn vcn vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMB8 vab vbn vss vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMB9 vab vab vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends onest_bias

.subckt onest_input vdd vss inp inn cb o1 vbn vcn vbp vcp
XM0 tail vbn vss vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=3 m=3
XM1 fa inn tail vss sky130_fd_pr__nfet_01v8_lvt l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XM2 fb inp tail vss sky130_fd_pr__nfet_01v8_lvt l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XM3 fa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=3 m=3
XM4 fb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=3 m=3
XM5 xa vcp fa vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XM6 o1 vcp fb vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XM7 xa vcn ya vss sky130_fd_pr__nfet_01v8 l=0.5 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.05 nrs=0.05 sa=0 sb=0 sd=0 mult=1 m=1
XM8 o1 vcn cb vss sky130_fd_pr__nfet_01v8 l=0.5 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.05 nrs=0.05 sa=0 sb=0 sd=0 mult=1 m=1
XM9 ya xa s9 vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=3 m=3
XM10 cb xa s10 vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=3 m=3
XR1 s9 vss vss sky130_fd_pr__res_high_po w=0.35 l=10 mult=1 m=1
XR2 s10 vss vss sky130_fd_pr__res_high_po w=0.35 l=10 mult=1 m=1
.ends onest_input

.subckt onest_second vdd vss o1 o2 vbn vab
XM11 d11 o1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XM12 d11 d11 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XM13 o2 d11 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=2 m=2
XM14 o2 vbn vss vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=4 m=4
XRO o2 vab vss sky130_fd_pr__res_high_po w=0.35 l=150 mult=1 m=1
.ends onest_second

.subckt onest_output vdd vss o1 o2 out vbn
XMP out o2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=24 m=24
XMN out o1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=12 m=12
XMS sen o2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XML sen vbn vss vss sky130_fd_pr__nfet_01v8 l=20 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMD vss sen o2 vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends onest_output

.subckt onest_rzcz vdd o1
XRZ o1 rz vdd sky130_fd_pr__res_high_po w=0.35 l=92 mult=1 m=1
XCZ rz vdd sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8 mf=1 m=1
.ends onest_rzcz

.subckt onest vdd vss ibias inp inn out
xbias vdd vss ibias vbn vcn vbp vcp vab onest_bias
xin vdd vss inp inn cb o1 vbn vcn vbp vcp onest_input
xsec vdd vss o1 o2 vbn vab onest_second
xout vdd vss o1 o2 out vbn onest_output
xrz vdd o1 onest_rzcz
XCM out cb sky130_fd_pr__cap_mim_m3_1 w=21 l=21 mf=1 m=1
.ends onest
