`timescale 1ns / 1ps

// d_cosim connects the first node of each port list to the most significant bit
module cosim_top (
  input  logic [6:0]  digital_in,
  output logic [14:0] digital_out
);

  logic       clk;
  logic       rst_n;
  logic       shutter;
  logic       din;
  logic       load;
  logic       disc_l;
  logic       disc_h;
  logic [4:0] trim_l;
  logic [4:0] trim_h;
  logic       test_en;
  logic       dout;

  assign {clk, rst_n, shutter, din, load, disc_l, disc_h} = digital_in;

  pixel_logic core (
    .clk     (clk),
    .rst_n   (rst_n),
    .shutter (shutter),
    .din     (din),
    .load    (load),
    .disc_l  (disc_l),
    .disc_h  (disc_h),
    .trim_l  (trim_l),
    .trim_h  (trim_h),
    .test_en (test_en),
    .dout    (dout)
  );

  // the gated photon clock rises once for each counted photon
  assign digital_out = {dout, core.photon_enable_latched, core.veto, core.photon_gated,
                        test_en, trim_h, trim_l};

endmodule
