# Notes: the divider's logic (MASH, divider control, logic top, d_cosim)

What was built, what failed on the way and how it was fixed. Everything below was run on
this machine with Verilator 5.046, Icarus Verilog 13 and ngspice 45.

## What was run
- `make logic-test` (the fragment `tests/logic/logic.mk`): three Verilated C++ tests
  (`test_mash`, `test_divctl`, `test_logic`), the Icarus reset bench and its self-test. All
  pass; the tests run in about 2 s, the three Verilator builds in about 40 s.
- `make cosim-build`, then `bash benches/dev/cosim_smoke.sh`: pasco_logic under d_cosim
  with kit buffers, 66 ns at 1 ps steps, about 80 s. The 15 (n, sel) pairs at the buffers'
  outputs equal the expected sequence; clock edge to buffer output 26.8 ps (rising) and
  27.8 ps (falling).
- Mutations applied to a copy of the RTL (not committed), each of which made
  `logic-test` fail: the MASH's `2*c3'` term weighted 1, the sign of the second stage's
  difference swapped, the second stage fed from the first stage's register instead of its
  sum, `sel` advanced by one eighth too many, the "divide by M until the first edge" flag
  reset to 1, and y zero-extended instead of sign-extended.
- Not run: Yosys with the ASAP7 flow (only a generic `read_slang` + `synth` was run, which
  maps the design to 62 flip-flops and about 310 gates without warnings); the Icarus
  (`ivlng`) route of d_cosim; any corner other than typical for the smoke deck.

## Failures and fixes
- **vlnggen names its library after the first `*.v` argument.** Given only `.sv` files it
  wrote `.so` and `_obj_dir`. Fix: the make rule writes `build/cosim/pasco_logic.v`, one
  `` `include `` per `rtl/*.sv`, and passes that file, so the library is `pasco_logic.so`.
- **vlnggen's generated `inputs.h` has an empty size field for a port wider than 16 bits**
  (`VL_DATA(,in,24,0)`). The size is not used, so it is harmless; the make rule's port check
  accepts it.
- **d_cosim takes a vector's bits most significant first.** The stock shim maps port index
  0 of the bracketed list to the vector's top bit (`1 << (msb - index)`), for inputs and for
  outputs. The deck therefore lists `in[24] ... in[0]` and `out[6] ... out[0]`. A first
  reading that took index 0 as bit 0 would have swapped clk with F[18].
- **A deck with bridges and kit cells crawled at about 20 fs a step** (0.3 ns took 16 000
  time points and 4 minutes, a quarter of the steps rejected, about 27 Newton iterations a
  point). Bisection: not the cosim (the same deck without d_cosim also crawled once seven
  bridged buffer chains were present), not the truncation error (`set xtrtol=7`, which
  overrides the trtol of 1 that ngspice forces when XSPICE devices are present, changed
  nothing), not the iteration limit (`itl4=50` changed nothing), not vntol; `method=gear`
  was worse and `rshunt=1e12` helped only partly. The current tolerance was the cause: with
  `abstol=1e-10` (default 1e-12 A) the deck takes 1 ps steps with no rejection (312 points,
  0.8 s for 0.3 ns). The smoke deck sets `.options method=trap abstol=1e-10`.
- **Decks where a kit buffer hangs on a bridge node can fail the DC operating point**
  (gmin and source stepping fail, ngspice falls back to a transient operating point). Seen
  only in bisection decks; the smoke deck converges with dynamic gmin stepping.
- **`before` is a SystemVerilog keyword**: the reset testbench's variable of that name was
  a syntax error in Icarus; renamed.
- **Icarus does not take unpacked array parameters**: the testbench's expected sequence is a
  packed hex constant instead.
- **Icarus warned about constant part-selects in `always_comb`** (`k[6:3]` in the divider
  control): the two combinational lines are continuous assignments now.
- **First draft of the full-ratio test counted the period wrong by one edge** (a test bug:
  the pipeline is two registers deep, so the outputs that use y[0..P-1] appear after edges
  2..P+1). Fixed in the test; the RTL did not change.

## Things to know
- The stock `verilator_shim.cpp` of ngspice 45 builds its `VerilatedContext` in a local
  `unique_ptr` inside `Cosim_setup`, so the context is freed while the model still holds it,
  and its `previous_output[]` is file-static (shared by instances). With one instance this
  has worked in every run here; a deck should still hold exactly one d_cosim instance.
- The Verilator side is two-state and the shim ignores UNKNOWN inputs: a bridge input left
  between thresholds keeps its last value, so drive every input and pulse reset.
- The clock reaches the logic through `adc_bridge`, which acts at the first time point past
  the threshold: with a 1 ps maximum step the edge is late by at most 1 ps.
- Reset was asynchronous and released without synchronisation; it is now released
  synchronously in each domain (docs/notes/logic-reset-release.md).

## Later
- The smoke deck `benches/dev/cosim_smoke.*` was removed once the wrapper's ports changed
  (software's register port in place of the preset pins, the PFD's lock-detector inputs): it
  drove the earlier 32-bit input vector. The loop bench and the divider bench now run the
  wrapper through the loop deck's writer (benches/lib/loop_deck.sh), with the same kit
  buffers at its outputs.
