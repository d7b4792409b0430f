`timescale 1ns / 1ps

module logic_reset_tb;

  localparam logic [12:0] SEED = 13'h1fff;

  logic       clk;
  logic       rst_n;
  logic       shutter;
  logic       din;
  logic       disc_l;
  logic       disc_h;
  logic [4:0] trim_l;
  logic [4:0] trim_h;
  logic       test_en;
  logic       mask;
  logic       single;
  logic       dout;

  pixel_logic dut (.*);

  int unknowns = 0;
  int seed_errors = 0;

  task automatic sample_output(string when);
    if ($isunknown(dout)) begin
      unknowns++;
      $display("unknown dout (%b) %s at %0t", dout, when, $time);
    end
  endtask

  task automatic check_seed(string when);
    if (dut.count !== SEED) begin
      seed_errors++;
      $display("counter %b, not the seed, %s at %0t", dut.count, when, $time);
    end
  endtask

  task automatic shift_out(logic [12:0] expected, string when);
    logic [12:0] word;
    for (int i = 12; i >= 0; i--) begin
      #5 sample_output(when);
      word[i] = dout;
      #5 clk = 1'b1;
      #10 clk = 1'b0;
    end
    if (word !== expected) begin
      seed_errors++;
      $display("shifted word %b, expected %b, %s", word, expected, when);
    end
  endtask

  // reset under the given inputs, the first time from unknown states
  task automatic apply_reset(logic clock_level, logic shutter_level, logic low_level,
                             logic high_level, string when);
    rst_n = 1'b0;
    clk = clock_level;
    shutter = shutter_level;
    disc_l = low_level;
    disc_h = high_level;
    #20 sample_output({when, ", reset asserted"});
    check_seed({when, ", reset asserted"});
    rst_n = 1'b1;
    #20 sample_output({when, ", reset released"});
    check_seed({when, ", reset released"});

    // return to readout with clk idle
    clk = 1'b0;
    disc_l = 1'b0;
    disc_h = 1'b0;
    #20 shutter = 1'b0;
    #20 sample_output({when, ", shutter low"});
    shift_out(SEED, when);

    // one photon from the seed, not counted when masked
    #20 shutter = 1'b1;
    #20 disc_l = 1'b1;
    #20 disc_l = 1'b0;
    #20 shutter = 1'b0;
    #20 shift_out(mask ? SEED : 13'h1ffe, {when, ", one photon"});
  endtask

  initial begin
    din = 1'b0;
    trim_l = 5'd0;
    trim_h = 5'd0;
    test_en = 1'b0;
    mask = 1'b0;
    single = 1'b0;

    apply_reset(1'b0, 1'b0, 1'b0, 1'b0, "idle inputs");
    apply_reset(1'b1, 1'b0, 1'b0, 1'b0, "clk high");
    {trim_l, trim_h, mask, test_en, single} = '1;
    apply_reset(1'b0, 1'b1, 1'b1, 1'b1, "in a photon, all configuration bits set");
    {trim_l, trim_h, mask, test_en, single} = '0;
    apply_reset(1'b0, 1'b1, 1'b0, 1'b1, "disc_h alone");

    $display("seed_errors = %0d", seed_errors);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
