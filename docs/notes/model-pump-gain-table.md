# Model: the detector's gain taken from the pump's static current

**Seen.** The model's small-signal figures and its PFD's charge took the pump's static current
as the detector's gain (4.18 uA at trim 6, tt), where the pump bench's PFD-and-pump deck
gives a charge a cycle against the phase error whose slope near zero error is smaller
(bench pump at tt, CI: -0.0140, 0.0065, 0.0223 fC at -5, 0, +5 ps, 3.6 uA over the +-5 ps
chord, 4.1 uA between -5 and 0 ps, 3.2 uA between 0 and +5 ps).

**Cause.** Short pulses do not deliver the static current (the switches and steering nodes);
the model knew the charge at zero error only.

**Fix.** The model takes the cycle's charge from the bench's table (cp_qtab at trim 6, 0.325 V;
model/charge_pump.h): its error part scaled with the side's current at other trims and vctrl,
its zero-error offset cp_q0_* at every trim, and beyond the table's ends the static current.
The small-signal gain is the table's chord over +-5 ps about the static error. With CI's
tables (model runs `pasco_model P benches/model_bandwidth.txt`, P CI's bench-model file with
this round's keys) the gain at the locked points is 5.09 to 6.12 uA at tt against static
currents of 5.00 to 6.23 uA (M 9 to 14), 4.50 to 5.94 against 4.58 to 5.91 at ss_hot and 5.80
to 7.18 against 5.79 to 7.13 at ff_cold: within about 12 %, above or below the static current
as the locked error falls on one or other side of the table's bend at zero. spice/pasco_cp.sp's
header says that the bench's shortfall near zero error shrank to 1 % at a 1 ps step: the table
is only as good as the bench's step.
