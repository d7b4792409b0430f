# Silent co-simulation library failure

When the d_cosim library fails to load, ngspice still exits 0 and the logic outputs stay at 0. Every counting bench decodes the shifted-out word and fails on a word that is not a counter state, and the demonstration deck compares the word bit by bit.
