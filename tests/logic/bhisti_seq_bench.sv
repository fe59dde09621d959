// Self-checking testbench of bhisti_seq, driven by the real-number ring at 3 to 5.5 MHz.

`timescale 1ns / 1fs

module bhisti_seq_bench;

  // run
  localparam int SEED = 20260612;
  localparam int STEADY_CYCLES = 2000;
  localparam int RESTART_ROUNDS = 6;
  localparam real START_NS = 1000.0;
  localparam real GLITCH_NS = 3.0;

  // ring frequency: a triangle sweep over the range with a random wobble
  localparam real LOW_HZ = 3.0e6;
  localparam real HIGH_HZ = 5.5e6;
  localparam real SWEEP_NS = 400.0e3;
  localparam real WOBBLE = 0.04;

  // An output may trail the ph or en edge that moves it by up to two unit delays of the
  // kit's latch models (netlist build); the RTL adds none.
  localparam real SLACK_NS = 2.0;

  // Checks at an output edge wait 1 fs, so that every edge of the same instant has landed.
  localparam real INSTANT_NS = 1.0e-6;

  typedef enum {OFF, WAIT, RESET, DETECT, TRANSFER} mode_t;

  real frequency_hz;
  logic [7:0] ph;
  logic en;

  // The sequencer sees ph and en 1 fs after the ring and the bench move them, so the
  // checker always notes a step or an en change before the first output reacts.
  logic [7:0] ph_seq;
  logic en_seq;
  assign #(1.0e-6) ph_seq = ph;
  assign #(1.0e-6) en_seq = en;

  logic det, det_b, rst, rst_b, xfer, xfer_b, pol, pol_b;
  logic cm1, cm1_b, cm2, cm2_b, clk_out;

  bhisti_ring u_ring (.frequency_hz(frequency_hz), .ph(ph));

`ifdef GATE_NETLIST
  bhisti_seq dut (
      .en(en_seq),
      .\ph[0] (ph_seq[0]), .\ph[1] (ph_seq[1]), .\ph[2] (ph_seq[2]), .\ph[3] (ph_seq[3]),
      .\ph[4] (ph_seq[4]), .\ph[5] (ph_seq[5]), .\ph[6] (ph_seq[6]), .\ph[7] (ph_seq[7]),
      .det(det), .det_b(det_b), .rst(rst), .rst_b(rst_b), .xfer(xfer), .xfer_b(xfer_b),
      .pol(pol), .pol_b(pol_b), .cm1(cm1), .cm1_b(cm1_b), .cm2(cm2), .cm2_b(cm2_b),
      .clk_out(clk_out)
  );
`else
  bhisti_seq dut (
      .en(en_seq), .ph(ph_seq),
      .det(det), .det_b(det_b), .rst(rst), .rst_b(rst_b), .xfer(xfer), .xfer_b(xfer_b),
      .pol(pol), .pol_b(pol_b), .cm1(cm1), .cm1_b(cm1_b), .cm2(cm2), .cm2_b(cm2_b),
      .clk_out(clk_out)
  );
`endif

  int seed = SEED;
  int failures = 0;
  bit checking = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0.3f ns: %s", $realtime, what);
  endtask

  function automatic real uniform();
    return real'($random(seed) & 32'h7fff_ffff) / 2147483648.0;
  endfunction

  // ring frequency
  initial begin
    real phase, centre;
    frequency_hz = 0.5 * (LOW_HZ + HIGH_HZ);
    forever begin
      #(50.0 + 250.0 * uniform());
      phase = $realtime / SWEEP_NS - $floor($realtime / SWEEP_NS);
      centre = LOW_HZ + (HIGH_HZ - LOW_HZ) * (phase < 0.5 ? 2.0 * phase : 2.0 - 2.0 * phase);
      frequency_hz = centre * (1.0 + WOBBLE * (2.0 * uniform() - 1.0));
      if (frequency_hz < LOW_HZ) frequency_hz = LOW_HZ;
      if (frequency_hz > HIGH_HZ) frequency_hz = HIGH_HZ;
    end
  end

  // ring steps and the expected sequence

  mode_t mode = OFF;
  int step_index = 3;
  int period = 0;
  realtime step_time = 0.0;
  realtime last_step_ns = 1.0e9 / (8.0 * HIGH_HZ);
  realtime en_rise_time = -1.0e9;
  realtime en_fall_time = -1.0e9;
  int periods_waiting = 0;
  bit reset_done = 0;
  bit clock_on = 0;
  bit clock_unsure = 1;
  int xfer_pulses = 0;
  int rst_pulses = 0;
  int pol_changes = 0;
  event stepped;

  function automatic string mode_name(input mode_t value);
    case (value)
      OFF: return "en low";
      WAIT: return "waiting for the first reset";
      RESET: return "reset-only period";
      DETECT: return "detect period";
      default: return "transfer period";
    endcase
  endfunction

  task automatic end_period();
    case (mode)
      WAIT: begin
        periods_waiting++;
        if (periods_waiting == 2)
          fail("no reset slot began within two VCO periods of en rising");
      end
      RESET: begin
        if (!reset_done) fail("reset-only period ended without a whole reset slot");
        if (xfer_pulses != 0) fail("xfer in the reset-only period after en");
        mode = DETECT;
      end
      DETECT: mode = TRANSFER;
      TRANSFER: begin
        if (xfer_pulses != 1 || rst_pulses != 1)
          fail($sformatf("transfer period held %0d xfer and %0d rst pulses, not one of each",
                         xfer_pulses, rst_pulses));
        if (pol_changes != 1)
          fail($sformatf("pol moved %0d times in a detector cycle, not once", pol_changes));
        mode = DETECT;
      end
      default: ;
    endcase
    xfer_pulses = 0;
    rst_pulses = 0;
    pol_changes = 0;
  endtask

  task automatic note_step(input int index);
    // the ring's start at time 0 is not a step
    if ($realtime == 0.0) return;
    if (index != (step_index + 1) % 8) fail($sformatf("ring stepped from %0d to %0d", step_index, index));
    last_step_ns = $realtime - step_time;
    step_time = $realtime;
    step_index = index;
    if (index == 0) begin
      period++;
      end_period();
      clock_on = en;
      clock_unsure = ($realtime - en_rise_time <= SLACK_NS) || ($realtime - en_fall_time <= SLACK_NS);
    end
    ->stepped;
  endtask

  for (genvar k = 0; k < 8; k++) begin : g_step
    always @(posedge ph[k]) note_step(k);
  end

  always @(en) begin
    if (en === 1'b1) begin
      en_rise_time = $realtime;
      mode = WAIT;
      periods_waiting = 0;
      reset_done = 0;
      xfer_pulses = 0;
      rst_pulses = 0;
      pol_changes = 0;
    end else begin
      en_fall_time = $realtime;
      mode = OFF;
    end
    // en moving as ph0 rises may or may not reach the clock gate before it closes
    if (step_index == 0 && $realtime - step_time <= SLACK_NS) clock_unsure = 1;
  end

  function automatic bit just_after_step(input int index);
    return step_index == index && $realtime - step_time <= SLACK_NS;
  endfunction

  function automatic bit cut_by_en();
    return en === 1'b0 && $realtime - en_fall_time <= SLACK_NS;
  endfunction

  // every detector switch open once en has been low for SLACK_NS
  always @(negedge en) begin
    #(SLACK_NS);
    if (en === 1'b0 && {det, rst, xfer} !== 3'b000)
      fail($sformatf("det, rst, xfer = %b %b %b after en fell", det, rst, xfer));
  end

  // break-before-make

  realtime det_fall = -1.0e9, rst_fall = -1.0e9, xfer_fall = -1.0e9;
  realtime cm1_fall = -1.0e9, cm2_fall = -1.0e9;

  // The least break-before-make gap between det, rst and xfer, between cm1 and cm2, and from the
  // end of xfer to a pol move, is one ring step (an eighth of the VCO period) less SLACK_NS. Each
  // of these edges is decoded from its own ph edge, and the step that has just ended lies between.
  function automatic realtime least_gap();
    return last_step_ns - SLACK_NS;
  endfunction

  task automatic check_gap(input string name, input string other, input logic other_level,
                           input realtime other_fall);
    realtime least;
    least = least_gap();
    if (other_level !== 1'b0)
      fail($sformatf("%s rose while %s is %b", name, other, other_level));
    else if ($realtime - other_fall < least)
      fail($sformatf("%s rose %0.3f ns after %s fell, under the least gap of %0.3f ns",
                     name, $realtime - other_fall, other, least));
  endtask

  // det

  int det_period = 0;

  always @(posedge det) begin
    #(INSTANT_NS);
    check_gap("det", "rst", rst, rst_fall);
    check_gap("det", "xfer", xfer, xfer_fall);
    if (en !== 1'b1) begin
      if (!cut_by_en()) fail("det rose while en is low");
    end else if (!just_after_step(0)) fail("det rose off a rising ph0 edge");
    else if (mode != DETECT) fail($sformatf("det rose in the %s", mode_name(mode)));
    det_period = period;
  end

  always @(negedge det) begin
    det_fall = $realtime;
    if (!cut_by_en()) begin
      if (!just_after_step(0)) fail("det fell off a rising ph0 edge");
      else if (period != det_period + 1)
        fail($sformatf("det spanned %0d VCO periods, not one", period - det_period));
    end
  end

  // xfer

  always @(posedge xfer) begin
    #(INSTANT_NS);
    check_gap("xfer", "det", det, det_fall);
    check_gap("xfer", "rst", rst, rst_fall);
    xfer_pulses++;
    if (en !== 1'b1) begin
      if (!cut_by_en()) fail("xfer rose while en is low");
    end else if (mode == WAIT || mode == RESET) fail("xfer before a whole reset slot after en");
    else if (mode != TRANSFER) fail($sformatf("xfer rose in the %s", mode_name(mode)));
    else if (!just_after_step(1)) fail("xfer rose off a rising ph1 edge");
  end

  always @(negedge xfer) begin
    xfer_fall = $realtime;
    if (!cut_by_en() && !just_after_step(4)) fail("xfer fell off a rising ph4 edge");
  end

  // rst

  always @(posedge rst) begin
    #(INSTANT_NS);
    check_gap("rst", "det", det, det_fall);
    check_gap("rst", "xfer", xfer, xfer_fall);
    rst_pulses++;
    if (en !== 1'b1) begin
      if (!cut_by_en()) fail("rst rose while en is low");
    end else if (!just_after_step(5)) fail("rst rose off a rising ph5 edge");
    else if (mode == WAIT) mode = RESET;
    else if (mode != TRANSFER) fail($sformatf("rst rose in the %s", mode_name(mode)));
  end

  always @(negedge rst) begin
    rst_fall = $realtime;
    if (!cut_by_en()) begin
      if (!just_after_step(7)) fail("rst fell off a rising ph7 edge");
      else if (mode == RESET) reset_done = 1;
    end
  end

  // CMFB clocks

  always @(posedge cm1) begin
    #(INSTANT_NS);
    if (checking) check_gap("cm1", "cm2", cm2, cm2_fall);
  end

  always @(posedge cm2) begin
    #(INSTANT_NS);
    if (checking) check_gap("cm2", "cm1", cm1, cm1_fall);
  end

  always @(negedge cm1) cm1_fall = $realtime;
  always @(negedge cm2) cm2_fall = $realtime;

  // pol moves only from the end of a transfer (or en rising) to the start of the next reset

  bit pol_free = 0;
  realtime rst_rise = -1.0e9;

  always @(posedge rst) rst_rise = $realtime;
  always @(negedge rst) pol_free = 0;
  always @(posedge det) pol_free = 0;
  always @(posedge xfer) pol_free = 0;
  always @(negedge xfer) if (!cut_by_en()) pol_free = 1;
  always @(posedge en) pol_free = 1;

  always @(pol) begin
    #(INSTANT_NS);
    if (en === 1'b1 && !cut_by_en()) begin
      pol_changes++;
      if (det !== 1'b0 || xfer !== 1'b0)
        fail($sformatf("pol moved while det is %b and xfer is %b", det, xfer));
      else if (!pol_free || (rst === 1'b1 && $realtime - rst_rise > SLACK_NS))
        fail("pol moved outside the time from the end of a transfer to the start of its reset");
      else if (xfer_fall > en_rise_time && $realtime - xfer_fall < least_gap())
        fail($sformatf("pol moved %0.3f ns after xfer fell, under the least gap of %0.3f ns",
                       $realtime - xfer_fall, least_gap()));
    end
  end

  // clk_out follows ph0 while en is high

  // en moving with the ph0 edge may leave a runt, as any asynchronous input at a clock gate can
  always @(posedge clk_out)
    if (!just_after_step(0) && !clock_unsure) fail("clk_out rose off a rising ph0 edge");

  always @(negedge clk_out)
    if (!just_after_step(4) && !clock_unsure) fail("clk_out fell off a falling ph0 edge");

  // complementary pairs, settled within SLACK_NS

  wire [5:0] pair_true = {det, rst, xfer, pol, cm1, cm2};
  wire [5:0] pair_comp = {det_b, rst_b, xfer_b, pol_b, cm1_b, cm2_b};
  string pair_name [6] = '{"cm2", "cm1", "pol", "xfer", "rst", "det"};
  bit [5:0] pair_bad = '0;
  bit [5:0] pair_told = '0;
  realtime pair_since [6];

  always @(pair_true or pair_comp) begin
    for (int i = 0; i < 6; i++) begin
      if (pair_true[i] === ~pair_comp[i] && !$isunknown(pair_true[i])) begin
        if (pair_bad[i] && !pair_told[i] && $realtime - pair_since[i] > SLACK_NS)
          fail($sformatf("%s and %s_b not complementary for %0.3f ns", pair_name[i], pair_name[i],
                         $realtime - pair_since[i]));
        pair_bad[i] = 0;
      end else if (!pair_bad[i]) begin
        pair_bad[i] = 1;
        pair_told[i] = 0;
        pair_since[i] = $realtime;
      end
    end
  end

  // mid-step samples

  wire [12:0] outputs = {det, det_b, rst, rst_b, xfer, xfer_b, pol, pol_b, cm1, cm1_b, cm2, cm2_b, clk_out};

  task automatic expect_level(input string name, input logic level, input bit wanted);
    if (level !== wanted)
      fail($sformatf("%s is %b in step %0d of the %s, expected %b", name, level, step_index,
                     mode_name(mode), wanted));
  endtask

  task automatic sample();
    bit transfer_step, reset_step;
    for (int i = 0; i < 6; i++)
      if (pair_bad[i] && !pair_told[i] && $realtime - pair_since[i] > SLACK_NS) begin
        fail($sformatf("%s and %s_b not complementary", pair_name[i], pair_name[i]));
        pair_told[i] = 1;
      end
    if ($realtime - en_fall_time <= SLACK_NS || $realtime - en_rise_time <= SLACK_NS) return;

    transfer_step = step_index >= 1 && step_index <= 3;
    reset_step = step_index == 5 || step_index == 6;
    case (mode)
      OFF, WAIT: begin
        expect_level("det", det, 0);
        expect_level("xfer", xfer, 0);
        expect_level("rst", rst, 0);
      end
      RESET: begin
        expect_level("det", det, 0);
        expect_level("xfer", xfer, 0);
        expect_level("rst", rst, reset_step);
      end
      DETECT: begin
        expect_level("det", det, 1);
        expect_level("xfer", xfer, 0);
        expect_level("rst", rst, 0);
      end
      TRANSFER: begin
        expect_level("det", det, 0);
        expect_level("xfer", xfer, transfer_step);
        expect_level("rst", rst, reset_step);
      end
    endcase

    if (!clock_unsure) expect_level("clk_out", clk_out, ph[0] & clock_on);
  endtask

  always @(stepped) begin
    #(0.5e9 / (8.0 * frequency_hz));
    sample();
  end

  always @(outputs)
    if (checking && $isunknown(outputs))
      fail($sformatf("unknown output: det..clk_out = %b", outputs));

  // A loop through transparent latches would spin at one instant for ever, and $finish waits for
  // the instant to end. After a count of changes the inputs are forced low, which clears every
  // latch, and the run stops with an error.
  localparam int SAME_INSTANT_LIMIT = 1000;
  realtime change_time = -1.0;
  int changes_at_once = 0;

  always @(outputs) begin
    if ($realtime == change_time) changes_at_once++;
    else begin
      change_time = $realtime;
      changes_at_once = 0;
    end
    if (changes_at_once == SAME_INSTANT_LIMIT) begin
      fail($sformatf("outputs changed %0d times at one instant", SAME_INSTANT_LIMIT));
      force en_seq = 1'b0;
      force ph_seq = 8'h00;
      $fatal(1, "the sequencer oscillates without delay");
    end
  end

  // restart coverage: drops by the period they hit and the position in it

  localparam int POSITIONS = 24;
  int drops [5][POSITIONS];
  int restarts = 0;

  // the next step of the ring to ph[index], once the checker has noted it
  task automatic next_step(input int index);
    do @(stepped); while (step_index != index);
  endtask

  // a position is a ring step and a place in it: with the edge, just after the outputs settle, or mid-step
  task automatic within_step(input int position);
    case (position % 3)
      0: ;
      1: #(SLACK_NS + 1.0);
      default: #(0.5e9 / (8.0 * frequency_hz));
    endcase
  endtask

  task automatic at_position(input int position);
    next_step(position / 3);
    within_step(position);
  endtask

  task automatic drop_en(input int position);
    at_position(position);
    drops[mode][position]++;
    restarts++;
    en = 0;
  endtask

  task automatic raise_en(input int position, input int low_periods);
    repeat (low_periods) next_step(0);
    at_position(position);
    en = 1;
  endtask

  task automatic wait_for_mode(input mode_t wanted);
    for (int n = 0; n < 8 && mode != wanted; n++) next_step(0);
    if (mode != wanted) fail($sformatf("the sequence never reached a %s", mode_name(wanted)));
  endtask

  // stimulus
  initial begin
    en = 0;
    #(START_NS / 2.0);
    checking = 1;
    if ($isunknown(outputs)) fail($sformatf("unknown output: det..clk_out = %b", outputs));
    #(START_NS / 2.0);
    en = 1;
    repeat (2 * STEADY_CYCLES) next_step(0);

    // drops in the first periods after en, at every position
    for (int round = 0; round < RESTART_ROUNDS; round++)
      for (int position = 0; position < POSITIONS; position++) begin
        repeat (round) next_step(0);
        drop_en(position);
        if ((position + round) % 5 == 4) #(GLITCH_NS) en = 1;
        else raise_en((position * 7 + round * 5 + 2) % POSITIONS, (position + round) % 3);
      end

    // drops in the period after en that holds the first reset, at every position
    drop_en(10);
    for (int position = 0; position < POSITIONS; position++) begin
      raise_en(13 + position % 11, 1 + position % 2);
      next_step(0);
      repeat (position / 3) @(stepped);
      within_step(position);
      drops[mode][position]++;
      restarts++;
      en = 0;
    end
    raise_en(4, 1);

    // drops in settled detect and transfer periods, at every position
    for (int position = 0; position < POSITIONS; position++)
      for (int settled = 0; settled < 2; settled++) begin
        repeat (4) next_step(0);
        wait_for_mode(settled == 0 ? TRANSFER : DETECT);
        wait_for_mode(settled == 0 ? DETECT : TRANSFER);
        repeat (position / 3) @(stepped);
        within_step(position);
        drops[mode][position]++;
        restarts++;
        en = 0;
        raise_en((position * 11 + settled) % POSITIONS, position % 2);
      end

    repeat (8) next_step(0);

    for (int position = 0; position < POSITIONS; position++) begin
      if (drops[DETECT][position] == 0 || drops[TRANSFER][position] == 0 ||
          drops[WAIT][position] + drops[RESET][position] == 0)
        fail($sformatf("no en drop at position %0d of a detect, a transfer and a restart period",
                       position));
    end
    $display("restart_drops = %0d", restarts);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog by simulated time
  initial begin
    #(5.0e6);
    fail("watchdog: the schedule did not finish within 5 ms");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
