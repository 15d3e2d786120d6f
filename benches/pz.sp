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

* INNER LOOP BROKEN AT CM
* As in the inner bench, the outer loop is closed at DC only and VX drives the
* outc side of Cm from out.
.subckt broken vdd ref inp src out vx cload=150p
IB vdd ibias 1u
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
LBREAK sum inn 1meg
CBREAK inn 0 1
X1 vdd 0 vdd 0 ibias inp inn out vx onest
VX vx out dc 0 ac 1
RL out ref 10k
CL out ref {cload}
.ends broken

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

* INNER LOOP AT THREE LOADS
XI150 vdd ref inp src outi150 vxi150 broken cload=150p
XI200 vdd ref inp src outi200 vxi200 broken cload=200p
XI20 vdd ref inp src outi20 vxi20 broken cload=20p

* NODE PROBES
* Each probe is another closed buffer at the same operating point. Its 1 F load
* holds out at AC ground, a test current of 1 A goes into one inner node by its
* flattened name, and 1 F capacitors hold the neighbours that would otherwise
* feed back into that node. The top cell is used as it is and never copied.
* Where o2 or gn is free to move, dw is held, which freezes the class-AB loop.

* o1 with Cz shorted, so o1 sees Rz to vdd beside Cp1
XO1 vdd ref inp src sumo1 sumo1 outo1 application cload=1
CO1Z xo1.x1.xrz.rz vdd 1
IO1 0 xo1.x1.o1 dc 0 ac 1

* o1 as it is, read at 10 Hz for go1
XGO1 vdd ref inp src sumgo1 sumgo1 outgo1 application cload=1
IGO1 0 xgo1.x1.o1 dc 0 ac 1

* cb with o1 held and the local loop working
XGMA vdd ref inp src sumgma sumgma outgma application cload=1
CGMAO1 xgma.x1.o1 0 1
IGMA 0 xgma.x1.cb dc 0 ac 1

* cb with o1 and g8 held
XCB vdd ref inp src sumcb sumcb outcb application cload=1
CCBO1 xcb.x1.o1 0 1
CCBG8 xcb.x1.xin.g8 0 1
ICB 0 xcb.x1.cb dc 0 ac 1

* g8 with o1 and cb held
XG8 vdd ref inp src sumg8 sumg8 outg8 application cload=1
CG8O1 xg8.x1.o1 0 1
CG8CB xg8.x1.cb 0 1
IG8 0 xg8.x1.xin.g8 dc 0 ac 1

* d11 with o1, o2 and gn held
XD11 vdd ref inp src sumd11 sumd11 outd11 application cload=1
CD11O1 xd11.x1.o1 0 1
CD11O2 xd11.x1.o2 0 1
CD11GN xd11.x1.gn 0 1
ID11 0 xd11.x1.xsec.d11 dc 0 ac 1

* o2 with o1 and dw held
XO2 vdd ref inp src sumo2 sumo2 outo2 application cload=1
CO2O1 xo2.x1.o1 0 1
CO2DW xo2.x1.xout.dw 0 1
IO2 0 xo2.x1.o2 dc 0 ac 1

* gn with o1 and dw held
XGN vdd ref inp src sumgn sumgn outgn application cload=1
CGNO1 xgn.x1.o1 0 1
CGNDW xgn.x1.xout.dw 0 1
IGN 0 xgn.x1.gn dc 0 ac 1

* out with a 1 fF load, o1, the gate nodes and cb held
XOUT vdd ref inp src sumout sumout outout application cload=1f
COUTO1 xout.x1.o1 0 1
COUTO2 xout.x1.o2 0 1
COUTGN xout.x1.gn 0 1
COUTCB xout.x1.cb 0 1
IOUT 0 outout dc 0 ac 1

* xa, the input mirror, with o1 and cb held
XXA vdd ref inp src sumxa sumxa outxa application cload=1
CXAO1 xxa.x1.o1 0 1
CXACB xxa.x1.cb 0 1
IXA 0 xxa.x1.xin.xa dc 0 ac 1

* input stage, inn driven with o1 held through VGIH, whose current is its output
XGI vdd ref inp src sumgi inngi outgi application cload=1
VGI inngi sumgi dc 0 ac 1
CGIH xgi.x1.o1 hgi 1
VGIH hgi 0 0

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
  let gm8 = @m.xl150.x1.xin.xm8.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gmg = @m.xl150.x1.xin.xmg.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm11 = @m.xl150.x1.xsec.xm11.msky130_fd_pr__nfet_01v8[gm]
  let gm13 = @m.xl150.x1.xsec.xm13.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gm13n = @m.xl150.x1.xsec.xm13n.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gmp = @m.xl150.x1.xout.xmp.msky130_fd_pr__pfet_01v8[gm]
  let gmn = @m.xl150.x1.xout.xmn.msky130_fd_pr__nfet_01v8[gm]
  let gmf = @m.xl150.x1.xout.xmf.msky130_fd_pr__nfet_01v8[gm]
  let id_mp = abs(@m.xl150.x1.xout.xmp.msky130_fd_pr__pfet_01v8[id])
  let id_mn = abs(@m.xl150.x1.xout.xmn.msky130_fd_pr__nfet_01v8[id])
  let id_mf = abs(@m.xl150.x1.xout.xmf.msky130_fd_pr__nfet_01v8[id])
  let rz = @r.xl150.x1.xrz.xrz.rhead[resistance] + @r.xl150.x1.xrz.xrz.rbody[resistance]
  let cz = @c.xl150.x1.xrz.xcz.c1[capacitance]
  let cm = @c.xl150.x1.xcomp.xcm.c1[capacitance]
  print gm1 gm8 gmg gm11 gm13 gm13n gmp gmn gmf id_mp id_mn id_mf rz cz cm
  set cm_op = "$&cm"

  ac dec 50 0.1 1g

  * NODES
  * Read at 10 MHz, between the outer crossover and the inner one. At 100 kHz the
  * gate nodes and g8 read up to 15% more capacitance, because slow bias nodes
  * behind them still follow. go1 is read at 10 Hz, below the Cz corner.
  let w_probe = 2*pi*frequency
  let y_o1 = 1/v(xo1.x1.o1)
  let g_go1 = real(1/v(xgo1.x1.o1))
  let y_gma = 1/v(xgma.x1.cb)
  let y_cb = 1/v(xcb.x1.cb)
  let y_g8 = 1/v(xg8.x1.xin.g8)
  let y_d11 = 1/v(xd11.x1.xsec.d11)
  let y_o2 = 1/v(xo2.x1.o2)
  let y_gn = 1/v(xgn.x1.gn)
  let y_out = 1/v(outout)
  let y_xa = 1/v(xxa.x1.xin.xa)
  let gi = i(vgih)/v(inngi)
  let gi_ph = 180/pi*cph(gi)
  let c_o1 = imag(y_o1)/w_probe
  let g_gma = real(y_gma)
  let g_cb = real(y_cb)
  let c_cb = imag(y_cb)/w_probe
  let g_g8 = real(y_g8)
  let c_g8 = imag(y_g8)/w_probe
  let g_d11 = real(y_d11)
  let c_d11 = imag(y_d11)/w_probe
  let g_o2 = real(y_o2)
  let c_o2 = imag(y_o2)/w_probe
  let g_gn = real(y_gn)
  let c_gn = imag(y_gn)/w_probe
  let g_out = real(y_out)
  let c_out = imag(y_out)/w_probe
  let g_xa = real(y_xa)
  let c_xa = imag(y_xa)/w_probe
  meas ac m_go1 find g_go1 at=10
  meas ac m_cp1 find c_o1 at=10meg
  meas ac m_gma find g_gma at=10meg
  meas ac m_gcb find g_cb at=10meg
  meas ac m_ccb find c_cb at=10meg
  meas ac m_gg8 find g_g8 at=10meg
  meas ac m_cg8 find c_g8 at=10meg
  meas ac m_gd11 find g_d11 at=10meg
  meas ac m_cd11 find c_d11 at=10meg
  meas ac m_go2 find g_o2 at=10meg
  meas ac m_cp2 find c_o2 at=10meg
  meas ac m_gon find g_gn at=10meg
  meas ac m_cpn find c_gn at=10meg
  meas ac m_gol find g_out at=10meg
  meas ac m_cout find c_out at=10meg
  meas ac m_gxa find g_xa at=10meg
  meas ac m_cxa find c_xa at=10meg

  * Cm is held at cb's far side in the cb and out probes, so it is taken off here.
  let go1 = m_go1
  let cp1 = m_cp1
  let gma = m_gma
  let gcb = m_gcb
  let ccb = m_ccb - $cm_op
  let gg8 = m_gg8
  let cg8 = m_cg8
  let gd11 = m_gd11
  let cd11 = m_cd11
  let go2 = m_go2
  let cp2 = m_cp2
  let gon = m_gon
  let cpn = m_cpn
  let gol = m_gol
  let cout = m_cout - $cm_op - 1f
  let gxa = m_gxa
  let cxa = m_cxa
  print go1 cp1 gma gcb ccb gg8 cg8 gd11 cd11 go2 cp2 gon cpn gol cout gxa cxa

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
    meas ac m_input_ph_c$load find gi_ph at=m_fc_c$load
    let input_ph_c$load = m_input_ph_c$load
    print dc_gain_db_c$load gbw_c$load fc_c$load pm_c$load input_ph_c$load
  end

  * INNER LOOP
  * Same sweep and method as the inner bench. Its phase must be unwrapped from
  * 1 kHz as there: unwrapped from 0.1 Hz it lands a whole cycle lower at 0.4 V.
  ac dec 50 1k 1g
  foreach load 150 200 20
    let ti = -v(outi$load)/v(vxi$load)
    let tidb = db(ti)
    let tiph = 180/pi*cph(ti)
    meas ac m_inner_fc_c$load when tidb=0 fall=last
    meas ac m_inner_ph_c$load find tiph at=m_inner_fc_c$load
    let inner_fc_c$load = m_inner_fc_c$load
    let inner_pm_c$load = m_inner_ph_c$load + 180
    print inner_fc_c$load inner_pm_c$load
  end
end
.endc
.end
