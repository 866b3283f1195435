// ----------------------------------------------------------------------------
// model_tb.sv               envelope file through the driver model
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module model_tb;

  logic clk      = 1'b0;
  logic range_hi = 1'b1;
  logic ready    = 1'b1;
  real  in_i     = 0.0;
  real  in_q     = 0.0;
  real  out_i, out_q;

  dievra_model model (
    .clk      (clk),
    .range_hi (range_hi),
    .ready    (ready),
    .in_i     (in_i),
    .in_q     (in_q),
    .out_i    (out_i),
    .out_q    (out_q)
  );

  // --------------------------------------------------------------------------
  // Run settings
  // --------------------------------------------------------------------------

  string stimulus_name, response_name;
  real   period_ns;
  int    range_value;

  initial begin
    int  stimulus, response, fields, count;
    real sample_i, sample_q;

    if (!$value$plusargs("stimulus=%s", stimulus_name) ||
        !$value$plusargs("response=%s", response_name) ||
        !$value$plusargs("period_ns=%f", period_ns) ||
        !$value$plusargs("range_hi=%d", range_value)) begin
      $display("model_tb: error: +stimulus, +response, +period_ns and +range_hi are required");
      $fatal(1);
    end
    range_hi = (range_value != 0);

    stimulus = $fopen(stimulus_name, "r");
    response = $fopen(response_name, "w");
    if (stimulus == 0 || response == 0) begin
      $display("model_tb: error: cannot open %s or %s", stimulus_name, response_name);
      $fatal(1);
    end

    // ------------------------------------------------------------------------
    // One sample a clock
    // ------------------------------------------------------------------------

    // The model registers its output on the rising edge, so the response of
    // sample n is read half a period later.
    count = 0;
    while (1) begin
      fields = $fscanf(stimulus, "%f %f\n", sample_i, sample_q);
      if (fields == -1) break;
      if (fields != 2) begin
        $display("model_tb: error: unread stimulus line %0d", count + 1);
        $fatal(1);
      end
      in_i = sample_i;
      in_q = sample_q;
      #(period_ns / 2.0) clk = 1'b1;
      #(period_ns / 2.0) clk = 1'b0;
      $fdisplay(response, "%.9e %.9e", out_i, out_q);
      count = count + 1;
    end

    $fclose(stimulus);
    $fclose(response);
    if (count == 0) begin
      $display("model_tb: error: %s holds no samples", stimulus_name);
      $fatal(1);
    end
    $display("samples = %0d", count);
    $finish;
  end

endmodule
