// Sector of the comparators' circular thermometer word, with single bubbles repaired.
`timescale 1ns / 1ps

module tanphi_encoder (
  input  logic [7:0] word,   // d[7:0], d0 the Q sign and d4 the inverted I sign
  output logic [3:0] sector
);

  // RING REPAIR
  // The word and its complement form a ring of 16, on which a valid word is one run of eight ones. A majority
  // of three neighbours removes a single bubble and leaves a valid word unchanged.
  logic [15:0] ring;
  logic [7:0]  mended;
  logic [3:0]  ones;

  assign ring = {~word, word};

  for (genvar k = 0; k < 8; k++) begin : majority
    wire below = ring[(k + 15) % 16];
    wire above = ring[k + 1];
    assign mended[k] = (below & ring[k]) | (ring[k] & above) | (below & above);
  end

  // SECTOR
  always_comb begin
    ones = '0;
    for (int k = 0; k < 8; k++) ones += {3'b000, mended[k]};
    sector = mended[0] ? ones - 4'd1 : 4'd15 - ones;
  end

endmodule
