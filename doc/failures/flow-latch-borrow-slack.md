# Latch slack in the flow's figures

OpenSTA holds a latch's data to the opening edge and reports a slack of exactly zero when the data arrives while the latch is open. The photon gate's latch always does, because veto is cleared by the same rising edge of disc_l that opens it. The worst setup slack therefore read 0.00 ns at both corners in the flow's own finish report, and the shift gate's latch read 0.20 ns at fast against an opening edge that bounds nothing (third run of the flow). The corner report now judges every latch at its closing edge, adding the borrow it has left to the reported slack.

Reading the borrow from report_checks inside a loop over find_timing_paths crashed openroad (signal 11 in Path::minMax), since a new report frees the path ends that are still being read. Every path end is copied into a list before any report is made.
