`timescale 1ps/1fs

module cotton_rx #(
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
  parameter real step = 1e-12
) (
  input real rf_in,
  input real lo_p,
  input real lo_n,
  input real en,
  input real vdd,
  output real if_p,
  output real if_n
);
  real settled;
  real y;
  real mix;

  bias #(
    .supply_threshold(bias_supply_threshold),
    .supply_delay(bias_supply_delay),
    .supply_tau(bias_supply_tau),
    .enable_delay(bias_enable_delay),
    .enable_tau(bias_enable_tau),
    .step(step)
  ) bias (
    .supply(vdd),
    .en(en),
    .settled(settled)
  );

  lna #(
    .a1(lna_a1),
    .a3(lna_a3),
    .noise_density(lna_noise_density),
    .seed(noise_seed),
    .step(step)
  ) lna (
    .rf_in(rf_in),
    .settled(settled),
    .y(y)
  );

  mixer #(
    .gain(mixer_gain),
    .a3(mixer_a3),
    .pole_hz(mixer_pole_hz),
    .feedthrough(mixer_feedthrough),
    .step(step)
  ) mixer (
    .y(y),
    .lo_p(lo_p),
    .lo_n(lo_n),
    .settled(settled),
    .mix(mix)
  );

  ifbuf #(
    .gain(ifbuf_gain),
    .a3(ifbuf_a3),
    .pole_hz(ifbuf_pole_hz),
    .common_mode(ifbuf_common_mode),
    .step(step)
  ) ifbuf (
    .mix(mix),
    .settled(settled),
    .if_p(if_p),
    .if_n(if_n)
  );
endmodule
