# Numerical stops at the regenerative edges of the discriminators

The recovery run at slow_cold stopped with 'timestep too small' 1.17 us into the transient, and the start-up run at typical 0.1 us after pd fell, both naming the periphery's bias master (xperiphery.master_bn). Earlier stops in the trim ramps and the supply-current run had named the same node.

The node named is not the cause. ngspice's convergence test walks the nodes in the order of the deck and names the first one that moved by more than its tolerance between two Newton iterations. master_bn is the first node of the channel benches after the ideal supplies, and it sat still at 0.415 V through the stop. A one-discriminator deck (below) stopped in the same way, naming its input, the first node of that deck. In the recovery run and in every stop of the block deck below, the run had just taken a step at the step limit in which a discriminator's comparator node began its regenerative swing: disc_h releasing as the output returned through its threshold in the recovery run, disc_l releasing or firing in the block deck. From there no step converged, down to 2.5e-20 s, with the sparse solver or KLU, and with 100 Newton iterations a step in place of 10. Why the Newton iterations fail at such short steps was not found.

## Block deck

One discriminator and its DAC at mid-code (schematic, typical corner), driven through the 10 kOhm and 1 pF line by 200 us of triangular dips of random depth (20 to 300 mV), fall (20 to 100 ns) and return (0.2 to 3 us), about 60 edges a run, one seed a run. A run counts as stopped when its log holds 'timestep too small'.

| Variant of the deck | Runs stopped |
|---|---|
| as designed, 20 ns step limit | 4 of 24 |
| hysteresis switch xmhs removed | 0 of 48 |
| hysteresis as a smooth ideal current | 1 of 48 |
| hysteresis switch as a transmission gate | 5 of 48 |
| hysteresis current steered to vdda when off | 7 of 48 |
| every wire load three times larger | 9 of 48 |
| clamp xmf removed | 2 of 24 |
| trim path (xen, xpf) removed | 4 of 24 |
| KLU solver | 5 of 24 |
| 100 Newton iterations a step | 4 of 24, the same runs |
| trapezoidal integration | 1 of 24 |
| reltol 1e-4 | 2 of 24 |
| trtol 50 | 3 of 24 |
| chgtol 1e-16 | 4 of 24 |
| chgtol 1e-17 | 1 of 24 |
| chgtol 1e-17 and trtol 1 | 0 of 24, 3.5 times the run time |
| chgtol 1e-17 and reltol 1e-4 | 0 of 24, 3.6 times the run time |
| kit model without induced gate noise (swign 0) | 4 of 24, the same runs |
| the comparator's two nodes copied onto 1 pF for the step control | 2 of 24 |
| 10 ns step limit | 1 of 24 |
| 5 ns step limit | 0 of 48, 1.8 times the run time |

In this deck the stops need the hysteresis loop and fall with the step limit. Without the loop the comparator is a chain without feedback and never stopped. Other fast switching does it as well: the bias_pd block bench, which holds the preamplifier and the bias block without any discriminator, stopped the same way 74 ns after the rise of pd at the slow_passives_best crossing, with a 100 ns step limit (`make crossings`). The default charge tolerance (chgtol, 10 fC) is larger than any charge on the comparator's nodes, so the step control does not shorten the steps before an edge, and the edge begins inside a 20 ns step.

## Fix

The discriminator is unchanged. Each bench bounds the step to 5 ns across the discriminator edges it schedules, with a pulse source of a set number of 10 ns periods that drives only a resistor: its corners are breakpoints every 5 ns, and the step control is free elsewhere.

| Bench | Bounded span |
|---|---|
| recovery | 2 us from just before the 30 ke- photon, the photon and both releases |
| startup | 2 us from the fall of pd and 2.5 us from its second rise, each with the photon after it |
| wake | 1 us from the rise of pd and 2 us from its fall, with the first photon after wake |
| current | 1 us from the rise of pd |
| bias_pd (block bench) | 1 us from the rise of pd, and reltol 1e-4 |
| trim | the whole threshold ramps (5 ns step limit, see the note on trim runs stopping at discriminator edges) |

With the bound, the recovery run gives a figure at every corner: 0.65, 0.44, 0.64 and 0.71 us at typical, slow, slow_cold and fast (extracted core, recovery bench), in 1.4 minutes for the four corners on four threads.

## The bound is not in effect

A later deck with only the bound's source (pulse(0 1m 0.99u 5n 5n 0 10n 201)) on a resistor and a 20 ns step limit showed that ngspice keeps the source's breakpoints for the first period only. From 1.5 us on the steps went back to 20 ns. The benches above therefore bound the step only over their first 10 ns, and their runs complete at every corner without the bound. What stopped the earlier runs and what lets the present ones through was not found. A source with a flat top of 1 ns (pulse(0 1m 0.99u 2n 2n 1n 5n 401)) keeps its breakpoints, but ngspice then cuts every step near them to about 1 ns, 50 times the steps of the unbounded span. The benches are unchanged, and the finding stands in the pending list.

## The power-down stack of the bias block

The bias_pd stop at slow_passives_best did not move with the bound: it came again at 5.074 us with steps of a few ns. In the saved points before it, the rise of pd turns on the switch at the foot of the power-down tail stack (xpd_tailsw) and pulls the source of the bottom unit from 0.53 V to 0 within 1 ns. The unit's gate-source voltage grows by 0.5 V, and the quasi-static model draws part of the new channel charge (about 25 fC in a 0.4 by 16 um unit) from its drain node, which carries only junctions. The swing passed up the stack: npd_tail9 reached 7.5 V within about 0.5 ns of the switch turning on, npd_tail8 2.6 V about 20 ns later and npd_tail7 1.4 V about 60 ns later, where the run stopped. The same mechanism acts at every rise of pd; its size was looked at only at this crossing. The power-down current is read long after it, 150 us later in bias_pd and 1.05 ms later in the current bench.

| Attempt (bias_pd, schematic) | Result |
|---|---|
| switch moved to the drain end of the stack, PMOS gated by pdb | swing gone (stack nodes within -0.02 and 0.93 V at slow_passives_best); the bias block's operating point failed at slow_cold in bias_headroom, and bias_pd stopped at slow_cold at the rise of pd |
| same, NMOS gated by pdd | swing gone (within -0.05 and 0.78 V at slow_passives_best); bias_pd completed at slow_cold; the operating point of bias_headroom failed there |
| same, transmission gate | every operating point converged; bias_pd stopped at fast and at fast_passives_worst 0.3 ns into the edge of pd, before any node of the bias block moved, and completed there with reltol 1e-4 |
| switch at the foot as designed, reltol 1e-4 in bias_pd | completes at the four sign-off corners and the four crossings, with the swing |

The switch stays at the foot and the block bench runs at reltol 1e-4, a tolerance that has helped this kit's MOS models through their stops before (npd_tail9 still reaches 7.7 V at slow_passives_best with it). A stop at a source edge before anything moves, which a tolerance removes, is numerical; the swing of the stack nodes is a property of the quasi-static model in a long unit with a stepped source, and a drawn stack would add wiring to those nodes.

## The cause, and the bound in effect

ngspice reads a pulse width of 0 as the length of the run, so the source above rose once and then sat on its top to the end of the run, with no further corner. A pulse with a 5 ns top, 5 ns edges and a 20 ns period (pulse(0 1m T 5n 5n 5n 20n N)) sets a breakpoint every 5 ns over its N periods. The wake, start-up and supply-current benches now use it over the same spans. Each step after a breakpoint starts at a tenth of the interval, so a bounded span takes about one step a nanosecond: the wake run at slow_cold took 1887 steps over the 2 us after wake and 5.5 minutes in all, against 5 minutes at the same corner before the loads and the bound (extracted core, wake bench). The recovery and bias_pd benches still carry the source with no top.

## Wire loads

When the bias block and the trim DACs gained their estimated wire loads, the wake run at slow_cold stopped 1.22 us after pd fell, naming no node, in a 30 ns step in which disc_l released at the end of the first photon after wake (extracted core, wake bench at slow_cold, without the bound in effect). With the bound in effect it ran through, and the wake took 13 us as before the loads. The wake_probe block bench (schematic core), which has a 20 ns step limit and no bound, had stopped in the same way at typical before the loads, 1.06 us after pd fell and naming xperiphery.master_bn (`make block BENCH=wake_probe CORNER=typical`), and ran through with them at typical and fast. The loads moved these stops from one run to another and did not remove their cause.
