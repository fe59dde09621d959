// Phase sequencer for the period detector and the integrator's CMFB.
// A toggle flip-flop on ph0 splits each detector cycle into a detect period and
// a transfer and reset period. Each output edge comes from its own ph edge, so
// the 45 degree phase spacing gives break-before-make with no delay cells.
// en low clears the sequencer with every detector switch open, and we leave
// reset on a ph0 edge so that the first period is transfer and reset.

module bhisti_seq (
    input  logic       en,
    input  logic [7:0] ph,
    output logic       det,
    output logic       det_b,
    output logic       rst,
    output logic       rst_b,
    output logic       xfer,
    output logic       xfer_b,
    output logic       pol,
    output logic       pol_b,
    output logic       cm1,
    output logic       cm1_b,
    output logic       cm2,
    output logic       cm2_b,
    output logic       clk_out
);

  logic run;
  logic detect;
  logic pol_state;
  logic clock_enable;
  logic gated_clock;
  logic [5:0] drive;
  logic [5:0] drive_true;
  logic [5:0] drive_comp;

  // start on a ph0 edge
  always_ff @(posedge ph[0] or negedge en)
    if (!en) run <= 1'b0;
    else     run <= 1'b1;

  // Divide by two. The flip-flop holds det itself (the inverse of the divider
  // phase), so both window edges leave one Q pin through one buffer.
  always_ff @(posedge ph[0] or negedge en)
    if (!en)      detect <= 1'b0;
    else if (run) detect <= ~detect;

  // polarity, toggled at 180 degrees of the transfer period
  always_ff @(posedge ph[4] or negedge en)
    if (!en)                pol_state <= 1'b0;
    else if (run & ~detect) pol_state <= ~pol_state;

  // slot decode
  assign drive[5] = detect;
  assign drive[4] = run & ~detect & ph[5] & ~ph[7];
  assign drive[3] = run & ~detect & ph[1] & ~ph[4];
  assign drive[2] = pol_state;
  assign drive[1] = ph[1] & ~ph[4];
  assign drive[0] = ph[5] & ~ph[0];

  // switch drivers, true and complement from the same net
  for (genvar i = 0; i < 6; i++) begin : g_driver
    sky130_fd_sc_hd__buf_2 u_true (.A(drive[i]), .X(drive_true[i]));
    sky130_fd_sc_hd__inv_2 u_comp (.A(drive[i]), .Y(drive_comp[i]));
  end

  assign {det, rst, xfer, pol, cm1, cm2} = drive_true;
  assign {det_b, rst_b, xfer_b, pol_b, cm1_b, cm2_b} = drive_comp;

  // The enable is latched while ph0 is low, so en never cuts a clock pulse short.
  always_latch
    if (!ph[0]) clock_enable = en;

  assign gated_clock = ph[0] & clock_enable;

  sky130_fd_sc_hd__clkbuf_4 u_clk_out (.A(gated_clock), .X(clk_out));

endmodule
