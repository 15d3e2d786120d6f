// Real-number model of the Onest pin buffer, written in the amplifier's own nodes.
`timescale 1ns/1ps

module onest #(
  // LOAD
  parameter real RL   = 10e3,      // resistive load to VREF, ohm (0 leaves it out)
  parameter real CL   = 150e-12,   // load capacitance, F
  parameter real VREF = 0.9,       // return of RL and CL, V
  parameter real RFB  = 20e3,      // feedback resistor from out to inn, ohm (0 leaves it out)
  parameter real VDD  = 1.8,       // supply when the power pins are not used, V

  // TIME STEP
  // The lags (Cm through cb, the input mirror, o2 and gn) are integrated exactly
  // over each step, and Cz, dw and the output by forward Euler. The inner Cm
  // loop stays below 100 MHz, so 0.1 ns keeps forward Euler stable with a wide
  // margin, and halving it moves the 1 V settling time by less than 0.1%.
  parameter real DT_NS = 0.1,

  // INPUT STAGE
  parameter real IBIAS_NOM = 1e-6, // bias current that the fitted currents belong to, A
  parameter real GM1   = 13e-6,    // input transconductance into o1, S
  parameter real I1_UP = 0.9e-6,   // largest input-stage current while the output rises, A
  parameter real I1_DN = 0.9e-6,   // largest input-stage current while the output falls, A
  parameter real TAU1  = 2e-9,     // pole of the folding nodes, on the whole input current, s
  parameter real TAUXA = 16e-9,    // pole of the input mirror, which carries half of the current, s
  parameter real VMID  = 0.9,      // origin of the output polynomials, V
  parameter real VOS0 = 0.0, VOS1 = 0.0, VOS2 = 0.0, VOS3 = 0.0, VOS4 = 0.0, VOS5 = 0.0,

  // O1 WITH RZ-CZ AND THE CURRENT BUFFER
  parameter real O1Q = 0.745,      // quiescent o1, V
  parameter real GO1 = 4e-9,       // o1 conductance, S
  parameter real RZ  = 4.75e3,     // Rz, ohm
  parameter real CZ  = 1.42e-12,   // Cz, F
  parameter real CM  = 0.52e-12,   // Miller capacitor, F
  parameter real GMA = 350e-6,     // current-buffer input conductance at cb, S

  // SECOND STAGE: o2 AND gn AGAINST o1 (X) AND dw (Y) ABOUT THE QUIESCENT POINT
  // The mirror currents from o1 and the class-AB currents from dw meet at each
  // gate through RO and RN, so each gate is a sum of a curve in o1, a curve in
  // dw and one cross term.
  parameter real O2Q = 1.08, GNQ = 0.67,
  parameter real F0 = 1.08, FX = 11.0, FXX = 0.0, FXXX = 0.0, FXXXX = 0.0,
                 FY = 0.25, FYY = 0.0, FYYY = 0.0, FYYYY = 0.0, FXY = 0.0,
  parameter real G0 = 0.67, GX = 21.0, GXX = 0.0, GXXX = 0.0, GXXXX = 0.0,
                 GY = -1.4, GYY = 0.0, GYYY = 0.0, GYYYY = 0.0, GXY = 0.0,
  parameter real TAU2 = 16e-9,     // o2 pole, s
  parameter real TAUN = 28e-9,     // gn pole, s
  parameter real XMIN = -0.016, XMAX = 0.006, YMIN = -0.16, YMAX = 0.03,

  // CLASS-AB NODE dw AND ITS MINIMUM SELECTOR
  parameter real WQ = 0.83,        // quiescent dw, V
  parameter real KQ = 5e4,         // dw slope per neper of the smaller sensed current, V/s
  parameter real GQ = 1.6e5,       // leak of the dw integrator, 1/s
  parameter real IREF = 27e-6,     // sensed current that the selector holds, A
  parameter real SENSE_RATIO = 1.33, // weight of the MP sense against the MN sense
  parameter real SELP = 8.0,       // sharpness of the soft minimum
  parameter real SRQ_UP = 0.25e6,  // dw slew, CQ charged by the selector tail, V/s
  parameter real SRQ_DN = 0.25e6,

  // OUTPUT DEVICES
  // ln(I) is a cubic in the device's gate about its quiescent level, plus terms in
  // the output level u that bend with the gate, since the drain saturation voltage
  // grows with the current.
  parameter real LP0 = -10.5, LP1 = -20.0, LP2 = 0.0, LP3 = 0.0,
                 LPO = -0.8, LPGO = 0.0, LPGGO = 0.0, LPOO = 0.0, LPMIN = -0.25, LPMAX = 0.05,
  parameter real LN0 = -10.5, LN1 = 15.0, LN2 = 0.0, LN3 = 0.0,
                 LNO = 0.7, LNGO = 0.0, LNGGO = 0.0, LNOO = 0.0, LNMIN = -0.2, LNMAX = 0.25,
  parameter real IMF = 2.4e-6,     // feedforward device MF on o1, idle current, A
  parameter real KMF = 25.0,       // and its slope, 1/V
  parameter real COUT = 0.2e-12,   // output-stage capacitance at out, F
  parameter real VOH = 1.79,       // output swing limits, V
  parameter real VOL = 0.01,
  parameter real VKNEE = 0.02      // width of the swing limit, V
) (
`ifdef USE_POWER_PINS
  input real vdd,
`endif
  input real ibias,                // bias current into the ibias pin, A
  input real inp,
  input real inn,
  output real out
);

  // NODES
  real o1, z, o2, gn, w;           // z is the junction of Rz and Cz
  real i_fold, i_mirror, i_cm;     // input current past the folding nodes and the mirror, and Cm current
  real v_last = 0.0;               // output at the previous step
  real v_out = 0.0;
  real supply;

  // BRANCH CURRENTS
  real scale, vd, i_pair, i1, slope, step_s, i_p, i_n, i_load;
  real x, y, u, target_o2, target_gn, dw_dt;
  real sense_n, sense_p, low, log_min, error_q, gate_p, gate_n;

  function automatic real clip(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // Fades a device current to zero over VKNEE as the output reaches a swing limit
  function automatic real swing(input real headroom);
    return headroom <= 0.0 ? 0.0 : 1.0 - $exp(-headroom / VKNEE);
  endfunction

  function automatic real limited_tanh(input real current, input real limit);
    return limit <= 0.0 ? 0.0 : limit * $tanh(current / limit);
  endfunction

  initial begin
    o1 = 0.0; z = 0.0; o2 = 0.0; gn = 0.0; w = 0.0; i_fold = 0.0; i_mirror = 0.0; i_cm = 0.0;
  end

  always #(DT_NS) begin
`ifdef USE_POWER_PINS
    supply = vdd;
`else
    supply = VDD;
`endif
    scale = ibias > 0.0 ? ibias / IBIAS_NOM : 0.0;
    u = v_out - VMID;

    // INPUT STAGE
    vd = inp - inn - (VOS0 + u * (VOS1 + u * (VOS2 + u * (VOS3 + u * (VOS4 + u * VOS5)))));
    if (vd >= 0.0)
      i_pair = -limited_tanh(GM1 * scale * vd, I1_UP * scale);
    else
      i_pair = -limited_tanh(GM1 * scale * vd, I1_DN * scale);

    // CB AND THE MILLER CURRENT
    // Cm carries Cm dv/dt of the output into cb, and the current buffer passes
    // it to o1 with the lag Cm/Gma. Each lag below is integrated exactly over
    // the step, so a large Gma or a short pole stays stable.
    step_s = DT_NS * 1e-9;
    slope = (v_out - v_last) / step_s;
    i_cm = CM * slope + (i_cm - CM * slope) * $exp(-step_s * GMA / CM);
    i_fold = i_pair + (i_fold - i_pair) * $exp(-step_s / TAU1);
    i_mirror = 0.5 * i_fold + (i_mirror - 0.5 * i_fold) * $exp(-step_s / TAUXA);
    i1 = 0.5 * i_fold + i_mirror;

    // O1 AND RZ-CZ
    // o1 carries only femtofarads beside Rz and Cz, so it is solved as a node
    // without its own capacitance: o1 = z + Rz (i1 + i_cm - Go1 (o1 - O1Q)).
    o1 = (z + RZ * (i1 + i_cm + GO1 * O1Q)) / (1.0 + RZ * GO1);

    // SECOND STAGE AND CLASS-AB NODE
    x = clip(o1 - O1Q, XMIN, XMAX);
    y = clip(w - WQ, YMIN, YMAX);
    target_o2 = F0 + x * (FX + x * (FXX + x * (FXXX + x * FXXXX)))
                + y * (FY + y * (FYY + y * (FYYY + y * FYYYY))) + FXY * x * y;
    target_gn = G0 + x * (GX + x * (GXX + x * (GXXX + x * GXXXX)))
                + y * (GY + y * (GYY + y * (GYYY + y * GYYYY))) + GXY * x * y;

    // MINIMUM SELECTOR
    // The sense copies sit at a fixed drain voltage, so they follow their gates alone.
    sense_n = LN0 + poly3(clip(gn - GNQ, LNMIN, LNMAX), LN1, LN2, LN3);
    sense_p = LP0 + $ln(SENSE_RATIO) + poly3(clip(o2 - O2Q, LPMIN, LPMAX), LP1, LP2, LP3);
    low = sense_n < sense_p ? sense_n : sense_p;
    log_min = low - $ln($exp(-SELP * (sense_n - low)) + $exp(-SELP * (sense_p - low))) / SELP;
    if (scale > 0.0) begin
      error_q = KQ * (log_min - $ln(IREF * scale)) - GQ * (w - WQ);
      if (error_q >= 0.0)
        dw_dt = limited_tanh(error_q, SRQ_UP * scale);
      else
        dw_dt = limited_tanh(error_q, SRQ_DN * scale);
    end else
      dw_dt = 0.0;

    // OUTPUT DEVICES
    gate_p = clip(o2 - O2Q, LPMIN, LPMAX);
    gate_n = clip(gn - GNQ, LNMIN, LNMAX);
    i_p = $exp(LP0 + poly3(gate_p, LP1, LP2, LP3) + u * (LPO + gate_p * (LPGO + gate_p * LPGGO) + u * LPOO))
          * swing(VOH + supply - VDD - v_out);
    i_n = ($exp(LN0 + poly3(gate_n, LN1, LN2, LN3) + u * (LNO + gate_n * (LNGO + gate_n * LNGGO) + u * LNOO))
           + IMF * $exp(KMF * x)) * swing(v_out - VOL);
    i_load = (RL > 0.0 ? (v_out - VREF) / RL : 0.0) + (RFB > 0.0 ? (v_out - inn) / RFB : 0.0);

    // INTEGRATION
    z  = z + step_s * (i1 + i_cm - GO1 * (o1 - O1Q)) / CZ;
    o2 = target_o2 + (o2 - target_o2) * $exp(-step_s / TAU2);
    gn = target_gn + (gn - target_gn) * $exp(-step_s / TAUN);
    w  = clip(w + step_s * dw_dt, WQ + YMIN, WQ + YMAX);
    v_last = v_out;
    v_out = v_out + step_s * (i_p - i_n - i_cm - i_load) / (CL + COUT);
    out = v_out;
  end

  function automatic real poly3(input real g, input real c1, input real c2, input real c3);
    return g * (c1 + g * (c2 + g * c3));
  endfunction

endmodule
