// ----------------------------------------------------------------------------
// dievra_model.sv           real-number envelope model of the driver
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

// Envelopes are complex peak voltages: in_* is the wave that the source
// delivers into a matched 50 ohm input, out_* the voltage on the 50 ohm load.
module dievra_model #(
  parameter string PARAMS = "model/params_tt.txt"
) (
  input  logic clk,
  input  logic range_hi,
  input  logic ready,
  input  real  in_i,
  input  real  in_q,
  output real  out_i,
  output real  out_q
);

  // --------------------------------------------------------------------------
  // Parameter sets, indexed by range_hi
  // --------------------------------------------------------------------------

  real gain     [2];   // small-signal voltage gain, V/V
  real sat      [2];   // Rapp saturation amplitude at the output, V
  real smooth   [2];   // Rapp smoothness p
  real pm_alpha [2];   // Saleh AM-PM, rad/V^2
  real pm_beta  [2];   // Saleh AM-PM, 1/V^2
  real tau_ns   [2];   // bias network time constant
  real memory   [2];   // gain change per V^2 of unsettled bias, 1/V^2

  string     file_name;
  bit [13:0] loaded = '0;

  // --------------------------------------------------------------------------
  // Parameter file
  // --------------------------------------------------------------------------

  // Lines hold "range key value"; # starts a comment. Every key of both
  // ranges must be present, because a zero gain or time constant would pass
  // unnoticed.
  task automatic set_key(input string range_name, input string key, input real value);
    int index;
    if (range_name == "hi") index = 1;
    else if (range_name == "lo") index = 0;
    else begin
      $display("dievra_model: error: unknown range %s in %s", range_name, file_name);
      $fatal(1);
    end
    if      (key == "gain")     begin gain[index]     = value; loaded[7*index + 0] = 1'b1; end
    else if (key == "sat")      begin sat[index]      = value; loaded[7*index + 1] = 1'b1; end
    else if (key == "smooth")   begin smooth[index]   = value; loaded[7*index + 2] = 1'b1; end
    else if (key == "pm_alpha") begin pm_alpha[index] = value; loaded[7*index + 3] = 1'b1; end
    else if (key == "pm_beta")  begin pm_beta[index]  = value; loaded[7*index + 4] = 1'b1; end
    else if (key == "tau_ns")   begin tau_ns[index]   = value; loaded[7*index + 5] = 1'b1; end
    else if (key == "memory")   begin memory[index]   = value; loaded[7*index + 6] = 1'b1; end
    else begin
      $display("dievra_model: error: unknown key %s in %s", key, file_name);
      $fatal(1);
    end
  endtask

  initial begin
    int    fd, fields;
    string line, range_name, key;
    real   value;

    file_name = PARAMS;
    void'($value$plusargs("model_params=%s", file_name));
    fd = $fopen(file_name, "r");
    if (fd == 0) begin
      $display("dievra_model: error: cannot open %s", file_name);
      $fatal(1);
    end
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%s %s %f", range_name, key, value);
      if (fields != 3) begin
        $display("dievra_model: error: unread line in %s: %s", file_name, line);
        $fatal(1);
      end
      set_key(range_name, key, value);
    end
    $fclose(fd);
    if (loaded != '1 || gain[0] <= 0.0 || gain[1] <= 0.0 || tau_ns[0] <= 0.0 || tau_ns[1] <= 0.0) begin
      $display("dievra_model: error: %s misses parameters (loaded %b)", file_name, loaded);
      $fatal(1);
    end
  end

  // --------------------------------------------------------------------------
  // Curves
  // --------------------------------------------------------------------------

  // AM-AM, Rapp
  function automatic real am_am(input int index, input real r);
    real linear;
    linear = gain[index] * r;
    return linear / ((1.0 + (linear / sat[index]) ** (2.0 * smooth[index]))
                     ** (1.0 / (2.0 * smooth[index])));
  endfunction

  // AM-PM, Saleh
  function automatic real am_pm(input int index, input real r);
    return pm_alpha[index] * r * r / (1.0 + pm_beta[index] * r * r);
  endfunction

  // --------------------------------------------------------------------------
  // Envelope step
  // --------------------------------------------------------------------------

  // The bias state follows the envelope power through the bias network's
  // first-order response. In steady state it equals r^2 and the output sits
  // on the static curves, which the power sweep measures. The update is exact
  // for power that moves linearly between samples, so the lag stays right
  // when the sample interval is not short against tau.
  real bias_state = 0.0;
  real last_power = 0.0;
  real last_ns    = 0.0;

  always @(posedge clk) begin
    int  index;
    real r, power, interval, decay, amplitude, phase;

    index = range_hi ? 1 : 0;
    r     = $sqrt(in_i * in_i + in_q * in_q);
    power = r * r;

    interval = $realtime - last_ns;
    decay    = $exp(-interval / tau_ns[index]);
    if (interval > 0.0)
      bias_state = decay * bias_state + (1.0 - decay) * last_power
                 + (power - last_power) * (1.0 - tau_ns[index] / interval * (1.0 - decay));
    last_power = power;
    last_ns    = $realtime;

    amplitude = am_am(index, r) * (1.0 + memory[index] * (bias_state - power));
    phase     = $atan2(in_q, in_i) + am_pm(index, r);

    if (ready) begin
      out_i <= amplitude * $cos(phase);
      out_q <= amplitude * $sin(phase);
    end else begin
      out_i <= 0.0;
      out_q <= 0.0;
    end
  end

endmodule
