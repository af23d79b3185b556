// Self-checking bench of loop_logic around the channel's real-number model
`timescale 1ns/1ps

module loop_logic_tb;

  localparam real LSB_VOLTS   = 0.2 / 60.0;
  localparam real HALF_NS     = 62.5;
  localparam real PERIOD_NS   = 1000.0;
  localparam int  SAMPLES     = 1024;
  localparam int  TEST_BLOCK  = 19;
  localparam int  MASKED      = 3;
  localparam int  LEVEL_PERIODS = 24;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        test = 1'b0;
  real         vin = 0.0;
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

  // 8 MHz, first rising edge at 31.25 ns
  initial begin
    #31.25;
    forever begin
      clk = 1'b1;
      #HALF_NS;
      clk = 1'b0;
      #HALF_NS;
    end
  end

  int failures = 0;

  function automatic void check(bit ok, string what);
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL %0.1f ns: %s", $realtime, what);
    end
  endfunction

  function automatic real ideal_code(real volts);
    return 15.5 + volts / LSB_VOLTS;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // period table, masking and test pattern, checked 5 ns after every CLK edge
  int  half = -1;
  bit  mode = 1'b0;
  int  codes_since_reset = 0;
  bit  first_period = 1'b0;
  int  table_checks = 0;

  function automatic bit positive_block(int code_number);
    return ((code_number - 1) / TEST_BLOCK) % 2 == 0;
  endfunction

  // complements and the Gm decode, in every half cycle and in reset
  bit [15:0] complement_halves [2] = '{default: '0};
  int        complement_reset_checks = 0;

  function automatic void check_complements(string where);
    check(dn == ~dp, {"DN against DP ", where});
    check(iso_n == !iso, {"ISO_N ", where});
    check(cha_n == !cha, {"CHA_N ", where});
    check(chb_n == !chb, {"CHB_N ", where});
    check(tp_n == !tp, {"TP_N ", where});
    check(tn_n == !tn, {"TN_N ", where});
    check(az_n == !az, {"AZ_N ", where});
    check(oca_n == !oca, {"OCA_N ", where});
    check(ocb_n == !ocb, {"OCB_N ", where});
    check(smp_n == !smp, {"SMP_N ", where});
    check(sbp_n == ~sbp, {"SBP_N ", where});
    check(sbn_n == ~sbn, {"SBN_N ", where});
    check(ckc_n == !ckc, {"CKC_N ", where});
    check(win == (oca || ocb), {"WIN ", where});
    check(win_n == !(oca || ocb), {"WIN_N ", where});
    check(dump_n == (az || oca || ocb), {"DUMP_N ", where});
  endfunction

  always @(clk) begin
    logic       ckc_before, comp_before;
    logic [3:0] sbp_before, sbn_before;
    logic [4:0] code_before;
    logic       valid_before;
    int         decided;
    bit         positive;

    ckc_before   = ckc;
    comp_before  = comp;
    sbp_before   = sbp;
    sbn_before   = sbn;
    code_before  = code;
    valid_before = code_valid;
    #5;

    if (rst || !rst_n) begin
      check_complements("in reset");
      complement_reset_checks++;
    end

    if (rst) begin
      half = -1;
    end else if (rst_n) begin
      // RST falls together with SMP at the sample instant
      if (half < 0) begin
        half = 0;
        mode = test;
        first_period = 1'b1;
        codes_since_reset = 0;
      end else begin
        half = (half + 1) % 16;
        if (half == 0) first_period = 1'b0;
      end
      table_checks++;

      check(smp == (half >= 7), $sformatf("SMP at half cycle %0d", half));
      check(oca == (half >= 7 && half <= 10), $sformatf("OCA at half cycle %0d", half));
      check(ocb == (half >= 12), $sformatf("OCB at half cycle %0d", half));
      if (half == 0) check(!az || first_period, "AZ at half cycle 0");
      else           check(az == (half <= 4), $sformatf("AZ at half cycle %0d", half));
      check((ckc != ckc_before) == (half >= 1 && half <= 5), $sformatf("CKC at half cycle %0d", half));

      // SAR: the decision read at this edge goes to the plate of the higher side
      if (half <= 1 || half >= 6) begin
        check(sbp == 4'b1111 && sbn == 4'b1111, $sformatf("SAR plates at half cycle %0d", half));
      end else begin
        decided = 5 - half;
        for (int b = 3; b >= 0; b--) begin
          if (b > decided) check(sbp[b] == sbp_before[b] && sbn[b] == sbn_before[b], "earlier SAR decisions kept");
          else if (b == decided) check(sbp[b] == !comp_before && sbn[b] == comp_before, $sformatf("SAR decision at half cycle %0d", half));
          else check(sbp[b] && sbn[b], "later SAR plates untouched");
        end
      end

      // the code and its mask change at half cycle 6 only
      if (half == 6) begin
        codes_since_reset++;
        check(code == {~sbp_before, comp_before}, "code from the SAR decisions");
        if (!mode) check(code_valid == (codes_since_reset > MASKED), $sformatf("mask of code %0d after reset", codes_since_reset));
        else       check(code_valid == ((codes_since_reset - 1) % TEST_BLOCK >= MASKED),
                         $sformatf("mask of code %0d of the test pattern", codes_since_reset));
      end else begin
        check(code == code_before && code_valid == valid_before, $sformatf("code changed at half cycle %0d", half));
      end

      // input side
      positive = positive_block(codes_since_reset);
      if (half <= 5)       check(dp == 5'd16, "DAC reference pattern");
      else if (half <= 10) check(dp == ~code, "DAC phase A pattern");
      else                 check(dp == code, "DAC phase B pattern");
      if (!mode) begin
        check(iso == (half <= 5), $sformatf("ISO at half cycle %0d", half));
        check(cha == (half >= 6 && half <= 10), $sformatf("CHA at half cycle %0d", half));
        check(chb == (half >= 11), $sformatf("CHB at half cycle %0d", half));
        check(!tp && !tn, "test capacitors idle");
      end else begin
        check(iso && !cha && !chb, "input isolated in test mode");
        if (half <= 5)       check(!tp && !tn, "test capacitors at the reference state");
        else if (half <= 10) check(tp == positive && tn == !positive, "test capacitors in phase A");
        else                 check(tp == !positive && tn == positive, "test capacitors in phase B");
      end

      check_complements($sformatf("at half cycle %0d%s", half, mode ? " in test mode" : ""));
      complement_halves[mode][half] = 1'b1;
    end
  end

  // loop samples, one at every sample instant
  int      record_code [$];
  bit      record_valid [$];
  realtime record_time [$];

  always @(negedge smp) begin
    #1;
    record_code.push_back(int'(code));
    record_valid.push_back(code_valid);
    record_time.push_back($realtime);
  end

  // accumulator against its own sum of the loop's codes
  int      reference_sum = 0;
  int      reference_count = 0;
  int      strobes_pending = 0;
  int      loop_strobes = 0;
  int      strobe_intervals = 0;
  logic [14:0] strobe_word;
  realtime strobe_time;
  realtime last_strobe = -1.0;
  bit      unbroken = 1'b0;
  bit      strobe_before = 1'b0;

  always @(posedge clk) begin
    #5;
    if (sum_strobe) begin
      strobes_pending++;
      strobe_word = sum_word;
      strobe_time = $realtime;
    end
    check(!(sum_strobe && strobe_before), "strobe longer than one clock");
    strobe_before = sum_strobe;
    if (rst) check(!sum_strobe && sum_word == '0, "accumulator cleared in reset");
  end

  always @(negedge smp) begin
    #2;
    if (!code_valid) begin
      reference_sum   = 0;
      reference_count = 0;
      unbroken        = 1'b0;
      check(strobes_pending == 0, "strobe after a masked code");
    end else begin
      reference_sum += int'(code);
      reference_count++;
      if (reference_count == SAMPLES) begin
        loop_strobes++;
        check(strobes_pending == 1, $sformatf("%0d strobes for the word of %0d codes", strobes_pending, SAMPLES));
        check(int'(strobe_word) == reference_sum, $sformatf("word %0d against a sum of %0d", strobe_word, reference_sum));
        if (unbroken) begin
          strobe_intervals++;
          check(strobe_time - last_strobe == SAMPLES * PERIOD_NS,
                $sformatf("strobe %0.1f ns after the last", strobe_time - last_strobe));
        end
        last_strobe     = strobe_time;
        unbroken        = 1'b1;
        reference_sum   = 0;
        reference_count = 0;
      end else begin
        check(strobes_pending == 0, $sformatf("strobe after %0d codes", reference_count));
      end
    end
    strobes_pending = 0;
  end

  // DC input: from the third sample after the change every code is within
  // 1 LSB of 15.5 + vin/LSB, and the mean within 0.25 LSB. The first record
  // after the change holds the sample taken before it, and after a reset the
  // record of the reset's own end comes first.
  int levels_checked = 0;

  task automatic hold_level(real volts, int periods, real phase_ns, int skipped = 3);
    int first;
    real sum, ideal;
    int count;
    vin = volts;
    first = record_code.size();
    repeat (periods) @(negedge smp);
    #3;
    ideal = ideal_code(volts);
    sum = 0.0;
    count = 0;
    for (int i = first + skipped; i < record_code.size(); i++) begin
      check(record_valid[i], $sformatf("masked code in a DC run at %0.4f V", volts));
      check(magnitude(record_code[i] - ideal) <= 1.0,
            $sformatf("code %0d at %0.4f V, ideal %0.2f", record_code[i], volts, ideal));
      sum += record_code[i];
      count++;
    end
    check(count >= periods - 4, "too few codes in a DC run");
    if (count > 0)
      check(magnitude(sum / count - ideal) <= 0.25,
            $sformatf("mean code %0.3f at %0.4f V, ideal %0.2f", sum / count, volts, ideal));
    levels_checked++;
    #(phase_ns);
  endtask

  // reset length: 4 to 5 periods after the cause ends
  task automatic check_reset_length(realtime cause_end, string cause);
    @(negedge rst);
    check($realtime - cause_end >= 4.0 * PERIOD_NS && $realtime - cause_end <= 5.5 * PERIOD_NS,
          $sformatf("reset after %s lasted %0.1f ns", cause, $realtime - cause_end));
  endtask

  // test blocks: 3 masked and 16 valid codes, +8 codes first
  int blocks_checked = 0;

  task automatic test_blocks(int blocks);
    real sum, ideal;
    for (int block = 0; block < blocks; block++) begin
      sum = 0.0;
      ideal = ideal_code(0.0) + ((block % 2 == 0) ? 8.0 : -8.0);
      for (int position = 0; position < TEST_BLOCK; position++) begin
        @(negedge smp);
        #3;
        check(code_valid == (position >= MASKED), "test block mask");
        if (position >= MASKED) begin
          sum += code;
          check(magnitude(code - ideal) <= 1.0, $sformatf("test code %0d, ideal %0.1f", code, ideal));
        end
      end
      check(magnitude(sum / 16.0 - ideal) <= 0.25,
            $sformatf("test block %0d mean %0.3f, ideal %0.1f", block, sum / 16.0, ideal));
      blocks_checked++;
    end
  endtask

  // accumulator alone, driven with known codes
  logic        unit_rst_n = 1'b0;
  logic        unit_rst = 1'b0;
  logic        unit_smp = 1'b1;
  logic [4:0]  unit_code = '0;
  logic        unit_valid = 1'b0;
  logic [14:0] unit_word;
  logic        unit_strobe;
  int          unit_strobes = 0;
  logic [14:0] unit_strobe_word;
  realtime     unit_strobe_time;
  int          unit_words = 0;

  accumulator unit (
    .clk, .rst_n (unit_rst_n), .rst (unit_rst), .smp (unit_smp), .code (unit_code),
    .code_valid (unit_valid), .word (unit_word), .strobe (unit_strobe)
  );

  always @(posedge clk) begin
    #5;
    if (unit_strobe) begin
      unit_strobes++;
      unit_strobe_word = unit_word;
      unit_strobe_time = $realtime;
    end
  end

  // one loop period as the sequencer makes it: SMP down at half cycle 0,
  // the code at 6, SMP up at 7
  task automatic unit_period(logic [4:0] value, logic valid);
    @(posedge clk);
    unit_smp <= 1'b0;
    repeat (3) @(posedge clk);
    unit_code  <= value;
    unit_valid <= valid;
    @(negedge clk);
    unit_smp <= 1'b1;
    repeat (4) @(posedge clk);
  endtask

  // SAMPLES codes from start on, in steps of stride, and the word they give
  task automatic unit_word_check(int start, int stride, string what);
    int sum;
    sum = 0;
    unit_strobes = 0;
    for (int i = 0; i < SAMPLES; i++) begin
      unit_period(5'((start + i * stride) % 32), 1'b1);
      sum += (start + i * stride) % 32;
      if (i < SAMPLES - 1) check(unit_strobes == 0, $sformatf("%s: early strobe after %0d codes", what, i + 1));
    end
    check(unit_strobes == 1, $sformatf("%s: %0d strobes", what, unit_strobes));
    check(int'(unit_strobe_word) == sum, $sformatf("%s: word %0d against %0d", what, unit_strobe_word, sum));
    unit_words++;
  endtask

  task automatic unit_sequence();
    realtime first_strobe;
    repeat (3) @(posedge clk);
    unit_rst_n <= 1'b1;

    // full scale fits the 15-bit word
    unit_word_check(31, 0, "full scale");
    first_strobe = unit_strobe_time;
    unit_word_check(3, 7, "mixed codes");
    check(unit_strobe_time - first_strobe == SAMPLES * PERIOD_NS,
          $sformatf("unit strobes %0.1f ns apart", unit_strobe_time - first_strobe));

    // a masked code restarts the sum
    repeat (700) unit_period(5'd30, 1'b1);
    unit_period(5'd30, 1'b0);
    unit_word_check(11, 5, "after a masked code");

    // the sequencer's RST clears it, even with valid codes
    repeat (600) unit_period(5'd29, 1'b1);
    @(negedge clk);
    unit_rst <= 1'b1;
    repeat (2) unit_period(5'd29, 1'b1);
    check(unit_word == '0, "word cleared by RST");
    @(negedge clk);
    unit_rst <= 1'b0;
    unit_word_check(2, 3, "after RST");

    // and so does RST_N
    repeat (300) unit_period(5'd27, 1'b1);
    #20;
    unit_rst_n = 1'b0;
    #1;
    check(unit_word == '0 && !unit_strobe, "word cleared by RST_N");
    #300;
    unit_rst_n = 1'b1;
    unit_word_check(5, 13, "after RST_N");
  endtask

  // DC levels, visited in an order that makes every kind of step
  real levels [10] = '{0.0, 0.045, -0.040, 0.020, -0.045, 0.040, 0.010, -0.020, 0.0, -0.010};
  real phases [6] = '{0.0, 137.0, 311.0, 529.0, 733.0, 911.0};

  task automatic loop_sequence();
    realtime cause_end;

    // start-up reset
    #500;
    rst_n = 1'b1;
    check_reset_length(500.0, "RST_N");

    // steps between DC levels, long enough for two words of the accumulator
    hold_level(levels[0], LEVEL_PERIODS, phases[0], MASKED + 1);
    for (int i = 1; i < 88; i++)
      hold_level(levels[i % 10], LEVEL_PERIODS, phases[i % 6]);

    // RST_N in the middle of a word, released just before a falling edge
    // (the start-up release comes just before a rising one)
    #(333.0);
    rst_n = 1'b0;
    #2300;
    @(posedge clk);
    #(HALF_NS - 20.0);
    rst_n = 1'b1;
    cause_end = $realtime;
    check_reset_length(cause_end, "RST_N");
    hold_level(0.020, 30, 0.0, MASKED + 1);

    // test mode, with an input that the isolation must keep out
    vin = 0.030;
    #(271.0);
    test = 1'b1;
    cause_end = $realtime;
    check_reset_length(cause_end, "test-mode entry");
    test_blocks(4);
    #(97.0);
    test = 1'b0;
    cause_end = $realtime;
    check_reset_length(cause_end, "test-mode exit");
    hold_level(-0.030, 30, 0.0, MASKED + 1);
  endtask

  initial begin
    fork
      loop_sequence();
      unit_sequence();
    join

    // each part must have run
    check(table_checks > 30000, $sformatf("only %0d period-table checks", table_checks));
    check(levels_checked == 90, $sformatf("%0d DC levels checked", levels_checked));
    check(blocks_checked == 4, $sformatf("%0d test blocks checked", blocks_checked));
    check(loop_strobes >= 2, $sformatf("%0d words from the loop", loop_strobes));
    check(strobe_intervals >= 1, $sformatf("%0d strobe intervals from the loop", strobe_intervals));
    check(unit_words == 5, $sformatf("%0d words of the accumulator alone", unit_words));
    check(complement_halves[0] == 16'hffff && complement_halves[1] == 16'hffff,
          $sformatf("complements checked in half cycles %h, in test mode %h", complement_halves[0], complement_halves[1]));
    // four resets of at least 4 periods each
    check(complement_reset_checks >= 4 * 4 * 16, $sformatf("only %0d complement checks in reset", complement_reset_checks));

    $display("period-table checks %0d, complement checks in reset %0d, DC levels %0d, test blocks %0d, loop words %0d, unit words %0d",
             table_checks, complement_reset_checks, levels_checked, blocks_checked, loop_strobes, unit_words);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
