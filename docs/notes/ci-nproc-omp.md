# CI: nproc read 1 core where OMP_NUM_THREADS was 1

**Seen.** A `.ci/run` on a clean clone of commit 10d2713, started with OMP_NUM_THREADS=1 in its
environment, printed "ci: 1 cores" and built one job at a time: `make -j 1 check` took 6
minutes, where it takes about 1.5 on eight cores, and the sign-off's benches started 6 minutes
after the CI (the run was stopped there; no figure of it is used).

**Cause.** GNU nproc obeys OMP_NUM_THREADS (and OMP_THREAD_LIMIT) as well as the process's
affinity. The Makefile took its job count from `nproc`, and so did the core count that CI prints
and tools/run_cost.sh's packed minutes. signoff runs the benches' commands with
OMP_NUM_THREADS=1 (seen in the environment of the loop bench's ngspice), and the planted fault's
build (`make logic-bench-bin`) is one of its commands: in CI on commit 24707f7 the fault took 1.3
minutes, and 31 s in CI on commit 9c4947a with this fix. Any other caller may have it set too.

**Fix.** The three read tools/cores.sh, `env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc`: the cores that the
process may use, whatever those variables say (`OMP_NUM_THREADS=1 make` now takes 8 jobs on this
machine). ngspice's own thread count is the start-up file's `num_threads=1`, which this does not
touch.
