# Second instance of the co-simulation library

The wake bench counts in window and in single-threshold mode from one run. A second d_cosim instance of the logic library on the same discriminators, loaded with single = 1, stopped ngspice with a segmentation fault at the first evaluation after the operating point (wake bench at typical). A copy of the library under another file name crashed the same way. The Verilator shim that ngspice builds keeps its state in file-scope variables, and two models built from it export the same symbols, so the second instance shares the first one's state.

The wake bench now uses one instance of a second library, built from `tb/cosim_modes.sv`, which holds two cores of the unchanged pixel logic, each with its own din, on the same clock, reset, shutter, load and discriminator inputs (`bench/fixtures/logic_modes.sp`).
