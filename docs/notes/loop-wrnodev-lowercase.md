# Loop bench: the operating point's node file lost in a folder with capitals

**Seen.** `.ci/run` in a clean clone under `mktemp -d` (a folder such as
`$TMPDIR/tmp.AbC123/pasco`, capitals in its name; commit a926165): bench `loop` failed at all
three corners within a minute, "the operating point's node file is missing or empty". The
operating point had converged (vreg_op = 0.552 V at tt); ngspice's log said "No such file or
directory" for `loop_op.ic` under the same folder's name in lower case
(`$TMPDIR/tmp.abc123/.../loop_op.ic`). CI's earlier runs, in folders with no capitals, never met
it.

**Cause.** ngspice lowercases the path that `wrnodev` takes, with or without quotes. `wrdata`
keeps its path as written. A test deck in a folder `$TMPDIR/CaseT` showed both: `wrnodev
$TMPDIR/CaseT/n1.ic` looked for `$TMPDIR/caset/n1.ic`, and `wrdata $TMPDIR/CaseT/w1.txt` wrote its
file.

**Fix.** The operating-point deck names its node file alone (`wrnodev loop_op.ic`), and ngspice
runs in the file's folder: `loop_start` runs that deck from its folder, and bench presets moves
into each run's folder (benches/lib/loop_deck.sh, benches/presets.sh). The other benches that
use `wrnodev` (divider, pump) already name their files alone.
