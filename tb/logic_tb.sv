`timescale 1ns / 1ps

module logic_tb;

  localparam logic [12:0] SEED = 13'h1fff;
  localparam logic [12:0] CONFIG_RESET = {1'b0, 1'b0, 1'b0, 5'd16, 5'd16};
  localparam int FULL_COUNT = 8190;
  localparam int CHAIN = 4;
  localparam realtime CLOCK_PERIOD = 20.0;

  // sweeps, held in variables because Icarus takes no unpacked array parameters
  realtime high_delays[5] = '{0.1, 0.3, 1.0, 2.5, 5.0};
  realtime shutter_edges[5] = '{-3.0, 5.0, 12.0, 30.0, 45.0};
  int saturation_events[4] = '{8189, 8190, 8191, 8200};

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       shutter = 1'b0;
  logic       din = 1'b0;
  logic       disc_l = 1'b0;
  logic       disc_h = 1'b0;
  logic       load = 1'b0;
  logic [4:0] trim_l;
  logic [4:0] trim_h;
  logic       test_en;
  logic       dout;

  pixel_logic dut (.*);

  // three more pixels after the bench's own, dout to din, on the same photons
  logic [CHAIN-1:0] chain_data;
  logic [4:0]       chain_trim_l[CHAIN];
  logic [4:0]       chain_trim_h[CHAIN];
  logic             chain_test_en[CHAIN];

  assign chain_data[0] = dout;
  assign chain_trim_l[0] = trim_l;
  assign chain_trim_h[0] = trim_h;
  assign chain_test_en[0] = test_en;

  for (genvar pixel = 1; pixel < CHAIN; pixel++) begin : chain
    pixel_logic neighbour (
      .clk     (clk),
      .rst_n   (rst_n),
      .shutter (shutter),
      .din     (chain_data[pixel-1]),
      .load    (load),
      .disc_l  (disc_l),
      .disc_h  (disc_h),
      .trim_l  (chain_trim_l[pixel]),
      .trim_h  (chain_trim_h[pixel]),
      .test_en (chain_test_en[pixel]),
      .dout    (chain_data[pixel])
    );
  end

  int checks = 0;
  int failures = 0;

  // reference counter
  function automatic logic [12:0] lfsr_step(logic [12:0] state);
    return {state[11:0], state[12] ^ state[3] ^ state[2] ^ state[0]};
  endfunction

  function automatic logic [12:0] lfsr_advance(int steps);
    logic [12:0] state = SEED;
    for (int i = 0; i < steps; i++) state = lfsr_step(state);
    return state;
  endfunction

  function automatic int lfsr_decode(logic [12:0] word);
    logic [12:0] state = SEED;
    for (int i = 0; i < 8191; i++) begin
      if (state == word) return i;
      state = lfsr_step(state);
    end
    return -1;
  endfunction

  logic [12:0] full_state;
  initial full_state = lfsr_advance(FULL_COUNT);

  // configuration word
  function automatic logic [12:0] config_word(bit single, bit test_en, bit mask,
                                              logic [4:0] trim_h, logic [4:0] trim_l);
    return {single, test_en, mask, trim_h, trim_l};
  endfunction

  // reference model
  // a photon counts when disc_l rises and falls inside the shutter, the pixel
  // is not masked and, in window mode, disc_h was never high between the rise
  // and the fall of disc_l (a disc_h already high at the rise included).
  // the latches follow the register while load is high with shutter at 0.
  logic [12:0] model = SEED;
  logic [12:0] model_config;
  bit photon_open = 1'b0;
  bit photon_veto = 1'b0;
  bit mask;
  bit single;

  assign single = model_config[12];
  assign mask = model_config[10];

  always @(negedge rst_n) begin
    model = SEED;
    photon_open = 1'b0;
  end

  always_latch
    if (!rst_n)                model_config = CONFIG_RESET;
    else if (load && !shutter) model_config = model;

  always @(posedge shutter) if (rst_n) model = SEED;
  always @(negedge shutter) photon_open = 1'b0;

  always @(posedge disc_l) begin
    photon_open = shutter && rst_n;
    photon_veto = disc_h;
  end

  always @(posedge disc_h) photon_veto = 1'b1;

  always @(negedge disc_l)
    if (photon_open && shutter && !mask && (single || !photon_veto) && model != full_state)
      model = lfsr_step(model);

  always @(posedge clk) if (rst_n && !shutter) model = {model[11:0], din};

  // checks
  string group = "";
  int group_failures = 0;

  task automatic check(bit pass, string what);
    checks++;
    if (!pass) begin
      failures++;
      group_failures++;
      if (group_failures <= 5) $display("FAIL %s: %s at %0t", group, what, $time);
    end
  endtask

  task automatic begin_group(string name);
    group = name;
    group_failures = 0;
  endtask

  task automatic end_group();
    $display("%s_failures = %0d", group, group_failures);
  endtask

  task automatic check_config(logic [12:0] expected, string when);
    check({test_en, trim_h, trim_l} === {expected[11], expected[9:0]},
          $sformatf("test_en, trim_h, trim_l %b_%b_%b %s, expected %b_%b_%b", test_en, trim_h,
                    trim_l, when, expected[11], expected[9:5], expected[4:0]));
  endtask

  task automatic check_pixel(int pixel, logic [12:0] expected);
    check({chain_test_en[pixel], chain_trim_h[pixel], chain_trim_l[pixel]} ===
          {expected[11], expected[9:0]},
          $sformatf("pixel %0d holds %b_%b_%b, expected %b_%b_%b", pixel, chain_test_en[pixel],
                    chain_trim_h[pixel], chain_trim_l[pixel], expected[11], expected[9:5],
                    expected[4:0]));
  endtask

  // shutter and readout
  // clk is held low for a whole period around every shutter edge, as the periphery does
  task automatic open_shutter();
    #(CLOCK_PERIOD) shutter = 1'b1;
    #(CLOCK_PERIOD);
  endtask

  task automatic close_shutter();
    shutter = 1'b0;
    #(CLOCK_PERIOD);
  endtask

  // the last pixel of the chain is read at the same moments
  logic [12:0] chain_word;

  task automatic shift(input logic [12:0] fill, output logic [12:0] word);
    for (int i = 12; i >= 0; i--) begin
      din = fill[i];
      #(CLOCK_PERIOD / 4);
      word[i] = dout;
      chain_word[i] = chain_data[CHAIN-1];
      check(dout === model[12], $sformatf("dout bit %0d against the model", i));
      check_config(model_config, $sformatf("at bit %0d", i));
      #(CLOCK_PERIOD / 4) clk = 1'b1;
      #(CLOCK_PERIOD / 2) clk = 1'b0;
    end
    din = 1'b0;
  endtask

  // load rises a period after the last shift edge and stays high for two periods
  task automatic load_pulse();
    #(CLOCK_PERIOD / 2) load = 1'b1;
    #(2 * CLOCK_PERIOD) load = 1'b0;
    #(CLOCK_PERIOD / 2);
  endtask

  // load rises after the shift edge numbered rise_after and falls after fall_after
  task automatic shift_loading(logic [12:0] fill, int rise_after, int fall_after);
    for (int shift_edge = 1; shift_edge <= 13; shift_edge++) begin
      din = fill[13 - shift_edge];
      #(CLOCK_PERIOD / 4);
      check(dout === model[12], $sformatf("dout before shift edge %0d against the model", shift_edge));
      check_config(model_config, $sformatf("before shift edge %0d", shift_edge));
      if (load) check_config(model, $sformatf("following the register before shift edge %0d", shift_edge));
      #(CLOCK_PERIOD / 4) clk = 1'b1;
      #(CLOCK_PERIOD / 2) clk = 1'b0;
      if (shift_edge == rise_after) load = 1'b1;
      if (shift_edge == fall_after) load = 1'b0;
    end
    din = 1'b0;
  endtask

  task automatic configure(logic [12:0] setting);
    logic [12:0] word;
    shift(setting, word);
    load_pulse();
    check_config(setting, "after load");
    check(mask == setting[10] && single == setting[12], "mask and single of the model");
  endtask

  task automatic read_expect(int expected, input logic [12:0] fill = 13'h0);
    logic [12:0] word;
    int decoded;
    shift(fill, word);
    decoded = lfsr_decode(word);
    check(decoded == expected, $sformatf("read %0d counts, expected %0d (word %h)", decoded, expected, word));
  endtask

  task automatic read_word_expect(logic [12:0] expected, input logic [12:0] fill = 13'h0);
    logic [12:0] word;
    shift(fill, word);
    check(word == expected, $sformatf("read word %h, expected %h", word, expected));
  endtask

  task automatic reset_pulse();
    rst_n = 1'b0;
    #(CLOCK_PERIOD);
    check_config(CONFIG_RESET, "in reset");
    rst_n = 1'b1;
    #(CLOCK_PERIOD);
  endtask

  // photons
  // kind 0 is inside the window (disc_l only), kind 1 above it (disc_h rises
  // high_delay after disc_l, negative for before, and stays high high_width),
  // kind 2 below it (no pulse)
  task automatic photon(int kind, realtime width, realtime high_delay = 2.0,
                        realtime high_width = 10.0, realtime gap = 30.0);
    realtime start = 6.0;
    fork
      if (kind != 2) begin
        #(start) disc_l = 1'b1;
        #(width) disc_l = 1'b0;
      end
      if (kind == 1) begin
        #(start + high_delay) disc_h = 1'b1;
        #(high_width) disc_h = 1'b0;
      end
    join
    #(gap);
  endtask

  task automatic photons_inside(int number);
    for (int i = 0; i < number; i++) photon(0, 20.0, 0.0, 0.0, 10.0);
  endtask

  // fixed-seed generator
  logic [31:0] random_state = 32'h1234_5678;

  function automatic int unsigned next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic int pick(int low, int high);
    return low + int'(next_random() % (high - low + 1));
  endfunction

  // one photon of random kind, with a shutter fall inside it when asked
  task automatic random_photon(bit close_inside);
    int kind = pick(0, 2);
    realtime width = 0.1 * pick(80, 600);
    realtime high_delay = 0.1 * pick(1, 50) * (pick(0, 1) == 1 ? 1 : -1);
    realtime high_width = 0.1 * pick(20, 400);
    realtime high_end = high_delay + high_width;
    realtime close_at = 0.1 * pick(2, int'(width * 10.0) - 2);
    realtime start = 6.0;

    // keep disc_h edges away from disc_l edges, whose order would be undefined
    if (high_end > width - 0.2 && high_end < width + 0.2) high_width += 0.5;
    if (high_end > -0.2 && high_end < 0.2) high_width += 0.5;
    fork
      if (kind != 2) begin
        #(start) disc_l = 1'b1;
        #(width) disc_l = 1'b0;
      end
      if (kind == 1) begin
        #(start + high_delay) disc_h = 1'b1;
        #(high_width) disc_h = 1'b0;
      end
      if (close_inside) begin
        #(start + close_at) shutter = 1'b0;
      end
    join
    #(0.1 * pick(50, 800));
  endtask

  // free-running clk during an exposure, stopped low before the shutter falls
  bit clock_run = 1'b0;

  task automatic run_clock();
    while (clock_run) begin
      #(CLOCK_PERIOD / 2) clk = 1'b1;
      #(CLOCK_PERIOD / 2) clk = 1'b0;
    end
  endtask

  // load with shutter high
  // the counter passes states with the mask and single bits set, which an accepted load
  // would take, and the vetoed photon counts only in single mode
  task automatic load_in_exposure();
    logic [12:0] setting = config_word(0, 1, 0, 5'd5, 5'd27);
    begin_group("load_in_exposure");
    configure(setting);
    open_shutter();
    for (int n = 0; n < 12; n++) begin
      photons_inside(1);
      load = 1'b1;
      #(CLOCK_PERIOD) load = 1'b0;
      check_config(setting, "after a load with shutter high");
    end
    fork
      photon(1, 30.0, 2.0, 12.0);
      begin
        #(10.0) load = 1'b1;
        #(20.0) load = 1'b0;
      end
    join
    photons_inside(2);
    close_shutter();
    check_config(setting, "after the exposure");
    read_expect(14);
    end_group();
  endtask

  // load during shifting
  // the latches follow the register while load is high and hold what it held at the
  // falling edge of load: here the old word's five low bits and the new word's eight high bits
  task automatic load_in_shift();
    logic [12:0] setting = config_word(0, 0, 0, 5'd9, 5'd22);
    logic [12:0] fill = 13'h0b5a;
    begin_group("load_in_shift");
    configure(setting);
    shift_loading(fill, 3, 8);
    check_config(13'((setting << 8) | (fill >> 5)), "after load fell in the shift");
    load_pulse();
    check_config(fill, "after a full load");
    configure(CONFIG_RESET);
    end_group();
  endtask

  // a chain of pixels, dout to din
  // the last pixel's word goes in first, and its count comes out first
  task automatic chain_of_pixels();
    logic [12:0] settings[CHAIN];
    int counts[CHAIN];
    logic [12:0] word;
    settings[0] = config_word(0, 1, 0, 5'd3, 5'd29);
    settings[1] = config_word(0, 0, 1, 5'd7, 5'd21);
    settings[2] = config_word(1, 1, 0, 5'd11, 5'd13);
    settings[3] = config_word(0, 0, 0, 5'd30, 5'd1);
    counts[0] = 6;
    counts[1] = 0;
    counts[2] = 8;
    counts[3] = 6;

    begin_group("chain");
    for (int pixel = CHAIN - 1; pixel >= 0; pixel--) shift(settings[pixel], word);
    load_pulse();
    for (int pixel = 0; pixel < CHAIN; pixel++) check_pixel(pixel, settings[pixel]);
    open_shutter();
    photons_inside(5);
    photon(1, 30.0, 2.0, 12.0);
    photon(1, 30.0, -1.0, 40.0);
    photons_inside(1);
    close_shutter();
    for (int pixel = CHAIN - 1; pixel >= 0; pixel--) begin
      shift(13'h0000, word);
      check(lfsr_decode(chain_word) == counts[pixel],
            $sformatf("pixel %0d read %0d counts through the chain, expected %0d", pixel,
                      lfsr_decode(chain_word), counts[pixel]));
    end
    for (int pixel = 0; pixel < CHAIN; pixel++) check_pixel(pixel, settings[pixel]);
    configure(CONFIG_RESET);
    end_group();
  endtask

  initial begin
    logic [12:0] word;
    logic [12:0] setting;
    int number;

    // reset by a falling edge, because a two-state simulator sees no edge on a reset that starts low
    #1 rst_n = 1'b0;
    #(CLOCK_PERIOD) rst_n = 1'b1;
    #(CLOCK_PERIOD);

    // reset and an empty exposure
    begin_group("reset");
    check_config(CONFIG_RESET, "after reset");
    check(dut.mask === 1'b0 && dut.single === 1'b0, "mask and single after reset");
    read_expect(0);
    open_shutter();
    close_shutter();
    read_expect(0);
    end_group();

    // reset values after another configuration, and a veto counted only in single mode
    begin_group("config_reset");
    configure(config_word(1, 1, 1, 5'd31, 5'd0));
    reset_pulse();
    check_config(CONFIG_RESET, "after reset");
    check(dut.mask === 1'b0 && dut.single === 1'b0, "mask and single after reset");
    configure(config_word(1, 1, 0, 5'd0, 5'd31));
    reset_pulse();
    check_config(CONFIG_RESET, "after reset");
    open_shutter();
    photons_inside(2);
    photon(1, 30.0, 2.0, 12.0);
    close_shutter();
    read_expect(2);
    end_group();

    // window
    begin_group("window");
    open_shutter();
    photons_inside(5);
    photon(1, 30.0, 3.0, 12.0);
    photon(2, 20.0);
    photons_inside(2);
    close_shutter();
    read_expect(7);
    end_group();

    // disc_h before and after disc_l
    begin_group("veto_edge_order");
    foreach (high_delays[i]) begin
      open_shutter();
      photons_inside(3);
      photon(1, 30.0, high_delays[i], 15.0);
      photon(1, 30.0, -high_delays[i], 15.0);
      photon(1, 30.0, -high_delays[i], 40.0);
      photon(1, 30.0, high_delays[i], 35.0);
      photons_inside(1);
      close_shutter();
      read_expect(4);
    end
    end_group();

    // veto cleared for the next photon
    begin_group("veto_release");
    open_shutter();
    photon(1, 30.0, -2.0, 40.0, 5.0);
    photons_inside(1);
    photon(1, 30.0, 1.0, 10.0, 3.0);
    photons_inside(1);
    close_shutter();
    read_expect(2);
    end_group();

    // single-threshold mode
    begin_group("single_mode");
    configure(config_word(1, 0, 0, 5'd16, 5'd16));
    foreach (high_delays[i]) begin
      open_shutter();
      photon(1, 30.0, high_delays[i], 15.0);
      photon(1, 30.0, -high_delays[i], 15.0);
      photons_inside(1);
      close_shutter();
      read_expect(3);
    end
    configure(CONFIG_RESET);
    end_group();

    // shutter falling before, inside and after the pulses
    // disc_l is high from 0 to 40 ns after its rise and disc_h from 10 to 25 ns
    begin_group("shutter_fall");
    foreach (shutter_edges[i]) begin
      for (int kind = 0; kind < 2; kind++) begin
        open_shutter();
        photons_inside(4);
        fork
          photon(kind, 40.0, 10.0, 15.0, 0.0);
          #(6.0 + shutter_edges[i]) shutter = 1'b0;
        join
        #(CLOCK_PERIOD);
        read_expect(4 + (kind == 0 && shutter_edges[i] > 40.0 ? 1 : 0), 13'h1555);
      end
    end
    end_group();

    // shutter rising before, inside and after the pulses
    begin_group("shutter_rise");
    foreach (shutter_edges[i]) begin
      for (int kind = 0; kind < 2; kind++) begin
        #(CLOCK_PERIOD);
        fork
          photon(kind, 40.0, 10.0, 15.0, 0.0);
          #(6.0 + shutter_edges[i]) shutter = 1'b1;
        join
        #(CLOCK_PERIOD);
        photons_inside(2);
        close_shutter();
        read_expect(2 + (kind == 0 && shutter_edges[i] < 0.0 ? 1 : 0), 13'h0aaa);
      end
    end
    end_group();

    // disc_l stuck high across the readout
    begin_group("stuck_disc_l");
    open_shutter();
    photons_inside(6);
    #5 disc_l = 1'b1;
    #50 close_shutter();
    read_expect(6, 13'h1234);
    disc_l = 1'b0;
    #10 disc_l = 1'b1;
    read_word_expect(13'h1234);
    open_shutter();
    #30 disc_l = 1'b0;
    #10 photons_inside(3);
    close_shutter();
    read_expect(3);
    end_group();

    // photons during the readout
    begin_group("photons_in_readout");
    open_shutter();
    photons_inside(9);
    close_shutter();
    fork
      read_expect(9);
      repeat (20) photon(pick(0, 1), 13.0, -1.0, 5.0, 4.0);
    join
    end_group();

    // zero readout, reset and all-zero configuration
    begin_group("zero_states");
    open_shutter();
    photons_inside(4);
    close_shutter();
    read_expect(4, 13'h0000);
    read_expect(-1, 13'h0000);
    open_shutter();
    photons_inside(11);
    close_shutter();
    read_expect(11, 13'h0000);
    reset_pulse();
    read_expect(0, 13'h0000);
    open_shutter();
    photons_inside(2);
    close_shutter();
    read_expect(2, 13'h0000);
    load_pulse();
    check_config(13'h0000, "after an all-zero load");
    read_expect(-1, 13'h0000);
    open_shutter();
    close_shutter();
    read_expect(0, 13'h0000);
    open_shutter();
    photons_inside(1);
    close_shutter();
    read_expect(1);
    end_group();

    // reset during an exposure
    begin_group("reset_in_exposure");
    open_shutter();
    photons_inside(5);
    #5 disc_l = 1'b1;
    #5 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    #10 disc_l = 1'b0;
    #20 photons_inside(3);
    close_shutter();
    read_expect(3);
    end_group();

    // mask
    begin_group("mask");
    configure(config_word(0, 0, 1, 5'd16, 5'd16));
    open_shutter();
    photons_inside(12);
    close_shutter();
    read_expect(0);
    configure(CONFIG_RESET);
    end_group();

    // saturation at full scale
    begin_group("saturation");
    foreach (saturation_events[i]) begin
      open_shutter();
      for (int n = 0; n < saturation_events[i]; n++) photon(0, 8.0, 0.0, 0.0, 4.0);
      close_shutter();
      read_expect(saturation_events[i] < FULL_COUNT ? saturation_events[i] : FULL_COUNT);
    end
    end_group();

    // free-running clk during the exposure
    begin_group("clock_in_exposure");
    open_shutter();
    clock_run = 1'b1;
    fork
      run_clock();
      begin
        photons_inside(17);
        clock_run = 1'b0;
      end
    join
    #(CLOCK_PERIOD) close_shutter();
    read_expect(17);
    end_group();

    load_in_exposure();
    load_in_shift();
    chain_of_pixels();

    // random exposures against the model
    begin_group("random");
    configure(CONFIG_RESET);
    for (int exposure = 0; exposure < 400; exposure++) begin
      open_shutter();
      number = pick(0, 40);
      for (int n = 0; n < number; n++) random_photon(1'b0);
      if (pick(0, 1) == 1) random_photon(1'b1);
      else close_shutter();
      disc_l = 1'b0;
      disc_h = 1'b0;
      #(CLOCK_PERIOD);

      // the readout shifts in the next exposure's configuration
      setting = config_word(pick(0, 3) == 0, pick(0, 1) == 1, pick(0, 15) == 0,
                            5'(pick(0, 31)), 5'(pick(0, 31)));
      shift(setting, word);
      load_pulse();
      check_config(setting, "after load");
    end
    configure(CONFIG_RESET);
    end_group();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
