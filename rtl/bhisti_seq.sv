// Phase sequencer for the period detector and the integrator's CMFB.
// The ring's phases are decoded into four 90 degree windows that never overlap,
// and every state bit lives in a latch that is open in one window only. Each
// loop through the logic crosses two latches open in different windows, so no
// loop is transparent at any instant and no edge can race through it.
// en low clears every latch with all detector switches open; the first period
// after en is a reset alone, so a charge left on Cref is never transferred.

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

  logic window_detect;   // 0 to 90 deg
  logic window_run;      // 135 to 180 deg
  logic window_divide;   // 180 to 270 deg
  logic window_polarity; // 225 to 315 deg
  logic run;
  logic armed;
  logic detect;
  logic divided;
  logic polarity;
  logic polarity_held;
  logic clock_enable;
  logic gated_clock;
  logic [5:0] drive;
  logic [5:0] drive_true;
  logic [5:0] drive_comp;

  // Windows from rising phase edges. They are kit cells so that synthesis
  // cannot merge a latch gate with other logic and give it a hazard.
  sky130_fd_sc_hd__and2b_1 u_window_detect   (.A_N(ph[2]), .B(ph[0]), .X(window_detect));
  sky130_fd_sc_hd__and2b_1 u_window_run      (.A_N(ph[4]), .B(ph[3]), .X(window_run));
  sky130_fd_sc_hd__and2b_1 u_window_divide   (.A_N(ph[6]), .B(ph[4]), .X(window_divide));
  sky130_fd_sc_hd__and2b_1 u_window_polarity (.A_N(ph[7]), .B(ph[5]), .X(window_polarity));

  // Run rises in the window after en, before the reset slot of that period. The
  // window opens 45 degrees after the detect window closes, so the rise of run
  // never races armed and detect as they close. It is a kit latch because
  // synthesis otherwise folds the constant data into en, and en rising outside
  // the window would then set run at once.
  sky130_fd_sc_hd__dlrtp_1 u_run (.D(1'b1), .GATE(window_run), .RESET_B(en), .Q(run));

  // transfer is armed only after a whole reset slot has passed with run high
  always_latch
    if (!en)                armed = 1'b0;
    else if (window_detect) armed = run;

  // divide by two: detect toggles as its window opens, divided follows at 180 deg
  always_latch
    if (!en)                detect = 1'b0;
    else if (window_detect) detect = run & ~divided;

  always_latch
    if (!en)                divided = 1'b0;
    else if (window_divide) divided = detect;

  // Polarity toggles at 225 deg of a transfer period, 45 deg after the
  // transfer ends, so the crossover never moves while xfer is high.
  always_latch
    if (!en)                  polarity = 1'b0;
    else if (window_polarity) polarity = detect ? polarity_held : ~polarity_held;

  always_latch
    if (!en)                polarity_held = 1'b0;
    else if (window_detect) polarity_held = polarity;

  // Slot decode. The reset and transfer slots also take en itself, because run and
  // armed may clear a little after detect when en falls in a detect period, and the
  // slot would then open for that moment.
  assign drive[5] = detect;
  assign drive[4] = en & run & ~detect & ph[5] & ~ph[7];
  assign drive[3] = en & armed & ~detect & ph[1] & ~ph[4];
  assign drive[2] = polarity;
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
