* onest pole-zero table, gain of -1 at tt
.include build/pz/header.spice
.include build/netlist/onest_bias.spice
.include build/netlist/onest_input.spice
.include build/netlist/onest_second.spice
.include build/netlist/onest_output.spice
.include build/netlist/onest_rzcz.spice
.include cells/onest.spice
.temp 27

* APPLICATION CIRCUIT
.subckt application vdd ref inp src sum inn out cload=150p
IB vdd ibias 1u
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
X1 vdd 0 vdd 0 ibias inp inn out out onest
RL out ref 10k
CL out ref {cload}
.ends application

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
VIP inp 0 0.9
VIN src 0 0.9

* LOOP GAIN AT THREE LOADS
XL150 vdd ref inp src sum150 inn150 out150 application cload=150p
VINJ150 inn150 sum150 dc 0 ac 1
XL200 vdd ref inp src sum200 inn200 out200 application cload=200p
VINJ200 inn200 sum200 dc 0 ac 1
XL20 vdd ref inp src sum20 inn20 out20 application cload=20p
VINJ20 inn20 sum20 dc 0 ac 1

* NODE PROBES
* Each probe is another closed buffer at the same operating point. Its 1 F load
* holds out at AC ground, and a test current goes straight into an inner node
* by its flattened name, so the top cell is used as it is and never copied.
XGMA vdd ref inp src sumg sumg outg application cload=1
CGMA xgma.x1.o1 0 1
IGMA 0 xgma.x1.cb dc 0 ac 1

XCP2 vdd ref inp src sump sump outp application cload=1
CCP2 xcp2.x1.o1 0 1
ICP2 0 xcp2.x1.o2 dc 0 ac 1

* Cz is shorted at AC, so o1 sees Rz to vdd in parallel with Cp1.
XCP1 vdd ref inp src sumo sumo outo application cload=1
CCP1 xcp1.x1.xrz.rz vdd 1
ICP1 0 xcp1.x1.o1 dc 0 ac 1

.control
set num_threads=1
foreach level 0.4 0.9 1.4
  let vin_dc = 1.8 - $level
  alter vin dc = $&vin_dc
  op
  echo "vodc = $level"
  let out_v = v(out150)
  print out_v

  * DEVICES
  let gm1 = @m.xl150.x1.xin.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm8 = @m.xl150.x1.xin.xm8.msky130_fd_pr__nfet_01v8[gm]
  let gm11 = @m.xl150.x1.xsec.xm11.msky130_fd_pr__nfet_01v8[gm]
  let gm12 = @m.xl150.x1.xsec.xm12.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gm13 = @m.xl150.x1.xsec.xm13.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gml = @m.xl150.x1.xout.xmp.msky130_fd_pr__pfet_01v8[gm]
  let gmf = @m.xl150.x1.xout.xmn.msky130_fd_pr__nfet_01v8[gm]
  let id_mp = abs(@m.xl150.x1.xout.xmp.msky130_fd_pr__pfet_01v8[id])
  let id_mn = abs(@m.xl150.x1.xout.xmn.msky130_fd_pr__nfet_01v8[id])
  let id_m8 = abs(@m.xl150.x1.xin.xm8.msky130_fd_pr__nfet_01v8[id])
  let rz = @r.xl150.x1.xrz.xrz.rhead[resistance] + @r.xl150.x1.xrz.xrz.rbody[resistance]
  let cz = @c.xl150.x1.xrz.xcz.c1[capacitance]
  let cm = @c.xl150.x1.xcomp.xcm.c1[capacitance]
  print gm1 gm8 gm11 gm12 gm13 gml gmf id_mp id_mn id_m8 rz cz cm

  ac dec 50 0.1 1g

  * NODES
  * Read at 100 kHz, above the dominant pole and below the cascode and mirror
  * poles, where each node still looks like one conductance and one capacitance.
  let y_cb = 1/v(xgma.x1.cb)
  let y_o2 = 1/v(xcp2.x1.o2)
  let y_o1 = 1/v(xcp1.x1.o1)
  let g_cb = real(y_cb)
  let g_o2 = real(y_o2)
  let c_o2 = imag(y_o2)/(2*pi*frequency)
  let c_o1 = imag(y_o1)/(2*pi*frequency)
  meas ac m_gma find g_cb at=100k
  meas ac m_go2 find g_o2 at=100k
  meas ac m_cp2 find c_o2 at=100k
  meas ac m_cp1 find c_o1 at=100k
  let gma = m_gma
  let go2 = m_go2
  let cp2 = m_cp2
  let cp1 = m_cp1
  print gma go2 cp2 cp1

  * LOOP
  * Same method as the loop bench: A crosses 0 dB first, and the margin is taken
  * where T last falls through 0 dB.
  foreach load 150 200 20
    let a = -v(out$load)/v(inn$load)
    let t = -v(sum$load)/v(inn$load)
    let adb = db(a)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac m_gain_c$load find adb at=0.1
    meas ac m_gbw_c$load when adb=0 cross=1
    meas ac m_fc_c$load when tdb=0 fall=last
    meas ac m_ph_c$load find tph at=m_fc_c$load
    let dc_gain_db_c$load = m_gain_c$load
    let gbw_c$load = m_gbw_c$load
    let fc_c$load = m_fc_c$load
    let pm_c$load = m_ph_c$load + 180
    print dc_gain_db_c$load gbw_c$load fc_c$load pm_c$load
  end
end
.endc
.end
