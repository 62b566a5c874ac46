# Registers: a refused over-wide DEPTH write in spread mode gave no err_nf

**Seen.** In spread mode a DEPTH write with bits above the field (DEPTH[15:9]) was refused with
err_wide and err_depth, but its spread-bottom check read the value's low 9 bits: DEPTH 0x264
(612, low bits 100) at N_F 9.97 gave no err_nf, although 612 would put the triangle's bottom at
N_F 9.877, under 9.95 (100 gives 9.955). pasco_regs' comment says the value as written is also
checked. From the RTL (Verilated), test_regs with the previous rtl/pasco_regs.sv: R7's two cases
(0x264 at N_F 9.97, 0x80C8 at N_F 14.0) failed; over every wide value (0x200 to 0xFFFF) at five
words in spread mode 159464 of 325120 writes disagreed with the reference rule; R8's 400000
random writes (seed 20261222, each after a clear of the flags) gave 44114 disagreements, every
one a wide DEPTH write whose low 9 bits pass the bottom and whose written value fails it.

**Cause.** The candidate depth for the bottom, `c_depth`, was the write's bits 8:0; the width
check and the depth limit (err_depth) used the high bits, the bottom did not.

**Fix.** The bottom is computed from the depth as written, all 16 bits (`c_depth_w`, a 23 x 16
bit product): `floor(w d / 2^16) < w` for every d below 2^16, so the difference does not wrap.
The other checks are unchanged. The reverse case (a written depth that passes the bottom while
its low 9 bits would fail it) cannot occur: the low bits are less than the value and the bottom
falls as d grows; R7 finds none over all 325120 writes. After the fix (`make logic-test`;
`build/logic/test_regs/test_regs`): R7 both cases refused with err_wide, err_depth and err_nf,
DEPTH and the mode kept; 0 of 325120 disagree; R8 0 of 400000 disagree (51034 wide DEPTH writes
in spread, 44114 of the kind above). The planted fault `logic_spread_bottom`
(tests/faults/logic_spread_bottom.patch) still applies; the logic bench (`bash benches/logic.sh`)
gives failures = 0 without it and 2 with it (badwrite_tt_spread, badwrite_tt_mode).
