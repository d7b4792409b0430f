`timescale 1ns / 1ps

// d_cosim connects the first node of each port list to the most significant bit
module cosim_top (
  input  logic [7:0] digital_in,
  output logic [3:0] digital_out
);

  logic clk;
  logic rst_n;
  logic shutter;
  logic din;
  logic disc_l;
  logic disc_h;
  logic mask;
  logic single;
  logic dout;

  assign {clk, rst_n, shutter, din, disc_l, disc_h, mask, single} = digital_in;

  pixel_logic core (
    .clk     (clk),
    .rst_n   (rst_n),
    .shutter (shutter),
    .din     (din),
    .disc_l  (disc_l),
    .disc_h  (disc_h),
    .trim_l  (5'd0),
    .trim_h  (5'd0),
    .test_en (1'b0),
    .mask    (mask),
    .single  (single),
    .dout    (dout)
  );

  // the gated photon clock rises once for each counted photon
  assign digital_out = {dout, core.photon_enable_latched, core.veto, core.photon_gated};

endmodule
