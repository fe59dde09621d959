// Real-number model of bhisti_clock around the real sequencer and the real-number ring.
// Each detector cycle the model charges Cref from its reset level toward the rail
// while det is high, moves the sample into Cint on the rising edge of xfer, and
// sets the ring's frequency from the control and the rails. Every parameter comes
// from a block simulation at the corner, written into bhisti_model_params.svh.

`timescale 1ns / 1fs

module bhisti_clock_model #(
    parameter real CONTROL_START_V = 0.0
) (
    input  logic en,
    input  real  vdd_v,
    input  real  vss_v,
    output logic clk_out,
    output logic det,
    output real  control_v,
    output real  frequency_hz
);

  `include "bhisti_model_params.svh"

  // the rail moves during the window under a tone, so the charge is stepped
  localparam real STEP_NS = 1.0;

  logic [7:0] ph;
  logic       rst, xfer, pol;
  logic       detect_polarity;
  real        reset_v;
  real        sample_v;
  real        sample_time_ns;

  bhisti_ring u_ring (
      .frequency_hz(frequency_hz),
      .ph          (ph)
  );

  bhisti_seq u_seq (
      .en     (en),
      .ph     (ph),
      .det    (det),
      .det_b  (),
      .rst    (rst),
      .rst_b  (),
      .xfer   (xfer),
      .xfer_b (),
      .pol    (pol),
      .pol_b  (),
      .cm1    (),
      .cm1_b  (),
      .cm2    (),
      .cm2_b  (),
      .clk_out(clk_out)
  );

  // Detector. With the rail Vr across both legs, the sample follows
  //   v(t) = Vr - (Vr - v0) exp(-t / tau)
  // and the block run gives its zero crossing t0 and its slope s there, so
  //   tau = Vr / s,  v0 = Vr (1 - exp(t0 / tau)).
  // The ideal detector has tau = 2 Rref Cref, v0 = -Vr and t0 = 2 ln2 Rref Cref.
  // The sample is taken polarity-corrected: positive when the window outlasts t0.
  function automatic real detector_tau_ns(input logic polarity);
    return VDD_NOMINAL_V / (polarity ? DETECTOR_SLOPE_POL1_MV_PER_NS : DETECTOR_SLOPE_POL0_MV_PER_NS) * 1.0e3;
  endfunction

  function automatic real detector_start(input logic polarity);
    real zero_ns;
    zero_ns = polarity ? DETECTOR_ZERO_POL1_NS : DETECTOR_ZERO_POL0_NS;
    return 1.0 - $exp(zero_ns / detector_tau_ns(polarity));
  endfunction

  function automatic real rail_v();
    return vdd_v - vss_v;
  endfunction

  task automatic charge();
    real elapsed_ns;
    elapsed_ns = $realtime - sample_time_ns;
    sample_v = rail_v() - (rail_v() - sample_v) * $exp(-elapsed_ns / detector_tau_ns(detect_polarity));
    sample_time_ns = $realtime;
  endtask

  // The reset stores the rail as the reset slot ends, and the plates hold it for 45 degrees
  // until the window opens, so a moving rail is taken at the end of the reset.
  always @(negedge rst) reset_v = detector_start(pol) * rail_v();

  always @(posedge det) begin
    detect_polarity = pol;
    sample_v = reset_v;
    sample_time_ns = $realtime;
  end

  always #(STEP_NS) if (det) charge();

  always @(negedge det) charge();

  // Integrator. The plate that charged upward meets the input whose integrator drives
  // the opposite output, and each side of Cint takes the charge of Cref, so
  //   control += 2 share Cref (sample - offset) / Cint
  // where the offset is the sample at which a transfer leaves Cint unchanged.
  function automatic real transfer_step_v(input logic polarity, input real sample);
    real share, offset_v;
    share = polarity ? TRANSFER_SHARE_POL1 : TRANSFER_SHARE_POL0;
    offset_v = 1.0e-3 * (polarity ? TRANSFER_OFFSET_POL1_MV : TRANSFER_OFFSET_POL0_MV);
    return 2.0 * share * CREF_PF * (sample - offset_v) / CINT_PF;
  endfunction

  initial control_v = CONTROL_START_V;

  always @(posedge xfer) control_v = control_v + transfer_step_v(detect_polarity, sample_v);

  // Rail slopes, sampled half a step away from the supply's own updates
  real vdd_rate_v_per_s, vss_rate_v_per_s;
  real vdd_before_v, vss_before_v;

  initial begin
    vdd_rate_v_per_s = 0.0;
    vss_rate_v_per_s = 0.0;
    #(STEP_NS / 2);
    vdd_before_v = vdd_v;
    vss_before_v = vss_v;
    forever begin
      #(STEP_NS);
      vdd_rate_v_per_s = (vdd_v - vdd_before_v) / (STEP_NS * 1.0e-9);
      vss_rate_v_per_s = (vss_v - vss_before_v) / (STEP_NS * 1.0e-9);
      vdd_before_v = vdd_v;
      vss_before_v = vss_v;
    end
  end

  // Driver and ring, linear about the point that the block run measured. A rail step also
  // moves the ring's phase at once (cycles per volt), which reads as a term in the rail's slope:
  //   f = f0 + Kvco (control - c0) + Kvdd (VDD - VDDnom) + Kgnd VSS + Pvdd dVDD/dt + Pgnd dVSS/dt
  assign frequency_hz = VCO_FREQUENCY_HZ
      + VCO_GAIN_HZ_PER_V * (control_v - VCO_CONTROL_V)
      + VCO_VDD_HZ_PER_V * (vdd_v - VDD_NOMINAL_V)
      + VCO_GND_HZ_PER_V * vss_v
      + VCO_VDD_PHASE_PER_V * vdd_rate_v_per_s
      + VCO_GND_PHASE_PER_V * vss_rate_v_per_s;

endmodule
