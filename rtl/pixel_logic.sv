`timescale 1ns / 1ps

module pixel_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       shutter,
  input  logic       din,
  input  logic       load,
  input  logic       disc_l,
  input  logic       disc_h,
  output logic [4:0] trim_l,
  output logic [4:0] trim_h,
  output logic       test_en,
  output logic       dout
);

  localparam logic [12:0] SEED = 13'h1fff;

  // mid-code trims, unmasked, test injection off, window mode
  localparam logic [12:0] CONFIG_RESET = {1'b0, 1'b0, 1'b0, 5'd16, 5'd16};

  // the state whose successor is the seed, 8190 counts after it
  localparam logic [12:0] FULL = {SEED[0] ^ SEED[1] ^ SEED[3] ^ SEED[4], SEED[12:1]};

  logic [12:0] count;
  logic        feedback;
  logic        full;

  // configuration latches
  // transparent while load is high with shutter at 0, so the word shifted in last is
  // held from the falling edge of load. a load with shutter high is ignored, because a
  // moving test_en or trim during an exposure injects charge at the input.
  logic [12:0] config_word;
  logic        config_open;
  logic        mask;
  logic        single;

  assign config_open = load & ~shutter;

  always_latch
    if (!rst_n)           config_word = CONFIG_RESET;
    else if (config_open) config_word = count;

  assign {single, test_en, mask, trim_h, trim_l} = config_word;

  // veto
  // set by the level of disc_h, so a disc_h that rises first still vetoes. it is
  // cleared by the next rising edge of disc_l with disc_h low, half a photon away
  // from the count decision. reset sets it, so a photon in progress is not counted.
  logic veto_set;
  logic veto;

  assign veto_set = disc_h | ~rst_n;

  always_ff @(posedge disc_l or posedge veto_set)
    if (veto_set) veto <= 1'b1;
    else          veto <= 1'b0;

  // first photon of the exposure
  // fresh is high from the rising edge of shutter to the next rising edge of
  // disc_l. each flop moves on one edge only, so fresh cannot glitch.
  logic opened;
  logic started;
  logic fresh;

  always_ff @(posedge shutter or negedge rst_n)
    if (!rst_n) opened <= 1'b0;
    else        opened <= ~started;

  always_ff @(posedge disc_l or negedge rst_n)
    if (!rst_n) started <= 1'b0;
    else        started <= opened;

  assign fresh = opened ^ started;

  // photon clock gate
  // the enable is latched while disc_l is high and frozen by its falling edge.
  // a low shutter clears the latch whatever disc_l does, so the photon in
  // progress when shutter falls is not counted.
  logic photon_clock;
  logic photon_enable;
  logic photon_enable_latched;
  logic photon_gated;

  assign photon_clock  = ~disc_l;
  assign photon_enable = ~mask & ~full & (single | ~veto);

  always_latch
    if (!shutter || !rst_n) photon_enable_latched = 1'b0;
    else if (!photon_clock) photon_enable_latched = photon_enable;

  assign photon_gated = photon_clock & photon_enable_latched;

  // shift clock gate
  logic shift_enable;
  logic shift_gated;

  always_latch
    if (!rst_n)    shift_enable = 1'b0;
    else if (!clk) shift_enable = ~shutter;

  assign shift_gated = clk & shift_enable;

  // counter and shift register
  // the seed is held from the rising edge of shutter until the first photon starts
  logic counter_clock;
  logic seed_n;

  assign counter_clock = photon_gated | shift_gated;
  assign seed_n        = rst_n & ~(shutter & fresh);
  assign feedback      = count[12] ^ count[3] ^ count[2] ^ count[0];
  assign full          = count == FULL;

  always_ff @(posedge counter_clock or negedge seed_n)
    if (!seed_n) count <= SEED;
    else         count <= {count[11:0], shift_enable ? din : feedback};

  assign dout = count[12];

endmodule
