# Compensation and Krummenacher device size

In the noise bench the long compensation device (W=0.5 um, L=30 um) gives 67 e- of channel noise and 73 e- of induced gate noise at typical. Shortening it and its diode to L=15 um (W/L doubled, less headroom taken) moved the two parts to 77 e- and 64 e-, no gain. Narrowing both, and the Krummenacher pair, at the same W/L (W=0.3 um, L=18 um and L=12 um) removed a third of the induced gate noise but also most of the pair's channel charge, which had taken about 5 fF off the feedback capacitance, and ENC rose from 226 to 243 e- at typical. The devices keep their sizes. They are also at the 0.5 um width that the matched devices need for the trim range.
