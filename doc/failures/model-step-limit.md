# Model bench gain read high at a 5 ns step limit

The model bench runs its single photons and its short train in one transient with a 5 ns step limit. Its transistor gain at typical was 7.465 mV/ke- for 10 ke-, against 7.393 mV/ke- in the linearity bench, which limits the step to 0.2 ns. A single 10 ke- photon on the extracted core at typical gave:

| Step limit | Gain (mV/ke-) |
|---|---|
| 0.2 ns | 7.393 |
| 1 ns | 7.397 |
| 2 ns | 7.411 |
| 5 ns | 7.468 |

The first fix added a pulse source of 1 mV with 1 ns edges, no flat top and a 2 ns period over each single photon, to force breakpoints, and the gain did not move. In a deck of that source and a resistor alone, breakpoints came only in the first period, after which the steps went back to the limit; a flat top as long as an edge gives a breakpoint at every corner of every period. The sources now have 1 ns edges and a 1 ns top, over 120 ns after the 2 and 10 ke- photons and 260 ns after the 30 ke- photon, and the bench reads 7.393 mV/ke- for 10 ke- at typical.

The step bounds of the recovery, start-up, wake and supply-current benches used the same pulse with no flat top (for example 5 ns edges and a 10 ns period), so they bounded the step at their first period only. A deck of such a source and a resistor, run with a 20 ns limit, stepped at 0.99 and 0.995 us and then by 20 ns. ngspice reads a pulse width of 0 as the length of the run, so such a source rises once and stays on its top. Those benches now use a 5 ns top and a 20 ns period.
