# Krummenacher device in triode

With vref at 0.4 V the vfbk-side Krummenacher device had 77 mV across it and entered triode, and the output settled 51 mV low. vref was raised to 0.55 V. Below that level the device leaves saturation at the slow corner, and above it the input pair's tail loses saturation at 1.08 V.
