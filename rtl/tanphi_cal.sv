// Start-up calibration of the I and Q trim codes from the occupancy of the two sign comparators.
`timescale 1ns / 1ps

module tanphi_cal #(
  parameter int HOLD_CYCLES   = 2048,  // bias start-up and the end of a 1 ms supply ramp
  parameter int SETTLE_CYCLES = 16,    // DAC and gate lines after a code change
  parameter int COUNT_SAMPLES = 2048
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       d0,      // Q > 0, sampled on the falling edge
  input  logic       d4,      // I < 0, sampled on the falling edge
  output logic [4:0] trim_i,
  output logic [4:0] trim_q,
  output logic       cal_done
);

  localparam int COUNT_BITS = $clog2(COUNT_SAMPLES + 1);
  localparam int TIMER_BITS = $clog2(HOLD_CYCLES > COUNT_SAMPLES ? HOLD_CYCLES : COUNT_SAMPLES);
  localparam logic [COUNT_BITS-1:0] HALF = COUNT_BITS'(COUNT_SAMPLES / 2);

  typedef enum logic [1:0] {HOLD, SETTLE, COUNT, DONE} state_t;

  state_t                state;
  logic [TIMER_BITS-1:0] timer;
  logic [2:0]            window;                 // 0 to 4 decide bits 4 to 0, 5 picks the nearer code
  logic [4:0]            code_i, code_q;         // bits decided so far
  logic [4:0]            probe_i, probe_q;       // codes on the DACs
  logic [COUNT_BITS-1:0] left, top;              // samples with d4 set, with d0 set
  logic [COUNT_BITS-1:0] distance_i, distance_q; // distance from half at the fifth window's code
  logic                  kept_i, kept_q;         // bit 0 kept in the fifth window

  // WINDOW RESULT
  // The counts include the sample of the window's last cycle. A path reads high when more samples lie right
  // of zero (I) or above it (Q), and a higher code raises its path, so a high reading clears the trial bit.
  logic [COUNT_BITS-1:0] left_end, top_end, apart_i, apart_q;
  logic                  keep_i, keep_q;
  logic [4:0]            bit_mask, next_i, next_q;

  assign left_end = left + COUNT_BITS'(d4);
  assign top_end  = top + COUNT_BITS'(d0);
  assign apart_i  = left_end > HALF ? left_end - HALF : HALF - left_end;
  assign apart_q  = top_end > HALF ? top_end - HALF : HALF - top_end;
  assign keep_i   = !(left_end < HALF);
  assign keep_q   = !(top_end > HALF);
  assign bit_mask = 5'b10000 >> window;
  assign next_i   = keep_i ? probe_i : code_i;
  assign next_q   = keep_q ? probe_q : code_q;

  // The sixth window measures the neighbour that the fifth did not: the code above when bit 0 was kept, the
  // code itself when it was cleared. The nearer of the two is kept, the lower one on a tie.
  function automatic logic [4:0] neighbour(input logic [4:0] code, input logic kept);
    return (kept && code != 5'd31) ? code + 5'd1 : code;
  endfunction

  function automatic logic [4:0] nearer(input logic [4:0] code, input logic kept,
                                        input logic [COUNT_BITS-1:0] fifth, input logic [COUNT_BITS-1:0] sixth);
    if (kept) return sixth < fifth ? neighbour(code, 1'b1) : code;
    return sixth <= fifth ? code : code + 5'd1;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= HOLD;
      timer      <= '0;
      window     <= '0;
      code_i     <= '0;
      code_q     <= '0;
      probe_i    <= 5'b10000;
      probe_q    <= 5'b10000;
      left       <= '0;
      top        <= '0;
      distance_i <= '0;
      distance_q <= '0;
      kept_i     <= 1'b0;
      kept_q     <= 1'b0;
    end else begin
      case (state)
        HOLD: begin
          timer <= timer + 1'b1;
          if (timer == TIMER_BITS'(HOLD_CYCLES - 1)) begin
            state <= SETTLE;
            timer <= '0;
          end
        end

        SETTLE: begin
          timer <= timer + 1'b1;
          if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
            state <= COUNT;
            timer <= '0;
            left  <= '0;
            top   <= '0;
          end
        end

        COUNT: begin
          timer <= timer + 1'b1;
          left  <= left_end;
          top   <= top_end;
          if (timer == TIMER_BITS'(COUNT_SAMPLES - 1)) begin
            timer <= '0;
            state <= SETTLE;
            window <= window + 1'b1;
            if (window < 3'd4) begin
              code_i  <= next_i;
              code_q  <= next_q;
              probe_i <= next_i | (bit_mask >> 1);
              probe_q <= next_q | (bit_mask >> 1);
            end else if (window == 3'd4) begin
              code_i     <= next_i;
              code_q     <= next_q;
              kept_i     <= keep_i;
              kept_q     <= keep_q;
              distance_i <= apart_i;
              distance_q <= apart_q;
              probe_i    <= neighbour(next_i, keep_i);
              probe_q    <= neighbour(next_q, keep_q);
            end else begin
              probe_i <= nearer(code_i, kept_i, distance_i, apart_i);
              probe_q <= nearer(code_q, kept_q, distance_q, apart_q);
              state   <= DONE;
            end
          end
        end

        default: ;
      endcase
    end
  end

  assign trim_i   = probe_i;
  assign trim_q   = probe_q;
  assign cal_done = state == DONE;

endmodule
