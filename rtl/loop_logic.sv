// Channel logic: the loop sequencer and the 1024-code accumulator

module loop_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test,
  input  logic        comp,
  output logic [4:0]  code,
  output logic        code_valid,
  output logic        iso,
  output logic        cha,
  output logic        chb,
  output logic [4:0]  dp,
  output logic [4:0]  dn,
  output logic        tp,
  output logic        tn,
  output logic        az,
  output logic        oca,
  output logic        ocb,
  output logic        smp,
  output logic        rst,
  output logic [3:0]  sbp,
  output logic [3:0]  sbn,
  output logic        ckc,
  output logic        iso_n,
  output logic        cha_n,
  output logic        chb_n,
  output logic        tp_n,
  output logic        tn_n,
  output logic        az_n,
  output logic        oca_n,
  output logic        ocb_n,
  output logic        win,
  output logic        win_n,
  output logic        dump_n,
  output logic        smp_n,
  output logic [3:0]  sbp_n,
  output logic [3:0]  sbn_n,
  output logic        ckc_n,
  output logic [14:0] sum_word,
  output logic        sum_strobe
);

  sequencer sequencer (
    .clk, .rst_n, .test, .comp,
    .code, .code_valid, .iso, .cha, .chb, .dp, .dn,
    .tp, .tn, .az, .oca, .ocb, .smp, .rst, .sbp, .sbn, .ckc,
    .iso_n, .cha_n, .chb_n, .tp_n, .tn_n, .az_n, .oca_n, .ocb_n,
    .win, .win_n, .dump_n, .smp_n, .sbp_n, .sbn_n, .ckc_n
  );

  accumulator accumulator (
    .clk, .rst_n, .rst, .smp, .code, .code_valid,
    .word (sum_word), .strobe (sum_strobe)
  );

endmodule
