`timescale 1ps/1fs

module mixer #(
  parameter real gain = 1.6,
  parameter real a3 = 0.0,
  parameter real pole_hz = 520e6,
  parameter real feedthrough = 0.0,
  parameter real step = 1e-12
) (
  input real y,
  input real lo_p,
  input real lo_n,
  input real settled,
  output real mix
);
  localparam real pi = 3.14159265358979323846;
  localparam real tick = step / 1e-12;
  localparam real alpha = 1.0 - $exp(-2.0 * pi * pole_hz * step);
  localparam real peak = a3 < 0.0 ? $sqrt(gain / (-3.0 * a3)) : 0.0;

  real lo;
  real switching;
  real u;
  real held;
  real state = 0.0;

  assign lo = lo_p - lo_n;
  assign switching = lo > 0.0 ? 1.0 : lo < 0.0 ? -1.0 : 0.0;
  // the cubic held at its peak, as in the lna
  assign held = peak > 0.0 && y > peak ? peak : peak > 0.0 && y < -peak ? -peak : y;
  assign u = (pi / 2) * settled * (gain * held + a3 * held * held * held) * switching;
  assign mix = state + feedthrough * lo;

  // one update a step, half a step after the sources change
  initial begin
    #(tick / 2);
    forever begin
      state <= state + (u - state) * alpha;
      #(tick);
    end
  end
endmodule
