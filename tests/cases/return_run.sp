* transient of the case's output, then the return measurement
.control
set num_threads=1
tran 1n 40u 0 20n
let output = v(out)
.endc

.include ../../bench/fixtures/return.sp
