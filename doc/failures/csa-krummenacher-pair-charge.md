# Krummenacher pair charge coupling

The preamplifier loop oscillated with the Krummenacher pair drawn at W=0.5 um, L=60 um. The pair's channel charge coupled into the input node with inverted sign and acted as a negative feedback capacitance larger than Cf. The pair was shortened to L=20 um and Cf drawn at 25 fF, so that the effective feedback capacitance is near 20 fF.
