// ngspice d_cosim wrapper of the sequencer
//
// vlnggen may reorder ports of different C widths, so the wrapper has one
// input vector and two output vectors that both fit a 32-bit word, which keep
// their declared order (the Makefile checks it after the build). d_cosim maps
// the first node of an instance's list to the highest bit of the first output
// and scrambles bits above 31, so no vector is wider than 30 bits.
`timescale 1ns/1ps

module sequencer_ngspice (
  input  logic [3:0]  in_bits,
  output logic [29:0] out_bits,
  output logic [25:0] out_complements
);

  sequencer core (
    .clk        (in_bits[3]),
    .rst_n      (in_bits[2]),
    .test       (in_bits[1]),
    .comp       (in_bits[0]),
    .code       (out_bits[29:25]),
    .code_valid (out_bits[24]),
    .iso        (out_bits[23]),
    .cha        (out_bits[22]),
    .chb        (out_bits[21]),
    .dp         (out_bits[20:16]),
    .dn         (out_complements[25:21]),
    .tp         (out_bits[15]),
    .tn         (out_bits[14]),
    .az         (out_bits[13]),
    .oca        (out_bits[12]),
    .ocb        (out_bits[11]),
    .smp        (out_bits[10]),
    .rst        (out_bits[9]),
    .sbp        (out_bits[8:5]),
    .sbn        (out_bits[4:1]),
    .ckc        (out_bits[0]),
    .iso_n      (out_complements[20]),
    .cha_n      (out_complements[19]),
    .chb_n      (out_complements[18]),
    .tp_n       (out_complements[17]),
    .tn_n       (out_complements[16]),
    .az_n       (out_complements[15]),
    .oca_n      (out_complements[14]),
    .ocb_n      (out_complements[13]),
    .win        (out_complements[12]),
    .win_n      (out_complements[11]),
    .dump_n     (out_complements[10]),
    .smp_n      (out_complements[9]),
    .sbp_n      (out_complements[8:5]),
    .sbn_n      (out_complements[4:1]),
    .ckc_n      (out_complements[0])
  );

endmodule
