// Start-up calibration of the I and Q trim codes from the occupancy of the two sign comparators.
`timescale 1ns / 1ps

module tanphi_cal #(
  parameter int HOLD_CYCLES    = 2048,  // bias start-up and the end of a 1 ms supply ramp
  parameter int SETTLE_CYCLES  = 16,    // DAC and gate lines after a code change
  parameter int COARSE_PERIODS = 248,   // tone periods a window for bits 4 to 2, about 2048 cycles
  parameter int FINE_PERIODS   = 496,   // for bits 1 and 0 and the neighbour, about 4096 cycles
  parameter int COARSE_LIMIT   = 2304,  // cycles, a window that sees too few sign changes ends here
  parameter int FINE_LIMIT     = 4352
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       d0,      // Q > 0, sampled on the falling edge
  input  logic       d4,      // I < 0, sampled on the falling edge
  output logic [4:0] trim_i,
  output logic [4:0] trim_q,
  output logic       cal_done
);

  localparam int LONGEST      = HOLD_CYCLES > FINE_LIMIT ? HOLD_CYCLES : FINE_LIMIT;
  localparam int TIMER_BITS   = $clog2(LONGEST);
  localparam int COUNT_BITS   = $clog2(FINE_LIMIT + 1) + 1;
  localparam int PERIOD_BITS  = $clog2(FINE_PERIODS + 1);
  localparam int FIRST_FINE   = 3;  // window of bit 1

  typedef enum logic [1:0] {HOLD, SETTLE, COUNT, DONE} state_t;
  typedef enum logic [1:0] {ARMED, COUNTING, FINISHED} path_t;

  state_t                 state;
  logic [TIMER_BITS-1:0]  timer;
  logic [2:0]             window;                 // 0 to 4 decide bits 4 to 0, 5 picks the nearer code
  logic [4:0]             code_i, code_q;         // bits decided so far
  logic [4:0]             probe_i, probe_q;       // codes on the DACs
  logic                   last_i, last_q;         // previous d4 and d0
  path_t                  path_i, path_q;
  logic [PERIOD_BITS-1:0] periods_i, periods_q;   // rising sign changes since the window opened
  logic [COUNT_BITS-1:0]  total_i, total_q;       // samples in the window
  logic [COUNT_BITS-1:0]  left, top;              // of which d4 set, d0 set
  logic [COUNT_BITS-1:0]  distance_i, distance_q; // |2 count - total| at the fifth window's code
  logic                   kept_i, kept_q;         // bit 0 kept in the fifth window

  // WINDOW LENGTH
  logic                   fine;
  logic [PERIOD_BITS-1:0] periods;
  logic [TIMER_BITS-1:0]  limit;

  assign fine    = window >= 3'(FIRST_FINE);
  assign periods = fine ? PERIOD_BITS'(FINE_PERIODS) : PERIOD_BITS'(COARSE_PERIODS);
  assign limit   = fine ? TIMER_BITS'(FINE_LIMIT - 1) : TIMER_BITS'(COARSE_LIMIT - 1);

  // SIGN CHANGES
  // A window opens on a rising edge of the path's own sign bit and closes on the edge that ends its last whole
  // period, so the count holds no part of a period and does not depend on where the tone starts.
  logic rise_i, rise_q, close_i, close_q, end_of_window;

  assign rise_i        = d4 && !last_i;
  assign rise_q        = d0 && !last_q;
  assign close_i       = path_i == COUNTING && rise_i && periods_i == periods - 1'b1;
  assign close_q       = path_q == COUNTING && rise_q && periods_q == periods - 1'b1;
  assign end_of_window = timer == limit
                         || ((path_i == FINISHED || close_i) && (path_q == FINISHED || close_q));

  // WINDOW RESULT
  // A path reads high when more of its samples lie right of zero (I) or above it (Q), and a higher code raises
  // its path, so a high reading clears the trial bit. A window that ends on the limit is judged on what it saw.
  logic [COUNT_BITS-1:0] twice_i, twice_q, apart_i, apart_q;
  logic                  keep_i, keep_q;
  logic [4:0]            bit_mask, next_i, next_q;

  assign twice_i  = left << 1;
  assign twice_q  = top << 1;
  assign apart_i  = twice_i > total_i ? twice_i - total_i : total_i - twice_i;
  assign apart_q  = twice_q > total_q ? twice_q - total_q : total_q - twice_q;
  assign keep_i   = !(twice_i < total_i);
  assign keep_q   = !(twice_q > total_q);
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

  // SAMPLE COUNTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_i    <= 1'b0;
      last_q    <= 1'b0;
      path_i    <= ARMED;
      path_q    <= ARMED;
      periods_i <= '0;
      periods_q <= '0;
      total_i   <= '0;
      total_q   <= '0;
      left      <= '0;
      top       <= '0;
    end else begin
      last_i <= d4;
      last_q <= d0;

      if (state != COUNT || end_of_window) begin
        path_i    <= ARMED;
        path_q    <= ARMED;
        periods_i <= '0;
        periods_q <= '0;
        if (state == SETTLE) begin
          total_i <= '0;
          total_q <= '0;
          left    <= '0;
          top     <= '0;
        end
      end else begin
        case (path_i)
          ARMED: if (rise_i) begin
            path_i  <= COUNTING;
            total_i <= COUNT_BITS'(1);
            left    <= COUNT_BITS'(1);
          end
          COUNTING: if (close_i) path_i <= FINISHED;
                    else begin
                      periods_i <= periods_i + PERIOD_BITS'(rise_i);
                      total_i   <= total_i + 1'b1;
                      left      <= left + COUNT_BITS'(d4);
                    end
          default: ;
        endcase

        case (path_q)
          ARMED: if (rise_q) begin
            path_q  <= COUNTING;
            total_q <= COUNT_BITS'(1);
            top     <= COUNT_BITS'(1);
          end
          COUNTING: if (close_q) path_q <= FINISHED;
                    else begin
                      periods_q <= periods_q + PERIOD_BITS'(rise_q);
                      total_q   <= total_q + 1'b1;
                      top       <= top + COUNT_BITS'(d0);
                    end
          default: ;
        endcase
      end
    end
  end

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= HOLD;
      timer      <= '0;
      window     <= '0;
      code_i     <= '0;
      code_q     <= '0;
      probe_i    <= 5'b10000;
      probe_q    <= 5'b10000;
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
          end
        end

        COUNT: begin
          timer <= timer + 1'b1;
          if (end_of_window) begin
            timer  <= '0;
            state  <= SETTLE;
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
