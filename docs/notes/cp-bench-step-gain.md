# Pump bench: at a third of the current, the 2 ps step blurs the gain near zero error

**What was seen.** With the pump's unit cut to 0.41 uA (spice/pasco_cp.sp, trim 9 about 5.4 to
5.9 uA), bench pump at its default largest step of 2 ps gave a gain of 4.78 uA per 2 pi at tt
against an Icp of 5.41 uA (12 % under), 5.83 against 5.92 at ss_hot and 5.68 against 5.80 at
ff_cold, and (q - q0)/error at +-5 ps scattered from 2.5 to 6.9 uA.

**Cause.** The bench's own error in a cycle's charge at 2 ps (up to about 0.1 fC between step
sizes: note "Pump bench: the charge a cycle at 3 and 4 ps") is now of the size of the charge of
5 to 20 ps of error (0.03 to 0.11 fC at 5.4 uA), a third of what it was at 13 uA.

**Check.** The same bench at a 1 ps step (`PUMP_MAXSTEP=1p signoff sim signoff/pasco.toml pump
--corner tt`, and `--corner ss_hot`, `--corner ff_cold`): gain 5.413, 5.869 and 5.753 uA per
2 pi against Icp 5.412, 5.920 and 5.804 uA; (q - q0)/error at -5 / +5 ps 5.51/5.65, 5.83/5.89
and 5.75/5.97 uA; at -20 / +20 ps 5.37/5.44, 5.84/5.90 and 5.75/5.74 uA. The pump's gain is its
static current within 1 %, with no dead zone; the charge at zero error is 0.025, -0.014 and
0.073 fC (static offset 4.6, -2.4 and 12.6 ps). The static figures do not depend on the step.

**Fix.** None in the pump. The figures in spice/pasco_cp.sp's header are the bench's default
(2 ps) run; its small-error and gain figures are to be read with this note, and a model that
takes the pump's gain from the bench should take it from a 1 ps run.
