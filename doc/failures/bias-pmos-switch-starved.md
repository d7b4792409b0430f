# PMOS power-down switch starved at 1.08 V

A PMOS power-down switch in a branch whose node sits near 0.47 V barely conducted at 1.08 V, and the top mirror went into triode. The branches fed from vbn now use NMOS switches of minimum length.
