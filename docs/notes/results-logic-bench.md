# Results: Logic bench around the model (`logic_bench`)

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Logic bench around the model, `logic_bench`: 44 cases (cold starts at N_F
9.95 to 14 at three corners' parameters, every mode, loss of lock and relock, refused register
writes, searches that cannot succeed).

**The figures.** 0 failures.

**Source and run.** Logic (Verilator) in the model, on development parameters; CI, bench `logic`.
