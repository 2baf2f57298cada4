`timescale 1ns / 1fs

// real-number loop around the logic: oscillator from per-band tuning tables, the divide-by-32 and
// divide-by-64 outputs, the tri-state PFD with the helper pump, the sub-sampling detector with its gated
// pump, and the loop filter with its preset
module vco_model (
  input  logic       ref_clk,
  input  logic       en,
  input  logic       preset,
  input  logic       fll_en,
  input  logic       ss_en,
  input  logic [2:0] band,
  output logic       clk_fb2
);

  localparam int POINTS = 16;
  localparam real PI = 3.141592653589793;
  localparam real NOMINAL_HZ = 4.0e9;

  // tuning table, VCTRL rising within each band
  real table_v [0:8*POINTS-1];
  real table_f [0:8*POINTS-1];
  int table_n [0:7];

  // loop
  real vsearch = 1.1;
  real r_ohm = 10.0e3;
  real c1 = 30.0e-12;
  real c2 = 0.8e-12;
  real preset_tau = 30.0e-9;
  real helper_amps = 150.0e-6;
  real ss_charge = 1.0e-15;
  real ss_linear = 5.0e-12;
  real supply = 1.8;

  // dividers, ns
  real fb125_delay = 1.1;
  real fb2_delay = 1.0;
  real jitter = 0.0;
  bit fb_stopped = 1'b0;
  int seed = 1;

  // state
  real vctrl = 0.0;
  real vc1 = 0.0;
  real phase = 0.0;
  real boundary = 32.0;
  real t_last = 0.0;
  real i_ss = 0.0;
  real last_error = 0.0;
  bit up = 1'b0;
  bit dn = 1'b0;
  logic fb125 = 1'b0;
  logic fb2_level = 1'b0;

  initial clk_fb2 = 1'b0;

  function automatic real frequency(input real v);
    int b, n, i;
    real f;
    if ($isunknown(band))
      return 0.0;
    b = band;
    n = table_n[b];
    if (n < 2)
      return 0.0;
    if (v <= table_v[b * POINTS])
      return table_f[b * POINTS];
    if (v >= table_v[b * POINTS + n - 1])
      return table_f[b * POINTS + n - 1];
    f = table_f[b * POINTS];
    for (i = 1; i < n; i++)
      if (v <= table_v[b * POINTS + i]) begin
        f = table_f[b * POINTS + i - 1] + (v - table_v[b * POINTS + i - 1])
            * (table_f[b * POINTS + i] - table_f[b * POINTS + i - 1])
            / (table_v[b * POINTS + i] - table_v[b * POINTS + i - 1]);
        break;
      end
    return f;
  endfunction

  function automatic real clamp(input real v, input real low, input real high);
    return v < low ? low : (v > high ? high : v);
  endfunction

  // brings the filter and the oscillator's phase up to now, with the pump currents held since the last call
  task automatic advance;
    real t, dt, e, ct, tau, q, d0, dss, d1, vavg, current;
    t = $realtime;
    dt = (t - t_last) * 1.0e-9;
    if (dt <= 0.0)
      return;
    t_last = t;
    if (preset === 1'b1) begin
      e = $exp(-dt / preset_tau);
      vavg = vsearch + (vctrl - vsearch) * preset_tau / dt * (1.0 - e);
      vctrl = vsearch + (vctrl - vsearch) * e;
      vc1 = vsearch + (vc1 - vsearch) * e;
    end else begin
      current = i_ss;
      if (fll_en === 1'b1)
        current = current + ((dn ? 1.0 : 0.0) - (up ? 1.0 : 0.0)) * helper_amps;
      ct = c1 + c2;
      tau = r_ohm * c1 * c2 / ct;
      q = c1 * vc1 + c2 * vctrl;
      d0 = vctrl - vc1;
      dss = current * tau / c2;
      e = $exp(-dt / tau);
      d1 = dss + (d0 - dss) * e;
      vavg = q / ct + current * dt / (2.0 * ct) + c1 / ct * (dss + (d0 - dss) * tau / dt * (1.0 - e));
      q = q + current * dt;
      vctrl = clamp(q / ct + d1 * c1 / ct, 0.0, supply);
      vc1 = clamp(q / ct - d1 * c2 / ct, 0.0, supply);
    end
    if (en === 1'b1)
      phase = phase + frequency(vavg) * dt;
  endtask

  function automatic real jitter_ns();
    return jitter * (($random(seed) % 1000) / 1000.0);
  endfunction

  // divider edges at every 32nd oscillator cycle: FB125 rises and CLK_FB2 toggles
  initial begin : oscillator
    real f, wait_ns;
    forever begin
      advance();
      f = en === 1'b1 ? frequency(vctrl) : 0.0;
      if (f <= 0.0) begin
        #8.0;
      end else begin
        wait_ns = (boundary - phase) / f * 1.0e9;
        if (wait_ns > 8.0) begin
          #8.0;
        end else begin
          if (wait_ns > 1.0e-5)
            #(wait_ns);
          advance();
          if (wait_ns <= 1.0e-5 || phase >= boundary - 1.0e-5) begin
            boundary = boundary + 32.0;
            if (!fb_stopped) begin
              fb2_level = !fb2_level;
              clk_fb2 <= #(fb2_delay + jitter_ns()) fb2_level;
              fb125 <= #(fb125_delay) 1'b1;
              fb125 <= #(fb125_delay + 2.0) 1'b0;
            end
          end
        end
      end
    end
  end

  // moves the dividers' phase against the oscillator by a number of its cycles
  task automatic shift_divider(input real cycles);
    boundary = boundary + cycles;
    while (boundary - phase > 32.0)
      boundary = boundary - 32.0;
    while (boundary <= phase)
      boundary = boundary + 32.0;
  endtask

  // sub-sampling detector: sample at the reference edge, pump over the hold half-cycle
  always @(posedge ref_clk) begin : sampler
    real held, linear;
    advance();
    last_error = $floor(phase + 0.5) - phase;
    if (ss_en === 1'b1) begin
      linear = $sin(2.0 * PI * ss_linear * NOMINAL_HZ);
      held = clamp($sin(2.0 * PI * last_error) / linear, -1.0, 1.0);
      i_ss = -ss_charge * held / 4.0e-9;
    end
    if (fll_en === 1'b1) begin
      up = 1'b1;
      if (dn) begin
        up = 1'b0;
        dn = 1'b0;
      end
    end
  end

  always @(negedge ref_clk) begin
    advance();
    i_ss = 0.0;
  end

  always @(posedge fb125)
    if (fll_en === 1'b1) begin
      advance();
      dn = 1'b1;
      if (up) begin
        up = 1'b0;
        dn = 1'b0;
      end
    end

  always @(negedge fll_en) begin
    advance();
    up = 1'b0;
    dn = 1'b0;
  end

  always @(negedge ss_en) begin
    advance();
    i_ss = 0.0;
  end

  always @(preset or en or band)
    advance();

  // tuning table from a file of "band vctrl_v frequency_hz" lines
  task automatic load_table(input string path, output int points);
    int fd, b, status;
    real v, f;
    points = 0;
    for (b = 0; b < 8; b++)
      table_n[b] = 0;
    fd = $fopen(path, "r");
    if (fd == 0)
      return;
    while (!$feof(fd)) begin
      status = $fscanf(fd, "%d %f %f\n", b, v, f);
      if (status == 3 && b >= 0 && b < 8 && table_n[b] < POINTS) begin
        table_v[b * POINTS + table_n[b]] = v;
        table_f[b * POINTS + table_n[b]] = f;
        table_n[b] = table_n[b] + 1;
        points = points + 1;
      end else if (status != -1) begin
        points = -1;
        break;
      end
    end
    $fclose(fd);
  endtask

  // VCTRL at which the band passes f, or -1
  function automatic real lock_voltage(input int b, input real f);
    int i;
    real f0, f1;
    for (i = 1; i < table_n[b]; i++) begin
      f0 = table_f[b * POINTS + i - 1];
      f1 = table_f[b * POINTS + i];
      if ((f0 - f) * (f1 - f) <= 0.0 && f0 != f1)
        return table_v[b * POINTS + i - 1] + (f - f0) * (table_v[b * POINTS + i] - table_v[b * POINTS + i - 1]) / (f1 - f0);
    end
    return -1.0;
  endfunction

endmodule
