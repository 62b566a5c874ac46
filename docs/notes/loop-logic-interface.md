# Closed loop: the logic's interface on transistors

**Seen.** In the loop bench the logic's interface was not the product's. The lock detector read
the PFD's internal `up` and `dn` (`xpll.up`, `xpll.dn`) through a load-free bridge, so the nets
that steer the pump carried no load of the lock detector's path; the logic's band, trim,
`ldo_en`, `vc_hold` and `fst` outputs were left unwired, the deck giving static sources in their
place, and its own source released `rstb`; the wrapper tied the register port off and ran the
fb domain from preset pins.

**Fixes.**
1. `pasco_pfd` has two more ports at the end, `up_ld` and `dn_ld`: `up` and `dn` through the
   block's own two-inverter buffers (one fin, then two), each net with its wire load;
   `pasco_pll` brings them out at the end of its ports. In the deck (and in the pump bench)
   each goes over a 1 fF route estimate into a kit BUFx2, the logic's input cell, and from its
   output over another 1 fF (the lock detector's flop and its wire) to the adc_bridge. The
   buffers load `up` and `dn` by one fin pair each: the PFD's shortest pulse at tt moved by
   0.6 ps, 84.85 to 85.45 ps (bench pump, spice/pasco_pfd.sp).
2. Every logic output that reaches the IP (`n`, `sel`, band, trim, `en`, `hold`, `rstb`, `fst`)
   goes through a dac_bridge into a kit BUFx2 and over a 1 fF route estimate to the pin.
3. The logic runs the chip's start through its registers, with one strap for the deck's start
   from an operating point (docs/notes/logic-op-start.md): the deck writes OVR, F_LO, WORD_HI,
   CTRL and CMD on the reference's edges 3 to 7, and the logic releases `rstb` on edge 11
   (41 ns). The first run of the earlier bench (36 ns, to place the reference 1 ns before the
   first fb edge) is gone: the release by a reference edge fixes the start's phase. The first
   fb edge comes n = 12 VCO periods less the divider's latency after the release, before the
   PFD's first reference edge (edge 12): fb leads by about 0.4 ns, and by about 1.15 ns at the
   fourth fb edge after the three divisions by M (benches/loop.sh).

**A stop met on the way.** The first full runs stopped with "Timestep too small" (the kit's
BSIM-CMG diverging in Newton, docs/notes/loop-timestep-cost.md), both inside a reset of the PFD:
at tt on the presets as they stand at 115.18 ns, 160 ps after an fb edge, and on the
development preset (band 4, docs/notes/loop-presets-junctions.md) at 73.09 ns, 70 ps after the
first reference edge that the released PFD saw; six "singular matrix" warnings (at
`xpll.xvco.vsn`, the first node that ngspice checks) came before each. That is the time at which
the lock detector's input cell (the kit BUFx2 on `up_ld`) switches, 33 ps after `up` (bench
pump, its output then unloaded as in the deck): its 12-fin output drove nothing but the adc_bridge and ngspice's 0.1 fF cshunt, and
switched within one 5 ps step. Two development runs of the band-4 deck to 76 ns at the bench's
5 ps step went through: one with the buffers' first inverters tied to vss (no switching on
that path, no load on `up` and `dn`), and one with the fix now in the deck, 1 fF on each input
cell's output (the lock detector's first flop and its wire, a load the product has). Each took
15470 points and 4.06 Newton iterations a point (605 and 610 s beside other runs).

**Runs of the final deck** (transistors, the logic under d_cosim; bench loop at tt, its main run
597 ns at a largest step of 5 ps; the two runs side by side on an otherwise quiet machine):
- `signoff sim signoff/pasco.toml loop --corner tt --out build/signoff/loop_tt`, the presets of
  `benches/loop_presets.txt` as they stand (band 6, trim 9, 0.3174 V): preset_error_ppm -78283,
  freq_error_ppm 14702 (signed -14702; the 25 cycles before -32558): the loop is still pulling
  in (vctrl 0.4628 V at the end) and the lock flag did not rise (docs/notes/loop-presets-junctions.md).
  The run went through without a stop; phase_error_start_ns -0.0946, phase_error_fb4_ns +0.1171
  (the ring 7.8 % slow), release_ns 41.049, en_min_v 0.699998, vchold_max_v 1.5e-6, fst_max_v
  1.2e-6; 80.30 minutes, 7.43 ns a minute, 64.8 steps a VCO cycle, 4.08 iterations a step.
- The same with `LOOP_PRESETS` on the development preset `tt 4 10 0.2979`
  (`--out build/signoff/iface_loop_b4_tt`): preset_error_ppm -271.5, freq_error_ppm 35.40
  (signed -35.40; the 25 cycles before -3982, the loop still taking back the start's phase
  lead), phase_error_start_ns -0.1643, phase_error_fb4_ns -0.8505, release_ns 41.049, the lock
  flag up at 553.04 ns (the reference's edge 139, as tests/logic/test_loopdeck.cpp's replay
  gives), en_min_v 0.699998; 79.23 minutes, 7.53 ns a minute, 63.9 steps a VCO cycle, 4.08
  iterations a step. With the release on edge 18 (the close's full hold, an earlier cut of this
  deck) the same preset gave 38.94 ppm, -0.3502 and -1.0063 ns, the lock flag at 581.04 ns, 77.18
  minutes for 625 ns (8.10 ns a minute, beside more runs).
The main run's cost against the earlier bench: 597 simulated ns, where the earlier start ran a
first run of 36 ns and a main run of 585 ns (621 in all, 4 % more); 52 more devices at the
deck's edge (13 kit buffers) and 8 in the PFD, about 8 % more per Newton iteration; 4.08
iterations a step against 4.34.
