# Source leakage copied into the sinks

In power-down the source diode held vbpr 66 mV below vdda on the off leakage of its own switch, so each 2/2 um source still passed about 0.7 nA at the fast corner. The sink source's share reached vbns and was copied twenty times into the folding sinks. A minimum pull-up now takes vbpr to vdda in power-down, and the switch under the diode is two in series.
