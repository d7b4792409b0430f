# Reset at time zero in Verilator

With rst_n low from the start, the two-state simulation saw no falling edge, so the counter read 0 instead of the seed. Every bench that runs the logic drives rst_n high and then low.
