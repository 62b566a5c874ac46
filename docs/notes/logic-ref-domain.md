# Logic: the ref domain's blocks (registers, sequencer, lock detector, triangle)

What failed on the way to `pasco_regs`, `pasco_seq`, `pasco_lockdet`, `pasco_triangle` and the
core that joins them, and how it was fixed. Run with Verilator 5.046, Icarus Verilog 13 and
Yosys 0.69 on this machine (`make logic-test`; `yosys -p "read_slang rtl/*.sv; synth -top
pasco_core"`).

- **Yosys found no `pasco_core`.** `read_slang` elaborates only the designs that nothing
  instantiates, flattened, so with the d_cosim wrapper in `rtl/` its only module was
  `pasco_logic` and `synth -top pasco_core` stopped. Fix: the wrapper sits inside
  `` `ifndef SYNTHESIS `` (`read_slang` defines it; Verilator and Icarus do not), so synthesis
  sees `pasco_core` as the top. ABC's line "The network is combinational" remains: it prints it
  for any design, a four-bit counter as well; Yosys itself gives no warning.
- **The lock detector counted its reset state as clean.** Its sampling flops reset to 0 (up and
  dn low), so two samples that were never taken counted toward lock. Fix: they reset to
  "unclean"; lock now rises exactly 128 real samples after the first (`test_lockdet` D1).
- **Icarus refused an enum assigned from a conditional** (`st_q <= c ? S_A : S_B`, "requires
  an explicit cast") and warned of constant part-selects inside `always_comb` in the register
  block. Fix: if/else for the state, and the read mux and the write's candidate as continuous
  assignments.
- **Verilator's gray-to-binary loop** (`fb_count[i] = fb_count[i+1] ^ ...` in `always_comb`)
  drew ALWCOMBORDER. Fix: each bit as the parity of the Gray bits from it up.
- **Test bugs, the RTL unchanged:** a test reset that drove `rst_n` low from a model whose
  initial value was already low made no falling edge, so the asynchronous reset never acted
  (every test now drives it high, low, high); register writes in the core's test came before
  the ref domain's release (two edges) and were lost; the triangle test looked for the first
  step at step 1, which moves nothing when the depth is under 500 LSB.

## What was run
- `make logic-test`: every test passes (test_mash, test_divctl, test_logic, test_loopdeck,
  test_triangle, test_lockdet, test_regs, test_seq, test_trim_table, test_core), the Icarus
  reset bench (0 unknown bits over both instances; its self-test sees 7), and the trim table
  equals its generator's output.
- Mutations applied to copies of the RTL (not committed), each failing its test: the
  triangle's 500 steps made 499 (test_triangle), the depth limit 327 made 328 (test_regs), the
  search keeping a bit when slow instead of fast (test_seq), the lock detector sampling on the
  rising edge (test_lockdet).
- What the crossing tests cannot show: Verilator's flops take exact values, with no
  metastability, so test_core checks each crossing's protocol and latency with unrelated
  clocks, not its behaviour when a flop is caught mid-change. A binary count in place of the
  Gray count, or a word taken without its second sample, would pass it; reading the code
  and docs/architecture.md's "Crossings" carry that part.
- The loop bench's short run with these blocks in the d_cosim library
  (`LOOP_SETTLE=-345e-9 signoff sim signoff/pasco.toml loop --corner tt`, stopped 60 ns after
  the release; its lock measure refuses the short window, as it must): K from each fb period
  over clkout's period, 96, 96, 96, 102, 102, 103, 103, 101, 103, 102, 103, 102, 103, 102, as
  in the same run of the loop-ready logic, whose 15 fb edges it meets within 0.5 ps.
