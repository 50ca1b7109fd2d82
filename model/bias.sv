`timescale 1ps/1fs

module bias #(
  parameter real supply_threshold = 1.0,
  parameter real supply_delay = 100e-9,
  parameter real supply_tau = 100e-9,
  parameter real enable_delay = 100e-9,
  parameter real enable_tau = 100e-9,
  parameter real step = 1e-12
) (
  input real supply,
  input real en,
  output real settled
);
  localparam real tick = step / 1e-12;

  real now;
  real time_on;
  real delay;
  real tau;
  real level;
  bit powered;
  bit enabled;
  bit was_powered;
  bit on;
  bit full;

  initial begin
    settled = 0.0;
    // Every stepped block samples half a step after the sources change and
    // updates with a nonblocking assignment, so that no block reads a value
    // that another changed in the same instant.
    #(tick / 2);
    powered = supply >= supply_threshold;
    enabled = en > supply / 2;
    on = powered && enabled;
    full = on;
    forever begin
      // turn on and off
      if (!(powered && enabled)) begin
        on = 0;
        full = 0;
      end else if (!on) begin
        on = 1;
        time_on = $realtime * 1e-12;
        // en rising was the later event only if the supply was already up
        if (was_powered) begin
          delay = enable_delay;
          tau = enable_tau;
        end else begin
          delay = supply_delay;
          tau = supply_tau;
        end
      end

      // settled fraction
      if (!on)
        level = 0.0;
      else if (full)
        level = 1.0;
      else begin
        now = $realtime * 1e-12;
        if (now - time_on < delay)
          level = 0.0;
        else
          level = 1.0 - $exp(-(now - time_on - delay) / tau);
        // From here on the exponential no longer changes a double.
        full = level == 1.0;
      end
      if (level != settled)
        settled <= level;

      #(tick);
      was_powered = powered;
      powered = supply >= supply_threshold;
      enabled = en > supply / 2;
    end
  end
endmodule
