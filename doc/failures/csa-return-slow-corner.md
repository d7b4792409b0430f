# Return of 1.86 us at the slow corner

The out-side Krummenacher drain had only 84 mV of headroom at the slow corner, so the slow pole of the diode node (about 1 us) entered the feedback. The diode and compensation devices were shortened from 40 um to 30 um, which brought the return to 0.80 us.
