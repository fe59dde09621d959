// Lock from power-up and a supply-tone sweep on the real-number model; clk_out and det
// are written as traces, and the window of each figure is printed in microseconds.

`timescale 1ns / 1fs

module bhisti_model_bench;

  `include "bhisti_model_params.svh"

  localparam real CONTROL_START_V = 0.0;
  localparam real ENABLE_NS = 200.0;
  localparam real LOCK_STOP_NS = 40000.0;
  localparam real LOCK_WINDOW_NS = 10000.0;
  localparam real TONE_AMPLITUDE_V = 0.05;
  localparam real TONE_LEAST_NS = 10000.0;
  localparam real BASELINE_NS = 4000.0;
  localparam real SETTLE_NS = 10000.0;
  localparam real SUPPLY_STEP_NS = 1.0;
  localparam int TONES = 5;
  localparam real TWO_PI = 6.283185307179586;

  logic en;
  real  vdd_v, vss_v;
  logic clk_out, det;
  real  control_v, frequency_hz;

  // which rail carries the tone, its frequency and start
  int   tone_rail;
  real  tone_hz, tone_start_ns;

  integer clk_file, det_file;

  bhisti_clock_model #(
      .CONTROL_START_V(CONTROL_START_V)
  ) u_model (
      .en          (en),
      .vdd_v       (vdd_v),
      .vss_v       (vss_v),
      .clk_out     (clk_out),
      .det         (det),
      .control_v   (control_v),
      .frequency_hz(frequency_hz)
  );

  // tone sweep, 10 kHz to 1 MHz
  function automatic real tone_frequency_hz(input int index);
    case (index)
      0: return 1.0e4;
      1: return 3.0e4;
      2: return 1.0e5;
      3: return 3.0e5;
      default: return 1.0e6;
    endcase
  endfunction

  function automatic string tone_label(input int index);
    case (index)
      0: return "10khz";
      1: return "30khz";
      2: return "100khz";
      3: return "300khz";
      default: return "1mhz";
    endcase
  endfunction

  // supply
  function automatic real tone_v(input real now_ns);
    return TONE_AMPLITUDE_V * $sin(TWO_PI * tone_hz * (now_ns - tone_start_ns) * 1.0e-9);
  endfunction

  initial begin
    vdd_v = VDD_NOMINAL_V;
    vss_v = 0.0;
    tone_rail = 0;
    forever begin
      #(SUPPLY_STEP_NS);
      vdd_v = VDD_NOMINAL_V + (tone_rail == 1 ? tone_v($realtime) : 0.0);
      vss_v = tone_rail == 2 ? tone_v($realtime) : 0.0;
    end
  end

  // traces, two rows at each edge so that the edge falls exactly at its time
  initial begin
    clk_file = $fopen("clk.txt", "w");
    det_file = $fopen("det.txt", "w");
    if (clk_file == 0 || det_file == 0) $fatal(1, "cannot write the traces");
  end

  always @(clk_out) $fdisplay(clk_file, "%.12e %0d\n%.12e %0d", $realtime * 1.0e-9, !clk_out,
                              $realtime * 1.0e-9, clk_out);

  always @(det) $fdisplay(det_file, "%.12e %0d\n%.12e %0d", $realtime * 1.0e-9, !det,
                          $realtime * 1.0e-9, det);

  task automatic mark(input string name, input real time_ns);
    $display("%s = %.6f", name, time_ns * 1.0e-3);
  endtask

  task automatic run_tone(input int rail, input int index);
    real length_ns;
    string name;
    name = rail == 1 ? "vdd" : "gnd";
    // whole tone periods, and at least the length of the transistors' tone window
    length_ns = 1.0e9 / tone_frequency_hz(index);
    while (length_ns < TONE_LEAST_NS - 1.0e-6) length_ns = length_ns + 1.0e9 / tone_frequency_hz(index);
    mark({name, "_", tone_label(index), "_base_start_us"}, $realtime - BASELINE_NS);
    mark({name, "_", tone_label(index), "_start_us"}, $realtime);
    tone_hz = tone_frequency_hz(index);
    tone_start_ns = $realtime;
    tone_rail = rail;
    #(length_ns);
    tone_rail = 0;
    mark({name, "_", tone_label(index), "_stop_us"}, $realtime);
    #(SETTLE_NS);
  endtask

  initial begin
    en = 1'b0;
    mark("enable_us", ENABLE_NS);
    mark("lock_start_us", LOCK_STOP_NS - LOCK_WINDOW_NS);
    mark("lock_stop_us", LOCK_STOP_NS);
    #(ENABLE_NS);
    en = 1'b1;
    #(LOCK_STOP_NS - ENABLE_NS);
    $display("control_locked_v = %.6f", control_v);
    for (int index = 0; index < TONES; index++) begin
      run_tone(1, index);
      run_tone(2, index);
    end
    mark("stop_us", $realtime);
    $fclose(clk_file);
    $fclose(det_file);
    $finish;
  end

endmodule
