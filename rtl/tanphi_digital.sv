// Logic beside the converter: the word sampled on the falling edge, its sector, and the start-up calibration.
`timescale 1ns / 1ps

module tanphi_digital (
  input  logic       clk,      // 8 MHz, the comparators decide on the rising edge
  input  logic       rst_n,
  input  logic [7:0] d,
  output logic [3:0] code,
  output logic [4:0] trim_i,
  output logic [4:0] trim_q,
  output logic       cal_done
);

  logic [7:0] word;
  logic [3:0] sector;

  // SAMPLING
  // Half a period after the decision the SR latches hold it, so the word is taken on the falling edge.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) word <= '0;
    else        word <= d;

  tanphi_encoder encoder (.word(word), .sector(sector));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code <= '0;
    else        code <= sector;

  tanphi_cal calibration (
    .clk(clk), .rst_n(rst_n), .d0(word[0]), .d4(word[4]),
    .trim_i(trim_i), .trim_q(trim_q), .cal_done(cal_done)
  );

endmodule
