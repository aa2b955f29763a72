// Reset test: every output of the logic is known while reset is asserted with its inputs unknown, and after it.
`timescale 1ns / 1ps

module logic_reset;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [7:0] d;
  logic [3:0] code;
  logic [4:0] trim_i, trim_q;
  logic       cal_done;
  integer     unknown = 0;
  integer     checks = 0;

  tanphi_digital dut (.*);

  always #62.5 clk = ~clk;

  task automatic check();
    checks++;
    if ($isunknown({code, trim_i, trim_q, cal_done})) begin
      unknown++;
      $display("unknown output at %0t ns: code %b trim_i %b trim_q %b cal_done %b", $time, code, trim_i, trim_q, cal_done);
    end
  endtask

  initial begin
    // INPUTS UNKNOWN, RESET ASSERTED
    rst_n = 1'b0;
    d = 8'bx;
    #1 check();
    repeat (8) @(negedge clk) check();

    // RESET RELEASED, WORDS KNOWN
    d = 8'b0000_1111;
    @(posedge clk);
    #10 rst_n = 1'b1;
    repeat (64) @(negedge clk) check();

    // RESET AGAIN WITH UNKNOWN INPUTS
    d = 8'bx;
    #10 rst_n = 1'b0;
    #1 check();
    repeat (4) @(negedge clk) check();

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
