// ngspice d_cosim wrapper of the sequencer
//
// vlnggen reorders ports, so the wrapper has one input vector and one output
// vector. d_cosim maps the first node of an instance's list to the highest bit,
// and scrambles bits above 31, so the output vector stays at 30 bits. DN is
// always the complement of DP, and the DAC driver makes it from DP itself.
`timescale 1ns/1ps

module sequencer_ngspice (
  input  logic [3:0]  in_bits,
  output logic [29:0] out_bits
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
    /* verilator lint_off PINCONNECTEMPTY */
    .dn         (),
    /* verilator lint_on PINCONNECTEMPTY */
    .tp         (out_bits[15]),
    .tn         (out_bits[14]),
    .az         (out_bits[13]),
    .oca        (out_bits[12]),
    .ocb        (out_bits[11]),
    .smp        (out_bits[10]),
    .rst        (out_bits[9]),
    .sbp        (out_bits[8:5]),
    .sbn        (out_bits[4:1]),
    .ckc        (out_bits[0])
  );

endmodule
