// Self-checking bench of the sequencer: period table, SAR order, masking,
// test blocks. A behavioural loop stands in for the analog side.
`timescale 1ns/1ps

module sequencer_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  logic comp;
  logic [4:0] code, dp, dn;
  logic [3:0] sbp, sbn;
  logic code_valid, iso, cha, chb, tp, tn, az, oca, ocb, smp, rst, ckc;

  sequencer dut (.*);

  int failures = 0;
  int unknowns = 0;

  // behavioural loop: integrator u in LSB, input x in LSB
  real x = 6.0;
  real u = 0.0;
  real top_p, top_n;

  always #62.5 clk = !clk;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // comparator: sign of the top-plate difference after the monotonic steps
  always_comb begin
    top_p = u / 16.0 - ((sbp[3] ? 0 : 8) + (sbp[2] ? 0 : 4) + (sbp[1] ? 0 : 2) + (sbp[0] ? 0 : 1)) / 16.0;
    top_n = - ((sbn[3] ? 0 : 8) + (sbn[2] ? 0 : 4) + (sbn[1] ? 0 : 2) + (sbn[0] ? 0 : 1)) / 16.0;
  end
  logic ckc_seen;
  always @(ckc) begin
    #20 comp = (top_p > top_n);
  end

  // integrate in the windows: k = 1 over the two windows
  real dac_a, dac_b;
  real input_a, input_b;
  always_comb begin
    input_a = cha ? x : (tp ? 8.0 : (tn ? -8.0 : 0.0));
    input_b = chb ? x : (tn ? 8.0 : (tp ? -8.0 : 0.0));
  end
  always @(posedge clk or negedge clk) begin
    if (oca) u += (input_a - ((dn - 15.5) - (dp - 15.5)) / 2.0 ) / 8.0;
    if (ocb) u += (input_b - ((dp - 15.5) - (dn - 15.5)) / 2.0 ) / 8.0;
  end

  always @(dp or dn) #0.1 check(dn == ~dp, "DN is the complement of DP");

  initial begin
    comp = 1'b0;
    #300 rst_n = 1'b1;
  end

  // period table against the half-cycle count after the sample
  int half = -1;
  always @(negedge smp) half = 0;
  always @(posedge clk or negedge clk) begin
    #1;
    if (half >= 0 && !rst) begin
      check(smp == (half >= 7), "smp");
      check(az == (half >= 1 && half < 5) || (half == 0 && az), "az");
      check(oca == (half >= 7 && half < 11), "oca");
      check(ocb == (half >= 12), "ocb");
      if (!test) begin
        check(iso == (half < 6), "iso");
        check(cha == (half >= 6 && half < 11), "cha");
        check(chb == (half >= 11), "chb");
      end
      if (half < 6) check(dp == 5'd16 && dn == 5'd15, "reference pattern");
      if (half >= 6 && half < 11) check(dp == ~code && dn == code, "phase A pattern");
      if (half >= 11) check(dp == code && dn == ~code, "phase B pattern");
    end
    if (half >= 0) half = (half + 1) % 16;
  end

  int valid_count = 0;
  real code_sum = 0.0;
  int codes_since_reset = 0;
  realtime reset_start;
  real block_sum;
  always @(posedge clk) begin
    // a reduction XOR is X when any bit is X or Z
    if (rst_n && ((^{code, code_valid, iso, cha, chb, dp, dn, tp, tn, az, oca, ocb, smp, rst, sbp, sbn, ckc}) === 1'bx))
      unknowns++;
  end

  initial begin
    wait (rst_n);
    @(negedge rst);
    repeat (40) begin
      #400;
      codes_since_reset++;
      check(code_valid == (codes_since_reset > 3), "masking after reset");
      if (code_valid) begin
        valid_count++;
        code_sum += code;
      end
      @(negedge smp);
    end
    $display("mean code %f over %0d valid codes (ideal %f)", code_sum / valid_count, valid_count, 15.5 + x);
    check((code_sum / valid_count - (15.5 + x)) < 0.5 && (code_sum / valid_count - (15.5 + x)) > -0.5, "mean code");

    // test mode: reset of at least 4 periods, then blocks of 3 masked and 16 valid codes
    test = 1'b1;
    @(posedge rst);
    reset_start = $realtime;
    @(negedge rst);
    check($realtime - reset_start >= 4000.0, "test-mode reset shorter than 4 periods");
    for (int block = 0; block < 2; block++) begin
      block_sum = 0.0;
      for (int period = 0; period < 19; period++) begin
        #400;
        check(code_valid == (period >= 3), "masking in a test block");
        check(iso && !cha && !chb, "input isolated in test mode");
        if (code_valid) block_sum += code;
        @(negedge smp);
      end
      $display("test block %0d: mean code %f", block, block_sum / 16.0);
      check(block_sum / 16.0 - (block == 0 ? 23.5 : 7.5) < 0.5 && block_sum / 16.0 - (block == 0 ? 23.5 : 7.5) > -0.5, "test block mean");
    end
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
