# benches/loop.sh: earlier decks' figures, moved out of the bench's header

The bench's header gives today's run (the release on the reference's edge 11; 735 simulated ns
in all, 597 before the fractional-word step) and what it prints. It carried these figures of
earlier cuts of the deck; the text came in with commit 40912d8, which moved the release from edge 18 to edge 11. The runs were not kept.
As they stood:

- The run's length against the earlier start: "597 ns in all, where the earlier start took a
  first run of 36 ns and a main run of 585 ns." (The earlier start placed the reference against
  the first fb edge with a first run of its own; its cost against today's:
  docs/notes/loop-logic-interface.md.)
- The preset's free-running frequency, read over edges 7 to 11 (25 to 41 ns) before the
  release: "in a run of this deck at tt, clkout's mean frequency over 20 to 69 ns and over 41 to
  69 ns, the release then on edge 18, differed by 130 ppm." With the release on edge 18 the ring
  ran free at the preset up to 69 ns; the release on edge 11 leaves the window of 25 to 41 ns.

- The run's length before the fractional-word step was added: 597 ns (the release on edge 11,
  the settle and the lock's window); the step and its 120 ns of response make 735 ns.
