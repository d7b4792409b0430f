# Trim deck without supplies

After the supplies moved into their own fixture, the trim deck no longer included them. vdda floated, and the operating point landed near 0.35 V at the preamplifier output with every bias line near ground. The deck now includes the supply fixture, and the operating point matches the counting benches.
