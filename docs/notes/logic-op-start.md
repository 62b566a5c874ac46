# Logic: a start from the analog part's operating point, through the registers

**Seen.** The loop deck ran the logic in its preset-pin start: the wrapper (`rtl/pasco_logic.sv`)
carried the ratio word on preset pins and tied the register port off, the fb domain's reset
followed `rst_n` alone, and the logic's band, trim, `ldo_en`, `vc_hold`, `div_rstb` and `fst`
were left unwired, the deck giving static levels and its own `rstb` in their place. The deck did
not run the logic that a chip runs. `d_cosim` takes one input vector of at most 32 bits: the
clocks, the reset, up, dn, the strap and the 23-bit word took 29, and the write port (21 bits)
did not fit beside them.

**Fix.** The wrapper carries the register write port (`in[26:6]`: we, addr, wdata) in place of
the preset pins, which it ties off; the deck writes the registers on reference edges as software
does. A chip's preset restart goes through the LDO's wait (1250 reference cycles, 5 us), far
beyond a transistor run, and the reset levels of a chip's start (`ldo_en` low, `vc_hold` high,
then `fst` high for 36 cycles) are not the operating point that the deck starts from. So
`pasco_core` has one more strap at the end of its ports, `op_start_i` (tied low in a chip; the
C++ model and the logic bench leave it low and keep the preset pins): under it `ldo_en` is high
and `fst`, `vc_hold` and `div_rstb` low from reset until the loop first closes, band and trim
follow OVR while the sequencer waits in IDLE for software, and a restart with CTRL's preset
goes to PRESET at once, skipping the LDO's wait (`rtl/pasco_seq.sv`). The rest is the chip's
logic: the word through the registers and the crossing, the sequencer's PRESET, TRIM and CLOSE,
`div_rstb` released on a reference edge, and the fb domain's reset from `div_rstb`. The strap's
first close skips CLOSE_RST's 8 cycles of `div_rstb` low (the divider and the PFD have been in
reset since reset), so the release comes 4 cycles after the restart reaches the sequencer; in
the loop deck that is the reference's edge 11 (41 ns), the earliest at which the ratio word,
written on edge 5, has reached the crossing's source register (its tick, on edge 10). With the
hold the release was on edge 18, 28 ns later: 4.5 % of the bench's main run. `tests/logic/test_seq.cpp` (Q11), `test_logic.cpp` (W1 to W3) and
`test_loopdeck.cpp` (D1, D2) check it; the fb domain's pairs in the loop deck's replay are the
same 1000 as with the preset pins (`tests/cases/logic/loop_deck_nsel.txt`, the bench's run
unchanged). The preset pins' own tests moved to `test_core.cpp` (P1 to P4).

**Three traps met on the way.**
1. `d_cosim` posts every output with its delay, so each output bit is 0 until its first step,
   in the transient's operating point too. A short deck (the logic alone, `en` through a
   `dac_bridge` into a resistor, op_start high) gave `en` = 0 V at the operating point and a
   rise through 0.35 V at 11 ps: in the loop deck that would be a power-down step of the LDO and
   the bias at t = 0. No chain of XSPICE gates after `d_cosim` helps (they are evaluated at the
   operating point, on its 0: a `d_inverter` then an inverting `dac_bridge` still started at
   0 V). Fix: the wrapper carries `ldo_en` inverted (`out[15]`), which is 0 from the start under
   `op_start_i`, and the deck's `dac_bridge` for it maps 0 to vdd. Every other output that
   reaches the operating point is 0 there already (band and trim are 0 at reset; the op deck
   uses 0 for them). In the loop deck `en` then stayed at 0.699998 V or above over the whole
   run (`en_min` in the bench's log).
2. The Verilator side is two-state and starts every flop at 0: with `rst_n` low from t = 0 there
   is no falling edge, so the flops take their reset values only at the first clock edge with
   the reset low. The reset synchronisers' 0 is the asserted state, so the ref domain is held in
   reset until its second edge regardless, and the outputs that matter before it (en, hold,
   fst, rstb, band, trim) are 0 or forced by the strap in both states.
3. Icarus (the reset bench) refused `st_q <= cond ? S_PRESET : S_LDO` for an enum ("requires an
   explicit cast"); an if/else takes it.
