# Divider bench: four ways its runs failed while the phase mux was redone

1. A bench script edited while it ran. bash reads a script as it goes, so a run of
   `benches/divider.sh` that was simulating when the script was changed went on with the new
   text at its figures and stopped on a variable that the old part had not set
   ("x: unbound variable"). Fix: no edit to a bench while a run of it is under way; the
   waveforms were kept and measured afterwards.
2. signoff's limit for a bench. With the four cases run one at a time (DIVIDER_JOBS=1, to
   keep to two ngspice runs on the machine with two corners side by side) the bench ran past
   the 30 minutes that signoff gives a bench without a `minutes` key, and signoff stopped it in
   its third case. A case takes 11 to 16 minutes of one core. Fix: DIVIDER_JOBS defaults to
   the number of cases (every case at once, about 16 minutes); where fewer runs may go at once,
   DIVIDER_CASES takes a subset of the cases, two at a time.
3. The MASH case's alignment. The check that lines up the measured divisions with the
   reference MASH's sequence took a best offset below zero for "no offset found" and stopped
   the bench although every division matched (the measured sequence starts two places before
   the reference's). Fix: a flag of its own for "found".
4. The first divisions after the reset. At ss_hot the third fb period read 98.42 eighths of
   the window's VCO period against the 99 that the logic asked for: the ring is still settling
   then (the periods of ck grow by about 3 % over the first 20 ns). Fix: the comparison starts
   at the sixth fb period; every one from there matched at tt and ss_hot.

**Cost later (moved from benches/divider.sh's header).** A case, 114 to 135 simulated ns (the
release at 41 ns, then 21 divisions at the bound), took 18.4 to 22.5 wall minutes of one core at
tt on a busy machine, so four cases at once take about 22.5 minutes of four cores; two cases one
after the other did not fit the 34-minute time-out of that time.
