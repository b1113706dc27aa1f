// Real-number model of the DAMFI converter around its product encoder.
`timescale 1ns / 1ps

module damfi_model (
    input  real        vin,
    input  logic       clk,
    input  logic       rst_n,
    output logic [5:0] dout,
    output logic       ovr
);

  localparam real VREFN = 0.6;
  localparam real LSB = 0.8 / 64.0;
  localparam real SOURCE_REFERENCE = 1.0;   // gate level at which a tail carries I_0
  localparam int  TAP_BASE = 16;            // tap_volts[t + TAP_BASE] holds tap t, -16 to 72
  localparam real FULL_SCALE = 0.8;         // V, the step that the residue is measured on
  localparam int  RING_STEP = 25;           // ns between ring updates while the T/H tracks

  // PARAMETERS
  // Written by the model bench from block simulations at the corner; see read_parameters.
  real thermal_voltage, slope_factor, amplitude, tail_g1, tail_g2, ring_ratio;
  real tap_volts [0:88];
  real th_level [0:2];      // V
  real th_tau [0:2];        // ns
  real th_pedestal [0:2];   // LSB, held level at the fine strobe
  real track_delay, fine_delay, coarse_delay;   // ns after the CLK rising edge
  real fine_offset, coarse_offset_low, coarse_offset_high, range_offset;   // V
  real ring_tau [0:7];      // ns
  real residue_tau;         // ns
  real residue_gain_up, residue_gain_down;   // share of the ring levels just after a full-scale step
  real residue_up [0:7];    // V left on each ring signal just after a full-scale step up
  real residue_down [0:7];  // V, the same after a step down

  // STATE
  real  vh;                 // hold capacitor
  real  held;               // level that the comparators see
  real  ring [0:7];         // ring differences at the fine comparator inputs
  real  ring_target [0:7];  // static transfer of the present vh
  real  ring_settled [0:7]; // static transfer at the last ring update
  real  ring_level [0:7];   // ring differences without the residue
  real  residue_gain;       // share by which the slow residue scales the ring
  real  residue [0:7];      // slow residue left on each ring signal
  real  ring_time, ring_vh; // ns and V at the last ring update
  logic ring_started;
  logic tracking;
  logic [7:0] fine, coarse;
  logic range_hi, range_lo;

  damfi_encoder encoder (
      .clk(clk), .rst_n(rst_n), .fine(fine), .coarse(coarse),
      .range_hi(range_hi), .range_lo(range_lo), .dout(dout), .ovr(ovr));

  // PARAMETER FILE
  // One "name index value" line each; every name must be set, and a name that is not known fails.
  string parameter_file;
  initial begin : read_parameters
    integer handle, index, count;
    reg [8*32:1] name;
    real value;
    int seen;
    logic [17:0] residue_seen;
    if (!$value$plusargs("parameters=%s", parameter_file)) parameter_file = "damfi_model.par";
    handle = $fopen(parameter_file, "r");
    if (handle == 0) begin
      $display("damfi_model: cannot open %0s", parameter_file);
      $fatal(1);
    end
    seen = 0;
    for (int t = 0; t <= 88; t++) tap_volts[t] = -1.0;
    for (int m = 0; m < 8; m++) ring_tau[m] = -1.0;
    residue_tau = -1.0;
    residue_seen = '0;
    count = $fscanf(handle, "%s %d %f\n", name, index, value);
    while (count == 3) begin
      seen++;
      case (name)
        "thermal_voltage":    thermal_voltage = value;
        "slope_factor":       slope_factor = value;
        "amplitude_v":        amplitude = value;
        "tail_g1":            tail_g1 = value;
        "tail_g2":            tail_g2 = value;
        "ring_ratio":         ring_ratio = value;
        "tap":                tap_volts[index + TAP_BASE] = value;
        "th_level":           th_level[index] = value;
        "th_tau_ns":          th_tau[index] = value;
        "th_pedestal_lsb":    th_pedestal[index] = value;
        "track_delay_ns":     track_delay = value;
        "fine_delay_ns":      fine_delay = value;
        "coarse_delay_ns":    coarse_delay = value;
        "fine_offset_v":      fine_offset = value;
        "coarse_offset_low_v":  coarse_offset_low = value;
        "coarse_offset_high_v": coarse_offset_high = value;
        "range_offset_v":     range_offset = value;
        "ring_tau_ns":        if (ring_index(index)) ring_tau[index] = value;
        "residue_tau_ns":     residue_tau = value;
        "residue_gain_up":    begin residue_gain_up = value; residue_seen[16] = 1'b1; end
        "residue_gain_down":  begin residue_gain_down = value; residue_seen[17] = 1'b1; end
        "residue_up_v":       if (ring_index(index)) begin
                                residue_up[index] = value;
                                residue_seen[index] = 1'b1;
                              end
        "residue_down_v":     if (ring_index(index)) begin
                                residue_down[index] = value;
                                residue_seen[index + 8] = 1'b1;
                              end
        default: begin
          $display("damfi_model: unknown parameter %0s in %0s", name, parameter_file);
          $fatal(1);
        end
      endcase
      count = $fscanf(handle, "%s %d %f\n", name, index, value);
    end
    if (count != -1) begin
      $display("damfi_model: unreadable line after %0d parameters in %0s", seen, parameter_file);
      $fatal(1);
    end
    $fclose(handle);
    for (int t = -15; t <= 71; t += 2) check_tap(t);
    check_tap(-4);
    for (int t = 4; t <= 68; t += 8) check_tap(t);
    if (slope_factor <= 0.0 || amplitude <= 0.0 || thermal_voltage <= 0.0 || th_tau[0] <= 0.0) begin
      $display("damfi_model: %0s lacks a folder or T/H parameter", parameter_file);
      $fatal(1);
    end
    for (int m = 0; m < 8; m++)
      if (ring_tau[m] <= 0.0) begin
        $display("damfi_model: no time constant for ring signal %0d in %0s", m, parameter_file);
        $fatal(1);
      end
    if (residue_seen != '1 || residue_tau <= 0.0) begin
      $display("damfi_model: %0s lacks a residue parameter", parameter_file);
      $fatal(1);
    end
    ring_matrix();
  end

  function automatic logic ring_index(input int m);
    if (m >= 0 && m < 8) return 1'b1;
    $display("damfi_model: no ring signal %0d in %0s", m, parameter_file);
    $fatal(1);
    return 1'b0;
  endfunction

  task automatic check_tap(input int t);
    if (tap_volts[t + TAP_BASE] < 0.0) begin
      $display("damfi_model: no level for tap %0d in %0s", t, parameter_file);
      $fatal(1);
    end
  endtask

  function automatic real tap(input int t);
    return tap_volts[t + TAP_BASE];
  endfunction

  // Piecewise-linear in the held level across the three characterised levels.
  function automatic real across_range(input real v, input real y0, input real y1, input real y2);
    if (v <= th_level[0]) return y0;
    if (v <= th_level[1]) return y0 + (y1 - y0) * (v - th_level[0]) / (th_level[1] - th_level[0]);
    if (v <= th_level[2]) return y1 + (y2 - y1) * (v - th_level[1]) / (th_level[2] - th_level[1]);
    return y2;
  endfunction

  // FOLDERS
  // A pair in weak inversion splits its tail as tanh((vh - tap) / 2nU_T). Its common source
  // follows the higher gate, and the tail current grows with it as 1 + g1 x + g2 x^2.
  function automatic real folder_output(input int folder, input real v);
    real nut, sum, high, source, x, current;
    int t;
    nut = slope_factor * thermal_voltage;
    sum = 0.0;
    for (int k = -2; k <= 8; k++) begin
      t = 2 * folder + 1 + 8 * k;
      high = (v > tap(t)) ? v : tap(t);
      source = high + nut * $ln($exp((v - high) / nut) + $exp((tap(t) - high) / nut));
      x = source - SOURCE_REFERENCE;
      current = 1.0 + tail_g1 * x + tail_g2 * x * x;
      // an even pair sends its tail to outn once vh is above its tap
      if (k % 2 == 0) sum = sum + current * $tanh((v - tap(t)) / (2.0 * nut));
      else sum = sum - current * $tanh((v - tap(t)) / (2.0 * nut));
    end
    return amplitude * sum;
  endfunction

  // RING
  // Even node 2f carries folder f through R_L, each odd node sits midway between its neighbours,
  // and node m + 8 is the complement of node m:
  //   (1 + r) e_f = d_f + r/2 (e_f+1 + e_f-1)
  // The ring is linear in the folder outputs, so its answer to a unit output of each folder is
  // found once by Gauss-Seidel sweeps, and each transfer is then a 4 x 4 product.
  real ring_columns [0:15];   // e_f for a unit d_g at 4 g + f

  task automatic ring_matrix();
    real e [0:3];
    real up, down;
    for (int g = 0; g < 4; g++) begin
      for (int f = 0; f < 4; f++) e[f] = 0.0;
      for (int sweep = 0; sweep < 200; sweep++)
        for (int f = 0; f < 4; f++) begin
          up = (f < 3) ? e[f + 1] : -e[0];
          down = (f > 0) ? e[f - 1] : -e[3];
          e[f] = (((f == g) ? 1.0 : 0.0) + ring_ratio / 2.0 * (up + down)) / (1.0 + ring_ratio);
        end
      for (int f = 0; f < 4; f++) ring_columns[4 * g + f] = e[f];
    end
  endtask

  task automatic ring_transfer(input real v);
    real d [0:3];
    real e [0:3];
    for (int g = 0; g < 4; g++) d[g] = folder_output(g, v);
    for (int f = 0; f < 4; f++) begin
      e[f] = 0.0;
      for (int g = 0; g < 4; g++) e[f] = e[f] + ring_columns[4 * g + f] * d[g];
    end
    for (int f = 0; f < 4; f++) begin
      ring_target[2 * f] = e[f];
      ring_target[2 * f + 1] = (e[f] + ((f < 3) ? e[f + 1] : -e[0])) / 2.0;
    end
  endtask

  // RING SETTLING
  // Each ring signal follows the static transfer of vh with its own time constant:
  //   tau_m dy_m/dt = s_m(vh) - y_m
  // solved exactly for a transfer that moves linearly between two updates. Every move of vh also
  // adds to the slow residue, a share g of the ring's levels and an offset r_m of each signal,
  // which decay with their own time constant:
  //   g   <- g e^(-dt / tau_r) + k |dvh| / FULL_SCALE,     k = residue_gain_up or _down
  //   r_m <- r_m e^(-dt / tau_r) + k_m |dvh| / FULL_SCALE, k_m = residue_up or residue_down
  // The comparators see (1 + g) y_m + r_m.
  task automatic ring_advance(input real v);
    real span, decay, lag, change;
    if (!ring_started || v != ring_vh) ring_transfer(v);
    if (!ring_started) begin
      ring_started = 1'b1;
      for (int m = 0; m < 8; m++) begin
        ring_settled[m] = ring_target[m];
        ring_level[m] = ring_target[m];
      end
      for (int m = 0; m < 8; m++) residue[m] = 0.0;
      residue_gain = 0.0;
      ring_time = $realtime;
      ring_vh = v;
      return;
    end
    span = $realtime - ring_time;
    for (int m = 0; m < 8; m++) begin
      if (span > 0.0) begin
        decay = $exp(-span / ring_tau[m]);
        lag = (ring_target[m] - ring_settled[m]) * ring_tau[m] / span;
        ring_level[m] = ring_target[m] - lag + (ring_level[m] - ring_settled[m] + lag) * decay;
      end else begin
        ring_level[m] = ring_level[m] + ring_target[m] - ring_settled[m];
      end
      ring_settled[m] = ring_target[m];
    end
    change = v - ring_vh;
    decay = $exp(-span / residue_tau);
    residue_gain = residue_gain * decay
        + ((change > 0.0) ? residue_gain_up * change : -residue_gain_down * change) / FULL_SCALE;
    for (int m = 0; m < 8; m++)
      residue[m] = residue[m] * decay
          + ((change > 0.0) ? residue_up[m] * change : -residue_down[m] * change) / FULL_SCALE;
    ring_time = $realtime;
    ring_vh = v;
  endtask

  // TRACK AND HOLD
  // First order toward vin with the measured time constant, exact for an input that moves
  // linearly over each 1 ns step; the pedestal, as the fine strobe sees it, lands when the switch
  // opens.
  real previous_vin;
  int  tracked;             // ns since the switch closed
  initial begin
    vh = VREFN;
    held = VREFN;
    tracking = 1'b0;
    previous_vin = VREFN;
    ring_started = 1'b0;
    tracked = 0;
    #0.5;
    forever begin
      real tau, slope, decay;
      if (tracking) begin
        if (tracked == 0) ring_advance(vh);
        tau = across_range(vh, th_tau[0], th_tau[1], th_tau[2]);
        slope = vin - previous_vin;
        decay = $exp(-1.0 / tau);
        vh = vin - slope * tau + (vh - previous_vin + slope * tau) * decay;
        tracked++;
        if (tracked % RING_STEP == 0) ring_advance(vh);
      end else begin
        tracked = 0;
      end
      previous_vin = vin;
      #1;
    end
  end

  always @(negedge clk) begin
    tracking = 1'b0;
    held = vh + LSB * across_range(vh, th_pedestal[0], th_pedestal[1], th_pedestal[2]);
    vh = held;
    ring_advance(held);
  end

  always @(posedge clk) begin
    fork
      #(track_delay) tracking = 1'b1;
      #(fine_delay) fine_decisions();
      #(coarse_delay) coarse_decisions();
    join_none
  end

  // COMPARATORS
  // Each adds its measured offset; no random mismatch.
  task automatic fine_decisions();
    ring_advance(held);
    for (int m = 0; m < 8; m++) begin
      ring[m] = ring_level[m] * (1.0 + residue_gain) + residue[m];
      fine[m] = (ring[m] > fine_offset);
    end
  endtask

  function automatic real coarse_offset(input real level);
    real share;
    share = (level - 0.6) / 0.8;
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    return coarse_offset_low + share * (coarse_offset_high - coarse_offset_low);
  endfunction

  task automatic coarse_decisions();
    for (int i = 0; i < 8; i++) coarse[i] = (held - tap(8 * i + 4) > coarse_offset(tap(8 * i + 4)));
    range_hi = (held - tap(68) > coarse_offset(tap(68)));
    range_lo = (held - tap(-4) < range_offset);
  endtask

  initial begin
    fine = '0;
    coarse = '0;
    range_hi = 1'b0;
    range_lo = 1'b0;
  end

endmodule
