`timescale 1ps/1fs

module cotton_rx_bench #(
  parameter real lna_a1 = 8.0,
  parameter real lna_a3 = -5.0e3,
  parameter real lna_noise_density = 0.5e-9,
  parameter integer noise_seed = 1,
  parameter real mixer_gain = 1.6,
  parameter real mixer_a3 = 0.0,
  parameter real mixer_pole_hz = 520e6,
  parameter real mixer_feedthrough = 1.0e-3,
  parameter real ifbuf_gain = 0.85,
  parameter real ifbuf_a3 = 0.0,
  parameter real ifbuf_pole_hz = 1.5e9,
  parameter real ifbuf_common_mode = 0.54,
  parameter real bias_supply_threshold = 1.0,
  parameter real bias_supply_delay = 100e-9,
  parameter real bias_supply_tau = 100e-9,
  parameter real bias_enable_delay = 100e-9,
  parameter real bias_enable_tau = 100e-9,
  parameter real step = 1e-12,
  parameter real frf = 2.44e9,
  parameter real flo = 2.43e9,
  parameter real lo_amplitude = 0.3,
  parameter real vdd = 1.2
);
  localparam real pi = 3.14159265358979323846;
  localparam real tick = step / 1e-12;
  localparam real fif = frf > flo ? frf - flo : flo - frf;
  localparam integer window = $rtoi(100e-9 / step + 0.5);

  real rf_in = 0.0;
  real lo_p = 0.0;
  real lo_n = 0.0;
  real en = 0.0;
  real supply = 0.0;
  real if_p;
  real if_n;

  cotton_rx #(
    .lna_a1(lna_a1),
    .lna_a3(lna_a3),
    .lna_noise_density(lna_noise_density),
    .noise_seed(noise_seed),
    .mixer_gain(mixer_gain),
    .mixer_a3(mixer_a3),
    .mixer_pole_hz(mixer_pole_hz),
    .mixer_feedthrough(mixer_feedthrough),
    .ifbuf_gain(ifbuf_gain),
    .ifbuf_a3(ifbuf_a3),
    .ifbuf_pole_hz(ifbuf_pole_hz),
    .ifbuf_common_mode(ifbuf_common_mode),
    .bias_supply_threshold(bias_supply_threshold),
    .bias_supply_delay(bias_supply_delay),
    .bias_supply_tau(bias_supply_tau),
    .bias_enable_delay(bias_enable_delay),
    .bias_enable_tau(bias_enable_tau),
    .step(step)
  ) dut (
    .rf_in(rf_in),
    .lo_p(lo_p),
    .lo_n(lo_n),
    .en(en),
    .vdd(supply),
    .if_p(if_p),
    .if_n(if_n)
  );

  string text;
  string rest;
  real amplitude;
  bit wake;

  // single-bin DFT sums
  real if_cos;
  real if_sin;
  real lo_cos;
  real lo_sin;

  // the windows that a wake run prints, by index from 0 us
  localparam integer before_supply_window = 4;
  localparam integer after_supply_window = 48;
  localparam integer disabled_window = 58;
  localparam integer after_enable_window = 78;
  real if_amplitude_before_supply;
  real if_amplitude_after_supply;
  real if_amplitude_disabled;
  real if_amplitude_after_enable;

  function automatic real bin_amplitude(real cosine, real sine);
    return 2.0 * $sqrt(cosine * cosine + sine * sine) / window;
  endfunction

  task automatic drive(real t);
    rf_in = amplitude * $sin(2.0 * pi * frf * t);
    lo_p = lo_amplitude * $sin(2.0 * pi * flo * t);
    lo_n = -lo_p;
    if (!wake) begin
      supply = vdd;
      en = vdd;
    end else begin
      supply = t < 1e-6 ? vdd * t / 1e-6 : vdd;
      en = t < 5e-6 ? supply : t < 6e-6 ? 0.0 : supply;
    end
  endtask

  task automatic accumulate(real t);
    real d;
    d = if_p - if_n;
    if_cos += d * $cos(2.0 * pi * fif * t);
    if_sin += d * $sin(2.0 * pi * fif * t);
    if (!wake) begin
      lo_cos += d * $cos(2.0 * pi * flo * t);
      lo_sin += d * $sin(2.0 * pi * flo * t);
    end
  endtask

  task automatic clear();
    if_cos = 0.0;
    if_sin = 0.0;
    lo_cos = 0.0;
    lo_sin = 0.0;
  endtask

  integer k;
  integer start;
  integer index;
  bit printed;
  real t;
  real window_amplitude;

  initial begin
    // A real read with %g takes "abc" as 0 with only a warning, so the text
    // is read whole and must hold one number and nothing after it.
    if (!$value$plusargs("amplitude=%s", text))
      $fatal(1, "cotton_rx_bench: +amplitude=VOLTS is required");
    if ($sscanf(text, "%g%s", amplitude, rest) != 1)
      $fatal(1, "cotton_rx_bench: +amplitude=%s is not a number", text);
    if (window * step > 100e-9 + step / 1000 || window * step < 100e-9 - step / 1000)
      $fatal(1, "cotton_rx_bench: step %g s does not divide 100 ns", step);
    wake = $test$plusargs("wake");
    clear();

    if (!wake) begin
      // normal run, DFT over 150 to 250 ns
      start = $rtoi(150e-9 / step + 0.5);
      for (k = 0; k < start + window; k++) begin
        t = k * step;
        if (k >= start)
          accumulate(t);
        drive(t);
        #(tick);
      end
      $display("if_amplitude_v = %.17g", bin_amplitude(if_cos, if_sin));
      $display("lo_at_output_v = %.17g", bin_amplitude(lo_cos, lo_sin));
      $display("pin_amplitude_v = %.17g", amplitude);
    end else begin
      // wake run to 8 us, DFT over the printed windows
      for (k = 0; k < 80 * window; k++) begin
        t = k * step;
        index = k / window;
        printed = index == before_supply_window || index == after_supply_window
          || index == disabled_window || index == after_enable_window;
        if (printed)
          accumulate(t);
        drive(t);
        if (printed && (k + 1) % window == 0) begin
          window_amplitude = bin_amplitude(if_cos, if_sin);
          case (index)
            before_supply_window: begin
              if_amplitude_before_supply = window_amplitude;
              $display("if_amplitude_before_supply_v = %.17g", window_amplitude);
            end
            after_supply_window: begin
              if_amplitude_after_supply = window_amplitude;
              $display("if_amplitude_after_supply_v = %.17g", window_amplitude);
            end
            disabled_window: begin
              if_amplitude_disabled = window_amplitude;
              $display("if_amplitude_disabled_v = %.17g", window_amplitude);
            end
            after_enable_window: begin
              if_amplitude_after_enable = window_amplitude;
              $display("if_amplitude_after_enable_v = %.17g", window_amplitude);
            end
          endcase
          clear();
        end
        #(tick);
      end
    end
    $finish;
  end
endmodule
