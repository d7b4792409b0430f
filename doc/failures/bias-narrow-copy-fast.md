# Narrow copy device at the fast corner

A single 0.2 um wide copy device changed the tail ratio at the fast corner through the narrow-width effect, and the enabled phase margin fell from 50 to 40.5 deg. Two 0.4/16 um units in series, matched to the sink diode, restore 53 deg.
