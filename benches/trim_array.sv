// Calibrations of many parts side by side on one clock, one tanphi_digital each, for the trim bench.
`timescale 1ns / 1ps

module trim_array #(
  parameter int COUNT = 1
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [8*COUNT-1:0] d,       // one comparator word a part
  output logic [8*COUNT-1:0] trim_i,  // one code a part, a byte each
  output logic [8*COUNT-1:0] trim_q,
  output logic [COUNT-1:0]   cal_done
);

  for (genvar n = 0; n < COUNT; n++) begin : part
    assign trim_i[8*n+5 +: 3] = 3'b000;
    assign trim_q[8*n+5 +: 3] = 3'b000;

    tanphi_digital digital (
      .clk(clk), .rst_n(rst_n), .d(d[8*n +: 8]), .code(),
      .trim_i(trim_i[8*n +: 5]), .trim_q(trim_q[8*n +: 5]), .cal_done(cal_done[n])
    );
  end

endmodule
