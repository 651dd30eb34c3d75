// Reset stretch and trim register of invox-ladder. rst_n from the codec's power-on reset
// asserts int_rst at once, through the asynchronous clear of its synchroniser, and int_rst is
// released on the clock 8 periods after the synchronised rst_n rises. The trim pins are
// registered on the same clock, so a new code reaches the DAC in one step, and read 16 in reset.
module ladder_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] trim_in,
  output logic       int_rst,
  output logic [4:0] trim
);

  localparam logic [4:0] TRIM_RESET = 5'd16;
  localparam int STRETCH = 8;

  // rst_n synchroniser, cleared at once
  logic [1:0] sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  logic rst_sync_n;
  assign rst_sync_n = sync[1];

  // release 8 periods after rst_sync_n rises
  logic [2:0] count;
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      count   <= '0;
      int_rst <= 1'b1;
    end else if (int_rst) begin
      count <= count + 3'd1;
      if (count == 3'(STRETCH - 1)) int_rst <= 1'b0;
    end

  // trim code
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) trim <= TRIM_RESET;
    else             trim <= trim_in;

endmodule
