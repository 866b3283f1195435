// ----------------------------------------------------------------------------
// ctrl_tb.sv              self-checking bench of the sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Sequence levels
// ----------------------------------------------------------------------------

package ctrl_tb_levels;
  localparam int CODES = 0;
  localparam int BIAS  = 1;
  localparam int SEG_A = 2;
  localparam int SEG_B = 3;
  localparam int READY = 4;
endpackage

// ----------------------------------------------------------------------------
// Checker of one sequencer and its model
// ----------------------------------------------------------------------------

module ctrl_check (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tx_en,
  input  logic       range_hi,
  input  logic       sample_clk,
  input  logic       bias_en,
  input  logic [1:0] seg_en,
  input  logic [2:0] dbank,
  input  logic [1:0] pbank,
  input  logic       ready,
  input  logic [2:0] dbank_hi,
  input  logic [1:0] pbank_hi,
  input  logic [2:0] dbank_lo,
  input  logic [1:0] pbank_lo,
  input  real        gain_hi,
  input  real        gain_lo,
  input  real        in_i,
  input  real        in_q
);

  import ctrl_tb_levels::*;

  // Sequence waits in clock cycles
  localparam int  BIAS_WAIT      = 16;
  localparam int  SEGMENT_WAIT   = 4;
  localparam int  READY_WAIT     = 8;

  // Reactions to tx_en lag by up to three clock edges in the synchroniser,
  // so the direction checks start four samples after a change. The code step
  // and the way down have no set waits and are only bounded, by 40 cycles.
  localparam int  SYNC_SAMPLES   = 4;
  localparam int  SETTLE_SAMPLES = 40;
  localparam real GAIN_TOLERANCE = 0.02;
  localparam int  SHOWN_FAILURES = 20;

  int      checks   = 0;
  int      failures = 0;
  int      cycle    = 0;

  bit      expect_hi;
  bit      tx_last;
  int      tx_steady;
  realtime tx_changed = 0;

  logic [4:0] level, level_last, rises, falls;
  logic [4:0] banks, banks_last, codes;
  int         rise_cycle [5];
  realtime    rise_time  [5];

  real  out_i, out_q;
  logic ready_sampled;

  dievra_model model (
    .clk      (sample_clk),
    .range_hi (seg_en[1]),
    .ready    (ready),
    .in_i     (in_i),
    .in_q     (in_q),
    .out_i    (out_i),
    .out_q    (out_q)
  );

  // --------------------------------------------------------------------------
  // Check counting
  // --------------------------------------------------------------------------

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      if (failures <= SHOWN_FAILURES)
        $display("ctrl_tb: FAIL %m at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic int steps_changed(input logic [4:0] change);
    steps_changed = 0;
    for (int step = 0; step < 5; step++)
      steps_changed += change[step];
  endfunction

  task automatic forget_steps();
    for (int step = 0; step < 5; step++) begin
      rise_cycle[step] = -1;
      rise_time[step]  = 0;
    end
  endtask

  // Wait of one step up, exact unless tx_en moved since the step before
  task automatic check_wait(input int previous, input int cycles, input string what);
    int gap;
    if (rise_cycle[previous] < 0) begin
      check(1'b0, $sformatf("%s without the step before", what));
    end else begin
      gap = cycle - rise_cycle[previous];
      if (tx_changed < rise_time[previous])
        check(gap == cycles, $sformatf("%s after %0d cycles, not %0d", what, gap, cycles));
      else
        check(gap >= cycles, $sformatf("%s after %0d cycles, fewer than %0d", what, gap, cycles));
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence checks, sampled on the falling clock edge
  // --------------------------------------------------------------------------

  initial forget_steps();

  always @(posedge clk) cycle = cycle + 1;

  always @(tx_en) tx_changed = $realtime;

  // Reset must clear the outputs at once, not at the next clock edge
  always @(negedge rst_n) begin
    #1;
    check({bias_en, seg_en, dbank, pbank, ready} === '0, "outputs not cleared by reset");
  end

  always @(negedge clk) begin
    banks = {dbank, pbank};
    level = {ready, seg_en[1], seg_en[0], bias_en, banks != 5'd0};

    if (rst_n !== 1'b1) begin
      check({bias_en, seg_en, dbank, pbank, ready} === '0, "outputs not low in reset");
      forget_steps();
      expect_hi  = range_hi;
      tx_last    = tx_en;
      tx_steady  = 0;
      level_last = '0;
      banks_last = '0;
    end else begin
      // The range may follow the pin only while the driver is off
      if (level == '0)
        expect_hi = range_hi;
      codes = expect_hi ? {dbank_hi, pbank_hi} : {dbank_lo, pbank_lo};

      if (tx_en === tx_last) begin
        tx_steady = tx_steady + 1;
      end else begin
        tx_steady = 1;
        tx_last   = tx_en;
      end

      rises = level & ~level_last;
      falls = ~level & level_last;

      // Order, range and codes
      check(!(seg_en[0] && !bias_en) && !(seg_en[1] && !seg_en[0]) && !(ready && !seg_en[0])
            && !(ready && expect_hi && !seg_en[1]), "enables out of order");
      check(!seg_en[1] || expect_hi, "segment B on in the low range");
      if (level[4:1] != '0)
        check(banks == codes, $sformatf("bank codes %b with the stage on, not %b", banks, codes));
      else
        check(banks == '0 || banks == codes, $sformatf("bank codes %b, not 0 or %b", banks, codes));
      if (level[4:1] != '0 || level_last[4:1] != '0)
        check(banks == banks_last, "bank codes moved with the stage on");
      check(steps_changed(level ^ level_last) <= 1, "two steps on one clock edge");

      // Direction
      if (tx_steady >= SYNC_SAMPLES) begin
        if (tx_en) begin
          check(falls == '0, "step undone with tx_en high");
        end else begin
          check(rises == '0, "step taken with tx_en low");
          check(!ready, "ready with tx_en low");
        end
      end

      // Whole sequence within its bound
      if (tx_steady == SETTLE_SAMPLES) begin
        if (tx_en)
          check(ready && seg_en[0] && bias_en && seg_en[1] == expect_hi && banks == codes,
                "sequence not complete");
        else
          check(level == '0, "driver not off");
      end

      // Waits of the way up
      if (rises[BIAS])
        check(banks_last == codes, "bias_en before the bank codes");
      if (rises[SEG_A])
        check_wait(BIAS, BIAS_WAIT, "segment A");
      if (rises[SEG_B])
        check_wait(SEG_A, SEGMENT_WAIT, "segment B");
      if (rises[READY])
        check_wait(expect_hi ? SEG_B : SEG_A, READY_WAIT, "ready");

      for (int step = 0; step < 5; step++) begin
        if (rises[step]) begin
          rise_cycle[step] = cycle;
          rise_time[step]  = $realtime;
        end
      end

      level_last = level;
      banks_last = banks;
    end
  end

  // --------------------------------------------------------------------------
  // Model output
  // --------------------------------------------------------------------------

  always @(posedge sample_clk) ready_sampled = ready;

  always @(negedge sample_clk) begin
    real gain, expected;
    if (ready_sampled === 1'b1) begin
      gain     = $sqrt(out_i * out_i + out_q * out_q) / $sqrt(in_i * in_i + in_q * in_q);
      expected = expect_hi ? gain_hi : gain_lo;
      check(gain >= expected * (1.0 - GAIN_TOLERANCE) && gain <= expected * (1.0 + GAIN_TOLERANCE),
            $sformatf("model gain %0.4f, not %0.4f", gain, expected));
    end else begin
      check(out_i == 0.0 && out_q == 0.0, "model output not 0 while ready is low");
    end
  end

endmodule

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

module ctrl_tb;

  import ctrl_tb_levels::*;

  localparam realtime CLOCK_NS  = 31.25;
  localparam realtime SAMPLE_NS = 10.0;
  localparam int      LIMIT     = 60;

  // Second instance with codes that set every bit and differ between ranges
  localparam logic [2:0] CODED_DBANK_HI = 3'b101;
  localparam logic [1:0] CODED_PBANK_HI = 2'b10;
  localparam logic [2:0] CODED_DBANK_LO = 3'b010;
  localparam logic [1:0] CODED_PBANK_LO = 2'b01;

  logic clk        = 1'b0;
  logic sample_clk = 1'b0;
  logic rst_n      = 1'b0;
  logic tx_en      = 1'b0;
  logic range_hi   = 1'b1;

  // Envelope of 0.22 mV peak, far below compression
  real in_i = 0.0002;
  real in_q = 0.0001;

  real gain_hi, gain_lo;
  int  checks   = 0;
  int  failures = 0;

  logic       bias_en, coded_bias_en;
  logic [1:0] seg_en, coded_seg_en;
  logic [2:0] dbank, coded_dbank;
  logic [1:0] pbank, coded_pbank;
  logic       ready, coded_ready;

  always #(CLOCK_NS / 2) clk = ~clk;

  // Sample edges fall on whole nanoseconds and clock edges never do, so no
  // one reads ready in the time step in which it moves
  initial begin
    #3;
    forever #(SAMPLE_NS / 2) sample_clk = ~sample_clk;
  end

  // --------------------------------------------------------------------------
  // Sequencers and checkers
  // --------------------------------------------------------------------------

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

  dievra_ctrl #(
    .DBANK_HI (CODED_DBANK_HI),
    .PBANK_HI (CODED_PBANK_HI),
    .DBANK_LO (CODED_DBANK_LO),
    .PBANK_LO (CODED_PBANK_LO)
  ) coded (
    .clk      (clk),
    .rst_n    (rst_n),
    .tx_en    (tx_en),
    .range_hi (range_hi),
    .bias_en  (coded_bias_en),
    .seg_en   (coded_seg_en),
    .dbank    (coded_dbank),
    .pbank    (coded_pbank),
    .ready    (coded_ready)
  );

  ctrl_check check_dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .tx_en      (tx_en),
    .range_hi   (range_hi),
    .sample_clk (sample_clk),
    .bias_en    (bias_en),
    .seg_en     (seg_en),
    .dbank      (dbank),
    .pbank      (pbank),
    .ready      (ready),
    .dbank_hi   (dut.DBANK_HI),
    .pbank_hi   (dut.PBANK_HI),
    .dbank_lo   (dut.DBANK_LO),
    .pbank_lo   (dut.PBANK_LO),
    .gain_hi    (gain_hi),
    .gain_lo    (gain_lo),
    .in_i       (in_i),
    .in_q       (in_q)
  );

  ctrl_check check_coded (
    .clk        (clk),
    .rst_n      (rst_n),
    .tx_en      (tx_en),
    .range_hi   (range_hi),
    .sample_clk (sample_clk),
    .bias_en    (coded_bias_en),
    .seg_en     (coded_seg_en),
    .dbank      (coded_dbank),
    .pbank      (coded_pbank),
    .ready      (coded_ready),
    .dbank_hi   (coded.DBANK_HI),
    .pbank_hi   (coded.PBANK_HI),
    .dbank_lo   (coded.DBANK_LO),
    .pbank_lo   (coded.PBANK_LO),
    .gain_hi    (gain_hi),
    .gain_lo    (gain_lo),
    .in_i       (in_i),
    .in_q       (in_q)
  );

  // --------------------------------------------------------------------------
  // Model gains from the parameter file
  // --------------------------------------------------------------------------

  initial begin
    string file_name, line, range_name, key;
    int    fd, found;
    real   value;

    file_name = "model/params_tt.txt";
    void'($value$plusargs("model_params=%s", file_name));
    fd = $fopen(file_name, "r");
    if (fd == 0) begin
      $display("ctrl_tb: error: cannot open %s", file_name);
      $fatal(1);
    end
    found = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s %s %f", range_name, key, value) != 3) continue;
      if (key != "gain") continue;
      if (range_name == "hi") begin
        gain_hi = value;
        found   = found | 1;
      end else if (range_name == "lo") begin
        gain_lo = value;
        found   = found | 2;
      end
    end
    $fclose(fd);
    if (found != 3) begin
      $display("ctrl_tb: error: %s lacks the gain of a range", file_name);
      $fatal(1);
    end
  end

  // --------------------------------------------------------------------------
  // Stimulus helpers
  // --------------------------------------------------------------------------

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("ctrl_tb: FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic string step_name(input int step);
    case (step)
      CODES:   step_name = "codes";
      BIAS:    step_name = "bias_en";
      SEG_A:   step_name = "segment A";
      SEG_B:   step_name = "segment B";
      default: step_name = "ready";
    endcase
  endfunction

  function automatic bit step_on(input int step);
    case (step)
      CODES:   step_on = {coded_dbank, coded_pbank} != '0;
      BIAS:    step_on = coded_bias_en;
      SEG_A:   step_on = coded_seg_en[0];
      SEG_B:   step_on = coded_seg_en[1];
      default: step_on = coded_ready;
    endcase
  endfunction

  // Inputs move 7 ns after a rising edge, clear of both clock edges
  task automatic idle(input int cycles);
    repeat (cycles) @(posedge clk);
    #7;
  endtask

  task automatic await(input int step, input bit value);
    int waited;
    waited = 0;
    while (step_on(step) !== value && waited < LIMIT) begin
      idle(1);
      waited = waited + 1;
    end
    check(step_on(step) === value, $sformatf("%s never went to %0d", step_name(step), value));
  endtask

  // Both sequencers settled on in the range given
  task automatic expect_on(input bit high);
    check(ready && seg_en[0] && bias_en && seg_en[1] == high
          && {dbank, pbank} == (high ? {dut.DBANK_HI, dut.PBANK_HI} : {dut.DBANK_LO, dut.PBANK_LO}),
          $sformatf("product codes not settled in range_hi %0d", high));
    check(coded_ready && coded_seg_en[0] && coded_bias_en && coded_seg_en[1] == high
          && {coded_dbank, coded_pbank} == (high ? {CODED_DBANK_HI, CODED_PBANK_HI}
                                                  : {CODED_DBANK_LO, CODED_PBANK_LO}),
          $sformatf("test codes not settled in range_hi %0d", high));
  endtask

  task automatic expect_off();
    check({bias_en, seg_en, dbank, pbank, ready} == '0, "product instance not off");
    check({coded_bias_en, coded_seg_en, coded_dbank, coded_pbank, coded_ready} == '0,
          "test-code instance not off");
  endtask

  task automatic power_up(input bit high);
    tx_en = 1'b1;
    await(READY, 1'b1);
    idle(12);
    expect_on(high);
  endtask

  task automatic power_down();
    tx_en = 1'b0;
    await(CODES, 1'b0);
    idle(6);
    expect_off();
  endtask

  // --------------------------------------------------------------------------
  // Sequences
  // --------------------------------------------------------------------------

  int wait_cycles;

  initial begin
    // Power-on reset
    idle(4);
    rst_n = 1'b1;
    idle(8);

    // Power-up and power-down in each range
    for (int high = 1; high >= 0; high--) begin
      range_hi = high;
      idle(6);
      power_up(high);
      idle(20);
      power_down();
    end

    // tx_en falling during each wait of the way up: codes, 16, 4 and 8
    for (int high = 1; high >= 0; high--) begin
      range_hi = high;
      idle(6);

      tx_en = 1'b1;
      await(CODES, 1'b1);
      power_down();

      for (int step = BIAS; step <= SEG_B; step++) begin
        if (step == SEG_B && !high) continue;
        wait_cycles = (step == BIAS) ? 16 : (step == SEG_A && high) ? 4 : 8;
        for (int offset = 1; offset < wait_cycles; offset++) begin
          tx_en = 1'b1;
          await(step, 1'b1);
          idle(offset);
          power_down();
        end
      end
    end

    // tx_en rising again during each step of the way down
    for (int high = 1; high >= 0; high--) begin
      range_hi = high;
      idle(6);
      for (int step = READY; step >= CODES; step--) begin
        if (step == SEG_B && !high) continue;
        for (int offset = 0; offset < 4; offset++) begin
          power_up(high);
          tx_en = 1'b0;
          await(step, 1'b0);
          idle(offset);
          power_up(high);
          power_down();
        end
      end
    end

    // range_hi moved while on, and on the way up and down
    range_hi = 1'b1;
    idle(6);
    power_up(1'b1);
    repeat (3) begin
      range_hi = ~range_hi;
      idle(20);
    end
    expect_on(1'b1);
    tx_en = 1'b0;
    await(READY, 1'b0);
    range_hi = 1'b1;
    await(SEG_A, 1'b0);
    range_hi = 1'b0;
    power_down();

    tx_en = 1'b1;
    await(BIAS, 1'b1);
    range_hi = 1'b1;
    await(SEG_A, 1'b1);
    range_hi = 1'b0;
    idle(2);
    range_hi = 1'b1;
    await(READY, 1'b1);
    idle(12);
    expect_on(1'b0);
    power_down();

    power_up(1'b1);
    power_down();

    // Reset in each step of the way up and down
    for (int high = 1; high >= 0; high--) begin
      range_hi = high;
      idle(6);
      for (int step = CODES; step <= READY; step++) begin
        if (step == SEG_B && !high) continue;

        // tx_en held through reset, so the sequence starts over
        tx_en = 1'b1;
        await(step, 1'b1);
        idle(1);
        rst_n = 1'b0;
        idle(3);
        expect_off();
        rst_n = 1'b1;
        await(READY, 1'b1);
        idle(12);
        expect_on(high);

        // Reset on the way down, range moved while in reset
        tx_en = 1'b0;
        await(step, 1'b0);
        rst_n = 1'b0;
        idle(1);
        range_hi = ~range_hi;
        idle(2);
        rst_n = 1'b1;
        idle(6);
        expect_off();
        power_up(!high);
        power_down();
        range_hi = high;
        idle(6);
      end
    end

    // Reset released with tx_en high in the other range
    range_hi = 1'b1;
    rst_n    = 1'b0;
    idle(2);
    tx_en    = 1'b1;
    range_hi = 1'b0;
    idle(2);
    rst_n    = 1'b1;
    await(READY, 1'b1);
    idle(12);
    expect_on(1'b0);
    power_down();

    idle(10);
    $display("checks = %0d", checks + check_dut.checks + check_coded.checks);
    $display("failures = %0d", failures + check_dut.failures + check_coded.failures);
    $finish;
  end

endmodule
