# Bench model: the supply chain's operating point did not converge at ff_cold

**Seen.** Once the ring stage measured its table at the loop deck's 5 ps step, the bench model's
3.5 GHz point at ff_cold moved from band 9 at 0.3182 V to band 9 at 0.3214 V, and the op stage
(benches/model_op.sp: bias, LDO and ring at that band and vctrl, no divider) failed there:
source stepping met a singular matrix at a ring node (n.xvco.nc25#di, a BSIM-CMG internal node)
and failed, and the transient op stopped with "Timestep too small"; every node read NaN and
ngspice exited with status 1 (a development run of `signoff sim signoff/pasco.toml model
--corner ff_cold` on commit 254a521). tt and ss_hot converged in the same runs.

**Cause.** The ring has no useful operating point: its metastable middle, where each stage's
input equals its output, is a point that Newton finds or misses by the route it takes from the
start. The ring sweep's own operating point (benches/lib/ring_sweep.sh) had failed the same way
at ff_cold until it was given a guess; this deck had none.

**Fix.** The same guess (.nodeset of vreg and vref at 0.55 V and the ring's nodes at 0.29 V) in
the op deck. With it a copy of the failed deck, run with ngspice directly, converged (source stepping
completed; vreg 0.5510 V).
