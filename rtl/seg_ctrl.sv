module seg_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       above,
    output logic [1:0] tap,
    output logic [2:0] en
);

  localparam logic [1:0] TapD2 = 2'b00;
  localparam logic [1:0] TapU1 = 2'b01;
  localparam logic [1:0] TapD3 = 2'b10;
  localparam logic [1:0] TapU2 = 2'b11;

  localparam logic [2:0] SamplePhase = 3'd6;
  localparam int unsigned DownSamples = 256;

  logic [1:0] sync;
  logic [3:0] phase;
  logic [1:0] count;
  logic       up_seen;
  logic [7:0] quiet;

  wire up_slot   = ~phase[3];
  wire sampling  = phase[2:0] == SamplePhase;
  wire above_now = sync[1];
  wire can_up    = count != 2'd3;
  wire can_down  = count[1];

  // two-flop synchroniser on the comparator output
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], above};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) phase <= '0;
    else        phase <= phase + 4'd1;

  // segment count with level and time hysteresis
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count   <= 2'd1;
      up_seen <= 1'b0;
      quiet   <= '0;
    end else if (sampling) begin
      if (up_slot && can_up) begin
        if (above_now && up_seen) begin
          count   <= count + 2'd1;
          up_seen <= 1'b0;
          quiet   <= '0;
        end else begin
          up_seen <= above_now;
        end
      end else if (!up_slot && can_down) begin
        if (above_now) begin
          quiet <= '0;
        end else if (quiet == 8'(DownSamples - 1)) begin
          count   <= count - 2'd1;
          up_seen <= 1'b0;
          quiet   <= '0;
        end else begin
          quiet <= quiet + 8'd1;
        end
      end
    end

  // threshold tap of the present slot
  // A count of 0 is never reached after reset. It reads as one segment, so that the co-simulated
  // logic starts at one before its first clock edge applies the reset.
  always_comb begin
    unique case (count)
      2'd2:    tap = up_slot ? TapU2 : TapD2;
      2'd3:    tap = TapD3;
      default: tap = TapU1;
    endcase
  end

  // forced modes bypass the state machine
  always_comb begin
    unique case (mode)
      2'b01:   en = 3'b001;
      2'b10:   en = 3'b011;
      2'b11:   en = 3'b111;
      default: en = count == 2'd3 ? 3'b111 : count == 2'd2 ? 3'b011 : 3'b001;
    endcase
  end

endmodule
