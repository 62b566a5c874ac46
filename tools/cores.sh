#!/bin/bash
# The cores that this process may use, for job counts (Makefile) and CI's reports (.ci/run,
# tools/run_cost.sh). GNU nproc obeys OMP_NUM_THREADS and OMP_THREAD_LIMIT as well as the
# affinity, and signoff runs its commands with OMP_NUM_THREADS=1, so both are left out here
# (docs/notes/ci-nproc-omp.md). Prints one number; fails if nproc does.
set -euo pipefail
env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc
