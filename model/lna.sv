`timescale 1ps/1fs

module lna #(
  parameter real a1 = 8.0,
  parameter real a3 = 0.0,
  parameter real noise_density = 0.0,
  parameter integer seed = 1,
  parameter real step = 1e-12
) (
  input real rf_in,
  input real settled,
  output real y
);
  localparam real tick = step / 1e-12;
  localparam real sigma = noise_density * $sqrt(1.0 / (2.0 * step));
  // $dist_normal returns an integer, so it draws in millionths of sigma.
  localparam integer scale = 1000000;
  // A compressive cubic is held at its peak beyond it, where the polynomial
  // would turn back and then grow without bound.
  localparam real peak = a3 < 0.0 ? $sqrt(a1 / (-3.0 * a3)) : 0.0;

  integer state = seed;
  real n = 0.0;
  real x;
  real held;

  assign x = rf_in + n;
  assign held = peak > 0.0 && x > peak ? peak : peak > 0.0 && x < -peak ? -peak : x;
  assign y = settled * (a1 * held + a3 * held * held * held);

  // one draw a step, half a step after the sources change
  initial
    if (noise_density != 0.0) begin
      #(tick / 2);
      forever begin
        n <= sigma * $dist_normal(state, 0, scale) / scale;
        #(tick);
      end
    end
endmodule
