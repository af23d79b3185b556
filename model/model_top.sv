// Testbench of the channel model: the sequencer and the model on the benches' clock
`timescale 1ns/1ps

module model_top;

  localparam real FIRST_EDGE_NS = 31.25;
  localparam real HALF_CYCLE_NS = 62.5;
  localparam real RELEASE_NS    = 500.0;
  localparam real PI            = 3.14159265358979323846;

  // A run that asks for a number of valid codes fails after this many
  // samples without one, so a broken sequence cannot run forever.
  localparam int STALL_SAMPLES = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  logic comp;
  logic [4:0] code, dp, dn;
  logic [3:0] sbp, sbn;
  logic code_valid, iso, cha, chb, tp, tn, az, oca, ocb, smp, rst, ckc;
  real vin = 0.0;

  sequencer sequencer_unit (
    .clk(clk), .rst_n(rst_n), .test(test), .comp(comp),
    .code(code), .code_valid(code_valid),
    .iso(iso), .cha(cha), .chb(chb), .dp(dp), .dn(dn), .tp(tp), .tn(tn),
    .az(az), .oca(oca), .ocb(ocb), .smp(smp), .rst(rst),
    .sbp(sbp), .sbn(sbn), .ckc(ckc),
    // the model reads the true controls only
    .iso_n(), .cha_n(), .chb_n(), .tp_n(), .tn_n(), .az_n(), .oca_n(), .ocb_n(),
    .win(), .win_n(), .dump_n(), .smp_n(), .sbp_n(), .sbn_n(), .ckc_n()
  );

  channel_model model (
    .vin(vin), .iso(iso), .cha(cha), .chb(chb), .dp(dp), .tp(tp), .tn(tn),
    .az(az), .oca(oca), .ocb(ocb), .smp(smp), .rst(rst),
    .sbp(sbp), .sbn(sbn), .ckc(ckc), .comp(comp)
  );

  // plusargs
  import model_text::is_number;

  task automatic real_plusarg(string name, output real value, output bit given);
    string text;
    given = 0;
    value = 0.0;
    if ($value$plusargs({name, "=%s"}, text)) begin
      if (!is_number(text)) $fatal(1, "model_top: +%s=%s is no number", name, text);
      value = text.atoreal();
      given = 1;
    end
  endtask

  real vin_dc, sine_amplitude, sine_frequency, step_ns, step_vin, test_ns, stop_ns, samples_real;
  bit has_vin, has_amplitude, has_frequency, has_step, has_step_vin, has_test, has_stop, has_samples;
  int samples;
  string codes_path;
  int codes_file;
  bit configured = 0;

  initial begin
    real_plusarg("vin", vin_dc, has_vin);
    real_plusarg("sine_amplitude", sine_amplitude, has_amplitude);
    real_plusarg("sine_frequency", sine_frequency, has_frequency);
    real_plusarg("step_ns", step_ns, has_step);
    real_plusarg("step_vin", step_vin, has_step_vin);
    real_plusarg("test_ns", test_ns, has_test);
    real_plusarg("stop_ns", stop_ns, has_stop);
    real_plusarg("samples", samples_real, has_samples);

    if (has_amplitude != has_frequency)
      $fatal(1, "model_top: a sine needs both +sine_amplitude and +sine_frequency");
    if (has_frequency && sine_frequency <= 0.0)
      $fatal(1, "model_top: +sine_frequency must be positive");
    if (has_step != has_step_vin)
      $fatal(1, "model_top: a step needs both +step_ns and +step_vin");
    if ((has_step && step_ns < 0.0) || (has_test && test_ns < 0.0))
      $fatal(1, "model_top: +step_ns and +test_ns must not be negative");
    if (!has_samples && !has_stop)
      $fatal(1, "model_top: give +samples=N or +stop_ns=T");
    if (has_samples && (samples_real < 1.0 || samples_real != $floor(samples_real) || samples_real > 1.0e8))
      $fatal(1, "model_top: +samples must be a whole number from 1 to 1e8");
    if (has_stop && stop_ns <= 0.0)
      $fatal(1, "model_top: +stop_ns must be positive");
    samples = has_samples ? int'(samples_real) : 0;

    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "model_top: no output file, give +codes=PATH");
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "model_top: cannot write '%s'", codes_path);
    $fwrite(codes_file, "time code valid vdiff test\n");
    configured = 1;
  end

  // input
  function automatic real input_level(realtime at);
    real level;
    level = (has_step && at >= step_ns) ? step_vin : vin_dc;
    if (has_amplitude) level += sine_amplitude * $sin(2.0 * PI * sine_frequency * at * 1e-9);
    return level;
  endfunction

  // The input is held between clock edges (and the step) at its value in
  // the middle of the interval, so a window's average is the midpoint rule.
  initial begin
    realtime now, next;
    wait (configured);
    forever begin
      now  = $realtime;
      next = FIRST_EDGE_NS + HALF_CYCLE_NS * ($floor((now - FIRST_EDGE_NS) / HALF_CYCLE_NS) + 1.0);
      if (has_step && step_ns > now && step_ns < next) next = step_ns;
      vin = input_level((now + next) / 2.0);
      #(next - now);
    end
  end

  // clock, reset, test
  initial begin
    #(FIRST_EDGE_NS) clk = 1'b1;
    forever #(HALF_CYCLE_NS) clk = !clk;
  end

  initial #(RELEASE_NS) rst_n = 1'b1;

  initial begin
    wait (configured);
    if (has_test) begin
      #(test_ns);
      test = 1'b1;
    end
  end

  // end of run
  task automatic finish_run();
    $fclose(codes_file);
    $finish;
  endtask

  initial begin
    wait (configured);
    if (has_stop) begin
      #(stop_ns);
      finish_run();
    end
  end

  // codes, one line a sample instant
  int valid_count = 0;
  int since_valid = 0;

  // The time is copied to a variable first, because $realtime inside a
  // product comes out rounded to whole nanoseconds in Verilator.
  realtime sample_time;

  always @(negedge smp) begin
    sample_time = $realtime;
    $fwrite(codes_file, "%.12e %0d %0d %.9e %0d\n", sample_time * 1e-9, code, code_valid,
            input_level(sample_time), test);
    if (code_valid) begin
      valid_count++;
      since_valid = 0;
    end else begin
      since_valid++;
    end
    if (has_samples && valid_count >= samples) finish_run();
    if (has_samples && since_valid > STALL_SAMPLES) begin
      $fclose(codes_file);
      $fatal(1, "model_top: no valid code in %0d samples", STALL_SAMPLES);
    end
  end

endmodule
