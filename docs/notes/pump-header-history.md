# benches/pump.sh: the previous pump's step figures, moved out of the bench's header

The bench's header says why its dynamic decks step at 2 ps. It carried the figures of the
previous cut of the pump (Icp about 13 uA; the text came in with commit 2567279, which set the
pump's unit at 0.41 uA; the runs were not kept; cause and fix: docs/notes/cp-bench-step-error.md),
as they stood:

```
(3p and 4p, the loop deck's steps, ran through as well with the previous cut of the pump, but
the charge a cycle then moved by up to 0.13 and 0.15 fC from the 2 ps run's, against the
0.065 fC that 5 ps of error gave at 13 uA: the figures come from 2 ps)
```
