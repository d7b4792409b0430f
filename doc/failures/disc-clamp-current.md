# Discriminator clamp current

With its drain on vssa, the comparator clamp carried the whole OTA output current and the discriminator drew 2.5 uA. The clamp now returns its current into the tail node, so the current is part of the tail.
