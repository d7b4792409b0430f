# Trim DAC step at mid-code

With equal minimum-size switches the step from code 15 to 16 was 0.78 LSB, because the unit current depends strongly on drain voltage and the shared switch dropped the node of bit 4. The switches now scale with the bit current and act as cascodes, and the step is 0.98 LSB.
