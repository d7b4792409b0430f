# Preamplifier open loop in the channel

The channel first tied the preamplifier's ota port to a net of its own, so the OTA output drove nothing and the counting bench saw the output at 0.25 V. The ota port exists only so that the loop bench can break the loop, and the channel ties it to out.
