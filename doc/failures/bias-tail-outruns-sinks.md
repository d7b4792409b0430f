# Tail outrunning the folding sinks on wake

On wake vbns charged its 2 pF of gate in about 2 us while the input pair tail turned on in 0.2 us. The folding nodes rose to 1.15 V and the pair's gate capacitance pushed in up by about 240 mV, which kicked the compensation node by 3 mV. The tail gate is now mirrored from vbns, so the tail rises with the sinks and the kick is about 0.5 mV.
