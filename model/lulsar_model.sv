// lulsar real-number model

`timescale 1ns / 1ps

module lulsar_model (
  input  real               VINP,
  input  real               VINN,
  input  logic              SAMPLE,
  input  logic              COMPCLK,
  input  logic [8:0]        DACP,
  input  logic [8:0]        DACN,
  input  logic signed [5:0] TRIM,
  output logic              OUTP,
  output logic              OUTN
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam int  CM_POINTS = 5;

  // Parameters, nominal until a file from the block runs replaces them
  real vref = 1.0;
  real cap_p [9];                  // bit 0 to 8, fF
  real cap_n [9];
  real cap_pd = 14.0;              // dummy unit, bottom plate at VREF
  real cap_nd = 14.0;
  real par_p  = 0.0;               // top-plate parasitic to ground, fF
  real par_n  = 0.0;
  real cm_point     [CM_POINTS] = '{0.5, 0.25, 0.125, 0.0625, 0.0};
  real offset_table [CM_POINTS] = '{0.0, 0.0, 0.0, 0.0, 0.0};   // mV at word_held
  int  word_held    = 0;
  real trim_step_mv = 0.4;
  real noise_mv     = 0.0;         // input-referred rms a decision, estimate from .noise
  real temp_c       = 27.0;
  real resolve_ns   = 60.0;
  int  ktc_enabled  = 0;
  int  seed         = 1;
  real total_p;                    // whole top plate, fF
  real total_n;

  initial begin
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      cap_p[bit_index] = 14.0 * (1 << bit_index);
      cap_n[bit_index] = 14.0 * (1 << bit_index);
    end
    load_parameters();
    void'($value$plusargs("seed=%d", seed));
    total_p = top_capacitance(1'b1);
    total_n = top_capacitance(1'b0);
    OUTP = 1'b0;
    OUTN = 1'b1;
  end

  // Read "name value" lines named by +model_params=FILE
  task automatic load_parameters();
    string path;
    string name;
    real   value;
    int    handle;
    int    index;
    if (!$value$plusargs("model_params=%s", path))
      return;
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "lulsar_model: cannot open %s", path);
    while ($fscanf(handle, "%s %f\n", name, value) == 2) begin
      if (name.substr(0, 4) == "cap_p" && name.len() == 6 && name[5] != "d")
        cap_p[name[5] - "0"] = value;
      else if (name.substr(0, 4) == "cap_n" && name.len() == 6 && name[5] != "d")
        cap_n[name[5] - "0"] = value;
      else if (name.substr(0, 5) == "offset" && name.len() == 10) begin
        index = name[9] - "0";
        if (index < 0 || index >= CM_POINTS)
          $fatal(1, "lulsar_model: no common mode point %s", name);
        offset_table[index] = value;
      end else
        case (name)
          "vref":         vref         = value;
          "cap_pd":       cap_pd       = value;
          "cap_nd":       cap_nd       = value;
          "par_p":        par_p        = value;
          "par_n":        par_n        = value;
          "word_held":    word_held    = $rtoi(value);
          "trim_step_mv": trim_step_mv = value;
          "noise_mv":     noise_mv     = value;
          "temp_c":       temp_c       = value;
          "resolve_ns":   resolve_ns   = value;
          "ktc_enabled":  ktc_enabled  = $rtoi(value);
          "seed":         seed         = $rtoi(value);
          default:        $fatal(1, "lulsar_model: unknown parameter %s", name);
        endcase
    end
    if (!$feof(handle))
      $fatal(1, "lulsar_model: unreadable line in %s after %s", path, name);
    $fclose(handle);
  endtask

  // Draw a unit normal from the model's own seed
  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Capacitance of one bit on one side (P is 1), fF
  function automatic real bit_capacitance(input bit positive, input int bit_index);
    return positive ? cap_p[bit_index] : cap_n[bit_index];
  endfunction

  // Total capacitance on one top plate, fF
  function automatic real top_capacitance(input bit positive);
    real total;
    total = positive ? cap_pd + par_p : cap_nd + par_n;
    for (int bit_index = 0; bit_index < 9; bit_index++)
      total += bit_capacitance(positive, bit_index);
    return total;
  endfunction

  // Top-plate voltage after switching
  // The charge sampled with every bottom plate at VREF is conserved, so each
  // bottom plate moved from VREF to ground lowers the top plate by
  // VREF * C(bit) / C(total), the parasitic included in the total.
  function automatic real top_plate(input bit positive, input real sampled,
                                    input logic [8:0] grounded);
    real level;
    level = sampled;
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if (grounded[bit_index])
        level -= vref * bit_capacitance(positive, bit_index) / (positive ? total_p : total_n);
    return level;
  endfunction

  // Comparator offset at a common mode and trim word, mV
  // The table is measured at the held word, and each step of the word moves
  // every point by the trim step; between points it is linear, and it is
  // held flat outside 0 to 0.5 V.
  function automatic real offset_mv(input real common_mode, input int word);
    real table_value;
    if (common_mode >= cm_point[0])
      table_value = offset_table[0];
    else if (common_mode <= cm_point[CM_POINTS - 1])
      table_value = offset_table[CM_POINTS - 1];
    else
      for (int k = 0; k < CM_POINTS - 1; k++)
        if (common_mode <= cm_point[k] && common_mode >= cm_point[k + 1])
          table_value = offset_table[k + 1]
                      + (offset_table[k] - offset_table[k + 1])
                      * (common_mode - cm_point[k + 1]) / (cm_point[k] - cm_point[k + 1]);
    return table_value + trim_step_mv * (word - word_held);
  endfunction

  // Sample the inputs
  // The sampled kT/C noise on each top plate is sqrt(kT/C(total)).
  real sampled_p = 0.5;
  real sampled_n = 0.5;

  always @(negedge SAMPLE) begin
    sampled_p = VINP;
    sampled_n = VINN;
    if (ktc_enabled != 0) begin
      sampled_p += gauss() * $sqrt(BOLTZMANN * (temp_c + 273.15)
                                   / (1e-15 * total_p));
      sampled_n += gauss() * $sqrt(BOLTZMANN * (temp_c + 273.15)
                                   / (1e-15 * total_n));
    end
  end

  // Decide when the comparator clock falls
  // The SR latch holds the outputs through the comparator's reset, so they
  // change only resolve_ns after each evaluation starts.
  real top_p;
  real top_n;
  real difference;
  logic high;

  always @(negedge COMPCLK) begin
    top_p = top_plate(1'b1, SAMPLE ? VINP : sampled_p, DACP);
    top_n = top_plate(1'b0, SAMPLE ? VINN : sampled_n, DACN);
    difference = 1e3 * (top_p - top_n) - offset_mv(0.5 * (top_p + top_n), TRIM);
    if (noise_mv > 0.0)
      difference += noise_mv * gauss();
    high = difference > 0.0;
    #(resolve_ns) begin
      OUTP = high;
      OUTN = ~high;
    end
  end

endmodule
