# PFD: running through the band search, it pulled the held vctrl off the hold's level

**What was seen.** The band search holds vctrl at the hold's level (pasco_cp's hold on) and counts
fb's edges against the reference. The PFD's reset was the divider's (rstb), which the sequencer
releases for the counts, so the PFD ran through them with fb off the reference's rate. Bench pump's
search decks (benches/pump_search.sp: the hold on, ref at 250 MHz, fb from its own driver at
4.12 ns, 2.9 % slow, the pump at trim 9 into pasco_lpf alone from the hold's level; transistors)
with the PFD running: up or dn high nearly every cycle (up to 0.71 V), a net charge of 243 fC
over 240 ns, and vctrl 35.8 mV above the hold's level at tt (47.8 mV at ss_hot, 31.2 at
ff_cold), where the hold is to give the search a known vctrl (its time constant of about 1 us,
far longer than a count's window, lets the pump's charge build up).

**Cause.** The hold is a 13.8 kohm source (18 kohm at ss_hot), not a short: a pump that runs
pushes vctrl by Icp times its duty times that resistance, along (Rh + R1) C1.

**Fix.** The PFD has its own reset, pfd_rstb (spice/pasco_pll.sp's last port), held low by the
sequencer through the search, the gain counts and the trim (the logic's contract). The same deck
with pfd_rstb low: vctrl drifts by 0.003, -0.001 and 0.003 mV at tt, ss_hot and ff_cold over the
240 ns (its range 0.004, 0.002 and 0.004 mV), up and dn at most 1 mV
(`signoff sim signoff/pasco.toml pump --corner C`, C = tt, ss_hot, ff_cold; figures
held_search_drift_mv and held_search_drift_running_mv).
