// ----------------------------------------------------------------------------
// ctrl.sv                 Dievra enable and bank-code sequencer
// ----------------------------------------------------------------------------

module dievra_ctrl #(
  parameter logic [2:0]  DBANK_HI   = 3'd3,
  parameter logic [1:0]  PBANK_HI   = 2'd2,
  parameter logic [2:0]  DBANK_LO   = 3'd3,
  parameter logic [1:0]  PBANK_LO   = 2'd1,
  parameter int unsigned WAIT_CODES = 2,
  parameter int unsigned WAIT_BIAS  = 16,
  parameter int unsigned WAIT_SEG   = 4,
  parameter int unsigned WAIT_READY = 8,
  parameter int unsigned WAIT_OFF   = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tx_en,
  input  logic       range_hi,
  output logic       bias_en,
  output logic [1:0] seg_en,
  output logic [2:0] dbank,
  output logic [1:0] pbank,
  output logic       ready
);

  // --------------------------------------------------------------------------
  // Wait counter sizing
  // --------------------------------------------------------------------------

  function automatic int unsigned largest(input int unsigned a, input int unsigned b);
    return (a > b) ? a : b;
  endfunction

  localparam int unsigned WAIT_MAX =
      largest(largest(largest(WAIT_CODES, WAIT_BIAS), largest(WAIT_SEG, WAIT_READY)), WAIT_OFF);
  localparam int unsigned COUNT_WIDTH = (WAIT_MAX > 2) ? $clog2(WAIT_MAX) : 1;

  logic [COUNT_WIDTH-1:0] count, elapsed;

  // --------------------------------------------------------------------------
  // Sequence state
  // --------------------------------------------------------------------------

  // The state is the set of enables itself, filled from the bottom on the
  // way up and emptied from the top on the way down:
  // codes_on, bias_en, seg_en[0], seg_en[1] (high range only), ready.
  logic              codes_on;
  logic [4:0]        level, level_next, target;
  int unsigned       wait_cycles;

  logic tx_meta, tx_sync, tx_last;
  logic range_meta, range_latched;

  assign level = {ready, seg_en[1], seg_en[0], bias_en, codes_on};

  // --------------------------------------------------------------------------
  // Input synchronisers
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tx_meta    <= 1'b0;
      tx_sync    <= 1'b0;
      tx_last    <= 1'b0;
      range_meta <= 1'b0;
    end else begin
      tx_meta    <= tx_en;
      tx_sync    <= tx_meta;
      tx_last    <= tx_sync;
      range_meta <= range_hi;
    end
  end

  // --------------------------------------------------------------------------
  // Next step and its wait
  // --------------------------------------------------------------------------

  // The direction follows only the synchronised tx_en, so a reversal
  // mid-sequence walks back from wherever the sequence stands. Bank codes
  // move only with codes_on, which is never cleared or set while bias_en or
  // a segment is on.
  always_comb begin
    target      = level;
    wait_cycles = 1;

    if (tx_sync) begin
      if (!codes_on) begin
        target[0] = 1'b1;
      end else if (!bias_en) begin
        target[1]   = 1'b1;
        wait_cycles = WAIT_CODES;
      end else if (!seg_en[0]) begin
        target[2]   = 1'b1;
        wait_cycles = WAIT_BIAS;
      end else if (range_latched && !seg_en[1]) begin
        target[3]   = 1'b1;
        wait_cycles = WAIT_SEG;
      end else if (!ready) begin
        target[4]   = 1'b1;
        wait_cycles = WAIT_READY;
      end
    end else begin
      if (ready) begin
        target[4] = 1'b0;
      end else if (seg_en[1]) begin
        target[3]   = 1'b0;
        wait_cycles = WAIT_OFF;
      end else if (seg_en[0]) begin
        target[2]   = 1'b0;
        wait_cycles = WAIT_OFF;
      end else if (bias_en) begin
        target[1]   = 1'b0;
        wait_cycles = WAIT_OFF;
      end else if (codes_on) begin
        target[0]   = 1'b0;
        wait_cycles = WAIT_OFF;
      end
    end
  end

  // A change of direction restarts the wait of the current step.
  assign elapsed = (tx_sync == tx_last) ? count : '0;

  assign level_next = (int'(elapsed) + 1 >= wait_cycles) ? target : level;

  // --------------------------------------------------------------------------
  // State, codes and wait counter
  // --------------------------------------------------------------------------

  // The codes are registered from the next state, so they change on the same
  // clock edge as codes_on and never glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      codes_on      <= 1'b0;
      bias_en       <= 1'b0;
      seg_en        <= 2'b00;
      ready         <= 1'b0;
      dbank         <= 3'd0;
      pbank         <= 2'd0;
      range_latched <= 1'b0;
      count         <= '0;
    end else begin
      {ready, seg_en[1], seg_en[0], bias_en, codes_on} <= level_next;

      if (!level_next[0]) begin
        dbank <= 3'd0;
        pbank <= 2'd0;
      end else begin
        dbank <= range_latched ? DBANK_HI : DBANK_LO;
        pbank <= range_latched ? PBANK_HI : PBANK_LO;
      end

      if (!codes_on && !tx_sync)
        range_latched <= range_meta;

      // The count wraps in the two resting levels, where nothing waits on it.
      count <= (level_next != level) ? '0 : elapsed + 1'b1;
    end
  end

endmodule
