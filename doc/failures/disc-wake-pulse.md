# Discriminator pulse on wake

Holding the comparator output low in power-down made the clamp pull the summing node below trip at wake, and the low discriminator gave a 5 ns pulse. The comparator and second-stage outputs are now held at vdda in power-down.
