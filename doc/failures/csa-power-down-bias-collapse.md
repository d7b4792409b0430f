# Bias lines collapsing in power-down

In power-down the cascode lines fell and the sink trickle was smaller than the input pair's, so the OTA lost its operating point. vcp is now pulled to vssa in power-down, vcn gets its own trickle, and the sink trickle is about twice the tail trickle.
