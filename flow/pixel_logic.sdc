current_design pixel_logic

# shift clock
create_clock -name clk -period 20 [get_ports clk]

# photon clock
# disc_l at 1 MHz, the highest photon rate claimed for the pixel. the counter
# is clocked by its falling edge, veto and started by its rising edge.
create_clock -name photon -period 1000 [get_ports disc_l]

# the two clocks never run together. shutter hands the counter from one to the
# other through a gate latched while that clock is idle, and clk is held for a
# period around each shutter edge. disc_l is asynchronous to clk.
set_clock_groups -asynchronous -group clk -group photon

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# pixel chain
# dout of one pixel is din of the next, so din's input delay is the clk-to-dout
# time that dout's output delay leaves. that is half the period each for setup,
# and for hold 0.3 ns, which dout must not undercut and din may count on.
set half_period 10.0
set chain_hold 0.3
set_input_delay -clock clk -max $half_period [get_ports din]
set_input_delay -clock clk -min $chain_hold [get_ports din]
set_output_delay -clock clk -max $half_period [get_ports dout]
set_output_delay -clock clk -min [expr {-$chain_hold}] [get_ports dout]

# shutter and load
# both come down the column beside clk and move only while clk is held for a
# period, so each is given half the period on either side of a clk edge.
set_input_delay -clock clk $half_period [get_ports {shutter load}]

# reset
# rst_n is asynchronous and is released with clk held and shutter at 0, so the
# shift gate is closed and no clock reaches the counter until it has settled.
# synthesis folds each latch's reset into its enable, beside clk in the shift
# gate, where a timed rst_n would also be held to a gating check. a disc_l edge
# near the release is harmless, because started samples an opened that reset
# holds at 0 and veto is cleared by a later rising edge of disc_l anyway.
set_false_path -from [get_ports rst_n]

# seed load
# shutter is timed against clk only, and the clock groups cut its paths to the
# photon side, where the photon gate's latch holds it off. the rising edge of
# shutter clocks opened, which has no clock declared. the seed it sets is held
# until the first photon, and that release, from started, is timed by the
# photon clock.

# veto set
# disc_h sets veto by its level, asynchronously to both clocks. it falls while
# disc_l is still high, and the rising edge of disc_l that clears veto comes a
# photon later.
set_false_path -from [get_ports disc_h]

# configuration latches
# load is pulsed with shutter at 0 and clk held, after the word is shifted in,
# so count is still whenever the latches are open. no clock is declared on load
# and the latches stay untimed. their outputs are static through an exposure,
# since a load with shutter high is ignored, and reach only the trim DACs, the
# test switch and the photon gate's enable.
set_false_path -to [get_ports {trim_l[*] trim_h[*] test_en}]
