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
the lock detector's input cell (the kit BUFx2 on `up_ld`) switches, 32 ps after `up` (bench
pump): its 12-fin output drove nothing but the adc_bridge and ngspice's 0.1 fF cshunt, and
switched within one 5 ps step. Two development runs of the band-4 deck to 76 ns at the bench's
5 ps step went through: one with the buffers' first inverters tied to vss (no switching on
that path, no load on `up` and `dn`), and one with the fix now in the deck, 1 fF on each input
cell's output (the lock detector's first flop and its wire, a load the product has). Each took
15470 points and 4.06 Newton iterations a point (605 and 610 s beside other runs).
