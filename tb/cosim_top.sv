`timescale 1ns / 1ps

// d_cosim connects the first node of each port list to the most significant bit
module cosim_top (
  input  logic [6:0]  digital_in,
  output logic [14:0] digital_out
);

  pixel_logic core (
    .clk     (digital_in[6]),
    .rst_n   (digital_in[5]),
    .shutter (digital_in[4]),
    .din     (digital_in[3]),
    .load    (digital_in[2]),
    .disc_l  (digital_in[1]),
    .disc_h  (digital_in[0]),
    .trim_l  (digital_out[4:0]),
    .trim_h  (digital_out[9:5]),
    .test_en (digital_out[10]),
    .dout    (digital_out[14])
  );

  // the gated photon clock rises once for each counted photon
  assign digital_out[13:11] = {core.photon_enable_latched, core.veto, core.photon_gated};

endmodule
