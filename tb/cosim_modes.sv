`timescale 1ns / 1ps

// two cores on the same discriminators, loaded with their own configuration words, so
// that one run counts in window and in single-threshold mode
module cosim_modes (
  input  logic [7:0] digital_in,
  output logic [3:0] digital_out
);

  pixel_logic window_core (
    .clk     (digital_in[7]),
    .rst_n   (digital_in[6]),
    .shutter (digital_in[5]),
    .din     (digital_in[4]),
    .load    (digital_in[2]),
    .disc_l  (digital_in[1]),
    .disc_h  (digital_in[0]),
    .trim_l  (),
    .trim_h  (),
    .test_en (),
    .dout    (digital_out[3])
  );

  pixel_logic single_core (
    .clk     (digital_in[7]),
    .rst_n   (digital_in[6]),
    .shutter (digital_in[5]),
    .din     (digital_in[3]),
    .load    (digital_in[2]),
    .disc_l  (digital_in[1]),
    .disc_h  (digital_in[0]),
    .trim_l  (),
    .trim_h  (),
    .test_en (),
    .dout    (digital_out[1])
  );

  assign digital_out[2] = window_core.photon_gated;
  assign digital_out[0] = single_core.photon_gated;

endmodule
