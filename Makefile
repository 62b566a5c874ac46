# Pasco's build, tests and simulations. Run from the project's root.
#   make build   the kit-cell copy for ngspice, the C++ code (measurement, later the model),
#                the logic's Verilator tests and its d_cosim library
#   make check   the unit tests: C++ known-answer tests and the logic's tests
#   make sim     the closed loop on transistors at the typical corner, printing its figures
#                (bench loop at tt, as CI runs it: about an hour of one core at the machine's
#                usual speed; the README's Cost of a run gives CI's)
#   make test    what CI runs: build, unit tests, the whole sign-off, and the pending list
#   make spacing-200     the spacing bench (row phase_spacing) on mismatch seeds 1 to 200 at
#                        ss_hot (CI judges the first 20); not in CI
#   make mismatch-start  power-ups of the 20 mismatch seeds at ss_hot and then ff_cold
#                        (benches/mismatch_start.sh); not in CI
#   make mismatch-range  the ring's range ends on the 20 mismatch seeds: band 0 at the pump's
#                        window top at ss_hot, then band 15 at its bottom at ff_cold
#                        (benches/mismatch_range.sh); not in CI
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
# the cores this process may use, whatever OMP_NUM_THREADS says (tools/cores.sh)
NPROC ?= $(shell bash tools/cores.sh 2>/dev/null || echo 2)
# The sign-off's benches run all at once: three loop runs (the longest, about an hour of one core
# each), three model runs (up to three decks side by side), six ring sweeps, the spacing bench
# (eight seeds at a time), the logic and reset benches (their costs: the README's Cost of a run):
# fifteen runs. With twelve jobs the loop at ff_cold waited 16 minutes for a free job (CI on
# commit 1c5e984), so every run gets a job: fifteen, one thread each on the eight cores; the
# loops, the longest path, keep their cores while the others' decks run at niceness 10
# (SPICE_NICE).
SIGNOFF_JOBS ?= 15

KIT_CELLS := build/kit/asap7sc7p5t_28_L_schematic.sp

.PHONY: all build check test sim kit cxx cxx-test logic-bench-bin signoff pending clean spacing-200 mismatch-start mismatch-range
all: build

-include tests/logic/logic.mk

kit: $(KIT_CELLS)
$(KIT_CELLS): benches/lib/kit_cells.sh
	bash benches/lib/kit_cells.sh $@

cxx:
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build build/cmake -j $(NPROC)

# the logic bench's program alone (benches/logic.sh): a planted logic fault's build
# (signoff/pasco.toml) remakes only this, in about a minute, where the whole C++ build takes five
logic-bench-bin:
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build build/cmake -j $(NPROC) --target pasco_logic_bench

cxx-test: cxx
	ctest --test-dir build/cmake --output-on-failure

build: kit cxx logic-build cosim-build

check: build cxx-test logic-test

sim: build
	signoff sim signoff/pasco.toml loop --corner tt

spacing-200: build
	signoff sim signoff/pasco.toml spacing200 --corner ss_hot --out build/signoff/spacing200

# one corner after the other, each in its own folder, the bench's seeds side by side
mismatch-start: build
	signoff sim signoff/pasco.toml mismatch_start --corner ss_hot --out build/signoff/mismatch_start_ss_hot
	signoff sim signoff/pasco.toml mismatch_start --corner ff_cold --out build/signoff/mismatch_start_ff_cold

# one corner after the other, each in its own folder, the bench's seeds side by side; the second
# corner runs whether or not the first met its goal, and the target fails if either did not
mismatch-range: build
	rc=0; signoff sim signoff/pasco.toml mismatch_range --corner ss_hot --out build/signoff/mismatch_range_ss_hot || rc=$$?; \
	signoff sim signoff/pasco.toml mismatch_range --corner ff_cold --out build/signoff/mismatch_range_ff_cold || rc=$$?; \
	exit $$rc

signoff: build
	signoff run signoff/pasco.toml -j $(SIGNOFF_JOBS)

pending:
	@echo "== signoff/pending: rows, cells and faults not met or not built yet =="
	@cat signoff/pending

# the build and the unit tests in parallel (their parts are independent Verilator and C++
# builds, about six minutes one after another), then the sign-off
test:
	$(MAKE) -j $(NPROC) check
	rc=0; signoff run signoff/pasco.toml -j $(SIGNOFF_JOBS) || rc=$$?; \
	echo "== signoff/pending: rows, cells and faults not met or not built yet =="; \
	cat signoff/pending; exit $$rc

clean:
	rm -rf build
