# Discriminator power-down leakage at the fast corner

Each discriminator drew 85 nA in power-down at the fast corner, from long NMOS mirrors at zero gate voltage and about 40 nA of DAC unit leakage through the summing-node pull-up. A minimum-length footer under the mirrors and a switch on the DAC input bring this to 12 nA.
