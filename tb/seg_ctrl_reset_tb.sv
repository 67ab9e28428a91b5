// reset test: after reset, no output of seg_ctrl may be unknown, in any mode
module seg_ctrl_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic [1:0] mode = 2'b00;
  logic       above = 1'b0;
  logic [1:0] tap;
  logic [2:0] en;
  integer     failures = 0;
  integer     checks = 0;

  seg_ctrl dut (.clk(clk), .rst_n(rst_n), .mode(mode), .above(above), .tap(tap), .en(en));

  always #500 clk = ~clk;

  task check(input [8*24-1:0] what);
    begin
      checks = checks + 1;
      if ((^{en, tap}) === 1'bx) begin
        failures = failures + 1;
        $display("unknown output at %0t (%0s): en %b tap %b", $time, what, en, tap);
      end
    end
  endtask

  initial begin
    // registers power up unknown; reset alone must make every output known
    #200 rst_n = 1'b0;
    #100 check("in reset");
    if (en !== 3'b001) begin
      failures = failures + 1;
      $display("reset gives en %b, not one segment", en);
    end
    #1200 rst_n = 1'b1;

    repeat (4) begin
      repeat (200) begin
        @(negedge clk);
        above = $random;
        check("after reset");
      end
      mode = mode + 2'd1;
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
