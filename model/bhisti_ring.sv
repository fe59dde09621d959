// Real-number ring: eight phases 45 degrees apart at the frequency it is given.
// Each step moves the phase index by one and lasts an eighth of the current
// period, so ph[i] rises at step i and falls four steps later.

`timescale 1ns / 1fs

module bhisti_ring (
    input  real        frequency_hz,
    output logic [7:0] ph
);

  // below this the ring is taken as stopped
  localparam real STOPPED_HZ = 1.0e3;
  localparam real IDLE_NS = 10.0;

  int index;

  initial begin
    index = 3;
    ph = 8'b0000_1111;
    forever begin
      if (frequency_hz < STOPPED_HZ) begin
        #(IDLE_NS);
      end else begin
        #(1.0e9 / (8.0 * frequency_hz));
        index = (index + 1) % 8;
        ph[index] = 1'b1;
        ph[(index + 4) % 8] = 1'b0;
      end
    end
  end

endmodule
