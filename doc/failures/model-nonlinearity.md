# Model nonlinearity below the transistors'

The transistors' gain rises with charge: at typical 7.393 mV/ke- for 10 ke- and 7.568 mV/ke- for 30 ke- (+2.4 %), and the linearity bench gives 0.43 % of nonlinearity. The model gives +0.3 % and 0.07 %. Its only large-signal element is the Krummenacher pair, whose current is a tanh of the output drop, with the slope of the AC fit and the return current fitted to the time that the 30 ke- pulse takes from its peak to half of it.

Harder pair characteristics, x/(1 + |x|^p)^(1/p) with the same slope, were tried for p from 2 to 6 with return currents of 20 to 40 nA (typical). None raised the 30 ke- gain by more than 0.6 % over the 10 ke- gain, and those with the plateau seen in the transistors' return (about 20 nA) took 125 to 140 ns to fall to half, against 91 ns. The rise of the transistors' gain therefore comes from an element that the model lacks, perhaps the charge of the pair's output device, which leaves the feedback as the device turns off. It is not modelled, so the model's linearity record understates the bend, and the nonlinearity row stays with the linearity bench.
