# Model: a Verilated core's destructor hung (test_model_core timed out)

Symptom. `test_model_core` ran past ctest's 600 s time-out; attached to it, the one thread
waited on a mutex inside `VerilatedContextImp::scopeErase`, called from `~Vpasco_core` under
`~VerilatedCore`, at the end of the test's first block.

Cause. A Verilated model's scopes unregister themselves from the thread's current context,
`Verilated::threadContextp()` (`VerilatedScope::~VerilatedScope` in the installed Verilator),
not from the model's own. Constructing a `VerilatedContext` makes it the thread's current one.
That block holds two `VerilatedCore`s at once: the second's context became current, the second
core was destroyed first (its context freed with it), and the first core's model then erased
its scopes from the freed context, whose mutex read as held: the thread waited for ever. With
one core at a time (the program's own runs, the logic bench) it never showed.

Fix. `VerilatedCore`'s destructor (model/verilated_core.cpp) sets the thread's context to its
own before it finishes and destroys its model; the logic bench's `BenchCore` does the same.
`test_model_core` then runs in 0.07 s (`ctest --test-dir build/cmake -R model_test_model_core`).
