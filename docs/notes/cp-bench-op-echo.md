# Pump bench: a note of ngspice's broke an echoed figure

**What was seen.** The pump bench's operating points of every trim (the output held at 0.325 V,
the pump switched up, then down) first echoed each current into the log; at trim 10 the up
current came out as 5.794 A, a million times its value, and its mismatch as 200 %.

**Cause.** That operating point needed gmin stepping, and ngspice's note "Starting dynamic gmin
stepping" (on stderr) broke into the echoed line (on stdout) in the shared log: the line read
`pasco_iu_t10 = 5.7940Note: ...`, and the log's number parser took the digits before the note
and lost the exponent.

**Fix.** Each operating point's current goes to a file of its own through `wrdata`, and the
bench reads it only if the file holds exactly one line of two numbers.
