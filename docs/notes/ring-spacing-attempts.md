# Ring: phase spacing under mismatch, what was tried

The row phase_spacing asks for at most 3 ps rms of step error at the mux's output at 3.5 GHz,
ss_hot, on the worst of the spacing bench's 20 seeds. The earlier ring read 1.86 to 7.14 ps rms
(mean 3.62); by device group on seed 1, main inverters 2.30, phase buffers 2.10, latch 1.20, mux
about 0.8 ps (docs/notes/spacing-bench-measure.md). Each attempt below is short of the row.

**1. The skew-inverter ring with no phase buffers, vreg = 0.86 vdd.**
The phases are the ring's nodes (each mux input inverter driven straight from its ring node, all
eight loaded alike), so the phase buffers' share is gone; vreg is higher (0.572 V at ss_hot
against 0.55), and each node has three inverters (main, latch, skew: six devices of independent
draws where the earlier ring had four). Development runs (ideal vreg and vfix at 0.86 vdd, ring
and benches/lib/pmux_front.sp with their seeds' draws as benches/lib/mismatch.sh makes them, the
step errors of r_k's falling edges against one eighth of the ring's period, scaled to 3.5 GHz;
band 4 at 0.305 V, ss_hot, 125 C): seeds 1 to 4 read 2.55, 4.49, 3.85 and 0.91 ps rms; no
mismatch 0.005 ps; seed 2 with only the ring drawn 3.11 ps, only the front 1.81 ps; seed 3 ring
only 3.69 ps. The spacing bench itself (a first cut with a 10-ohm route to each port, the bias
and LDO of the 0.86 vdd supply under design; run stopped after 7 seeds for the route change
below) read 3.37, 4.35, 1.44, 2.71, 2.94, 5.04 and 4.94 ps rms on seeds 1 and 3 to 8. The
ring with 1-kohm routes, the whole bench: 15 seeds measured, 1.45 to 6.42 ps rms (mean
3.86), five not measurable (docs/notes/spacing-step-edge-ring-nodes.md). Short:
the ring's own share is still about 3 ps, because the starving node vsn (0.13 to 0.16 V at the
hold level at ss_hot) takes the NMOS overdrive down to about 0.15 V; the skew and latch devices
add draws as well as drive.

**2. Less starving (fixed footer 90 fins instead of 50).** vsn fell from 0.149 to 0.108 V at
ss_hot, 125 C, and the ring's own share fell by about a fifth (seeds 2 and 3, ring only: 2.51 and
3.00 ps at 3.5 GHz, measured at 4.05 GHz and scaled, against 3.11 and 3.69), but the tuning fell
to 5.6 % per 100 mV at ss_hot, below the 7 % band step there, so frequencies between bands would
lock more than 100 mV from the hold level (docs/notes/vco-range-centring.md): rejected, the range
goals come first.

**Where a repair would start.** The overdrive and the tuning pull against each other while the
control starves every NMOS of the ring. A ring tuned by something else than its own devices'
overdrive (an interpolating ring whose skew or latch share is controlled, or a controlled
capacitance) could run its main devices from vss at full drive; the mux front's own 1 to
1.3 ps would then be the larger share.

**0. Earlier development explorations, on the earlier ring (phase buffers, latch 12/16 fins,
vreg 0.545 V).** A development proxy of ring and mux front only (ideal vreg and vfix, the
seeds' draws as benches/lib/mismatch.sh makes them, the step errors of r_k's falling edges at a
fixed 3.5 GHz, 20 seeds; only the seeds' means were kept, not their worst): the earlier ring
read 2.55 ps mean (the spacing bench with the whole mux 3.62). At a fixed 3.5 GHz the mean stayed
at about 1.9 to 2.3 ps whatever one change was made: vreg at 0.6 V; l = 20 nm (the ring much
faster: 6.7 GHz in band 0); no phase buffers (1.91); skew inverters from q(k+2) (2.32); resistive
averaging of 1 kohm between adjacent nodes (the ring's part 25 % lower, the front's higher with
the smaller swing; 500 ohm stopped the oscillation); capacitive averaging (no gain); a latch as
strong as the main inverters (1.73). By device group on the buffer-less variant: main NMOS 1.17,
main PMOS 1.18, latch 0.34, the mux front's r_k 1.29, band capacitors and footers 0.30 ps; an
AC-coupled, self-biased r_k (20 to 40 fF, 50 to 200 kohm) brought the front only to 0.93 to 1.03.
Short: every stage's error is a relative one (its current's or its threshold's draw against its
overdrive), and no single lever halved it.

**3. The landed ring: the skew-inverter ring of attempt 1 with its phase buffers put back.** The
buffers (3/4 fins on vreg, as on the earlier ring) give full-swing phases, so the mux's first
edge after a step comes back to about 3 ps early and every seed can be measured (seeds 13 and 15
read 6.24 and 4.14 ps rms with the buffers: docs/notes/spacing-step-edge-ring-nodes.md), at the
price of the buffers' own draws. The spacing bench in CI on commit 1c5e984 (`signoff sim
signoff/pasco.toml spacing --corner ss_hot` as CI runs it): every seed at 3.5 GHz (band 0 at the
window's top 5.26 GHz at the least), 2.70 to 7.03 ps rms of step error (mean 4.00, sd 1.38; the
worst seed 2), hand-over margin 18.09 ps at the least, the first edge after a step 2.2 to 2.8 ps
early on the seeds' means. Short: the buffers' draws came back with them, and the ring's own
share (attempt 1) is about 3 ps; the mean rose from the earlier ring's 3.62 ps. The row stays
pending with this figure; the earlier ring's worst at 3.5 GHz, 5.02 ps on 14 seeds, came with 6
seeds short of 3.5 GHz.
