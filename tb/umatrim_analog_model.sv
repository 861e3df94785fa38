// Behavioural model of the hold cell, write source, buffer and comparator around the sequencer.
`timescale 1ns/1ps

module umatrim_analog_model #(
  parameter real STEP_NS = 2.0
) (
  input  logic up,
  input  logic down,
  input  logic coarse,
  input  logic reset,
  input  logic cmp_on,
  output logic comp
);

  // RATES IN V/US
  localparam real COARSE_UP_RATE   = 0.1;
  localparam real COARSE_DOWN_RATE = 0.05;   // the coarse-down source carries half the current
  localparam real FINE_RATE        = 2.5e-3;
  localparam real RESET_TAU_NS     = 400.0;  // ten time constants within the 4 us of RESET

  // BENCH CONTROLS
  bit  active      = 1'b1;
  real vout        = 0.55;
  real vtarget     = 1.0;
  real offset      = 0.3e-3;
  real lag_ns      = 250.0;
  real reset_level = 0.55;
  real rate_scale  = 1.0;    // 0.72 to 1.48 over the corners
  real floor_v     = 0.15;   // output swing of the buffer
  real ceiling_v   = 1.65;
  int  stuck       = 0;      // 1 stuck high, 2 stuck low
  real wake_ns     = 1500.0; // comp is valid this long after cmp_on rises

  // Each write current is gated by comp itself, as the write-control gates do.
  logic up_to_core;
  logic down_to_core;
  logic above_now = 1'b0;
  logic lagged    = 1'b0;

  assign up_to_core   = up & ~comp;
  assign down_to_core = down & comp;

  // INTEGRATION
  real rate;

  always begin
    wait (active);
    #(STEP_NS);
    rate = 0.0;
    if (up_to_core === 1'b1)   rate = rate + (coarse ? COARSE_UP_RATE : FINE_RATE);
    if (down_to_core === 1'b1) rate = rate - (coarse ? COARSE_DOWN_RATE : FINE_RATE);
    vout = vout + rate * rate_scale * STEP_NS * 1.0e-3;
    if (reset === 1'b1) vout = vout + (reset_level - vout) * (1.0 - $exp(-STEP_NS / RESET_TAU_NS));
    if (vout > ceiling_v) vout = ceiling_v;
    if (vout < floor_v)   vout = floor_v;
    above_now = vout > vtarget + offset;
  end

  // COMPARATOR
  // Transport delay, so a short excursion still reaches comp one lag later.
  always @(above_now) lagged <= #(lag_ns) above_now;

  // comp is held low while the comparator is off. While it wakes, comp gives the wrong answer,
  // so that a sample taken too early steers the sequencer visibly astray.
  logic awake = 1'b0;

  always begin : settle
    @(posedge cmp_on);
    #(wake_ns);
    awake = 1'b1;
  end

  always @(negedge cmp_on) begin
    awake = 1'b0;
    disable settle;
  end

  assign comp = stuck == 1 ? 1'b1 : stuck == 2 ? 1'b0
              : cmp_on !== 1'b1 ? 1'b0
              : awake ? lagged : ~lagged;

endmodule
