`timescale 1ps/1fs

module cotton_rx_test;
  localparam real pi = 3.14159265358979323846;
  localparam real step = 1e-12;
  localparam real tick = step / 1e-12;
  localparam real frf = 2.44e9;
  localparam real flo = 2.43e9;
  localparam real fif = frf - flo;
  localparam real fsum = frf + flo;
  localparam real lo_amplitude = 0.3;
  localparam real small_amplitude = 1e-3;
  localparam real large_amplitude = 20e-3;
  localparam real lna_a1 = 10.0;
  localparam real mixer_gain = 2.0;
  localparam real ifbuf_gain = 0.5;
  localparam real mixer_pole_hz = 520e6;
  localparam real ifbuf_pole_hz = 1.5e9;
  localparam real common_mode = 0.54;
  localparam real lna_a3 = -1.0e4;
  localparam real mixer_a3 = -10.0;
  localparam real ifbuf_a3 = -2.0;
  localparam real if_tone_amplitude = 0.2;
  localparam real feedthrough = 0.01;
  localparam real noise_density = 0.5e-9;
  localparam integer start = 150000;
  localparam integer window = 100000;

  real small_tone = 0.0;
  real large_tone = 0.0;
  real lo_p = 0.0;
  real lo_n = 0.0;
  real supply = 1.2;
  real en = 1.2;
  real if_tone = 0.0;
  real zero = 0.0;
  real one = 1.0;
  real half = 0.5;
  real low_supply = 0.9;
  real en_below_half = 0.5;
  real en_above_half = 0.7;

  real linear_p, linear_n;
  real lna_compressed_p, lna_compressed_n;
  real mixer_compressed_p, mixer_compressed_n;
  real leaking_p, leaking_n;
  real noisy_p, noisy_n;
  real noisy_again_p, noisy_again_n;
  real noisy_other_p, noisy_other_n;
  real follower_p, follower_n;
  real half_follower_p, half_follower_n;
  real noise;
  real settled_en_low, settled_en_high, settled_supply_low;

  // receivers
  cotton_rx #(
    .lna_a1(lna_a1), .lna_a3(0.0), .lna_noise_density(0.0),
    .mixer_gain(mixer_gain), .mixer_a3(0.0), .mixer_pole_hz(mixer_pole_hz), .mixer_feedthrough(0.0),
    .ifbuf_gain(ifbuf_gain), .ifbuf_a3(0.0), .ifbuf_pole_hz(ifbuf_pole_hz), .ifbuf_common_mode(common_mode),
    .step(step)
  ) linear (
    .rf_in(small_tone), .lo_p(lo_p), .lo_n(lo_n), .en(en), .vdd(supply),
    .if_p(linear_p), .if_n(linear_n)
  );

  cotton_rx #(
    .lna_a1(lna_a1), .lna_a3(lna_a3), .lna_noise_density(0.0),
    .mixer_gain(mixer_gain), .mixer_a3(0.0), .mixer_pole_hz(mixer_pole_hz), .mixer_feedthrough(0.0),
    .ifbuf_gain(ifbuf_gain), .ifbuf_a3(0.0), .ifbuf_pole_hz(ifbuf_pole_hz), .ifbuf_common_mode(common_mode),
    .step(step)
  ) lna_compressed (
    .rf_in(large_tone), .lo_p(lo_p), .lo_n(lo_n), .en(en), .vdd(supply),
    .if_p(lna_compressed_p), .if_n(lna_compressed_n)
  );

  cotton_rx #(
    .lna_a1(lna_a1), .lna_a3(0.0), .lna_noise_density(0.0),
    .mixer_gain(mixer_gain), .mixer_a3(mixer_a3), .mixer_pole_hz(mixer_pole_hz), .mixer_feedthrough(0.0),
    .ifbuf_gain(ifbuf_gain), .ifbuf_a3(0.0), .ifbuf_pole_hz(ifbuf_pole_hz), .ifbuf_common_mode(common_mode),
    .step(step)
  ) mixer_compressed (
    .rf_in(large_tone), .lo_p(lo_p), .lo_n(lo_n), .en(en), .vdd(supply),
    .if_p(mixer_compressed_p), .if_n(mixer_compressed_n)
  );

  cotton_rx #(
    .lna_a1(lna_a1), .lna_a3(0.0), .lna_noise_density(0.0),
    .mixer_gain(mixer_gain), .mixer_a3(0.0), .mixer_pole_hz(mixer_pole_hz), .mixer_feedthrough(feedthrough),
    .ifbuf_gain(ifbuf_gain), .ifbuf_a3(0.0), .ifbuf_pole_hz(ifbuf_pole_hz), .ifbuf_common_mode(common_mode),
    .step(step)
  ) leaking (
    .rf_in(small_tone), .lo_p(lo_p), .lo_n(lo_n), .en(en), .vdd(supply),
    .if_p(leaking_p), .if_n(leaking_n)
  );

  cotton_rx #(
    .lna_a1(lna_a1), .lna_a3(0.0), .lna_noise_density(noise_density), .noise_seed(7),
    .mixer_gain(mixer_gain), .mixer_a3(0.0), .mixer_pole_hz(mixer_pole_hz), .mixer_feedthrough(0.0),
    .ifbuf_gain(ifbuf_gain), .ifbuf_a3(0.0), .ifbuf_pole_hz(ifbuf_pole_hz), .ifbuf_common_mode(common_mode),
    .step(step)
  ) noisy (
    .rf_in(small_tone), .lo_p(lo_p), .lo_n(lo_n), .en(en), .vdd(supply),
    .if_p(noisy_p), .if_n(noisy_n)
  );

  cotton_rx #(
    .lna_a1(lna_a1), .lna_a3(0.0), .lna_noise_density(noise_density), .noise_seed(7),
    .mixer_gain(mixer_gain), .mixer_a3(0.0), .mixer_pole_hz(mixer_pole_hz), .mixer_feedthrough(0.0),
    .ifbuf_gain(ifbuf_gain), .ifbuf_a3(0.0), .ifbuf_pole_hz(ifbuf_pole_hz), .ifbuf_common_mode(common_mode),
    .step(step)
  ) noisy_again (
    .rf_in(small_tone), .lo_p(lo_p), .lo_n(lo_n), .en(en), .vdd(supply),
    .if_p(noisy_again_p), .if_n(noisy_again_n)
  );

  cotton_rx #(
    .lna_a1(lna_a1), .lna_a3(0.0), .lna_noise_density(noise_density), .noise_seed(8),
    .mixer_gain(mixer_gain), .mixer_a3(0.0), .mixer_pole_hz(mixer_pole_hz), .mixer_feedthrough(0.0),
    .ifbuf_gain(ifbuf_gain), .ifbuf_a3(0.0), .ifbuf_pole_hz(ifbuf_pole_hz), .ifbuf_common_mode(common_mode),
    .step(step)
  ) noisy_other (
    .rf_in(small_tone), .lo_p(lo_p), .lo_n(lo_n), .en(en), .vdd(supply),
    .if_p(noisy_other_p), .if_n(noisy_other_n)
  );

  // follower alone, on a clean IF tone
  ifbuf #(.gain(ifbuf_gain), .a3(ifbuf_a3), .pole_hz(ifbuf_pole_hz), .common_mode(common_mode), .step(step)) follower (
    .mix(if_tone), .settled(one), .if_p(follower_p), .if_n(follower_n)
  );

  ifbuf #(.gain(ifbuf_gain), .a3(ifbuf_a3), .pole_hz(ifbuf_pole_hz), .common_mode(common_mode), .step(step)) half_follower (
    .mix(if_tone), .settled(half), .if_p(half_follower_p), .if_n(half_follower_n)
  );

  // bias alone, en against half the supply, supply against the threshold
  bias #(.supply_threshold(1.0), .step(step)) bias_en_low (
    .supply(supply), .en(en_below_half), .settled(settled_en_low)
  );
  bias #(.supply_threshold(1.0), .step(step)) bias_en_high (
    .supply(supply), .en(en_above_half), .settled(settled_en_high)
  );
  bias #(.supply_threshold(1.0), .step(step)) bias_supply_low (
    .supply(low_supply), .en(low_supply), .settled(settled_supply_low)
  );

  // noise source alone
  lna #(.a1(1.0), .a3(0.0), .noise_density(1e-9), .seed(5), .step(step)) noise_source (
    .rf_in(zero), .settled(one), .y(noise)
  );

  // single-bin DFT sums, one row a receiver
  localparam integer receivers = 9;
  real if_cos[0:receivers - 1];
  real if_sin[0:receivers - 1];
  real lo_cos[0:receivers - 1];
  real lo_sin[0:receivers - 1];
  real sum_cos[0:receivers - 1];
  real sum_sin[0:receivers - 1];
  real common_mode_error = 0.0;

  task automatic accumulate(integer row, real p, real n, real t);
    if_cos[row] += (p - n) * $cos(2.0 * pi * fif * t);
    if_sin[row] += (p - n) * $sin(2.0 * pi * fif * t);
    lo_cos[row] += (p - n) * $cos(2.0 * pi * flo * t);
    lo_sin[row] += (p - n) * $sin(2.0 * pi * flo * t);
    sum_cos[row] += (p - n) * $cos(2.0 * pi * fsum * t);
    sum_sin[row] += (p - n) * $sin(2.0 * pi * fsum * t);
    if ($abs((p + n) / 2 - common_mode) > common_mode_error)
      common_mode_error = $abs((p + n) / 2 - common_mode);
  endtask

  function automatic real if_amplitude(integer row);
    return 2.0 * $sqrt(if_cos[row] ** 2 + if_sin[row] ** 2) / window;
  endfunction

  function automatic real lo_amplitude_at_output(integer row);
    return 2.0 * $sqrt(lo_cos[row] ** 2 + lo_sin[row] ** 2) / window;
  endfunction

  function automatic real sum_amplitude(integer row);
    return 2.0 * $sqrt(sum_cos[row] ** 2 + sum_sin[row] ** 2) / window;
  endfunction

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
    if ($abs(value - expected) <= tolerance * $abs(expected)) begin
      passed++;
      $display("PASS %s: %.6g, expected %.6g", name, value, expected);
    end else begin
      failed++;
      $display("FAIL %s: %.6g, expected %.6g within %g%%", name, value, expected, 100 * tolerance);
    end
  endtask

  task automatic check_true(string name, bit condition, string detail);
    if (condition) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // noise statistics
  real noise_sum = 0.0;
  real noise_square = 0.0;
  real noise_lag = 0.0;
  real noise_last = 0.0;
  integer noise_count = 0;

  integer k;
  integer row;
  real t;
  real chain;
  real expected;
  real mean;
  real sigma;
  real correlation;
  real early_settled;
  bit bias_held = 1;

  initial begin
    for (row = 0; row < receivers; row++) begin
      if_cos[row] = 0.0;
      if_sin[row] = 0.0;
      lo_cos[row] = 0.0;
      lo_sin[row] = 0.0;
      sum_cos[row] = 0.0;
      sum_sin[row] = 0.0;
    end

    for (k = 0; k < start + window; k++) begin
      t = k * step;
      if (k >= start) begin
        accumulate(0, linear_p, linear_n, t);
        accumulate(1, lna_compressed_p, lna_compressed_n, t);
        accumulate(2, mixer_compressed_p, mixer_compressed_n, t);
        accumulate(3, leaking_p, leaking_n, t);
        accumulate(4, noisy_p, noisy_n, t);
        accumulate(5, noisy_again_p, noisy_again_n, t);
        accumulate(6, noisy_other_p, noisy_other_n, t);
        accumulate(7, follower_p, follower_n, t);
        accumulate(8, half_follower_p, half_follower_n, t);
      end
      if (k == 2)
        early_settled = settled_en_high;
      if (k > 0 && (settled_en_low != 0.0 || settled_en_high != 1.0 || settled_supply_low != 0.0))
        bias_held = 0;
      if (k > 0) begin
        noise_sum += noise;
        noise_square += noise * noise;
        noise_lag += noise * noise_last;
        noise_last = noise;
        noise_count++;
      end
      small_tone = small_amplitude * $sin(2.0 * pi * frf * t);
      large_tone = large_amplitude * $sin(2.0 * pi * frf * t);
      if_tone = if_tone_amplitude * $sin(2.0 * pi * fif * t);
      lo_p = lo_amplitude * $sin(2.0 * pi * flo * t);
      lo_n = -lo_p;
      #(tick);
    end

    chain = mixer_gain * pole_gain(mixer_pole_hz, fif) * ifbuf_gain * pole_gain(ifbuf_pole_hz, fif);

    // conversion gain
    check("linear IF amplitude", if_amplitude(0), lna_a1 * small_amplitude * chain, 0.005);
    // A swapped output pair or a negated mixer turns the cosine term negative.
    check("linear IF in phase", 2.0 * if_cos[0] / window, if_amplitude(0), 0.01);
    // The upper sideband at frf + flo has the IF's amplitude before the poles.
    expected = lna_a1 * small_amplitude * mixer_gain * pole_gain(mixer_pole_hz, fsum)
      * ifbuf_gain * pole_gain(ifbuf_pole_hz, fsum);
    check("upper sideband through the poles", sum_amplitude(0), expected, 0.01);
    check_true("common mode", common_mode_error < 1e-12,
      $sformatf("%.3g V from %g V at most", common_mode_error, common_mode));

    // compression
    expected = (lna_a1 * large_amplitude + 0.75 * lna_a3 * large_amplitude ** 3) * chain;
    check("LNA a3 IF amplitude", if_amplitude(1), expected, 0.01);
    expected = lna_a1 * large_amplitude;
    expected = (mixer_gain * expected + 0.75 * mixer_a3 * expected ** 3) / mixer_gain * chain;
    check("mixer a3 IF amplitude", if_amplitude(2), expected, 0.01);
    expected = (ifbuf_gain * if_tone_amplitude + 0.75 * ifbuf_a3 * if_tone_amplitude ** 3)
      * pole_gain(ifbuf_pole_hz, fif);
    check("follower a3 IF amplitude", if_amplitude(7), expected, 0.01);
    check("follower half settled", if_amplitude(8), 0.5 * expected, 0.01);

    // LO feedthrough, added after the mixer pole
    expected = feedthrough * 2.0 * lo_amplitude * ifbuf_gain * pole_gain(ifbuf_pole_hz, flo);
    check("LO feedthrough at flo", lo_amplitude_at_output(3), expected, 0.01);
    check("IF with feedthrough", if_amplitude(3), if_amplitude(0), 0.005);
    check_true("no LO without feedthrough", lo_amplitude_at_output(0) < 0.01 * expected,
      $sformatf("%.3g V at flo", lo_amplitude_at_output(0)));

    // bias levels
    check_true("bias starts settled", early_settled == 1.0, $sformatf("%g at 2 ps", early_settled));
    check_true("bias levels", bias_held,
      $sformatf("en 0.5 V: %g, en 0.7 V: %g, supply 0.9 V: %g, held at every step",
        settled_en_low, settled_en_high, settled_supply_low));

    // noise
    check("noisy IF amplitude", if_amplitude(4), if_amplitude(0), 0.01);
    check_true("same seed", if_amplitude(5) == if_amplitude(4) && lo_cos[5] == lo_cos[4],
      $sformatf("%.17g and %.17g", if_amplitude(4), if_amplitude(5)));
    check_true("other seed", if_amplitude(6) != if_amplitude(4),
      $sformatf("%.17g and %.17g", if_amplitude(4), if_amplitude(6)));
    mean = noise_sum / noise_count;
    sigma = $sqrt(noise_square / noise_count - mean * mean);
    correlation = (noise_lag / noise_count - mean * mean) / (sigma * sigma);
    check("noise sigma", sigma, 1e-9 * $sqrt(1.0 / (2.0 * step)), 0.01);
    check_true("noise mean", $abs(mean) < 0.01 * sigma, $sformatf("%.3g of sigma", mean / sigma));
    check_true("noise new each step", $abs(correlation) < 0.01,
      $sformatf("lag-1 correlation %.3g", correlation));

    $display("cotton_rx_test: %0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "cotton_rx_test: %0d checks failed", failed);
    $finish;
  end
endmodule
