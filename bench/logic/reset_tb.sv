// ----------------------------------------------------------------------------
// reset_tb.sv             unknown outputs of the sequencer under reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

  localparam realtime CLOCK_NS = 31.25;
  localparam int      CYCLES   = 4000;
  localparam int      SEED     = 7411;

  logic clk      = 1'b0;
  logic rst_n    = 1'b1;
  logic tx_en    = 1'bx;
  logic range_hi = 1'bx;

  logic       bias_en;
  logic [1:0] seg_en;
  logic [2:0] dbank;
  logic [1:0] pbank;
  logic       ready;

  int  seed     = SEED;
  int  unknowns = 0;
  int  edges    = 0;
  int  resets   = 0;
  int  readies  = 0;
  bit  armed    = 1'b0;

  always #(CLOCK_NS / 2) clk = ~clk;

  dievra_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .tx_en    (tx_en),
    .range_hi (range_hi),
    .bias_en  (bias_en),
    .seg_en   (seg_en),
    .dbank    (dbank),
    .pbank    (pbank),
    .ready    (ready)
  );

  // --------------------------------------------------------------------------
  // Unknown outputs at every clock edge
  // --------------------------------------------------------------------------

  always @(negedge rst_n) resets = resets + 1;

  always @(posedge ready) readies = readies + 1;

  always @(posedge clk or negedge clk) begin
    if (resets > 0)
      armed = 1'b1;
    if (armed) begin
      edges = edges + 1;
      if ($isunknown(bias_en)) unknowns = unknowns + 1;
      if ($isunknown(seg_en))  unknowns = unknowns + 1;
      if ($isunknown(dbank))   unknowns = unknowns + 1;
      if ($isunknown(pbank))   unknowns = unknowns + 1;
      if ($isunknown(ready))   unknowns = unknowns + 1;
      if ($isunknown({bias_en, seg_en, dbank, pbank, ready}) && unknowns <= 20)
        $display("reset_tb: unknown output at %0.3f ns: bias_en %b seg_en %b dbank %b pbank %b ready %b",
                 $realtime, bias_en, seg_en, dbank, pbank, ready);
    end
  end

  // --------------------------------------------------------------------------
  // Random inputs and reset pulses
  // --------------------------------------------------------------------------

  function automatic int pick(input int count);
    pick = $unsigned($random(seed)) % count;
  endfunction

  // Delay in picoseconds, so that inputs also move on and near clock edges
  task automatic pause(input int cycles_most);
    #((pick(cycles_most * 31250) + 1) * 1ps);
  endtask

  initial begin
    // Outputs and inputs unknown until the first reset
    #(3 * CLOCK_NS + 4.0);
    rst_n = 1'b0;
    #(2 * CLOCK_NS);
    tx_en    = 1'b0;
    range_hi = 1'b1;
    pause(3);
    rst_n = 1'b1;

    while ($realtime < CYCLES * CLOCK_NS) begin
      pause(40);
      case (pick(10))
        0, 1, 2, 3, 4: tx_en = ~tx_en;
        5, 6, 7:       range_hi = ~range_hi;
        default: begin
          rst_n = 1'b0;
          pause(3);
          rst_n = 1'b1;
        end
      endcase
    end

    $display("edges = %0d", edges);
    $display("resets = %0d", resets);
    $display("readies = %0d", readies);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
