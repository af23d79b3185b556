// Reset test of loop_logic in Icarus
`timescale 1ns/1ps

module reset_tb;

  localparam real HALF_NS = 62.5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        test = 1'b0;
  real         vin = 0.010;
  logic        comp;
  logic [4:0]  code, dp, dn;
  logic [3:0]  sbp, sbn, sbp_n, sbn_n;
  logic [14:0] sum_word;
  logic        code_valid, iso, cha, chb, tp, tn, az, oca, ocb, smp, rst, ckc, sum_strobe;
  logic        iso_n, cha_n, chb_n, tp_n, tn_n, az_n, oca_n, ocb_n, win, win_n, dump_n, smp_n, ckc_n;

  loop_logic dut (
    .clk, .rst_n, .test, .comp, .code, .code_valid, .iso, .cha, .chb, .dp, .dn, .tp, .tn,
    .az, .oca, .ocb, .smp, .rst, .sbp, .sbn, .ckc,
    .iso_n, .cha_n, .chb_n, .tp_n, .tn_n, .az_n, .oca_n, .ocb_n,
    .win, .win_n, .dump_n, .smp_n, .sbp_n, .sbn_n, .ckc_n,
    .sum_word, .sum_strobe
  );

  channel_model analog (
    .vin, .iso, .cha, .chb, .dp, .tp, .tn, .az, .oca, .ocb, .smp, .rst, .sbp, .sbn, .ckc, .comp
  );

  initial begin
    #31.25;
    forever begin
      clk = 1'b1;
      #HALF_NS;
      clk = 1'b0;
      #HALF_NS;
    end
  end

  // unknown outputs, counted one by one, 1 ns after every CLK edge and after
  // every change of an output once RST_N has been low
  int  unknowns = 0;
  int  samples = 0;
  bit  armed = 1'b0;

  function automatic int unknown_outputs();
    int count;
    count = 0;
    if ($isunknown(code))       count++;
    if ($isunknown(code_valid)) count++;
    if ($isunknown(iso))        count++;
    if ($isunknown(cha))        count++;
    if ($isunknown(chb))        count++;
    if ($isunknown(dp))         count++;
    if ($isunknown(tp))         count++;
    if ($isunknown(tn))         count++;
    if ($isunknown(az))         count++;
    if ($isunknown(oca))        count++;
    if ($isunknown(ocb))        count++;
    if ($isunknown(smp))        count++;
    if ($isunknown(rst))        count++;
    if ($isunknown(sbp))        count++;
    if ($isunknown(sbn))        count++;
    if ($isunknown(ckc))        count++;
    if ($isunknown(dn))         count++;
    if ($isunknown(iso_n))      count++;
    if ($isunknown(cha_n))      count++;
    if ($isunknown(chb_n))      count++;
    if ($isunknown(tp_n))       count++;
    if ($isunknown(tn_n))       count++;
    if ($isunknown(az_n))       count++;
    if ($isunknown(oca_n))      count++;
    if ($isunknown(ocb_n))      count++;
    if ($isunknown(win))        count++;
    if ($isunknown(win_n))      count++;
    if ($isunknown(dump_n))     count++;
    if ($isunknown(smp_n))      count++;
    if ($isunknown(sbp_n))      count++;
    if ($isunknown(sbn_n))      count++;
    if ($isunknown(ckc_n))      count++;
    if ($isunknown(sum_word))   count++;
    if ($isunknown(sum_strobe)) count++;
    return count;
  endfunction

  task automatic sample_outputs();
    int count;
    if (!armed) return;
    count = unknown_outputs();
    samples++;
    if (count > 0 && unknowns < 20)
      $display("unknown output at %0.1f ns: %0d signals", $realtime, count);
    unknowns += count;
  endtask

  always @(clk) begin
    #1;
    sample_outputs();
  end

  always @(code or code_valid or iso or cha or chb or dp or tp or tn or az or oca or ocb
           or smp or rst or sbp or sbn or ckc or sum_word or sum_strobe
           or dn or iso_n or cha_n or chb_n or tp_n or tn_n or az_n or oca_n or ocb_n
           or win or win_n or dump_n or smp_n or sbp_n or sbn_n or ckc_n) begin
    #0.1;
    sample_outputs();
  end

  initial begin
    // RST_N low from 10 ns: every output must be known from then on
    #10;
    rst_n = 1'b0;
    #1;
    armed = 1'b1;
    sample_outputs();
    #489;
    rst_n = 1'b1;

    #20000;
    test = 1'b1;
    #30000;
    test = 1'b0;
    #10000;
    rst_n = 1'b0;
    #700;
    rst_n = 1'b1;
    #10000;

    if (samples < 1000) begin
      $display("only %0d samples of the outputs", samples);
      unknowns++;
    end
    $display("%0d samples of the outputs", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
