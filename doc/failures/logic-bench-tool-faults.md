# Tool faults in the logic benches

With the configuration cases added, the Verilator bench stopped building: Verilator 5.046 split the bench's initial block into two C++ functions and called a fork's process with a synchronisation variable that it had declared in the other function (`'__Vfork_42__sync' was not declared in this scope`). Moving the new cases into tasks did not help, because Verilator inlines them, and tasks kept out of line cannot write the bench's signals. The bench is now built with `--output-split-cfuncs 0`, which keeps every function whole.

Icarus Verilog 13 returned 1 from `$isunknown` for a concatenation of a 1-bit and two 5-bit signals that were all known, so the reset test counted 184 unknown outputs on a correct design. The reset test now reduces the outputs with an exclusive or and compares the result with `1'bx`, which is unknown exactly when one of the bits is. With the reset of the configuration latches removed from a copy of the logic, it counts 71 unknown outputs.
