// self-checking testbench of seg_ctrl against a cycle model of the controller's rules
module seg_ctrl_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [1:0] mode = 2'b00;
  logic       above = 1'b0;
  logic [1:0] tap;
  logic [2:0] en;

  seg_ctrl dut (.clk, .rst_n, .mode, .above, .tap, .en);

  localparam int Period = 1000;
  always #(Period / 2) clk = ~clk;

  // reference model
  int        ref_count;
  int        ref_cycle;
  int        ref_highs;
  int        ref_quiet;
  logic      ref_delay [2];
  int        failures = 0;
  int        checks = 0;

  function automatic logic [1:0] ref_tap(int count, int cycle);
    bit up_slot = (cycle % 16) < 8;
    if (count == 2) return up_slot ? 2'b11 : 2'b00;
    if (count == 3) return 2'b10;
    return 2'b01;
  endfunction

  function automatic logic [2:0] ref_en(int count, logic [1:0] forced);
    int segments = forced == 2'b00 ? count : int'(forced);
    return segments == 3 ? 3'b111 : segments == 2 ? 3'b011 : 3'b001;
  endfunction

  task automatic ref_reset();
    ref_count = 1;
    ref_cycle = 0;
    ref_highs = 0;
    ref_quiet = 0;
    ref_delay = '{1'b0, 1'b0};
  endtask

  // each slot of 8 clocks shows one threshold, up first; the input seen at the slot's fifth edge
  // passes two flops and is acted on at its seventh
  task automatic ref_edge(logic above_before);
    int  slot_edge = ref_cycle % 8;
    bit  up_slot = (ref_cycle % 16) < 8;
    logic sample = ref_delay[1];
    if (slot_edge == 6) begin
      if (up_slot && ref_count < 3) begin
        ref_highs = sample ? ref_highs + 1 : 0;
        if (ref_highs == 2) begin
          ref_count++;
          ref_highs = 0;
          ref_quiet = 0;
        end
      end else if (!up_slot && ref_count > 1) begin
        ref_quiet = sample ? 0 : ref_quiet + 1;
        if (ref_quiet == 256) begin
          ref_count--;
          ref_highs = 0;
          ref_quiet = 0;
        end
      end
    end
    ref_delay[1] = ref_delay[0];
    ref_delay[0] = above_before;
    ref_cycle++;
  endtask

  // above changes only in the first half of the low phase, so it is settled at every rising edge
  always @(posedge clk or negedge rst_n)
    if (!rst_n) ref_reset();
    else ref_edge(above);

  task automatic check(string what, logic [2:0] want_en, logic [1:0] want_tap);
    checks++;
    if (en !== want_en || tap !== want_tap) begin
      failures++;
      if (failures <= 20)
        $display("mismatch at %0t (%s): en %b tap %b, expected en %b tap %b", $time, what, en, tap, want_en, want_tap);
    end
  endtask

  // compared a quarter period after each rising edge
  bit compare = 1'b0;
  always @(posedge clk) if (compare) begin
    #(Period / 4);
    check("cycle", ref_en(ref_count, mode), ref_tap(ref_count, ref_cycle));
  end

  task automatic clocks(int n);
    repeat (n) @(posedge clk);
  endtask

  // a reset asserted in the low phase and held past the next rising edge, so that neither end
  // meets an edge
  task automatic pulse_reset(int offset);
    #(offset);
    rst_n = 1'b0;
    #(Period / 2 + 100);
    rst_n = 1'b1;
  endtask

  // stimulus
  logic [1:0] mode_list [3] = '{2'b01, 2'b10, 2'b11};
  int seed;
  int steps_up = 0;
  int steps_down = 0;
  logic [2:0] last_en;

  always @(posedge clk) begin
    if (mode == 2'b00 && en !== last_en && last_en !== 3'bx) begin
      if (en > last_en) steps_up++;
      else steps_down++;
    end
    last_en <= en;
  end

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    void'($urandom(seed));

    // power-up state before any reset: count 0 reads as one segment
    #(Period / 4);
    check("before reset", 3'b001, 2'b01);

    // reset to one segment
    @(negedge clk);
    pulse_reset(0);
    check("after reset", 3'b001, 2'b01);
    compare = 1'b1;

    // two highs on U(1), then on U(2): up to three, and no step past three
    @(negedge clk) above = 1'b1;
    clocks(23);
    #(Period / 4) check("first up step at the 23rd edge", 3'b011, 2'b11);
    clocks(200);
    #(Period / 4) check("held at three", 3'b111, 2'b10);

    // quiet: down after 256 quiet down-samples, to two, to one, and no step past one
    @(negedge clk) above = 1'b0;
    clocks(256 * 16 - 16);
    #(Period / 4) check("still three before the 256th quiet sample", 3'b111, 2'b10);
    clocks(32);
    #(Period / 4) if (en !== 3'b011) begin
      failures++;
      $display("no step down to two after 256 quiet samples at %0t: en %b", $time, en);
    end
    clocks(2 * 256 * 16);
    #(Period / 4) check("held at one", 3'b001, 2'b01);

    // forced modes bypass the count
    foreach (mode_list[i]) begin
      @(negedge clk) mode = mode_list[i];
      #(Period / 4) check("forced mode", ref_en(1, mode), ref_tap(ref_count, ref_cycle));
    end
    @(negedge clk) mode = 2'b00;

    // seeded random stretches of loud, quiet and mixed input, with mode changes and resets
    repeat (400) begin
      automatic int kind = $urandom_range(0, 9);
      automatic int length = $urandom_range(16, 6000);
      repeat (length) begin
        @(negedge clk);
        #($urandom_range(1, Period / 4));
        case (kind)
          0, 1, 2: above = $urandom_range(0, 99) < 90;
          3, 4, 5: above = $urandom_range(0, 999) < 2;
          6, 7:    above = 1'($urandom_range(0, 1));
          default: above = 1'b0;
        endcase
      end
      if ($urandom_range(0, 19) == 0) mode = 2'($urandom_range(0, 3));
      else if (mode != 2'b00 && $urandom_range(0, 3) == 0) mode = 2'b00;
      if ($urandom_range(0, 29) == 0) pulse_reset($urandom_range(1, Period / 5));
    end

    $display("checks = %0d", checks);
    $display("steps_up = %0d", steps_up);
    $display("steps_down = %0d", steps_down);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
