# Hysteresis loop latching in the operating point

The hysteresis switch was driven from out, which closed a positive-feedback loop through the output gate in the vddd domain. Under gmin and source stepping that loop latched in the tripped state, which is not a solution, and the operating point of the whole channel failed at ss and 1.08 V at 0 C and at 27 C. The switch is now a PMOS driven from outb.
