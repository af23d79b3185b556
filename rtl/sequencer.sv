// Loop sequencer of the recording channel.
//
// One loop period is 16 half cycles of CLK, counted from the SAR sample
// instant, and every switch control changes on a CLK edge of either polarity.
// The whole state is one dual-edge register: a rising-edge and a falling-edge
// bank whose XOR is the state, each bank loaded with the next state XOR the
// other bank. Reset (RST_N low, then 4 periods, also on test-mode entry and
// exit) holds the analog blocks in auto-zero, and CODE_VALID masks the first
// 3 codes after every reset and test-pattern change. Every control that
// switches within a period also leaves as its complement, and the Gm's window
// and dump decode is made here, so each analog block needs one inverter a
// control line and all of an edge's gate signals move together.

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic       comp,
  output logic [4:0] code,
  output logic       code_valid,
  output logic       iso,
  output logic       cha,
  output logic       chb,
  output logic [4:0] dp,
  output logic [4:0] dn,
  output logic       tp,
  output logic       tn,
  output logic       az,
  output logic       oca,
  output logic       ocb,
  output logic       smp,
  output logic       rst,
  output logic [3:0] sbp,
  output logic [3:0] sbn,
  output logic       ckc,
  output logic       iso_n,
  output logic       cha_n,
  output logic       chb_n,
  output logic       tp_n,
  output logic       tn_n,
  output logic       az_n,
  output logic       oca_n,
  output logic       ocb_n,
  output logic       win,
  output logic       win_n,
  output logic       dump_n,
  output logic       smp_n,
  output logic [3:0] sbp_n,
  output logic [3:0] sbn_n,
  output logic       ckc_n
);

  localparam int RESET_PERIODS = 4;
  localparam int MASKED_CODES  = 3;
  localparam int TEST_BLOCK    = 19;

  // DAC pattern of the reference state: phase A of code 15
  localparam logic [4:0] REF_DP = 5'd16;
  localparam logic [4:0] REF_DN = 5'd15;

  typedef struct packed {
    logic [3:0] half;
    logic [2:0] reset_periods;
    logic       mode;
    logic       negative;
    logic [4:0] block_period;
    logic [1:0] masked;
    logic [4:0] sar;
    logic [4:0] code;
    logic       code_valid;
    logic       iso;
    logic       cha;
    logic       chb;
    logic [4:0] dp;
    logic [4:0] dn;
    logic       tp;
    logic       tn;
    logic       az;
    logic       oca;
    logic       ocb;
    logic       smp;
    logic       rst;
    logic [3:0] sbp;
    logic [3:0] sbn;
    logic       ckc;
  } state_t;

  function automatic state_t reset_state();
    state_t s;
    s = '0;
    // From half cycle 14 the first wrap is always at a rising edge, so a
    // release of RST_N just before a falling edge still gives 4 whole periods.
    s.half          = 4'd14;
    s.reset_periods = 3'(RESET_PERIODS + 1);
    s.masked        = 2'(MASKED_CODES);
    s.code          = 5'd15;
    s.iso           = 1'b1;
    s.dp            = REF_DP;
    s.dn            = REF_DN;
    s.az            = 1'b1;
    s.smp           = 1'b1;
    s.rst           = 1'b1;
    s.sbp           = 4'b1111;
    s.sbn           = 4'b1111;
    return s;
  endfunction

  // test input synchroniser
  logic [1:0] test_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) test_sync <= 2'b00;
    else        test_sync <= {test_sync[0], test};

  function automatic state_t step(state_t s, logic rising, logic comp_in, logic test_in);
    state_t n;
    logic [3:0] h;
    logic wrapped;
    logic in_reset;
    logic [4:0] word;
    logic [3:0] step_bit;

    n = s;

    // rising edges enter even half cycles, falling edges odd ones
    if (rising) h = s.half[0] ? s.half + 4'd1 : s.half + 4'd2;
    else        h = s.half[0] ? s.half + 4'd2 : s.half + 4'd1;
    n.half = h;
    wrapped = (h < s.half);

    // reset bookkeeping, once a period: the count starts one higher because
    // the period in which the cause ends is not a whole one
    if (test_in != s.mode) begin
      n.mode          = test_in;
      n.reset_periods = 3'(RESET_PERIODS + 1);
    end else if (wrapped && s.reset_periods != 0) begin
      n.reset_periods = s.reset_periods - 3'd1;
    end
    in_reset = (n.reset_periods != 0);

    if (in_reset) begin
      state_t held;
      held               = reset_state();
      held.half          = n.half;
      held.reset_periods = n.reset_periods;
      held.mode          = n.mode;
      held.ckc           = s.ckc;
      return held;
    end

    n.rst = 1'b0;

    // test pattern blocks of 19 periods, from the end of reset
    if (wrapped && s.mode && !s.rst) begin
      if (s.block_period == 5'(TEST_BLOCK - 1)) begin
        n.block_period = '0;
        n.negative     = !s.negative;
        n.masked       = 2'(MASKED_CODES);
      end else begin
        n.block_period = s.block_period + 5'd1;
      end
    end

    case (h)
      4'd0: begin
        // sample, park the Gm, input side to the reference state
        n.smp = 1'b0;
        n.oca = 1'b0;
        n.ocb = 1'b0;
        n.iso = 1'b1;
        n.cha = 1'b0;
        n.chb = 1'b0;
        n.dp  = REF_DP;
        n.dn  = REF_DN;
        n.tp  = 1'b0;
        n.tn  = 1'b0;
        n.sar = '0;
        n.sbp = 4'b1111;
        n.sbn = 4'b1111;
      end
      4'd1: begin
        n.az  = 1'b1;
        n.ckc = !s.ckc;
      end
      4'd2, 4'd3, 4'd4, 4'd5: begin
        // previous decision to the bottom plates, then fire the next one
        step_bit = 4'b1000 >> (h - 4'd2);
        n.sar    = s.sar | ({step_bit, 1'b0} & {5{comp_in}});
        if (comp_in) n.sbp = s.sbp & ~step_bit;
        else         n.sbn = s.sbn & ~step_bit;
        n.ckc = !s.ckc;
        if (h == 4'd5) n.az = 1'b0;
      end
      4'd6: begin
        word         = {s.sar[4:1], comp_in};
        n.sar        = word;
        n.code       = word;
        n.code_valid = (s.masked == 0);
        if (s.masked != 0) n.masked = s.masked - 2'd1;
        n.sbp = 4'b1111;
        n.sbn = 4'b1111;

        // phase A: side P takes 31 - d units, side N takes d
        n.dp = ~word;
        n.dn = word;
        if (s.mode) begin
          n.tp = !s.negative;
          n.tn = s.negative;
        end else begin
          n.iso = 1'b0;
          n.cha = 1'b1;
        end
      end
      4'd7: begin
        n.smp = 1'b1;
        n.oca = 1'b1;
      end
      4'd11: begin
        n.oca = 1'b0;
        n.dp  = s.code;
        n.dn  = ~s.code;
        if (s.mode) begin
          n.tp = s.negative;
          n.tn = !s.negative;
        end else begin
          n.cha = 1'b0;
          n.chb = 1'b1;
        end
      end
      4'd12: begin
        n.ocb = 1'b1;
      end
      default: ;
    endcase

    return n;
  endfunction

  // dual-edge state register
  state_t rise_bank, fall_bank, state;
  assign state = rise_bank ^ fall_bank;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rise_bank <= reset_state();
    else        rise_bank <= step(state, 1'b1, comp, test_sync[1]) ^ fall_bank;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) fall_bank <= '0;
    else        fall_bank <= step(state, 1'b0, comp, test_sync[1]) ^ rise_bank;

  assign code       = state.code;
  assign code_valid = state.code_valid;
  assign iso        = state.iso;
  assign cha        = state.cha;
  assign chb        = state.chb;
  assign dp         = state.dp;
  assign dn         = state.dn;
  assign tp         = state.tp;
  assign tn         = state.tn;
  assign az         = state.az;
  assign oca        = state.oca;
  assign ocb        = state.ocb;
  assign smp        = state.smp;
  assign rst        = state.rst;
  assign sbp        = state.sbp;
  assign sbn        = state.sbn;
  assign ckc        = state.ckc;

  // complements and the Gm decode
  assign iso_n  = ~state.iso;
  assign cha_n  = ~state.cha;
  assign chb_n  = ~state.chb;
  assign tp_n   = ~state.tp;
  assign tn_n   = ~state.tn;
  assign az_n   = ~state.az;
  assign oca_n  = ~state.oca;
  assign ocb_n  = ~state.ocb;
  assign win    = state.oca | state.ocb;
  assign win_n  = ~(state.oca | state.ocb);
  assign dump_n = state.az | state.oca | state.ocb;
  assign smp_n  = ~state.smp;
  assign sbp_n  = ~state.sbp;
  assign sbn_n  = ~state.sbn;
  assign ckc_n  = ~state.ckc;

endmodule
