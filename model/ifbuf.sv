`timescale 1ps/1fs

module ifbuf #(
  parameter real gain = 0.85,
  parameter real a3 = 0.0,
  parameter real pole_hz = 1.5e9,
  parameter real common_mode = 0.54,
  parameter real step = 1e-12
) (
  input real mix,
  input real settled,
  output real if_p,
  output real if_n
);
  localparam real pi = 3.14159265358979323846;
  localparam real tick = step / 1e-12;
  localparam real alpha = 1.0 - $exp(-2.0 * pi * pole_hz * step);
  localparam real peak = a3 < 0.0 ? $sqrt(gain / (-3.0 * a3)) : 0.0;

  real held;
  real drive;
  real d = 0.0;

  // the cubic held at its peak, as in the lna
  assign held = peak > 0.0 && mix > peak ? peak : peak > 0.0 && mix < -peak ? -peak : mix;
  assign drive = settled * (gain * held + a3 * held * held * held);
  assign if_p = common_mode + d / 2;
  assign if_n = common_mode - d / 2;

  // one update a step, half a step after the sources change
  initial begin
    #(tick / 2);
    forever begin
      d <= d + (drive - d) * alpha;
      #(tick);
    end
  end
endmodule
