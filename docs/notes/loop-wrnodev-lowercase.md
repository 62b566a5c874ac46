# Loop bench: the operating point's node file lost in a folder with capitals

**Seen.** `.ci/run` in a clean clone under `mktemp -d` (/tmp/tmp.r87G4S2qte/pasco, commit
a926165): bench `loop` failed at all three corners within a minute, "the operating point's node
file is missing or empty". The operating point had converged (vreg_op = 0.552 V at tt);
ngspice's log said "/tmp/tmp.r87g4s2qte/.../loop_op.ic: No such file or directory". CI's earlier
runs, in folders with no capitals, never met it.

**Cause.** ngspice lowercases the path that `wrnodev` takes, with or without quotes. `wrdata`
keeps its path as written. A test deck in /tmp/CaseT showed both: `wrnodev /tmp/CaseT/n1.ic`
looked for /tmp/caset/n1.ic, and `wrdata /tmp/CaseT/w1.txt` wrote its file.

**Fix.** The operating-point deck names its node file alone (`wrnodev loop_op.ic`), and ngspice
runs in the file's folder: `loop_start` runs that deck from its folder, and bench presets moves
into each run's folder (benches/lib/loop_deck.sh, benches/presets.sh). The other benches that
use `wrnodev` (divider, pump) already name their files alone.
