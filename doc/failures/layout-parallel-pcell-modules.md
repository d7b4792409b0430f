# Layout runs at once and a silent drawing failure

In the clean-clone sign-off run of revision 68f3c2f the planted fault of Cf drawn with the test capacitor's size was not caught: the linearity bench under the fault gave the unchanged figures (0.99 % at fast, to six digits), so its drawn core had not been rebuilt from the patched script. The fault's build log held one error from the kit's PCell library, a missing `/tmp/via_stack_code_pre.py`.

## Cause

The kit's PCell library preprocesses some of its modules into fixed file names in the temporary folder and deletes them after loading. The two planted faults whose build is `make -s layout` ran at the same time, and one KLayout deleted a module that the other was loading, so the second library was left without its PCells. The layout script then stopped with `raise SystemExit(...)`, which KLayout's `-r` neither prints nor turns into an exit status, so `make layout` returned 0, and the fault ran on a core that the patch had not changed. The run of revision f015228 had passed with the same race.

## Fix

Every KLayout run of the Makefile gets a temporary folder of its own (TMPDIR), and the layout script raises RuntimeError, which KLayout prints and returns as exit status 1. Three `make layout` runs at once in separate trees now give the same core.
