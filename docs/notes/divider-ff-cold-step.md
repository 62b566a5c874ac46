# Divider bench at ff_cold: a largest step of 3 ps stopped it

What was seen: `signoff sim signoff/pasco.toml divider --corner ff_cold` (cases a and b at
once, ring at band 7, vctrl 0.31 V, 3.56 GHz) stopped both runs with "Timestep too small" (a
step of 3.75e-24 s), case a at 20.77 ns and case b at 27.51 ns, each while fb rose (the
retime flop's output into the PFD's inverter and the logic's bridge), about five divisions
after the reset's release. tt and ss_hot ran through at 3 ps.

Cause: as Known here says of the kit's BSIM-CMG (no Newton limiting in its Verilog-A), a
Newton iterate that diverges at a fast edge; the fast, cold corner has the fastest edges. The
loop bench's stop at ff_cold comes at an fb edge as well (docs/notes/loop-first-run-second-fb-edge.md).

Fix: the bench's largest step is 2 ps at ff_cold (as the ring bench's sweep uses at every
corner). At 2 ps cases a and d ran to their ends (19 minutes each, two at once) and b and c
through signoff as well; figures in the divider bench's figures at ff_cold.
