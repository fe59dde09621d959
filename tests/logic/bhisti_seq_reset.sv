// Reset test of bhisti_seq: no output may be x or z after en, from any power-up state.

`timescale 1ns / 1fs

// Phases of a running ring that starts with ph[position] as the last phase to rise.
module reset_phases #(
    parameter int POSITION = 3,
    parameter real FREQUENCY_HZ = 4.0e6
) (
    output logic [7:0] ph
);

  int index;

  initial begin
    index = POSITION;
    for (int k = 0; k < 8; k++) ph[k] = ((POSITION - k + 8) % 8) < 4;
    forever begin
      #(1.0e9 / (8.0 * FREQUENCY_HZ));
      index = (index + 1) % 8;
      ph[index] = 1'b1;
      ph[(index + 4) % 8] = 1'b0;
    end
  end

endmodule

// One power-up case: state bits deposited at time 0 (or left x), en high, en low, en high.
module reset_case #(
    parameter int POSITION = 0,
    parameter int STATE = 0,
    parameter bit DEPOSIT = 1,
    parameter real FREQUENCY_HZ = 4.0e6,
    parameter real POWER_UP_NS = 300.0,
    parameter real LOW_NS = 500.0,
    parameter real SETTLE_NS = 250.0
) (
    output bit unknown
);

  logic [7:0] ph;
  logic en;
  logic det, det_b, rst, rst_b, xfer, xfer_b, pol, pol_b;
  logic cm1, cm1_b, cm2, cm2_b, clk_out;

  reset_phases #(.POSITION(POSITION), .FREQUENCY_HZ(FREQUENCY_HZ)) u_phases (.ph(ph));

`ifdef GATE_NETLIST
  bhisti_seq dut (
      .en(en),
      .\ph[0] (ph[0]), .\ph[1] (ph[1]), .\ph[2] (ph[2]), .\ph[3] (ph[3]),
      .\ph[4] (ph[4]), .\ph[5] (ph[5]), .\ph[6] (ph[6]), .\ph[7] (ph[7]),
      .det(det), .det_b(det_b), .rst(rst), .rst_b(rst_b), .xfer(xfer), .xfer_b(xfer_b),
      .pol(pol), .pol_b(pol_b), .cm1(cm1), .cm1_b(cm1_b), .cm2(cm2), .cm2_b(cm2_b),
      .clk_out(clk_out)
  );
`else
  bhisti_seq dut (
      .en(en), .ph(ph),
      .det(det), .det_b(det_b), .rst(rst), .rst_b(rst_b), .xfer(xfer), .xfer_b(xfer_b),
      .pol(pol), .pol_b(pol_b), .cm1(cm1), .cm1_b(cm1_b), .cm2(cm2), .cm2_b(cm2_b),
      .clk_out(clk_out)
  );

  // The state latches of the RTL. The run latch is a kit cell whose state sits in a
  // primitive, so it starts at x in every case.
  initial
    if (DEPOSIT) begin
      dut.armed = STATE[0];
      dut.detect = STATE[1];
      dut.divided = STATE[2];
      dut.polarity = STATE[3];
      dut.polarity_held = STATE[4];
      dut.clock_enable = STATE[5];
    end
`endif

  wire [12:0] outputs = {det, det_b, rst, rst_b, xfer, xfer_b, pol, pol_b, cm1, cm1_b, cm2, cm2_b, clk_out};
  bit checking = 0;

  task automatic report();
    unknown = 1;
    if (DEPOSIT)
      $display("UNKNOWN %0.3f ns: state %06b, phase position %0d: det..clk_out = %b",
               $realtime, STATE[5:0], POSITION, outputs);
    else
      $display("UNKNOWN %0.3f ns: x state, phase position %0d: det..clk_out = %b",
               $realtime, POSITION, outputs);
  endtask

  initial begin
    unknown = 0;
    en = 1;
    #(POWER_UP_NS);
    en = 0;
    #(SETTLE_NS);
    checking = 1;
    if ($isunknown(outputs)) report();
    #(LOW_NS - SETTLE_NS);
    en = 1;
  end

  always @(outputs)
    if (checking && !unknown && $isunknown(outputs)) report();

endmodule

module bhisti_seq_reset;

  // Outputs are checked from one VCO period after en falls to the end of the run. By then ph0
  // has been low, so the clock gate's latch, which en does not clear, holds en.
  localparam int STATE_BITS = 6;
  localparam int STATES = 1 << STATE_BITS;
  localparam real LOW_HZ = 3.0e6;
  localparam real HIGH_HZ = 5.5e6;
  localparam real SLOWEST_PERIOD_NS = 1.0e9 / LOW_HZ;
  localparam real RUN_NS = 12.0 * SLOWEST_PERIOD_NS;

`ifdef GATE_NETLIST
  // the kit's latch cells keep their state inside primitives, so the netlist starts at x only
  localparam int FIRST_STATE = STATES;
`else
  localparam int FIRST_STATE = 0;
`endif
  localparam int CASES = 8 * (STATES + 1 - FIRST_STATE);

  bit [CASES-1:0] unknown;

  // The last state of each position leaves every latch at x, as Icarus starts it.
  for (genvar position = 0; position < 8; position++) begin : g_position
    for (genvar state = FIRST_STATE; state <= STATES; state++) begin : g_state
      localparam real FREQUENCY_HZ = LOW_HZ + (HIGH_HZ - LOW_HZ) * (state % 6) / 5.0;
      localparam real PERIOD_NS = 1.0e9 / FREQUENCY_HZ;
      reset_case #(
          .POSITION(position),
          .STATE(state % STATES),
          .DEPOSIT(state < STATES),
          .FREQUENCY_HZ(FREQUENCY_HZ),
          .POWER_UP_NS(PERIOD_NS * (1.0 + (state % 8) / 8.0 + 0.05)),
          .LOW_NS(PERIOD_NS * (1.5 + (state % 3) / 3.0)),
          .SETTLE_NS(PERIOD_NS)
      ) u_case (
          .unknown(unknown[position * (STATES + 1 - FIRST_STATE) + state - FIRST_STATE])
      );
    end
  end

  initial begin
    #(RUN_NS);
    $display("reset_cases = %0d", CASES);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
