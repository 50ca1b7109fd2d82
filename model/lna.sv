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

  integer state = seed;
  real n = 0.0;
  real x;

  assign x = rf_in + n;
  assign y = settled * (a1 * x + a3 * x * x * x);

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
