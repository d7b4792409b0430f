`timescale 1ns / 1ps

module logic_reset_tb;

  localparam logic [12:0] SEED = 13'h1fff;
  localparam logic [12:0] CONFIG_RESET = {1'b0, 1'b0, 1'b0, 5'd16, 5'd16};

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

  pixel_logic dut (.*);

  int unknowns = 0;
  int seed_errors = 0;
  int config_errors = 0;

  task automatic sample_outputs(string when);
    // Icarus 13 finds unknowns in a fully known concatenation, so the bits are reduced first
    if ((^{dout, test_en, trim_h, trim_l}) === 1'bx) begin
      unknowns++;
      $display("unknown output (dout %b, test_en %b, trim_h %b, trim_l %b) %s at %0t",
               dout, test_en, trim_h, trim_l, when, $time);
    end
  endtask

  task automatic check_seed(string when);
    if (dut.count !== SEED) begin
      seed_errors++;
      $display("counter %b, not the seed, %s at %0t", dut.count, when, $time);
    end
  endtask

  // the outputs and the two bits that stay inside
  task automatic check_config(string when);
    logic [12:0] held = {dut.single, test_en, dut.mask, trim_h, trim_l};
    if (held !== CONFIG_RESET) begin
      config_errors++;
      $display("configuration %b, not the reset value %b, %s at %0t", held, CONFIG_RESET,
               when, $time);
    end
  endtask

  task automatic shift(logic [12:0] fill, logic [12:0] expected, string when);
    logic [12:0] word;
    for (int i = 12; i >= 0; i--) begin
      din = fill[i];
      #5 sample_outputs(when);
      word[i] = dout;
      #5 clk = 1'b1;
      #10 clk = 1'b0;
    end
    din = 1'b0;
    if (word !== expected) begin
      seed_errors++;
      $display("shifted word %b, expected %b, %s", word, expected, when);
    end
  endtask

  // reset under the given inputs, the first time from unknown states
  task automatic apply_reset(logic clock_level, logic shutter_level, logic low_level,
                             logic high_level, logic load_level, string when);
    rst_n = 1'b0;
    clk = clock_level;
    shutter = shutter_level;
    disc_l = low_level;
    disc_h = high_level;
    load = load_level;
    #20 sample_outputs({when, ", reset asserted"});
    check_seed({when, ", reset asserted"});
    check_config({when, ", reset asserted"});
    rst_n = 1'b1;
    #20 sample_outputs({when, ", reset released"});
    check_seed({when, ", reset released"});
    if (!(load_level && !shutter_level)) check_config({when, ", reset released"});

    // return to readout with clk idle, load low before shutter falls
    clk = 1'b0;
    disc_l = 1'b0;
    disc_h = 1'b0;
    load = 1'b0;
    #20 shutter = 1'b0;
    #20 sample_outputs({when, ", shutter low"});
    shift(13'h0000, SEED, when);

    // one photon from the seed, counted in window mode and unmasked, except after a
    // release with load high, where the latches took the seed, whose mask bit is set
    #20 shutter = 1'b1;
    #20 disc_l = 1'b1;
    #20 disc_l = 1'b0;
    #20 shutter = 1'b0;
    #20 shift(13'h0000, load_level && !shutter_level ? SEED : 13'h1ffe, {when, ", one photon"});
  endtask

  // every configuration bit set before the next reset
  task automatic configure_ones();
    shift(13'h1fff, 13'h0000, "configuring all ones");
    #10 load = 1'b1;
    #40 load = 1'b0;
    #10 if ({test_en, trim_h, trim_l} !== 11'h7ff || dut.mask !== 1'b1 || dut.single !== 1'b1) begin
      config_errors++;
      $display("all-ones configuration not loaded at %0t", $time);
    end
  endtask

  initial begin
    din = 1'b0;
    load = 1'b0;

    apply_reset(1'b0, 1'b0, 1'b0, 1'b0, 1'b0, "idle inputs");
    apply_reset(1'b1, 1'b0, 1'b0, 1'b0, 1'b0, "clk high");
    configure_ones();
    apply_reset(1'b0, 1'b1, 1'b1, 1'b1, 1'b0, "in a photon, all configuration bits set");
    configure_ones();
    apply_reset(1'b0, 1'b1, 1'b0, 1'b1, 1'b1, "disc_h alone, load with shutter high");
    configure_ones();
    apply_reset(1'b0, 1'b0, 1'b0, 1'b0, 1'b1, "load high");

    $display("seed_errors = %0d", seed_errors);
    $display("config_errors = %0d", config_errors);
    $display("reset_unknowns = %0d", unknowns);

    // no row takes the seed and configuration errors, so they fail the run
    if (seed_errors + config_errors > 0)
      $fatal(1, "%0d seed and %0d configuration errors after reset", seed_errors, config_errors);
    $finish;
  end

endmodule
