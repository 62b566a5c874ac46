# Ring range and centring: band steps against the tuning per 100 mV

**Seen.** With vreg = vref = 0.86 vdd (0.572 V at ss_hot, 0.632 V at ff_cold) the earlier ring
(bands of 31 x 2^b fins at l = 40 nm, footers 48 fixed / 40 on vctrl / 20-fin lift, a timer
start-up and phase buffers) had band 0 at the pump window's top at ss_hot, 125 C at 3.78 GHz and
band 15 at its bottom at ff_cold, -40 C at 2.279 GHz: less than the 5 % margin on both rows, and
its tuning (6 to 7 % of the frequency per 100 mV) was about its band step (3.2 to 5.7 %), so a
frequency between two bands could lock more than 100 mV from the hold level Vh.

**What the goal asks.** The sequencer's search ends on c, the largest code fast at Vh, and takes
c + 1, which locks above Vh where f(c+1, V) meets the target; that lies within Vh + 100 mV only if
band c + 1's tuning over Vh to Vh + 0.1 V is larger than its step from band c at Vh. At the ends:
band 0 at Vh + 0.1 at ss_hot at least 3.5 GHz, band 15 at Vh - 0.1 at ff_cold at most
2.468 GHz. With binary-weighted capacitors the step at code c is (C15 - C0) / 15 / C(c), the
largest at band 0. The slow corner puts 3.5 GHz near the fast bands, where the steps are
largest, so the tuning must grow with them.

**Design.** (spice/pasco_vco.sp) Band capacitors at l = 120 nm (docs/notes/vco-band-cap-length.md)
for the ratio; the footers rebalanced towards vctrl (50 fixed, 50 on vctrl, 20-fin lift, on a
ring of 40/50-fin main inverters): about 10 to 17 % per 100 mV above Vh at ss_hot and 9 to 16 %
at ff_cold, 125 C.

**Development runs (ideal vreg and vfix at 0.86 vdd, every phase loaded by
benches/lib/pmux_front.sp and p0 by pasco_outbuf into 50 fF; 16 bands at Vh - 0.1, Vh and
Vh + 0.1 with the windows of the earlier ring bench's runs; every frequency 2.468 to 3.5 GHz in
5 MHz steps put through the search's rule above; today's sizes, with the phases' ports on the
ring's nodes themselves, one wire load a node less than today's netlist, whose bench figures
through the real bias and LDO are in pasco_vco.sp's header):**

| point | Vh (V) | band 0 at the top | band 15 at the bottom | worst lock from Vh | steps at Vh | tuning Vh..Vh+0.1 |
|---|---|---|---|---|---|---|
| ss_hot 125 C | 0.320 | 5.877 GHz | 1.625 GHz | 55.8 mV (band 6) | 4.3-10.7 % | 10.2-13.9 % |
| ss_hot -40 C | 0.328 | 7.055 | 1.754 | 40.1 mV (band 7) | 4.3-10.1 % | 13.2-17.0 % |
| ff_cold -40 C | 0.359 | 11.539 | 1.912 | 46.3 mV (band 15, below Vh) | 5.2-17.4 % | 10.7-15.8 % |
| ff_cold 125 C | 0.347 | 9.285 | 1.804 | 59.4 mV (band 9) | 5.1-17.1 % | 8.6-12.7 % |

(the steps above 10 % lie above 3.5 GHz at both ff_cold points). A first cut with more of the
current on vctrl (footers 40 / 60 / 25) locked within 41 mV but put 15 to 25 % per 100 mV on
vctrl; a cut with the fixed footer at 90 fins lowered the ring's threshold sensitivity by about
a fifth (docs/notes/ring-spacing-attempts.md) but left 5.6 % per 100 mV at ss_hot, below the
7 % step there.

**Cost.** The oscillator's gain is about 1.7 times the earlier ring's at the preset band (tt: 4.1
against 2.36 GHz/V), so the loop's trim and presets (benches/loop_presets.txt and the loop filter's
design gains) follow the new table; the figures of the benches vco and ring are in pasco_vco.sp's
header.
