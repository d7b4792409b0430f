# Operating point at slow_cold (open)

At ss, 1.08 V and 0 C the operating point of the whole channel fails in the noise and loop benches, and in the counting and wake benches once the window has been set from the baseline, while the first operating point of the same benches converges. The failure moves between benches with small changes of the deck, such as a source written through a parameter, so it is numerical rather than a missing solution. The start-up bench, which starts from discharged nodes and needs no operating point, counts correctly at slow_cold. The rows without a figure at slow_cold stand in the pending list.
