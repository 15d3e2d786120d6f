// Testbench of the Onest model in its gain-of -1 network, self-checking in mode check.
`timescale 1ns/1ps

module onest_tb;

  // NETWORK
  // The input resistor is the same kit resistor as the model's feedback resistor RFB.
  real r_src = 50.0;               // source resistance in series with the input resistor, ohm

  real vin, inn, out;
  real vdd = 1.8;
  real ibias = 1e-6;
  real inp = 0.9;

  onest #(
`ifdef ONEST_FIT
`include "onest_fit.svh"
`endif
    .RL(10e3), .CL(150e-12), .VREF(0.9)
  ) dut (
`ifdef USE_POWER_PINS
    .vdd(vdd),
`endif
    .ibias(ibias), .inp(inp), .inn(inn), .out(out)
  );

  // The input resistor meets the feedback resistor at inn, which carries no other current.
  always @* inn = (vin / (dut.RFB + r_src) + out / dut.RFB) / (1.0 / (dut.RFB + r_src) + 1.0 / dut.RFB);

  string file;
  integer mode;
  localparam integer CHECK = 0, STEP = 1, RAMP = 2, SINE = 3;
  integer fd, code, errors, writing;
  real t_code, lsb, period, start, step_ns;

  task automatic fail(input string message);
    $display("onest_tb: FAIL %s", message);
    errors = errors + 1;
  endtask

  task automatic check_number(input string name, input real value);
    if (value != value || value > 1e3 || value < -1e3) fail($sformatf("%s is not a number: %g", name, value));
  endtask

  // Input source: a ramp of edge_ns from the present level to level
  task automatic ramp_to(input real level, input real edge_ns);
    real first;
    integer steps, k;
    first = vin;
    steps = $rtoi(edge_ns / 0.5);
    for (k = 1; k <= steps; k = k + 1) begin
      #0.5 vin = first + (level - first) * k / steps;
    end
  endtask

  // Writes time and output every step_ns until stop_ns
  task automatic record_until(input real stop_ns);
    while ($realtime < stop_ns) begin
      $fdisplay(fd, "%.6e %.9e %.9e", $realtime * 1e-9, out, vin);
      #(step_ns);
    end
  endtask

  initial begin
    errors = 0;
    vin = 0.9;
    mode = CHECK;
    if ($test$plusargs("step")) mode = STEP;
    if ($test$plusargs("ramp")) mode = RAMP;
    if ($test$plusargs("sine")) mode = SINE;
    if (!$value$plusargs("out=%s", file)) file = "onest_tb.txt";
    if (!$value$plusargs("step_ns=%f", step_ns)) step_ns = 5.0;
    writing = mode != CHECK;
    if (writing) begin
      fd = $fopen(file, "w");
      if (fd == 0) begin
        $display("onest_tb: FAIL cannot write %s", file);
        $fatal(1);
      end
      $fdisplay(fd, "time v(out) v(in1)");
    end

    case (mode)
      // 1 V STEP, AS THE TRANSISTOR STEP RUN, AFTER 20 US TO START UP
      STEP: begin
        vin = 1.4;
        #18000;
        fork
          record_until(60000.0);
          begin
            #2000;
            ramp_to(0.4, 10.0);
            #(40000.0 - $realtime);
            ramp_to(1.4, 10.0);
          end
        join
      end

      // 10-BIT CODE RAMP, OUTPUT 0.4 TO 1.4 V, ONE VALUE AT THE END OF EACH CODE
      RAMP: begin
        if (!$value$plusargs("code_ns=%f", t_code)) t_code = 1000.0;
        // The ramp starts one LSB below code 0, so that every code, the first
        // included, is read the same time after a one-LSB step.
        lsb = 1.0 / 1023.0;
        vin = 1.8 - (0.4 - lsb);
        #20000;
        for (code = 0; code < 1024; code = code + 1) begin
          vin = 1.8 - (0.4 + code * lsb);
          #(t_code);
          $fdisplay(fd, "%0d %.9e %.9e", code, out, vin);
        end
      end

      // 1.0 VPP AT 1 KHZ, ONE PERIOD TO SETTLE AND ONE RECORDED
      SINE: begin
        period = 1e6;
        start = 20000.0;
        #(start);
        fork
          begin
            while ($realtime < start + 2.0 * period) begin
              vin = 0.9 + 0.5 * $sin(2.0 * 3.14159265358979 * ($realtime - start) / period);
              #1;
            end
          end
          begin
            #(period);
            record_until(start + 2.0 * period + step_ns);
          end
        join
      end

      // START FROM ZERO, THEN BOTH EDGES, WITH LIMITS
      CHECK: begin
        #20000;
        check_number("out", out);
        if (out < 0.898 || out > 0.902) fail($sformatf("output %.6f V 20 us after start, not 0.9 V", out));
        ramp_to(0.4, 10.0);
        #4000;
        check_number("out", out);
        if (out < 1.397 || out > 1.401) fail($sformatf("output %.6f V 4 us after a falling input, not 1.4 V", out));
        ramp_to(1.4, 10.0);
        #4000;
        check_number("out", out);
        if (out < 0.399 || out > 0.403) fail($sformatf("output %.6f V 4 us after a rising input, not 0.4 V", out));
        ibias = 0.0;
        #20000;
        check_number("out with no bias", out);
        if (errors == 0) $display("onest_tb: PASS");
      end

      default: fail($sformatf("unknown mode %0d", mode));
    endcase

    if (writing) $fclose(fd);
    if (errors != 0) $fatal(1);
    $finish;
  end

  // NAN WATCH
  always #100 if (out != out) begin
    $display("onest_tb: FAIL output is not a number at %0t", $time);
    $fatal(1);
  end

endmodule
