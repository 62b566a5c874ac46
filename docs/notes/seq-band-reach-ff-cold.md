# Sequencer: the band search refused 2.48 GHz at ff_cold after the ring's re-banding

**Seen.** The model bench at ff_cold on the re-banded ring (`signoff sim signoff/pasco.toml
model --corner ff_cold`): the cold start at N_F = 9.95 (2.4875 GHz) ended in cal_fail on
band 15 with vctrl at the hold level (0.357 V) and the ring at 2.877 GHz; the spread run at
N_F = 10 the same, so neither `cold_start` nor `spread_depth` had its 2.48 GHz figure, and
the bandwidth run at M = 9 none. tt (band 14) and the 3.5 GHz runs locked.

**Cause.** The search counts at the hold level, the middle of the pump's window, and takes
code 15 only if it counts fast by no more than REACH edges of 256. REACH was 20 (7.8 %), set
from an earlier ring whose band 15 reached 11 to 14 % below its hold-level frequency over
0.15 to 0.50 V. The re-banded ring (band unit 31 fins, chosen for the range rows with the
junctions) runs band 15 at ff_cold (-40 C) at 2.877 GHz at the hold level and 2.476 GHz at
0.15 V (the model bench's ring table): 2.4875 GHz counts 15.7 % fast, beyond REACH, although
the loop reaches it at about 0.157 V, inside the pump's window there (0.080 to 0.646 V).
Over the pump's own window band 15 reaches 16.5 % below its hold-level frequency at tt, 14 %
at ss_hot and 18 % at ff_cold.

**Fix.** REACH = 48 edges (18.75 %, above the largest of those reaches; rtl/pasco_seq.sv).
A target beyond the end band's reach at the hold level by more than that still fails within
the search's bound; one between the band's real reach and REACH is closed on and fails at the
lock wait's timeout (2500 cycles later), as before for a target just beyond reach. With it,
the model on the same run's parameter file locks at ff_cold from cold at N_F = 9.95 in
12.15 us on band 15 at 0.157 V (4.0 ppm), and the spread run at N_F = 10 gives 0.497 % at
0.163 V (`build/cmake/model/pasco_model <the run's model_params.txt> benches/model_cold.txt
mode=... `, the bench's own scenario lines). Tests moved with it: the sequencer's Q10
(16 % taken, 24 % failed), the logic bench's slow-ring case (every band times 0.4, was 0.5,
so that band 0 at the hold level stays beyond the reach: a premise the case now checks), and
the model's slow-ring test (25 us, the timeout's FAIL).

**Left.** At ff_cold the lowest ratio (and the spread's bottom, the same 2.4875 GHz) runs
band 15 at about 0.157 V, 7 mV above the 0.15 V end of the architecture's control window,
where the ring's gain is lowest. A ring whose bands reach lower at ff_cold (a larger band unit:
band 0 does not move, band 15 does) would centre it; that re-banding was not done.
