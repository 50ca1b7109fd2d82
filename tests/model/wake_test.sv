`timescale 1ps/1fs

module wake_test;
  localparam real pi = 3.14159265358979323846;
  // 5 ps keeps 82 steps in an RF period and the 8 us run near 15 s.
  localparam real step = 5e-12;
  localparam real amplitude = 1e-3;
  localparam real fif = 10e6;
  localparam real lna_a1 = 10.0;
  localparam real mixer_gain = 2.0;
  localparam real ifbuf_gain = 0.5;
  localparam real mixer_pole_hz = 520e6;
  localparam real ifbuf_pole_hz = 1.5e9;
  localparam real vdd = 1.2;
  localparam real threshold = 1.0;
  // unequal pairs, so that a swap shows
  localparam real supply_delay = 100e-9;
  localparam real supply_tau = 100e-9;
  localparam real enable_delay = 50e-9;
  localparam real enable_tau = 200e-9;

  cotton_rx_bench #(
    .lna_a1(lna_a1), .lna_a3(0.0), .lna_noise_density(0.0),
    .mixer_gain(mixer_gain), .mixer_a3(0.0), .mixer_pole_hz(mixer_pole_hz), .mixer_feedthrough(0.0),
    .ifbuf_gain(ifbuf_gain), .ifbuf_a3(0.0), .ifbuf_pole_hz(ifbuf_pole_hz), .ifbuf_common_mode(0.54),
    .bias_supply_threshold(threshold),
    .bias_supply_delay(supply_delay), .bias_supply_tau(supply_tau),
    .bias_enable_delay(enable_delay), .bias_enable_tau(enable_tau),
    .step(step), .vdd(vdd)
  ) bench ();

  // magnitude of the discretised first-order pole
  function automatic real pole_gain(real pole_hz, real f);
    real decay;
    real theta;
    decay = $exp(-2.0 * pi * pole_hz * step);
    theta = 2.0 * pi * f * step;
    return (1.0 - decay) / $sqrt(1.0 - 2.0 * decay * $cos(theta) + decay * decay);
  endfunction

  integer passed = 0;
  integer failed = 0;

  task automatic check(string name, real value, real expected, real tolerance);
    if ($abs(value - expected) <= tolerance) begin
      passed++;
      $display("PASS %s: %.6g, expected %.6g", name, value, expected);
    end else begin
      failed++;
      $display("FAIL %s: %.6g, expected %.6g within %g", name, value, expected, tolerance);
    end
  endtask

  // settled fraction at an absolute time
  task automatic check_settled(string name, real at, real expected);
    #(at / 1e-12 - $realtime);
    check(name, bench.dut.settled, expected, 1e-3);
  endtask

  real supply_on;
  real enable_on;
  real full;

  initial begin
    if (!$test$plusargs("wake"))
      $fatal(1, "wake_test: run with +wake +amplitude=%g", amplitude);
    supply_on = threshold / vdd * 1e-6;
    enable_on = 6e-6;

    // bias
    check_settled("settled before the supply", 0.5e-6, 0.0);
    check_settled("settled in the supply delay", supply_on + supply_delay - 2e-9, 0.0);
    check_settled("settled one supply tau on", supply_on + supply_delay + supply_tau, 1.0 - $exp(-1.0));
    check_settled("settled three supply taus on", supply_on + supply_delay + 3 * supply_tau, 1.0 - $exp(-3.0));
    check_settled("settled before en falls", 4.99e-6, 1.0);
    check_settled("settled while en is low", 5.01e-6, 0.0);
    check_settled("settled in the enable delay", enable_on + enable_delay - 2e-9, 0.0);
    check_settled("settled one enable tau on", enable_on + enable_delay + enable_tau, 1.0 - $exp(-1.0));
    check_settled("settled three enable taus on", enable_on + enable_delay + 3 * enable_tau, 1.0 - $exp(-3.0));

    // IF windows, the last printed at 7.9 us
    #(7.95e-6 / 1e-12 - $realtime);
    full = lna_a1 * amplitude * mixer_gain * pole_gain(mixer_pole_hz, fif) * ifbuf_gain * pole_gain(ifbuf_pole_hz, fif);
    check("IF before the supply", bench.if_amplitude_before_supply, 0.0, 1e-9);
    check("IF after the supply", bench.if_amplitude_after_supply, full, 0.005 * full);
    check("IF while en is low", bench.if_amplitude_disabled, 0.0, 1e-9);
    check("IF after en", bench.if_amplitude_after_enable, full, 0.005 * full);

    $display("wake_test: %0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "wake_test: %0d checks failed", failed);
  end
endmodule
