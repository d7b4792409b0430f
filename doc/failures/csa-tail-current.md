# Input tail current

The folding sinks set the supply current of the folded cascode, so a larger input tail takes its current from the output branches and not from the supply. With the tail at 20 units (W=40 um, 10 uA) the supply current at typical stayed at 18.87 uA and ENC fell to 224.4, 249.9, 222.8 and 247.1 e- at typical, slow, slow_cold and fast, mostly through the top mirror, whose branch current fell. The loop bench's power-down operating point at slow_cold then fell back to the transient op, and start guesses on the damping node or on the tail and folding nodes did not help. The tail stays at 19 units.
