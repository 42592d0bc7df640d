// Single-vector shell of crivet_test_ctrl for the ngspice d_cosim model.

`timescale 1ns / 1ps

module crivet_test_ctrl_cosim (
    input  wire [3:0] in,   // RST_N, TST_CSB, TST_SCK, TST_SDI
    output wire [2:0] out   // test_en, sel[1], sel[0]
);

  crivet_test_ctrl control (
      .RST_N  (in[3]),
      .TST_CSB(in[2]),
      .TST_SCK(in[1]),
      .TST_SDI(in[0]),
      .test_en(out[2]),
      .sel    (out[1:0])
  );

endmodule
