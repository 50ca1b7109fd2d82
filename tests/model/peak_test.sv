`timescale 1ps/1fs

module peak_test;
  localparam real a1 = 10.0;
  localparam real a3 = -1.0e4;
  localparam real peak = 0.018257418583505537;
  localparam real gain = 0.5;
  localparam real follower_a3 = -2.0;
  localparam real follower_peak = 0.28867513459481287;

  real x = 0.0;
  real mix = 0.0;
  real one = 1.0;
  real compressive_y;
  real expansive_y;
  real if_p;
  real if_n;
  integer passed = 0;
  integer failed = 0;

  lna #(.a1(a1), .a3(a3)) compressive (.rf_in(x), .settled(one), .y(compressive_y));
  lna #(.a1(a1), .a3(-a3)) expansive (.rf_in(x), .settled(one), .y(expansive_y));
  ifbuf #(.gain(gain), .a3(follower_a3), .pole_hz(10e9), .common_mode(0.5)) follower (
    .mix(mix), .settled(one), .if_p(if_p), .if_n(if_n));

  task automatic check(string name, real value, real expected);
    if ($abs(value - expected) <= 1e-9 * $abs(expected) + 1e-15) begin
      passed++;
      $display("PASS %s: %.9g", name, value);
    end else begin
      failed++;
      $display("FAIL %s: %.9g, expected %.9g", name, value, expected);
    end
  endtask

  initial begin
    // below the peak the polynomial holds
    x = 0.5 * peak;
    #1;
    check("lna below the peak", compressive_y, a1 * x + a3 * x * x * x);

    // beyond it the output stays at the peak's value, in both senses
    x = 0.1;
    #1;
    check("lna held above the peak", compressive_y, 2.0 / 3.0 * a1 * peak);
    x = -0.1;
    #1;
    check("lna held below minus the peak", compressive_y, -2.0 / 3.0 * a1 * peak);
    check("expansive lna not held", expansive_y, a1 * x - a3 * x * x * x);

    // follower, settled through its pole
    mix = 1.0;
    #2000;
    check("follower held above the peak", if_p - if_n, 2.0 / 3.0 * gain * follower_peak);

    $display("peak_test: %0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "peak_test: %0d checks failed", failed);
    $finish;
  end
endmodule
