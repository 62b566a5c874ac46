# Pasco: architecture and block interfaces

This is the contract between Pasco's blocks: levels, polarities, timing and the division
scheme. Each block's own file in `spice/` or `rtl/` gives its topology and sizes; this page
gives what the others may rely on. Ports are in the order of the block's `.subckt` line.

## Supplies and levels
- `vdd`: 0.70 V (0.665 to 0.735 over corners), shared with digital neighbours. Every block
  but the ring runs from it; logic levels are 0 and `vdd`.
- `vreg`: the LDO's output, 0.55 V nominal, feeding the ring (`pasco_vco`) alone. The ring's
  phase buffers also run from `vreg`, so `p0..p7` swing 0 to `vreg`; the blocks that receive
  them (`pasco_pmux`, `pasco_outbuf`) restore full `vdd` swing in their first stage.
- `vctrl`: the loop filter's node. The control window, the span over which the charge pump
  holds its current, is nominally 0.15 to 0.50 V; it moves with corner and temperature, and the
  ring bench measures it by the pump's static sweep at its own corner and temperature (the span
  that trims 0, 6 and 15 share) and sweeps the ring over it (benches/ring.sh). The pump's bench measured
  0.101 to 0.586 V at tt, 0.081 to 0.643 V at ff_cold and 0.133 to 0.506 V at ss_hot at trim 9
  (spice/pasco_cp.sp).
- Every local net carries `{cwire}` to `vss`: each block puts one on every net it has, its
  ports included, so a net between two blocks carries one from each. Resistors and capacitors
  are ideal, `{R*rscale}` and `{C*cscale}`.
- Every FinFET carries its source and drain junctions by one rule, `spice/pasco_junctions.inc`
  (an unshared diffusion as wide as its fins, nfin x 27 nm, and 34 nm long: area and perimeter
  from the fin count), which every block file includes; `tests/netlist` holds every netlist to
  both rules.

## Polarities
- Higher `vctrl`, higher frequency (positive oscillator gain).
- `up` high sources the pump's current into `vctrl`; `dn` high sinks it. The PFD raises `up`
  when `ref` leads `fb`.
- Band code `b = 8*band3 + 4*band2 + 2*band1 + band0`: each set bit switches its binary share of
  the band capacitance onto every ring node, so a higher code gives a lower frequency.
- Trim code `t = 8*trim3 + 4*trim2 + 2*trim1 + trim0`: pump current `Icp = Iu*(4 + t)`, with
  `Iu` about 0.41 uA at typical (1.72 to 7.88 uA over the code at tt; the sequencer picks the
  trim that holds Icp*Kvco/N at the loop filter's design value, 1006 A*Hz/V: trim 9 at band 6
  and N = 12.8 at tt with the gain of the loop's own deck).
- `hold` (the pump's last port, and pasco_pll's): while high the pump holds `vctrl` at the
  middle of its window through a switched resistor divider (the sequencer's band search, with
  the PFD in reset); low in closed loop.

## Bias currents
`pasco_bias` gives `vbn` and `vbp` as the gate voltages of diode-connected mirrors: `vbn` that
of a 4-fin `nmos_lvt` sinking 10 uA, `vbp` that of a 4-fin `pmos_lvt` sourcing 10 uA, at
typical (so 2.5 uA a fin; the pump's trim DAC is one-fin mirrors of `vbn`, and its output
stacks carry 20/126 of their sum, `Iu` = 0.41 uA a unit). `vref` sets the LDO's output and biases
the ring's fixed footer (`pasco_vco`'s last port, `vfix`); it is filtered at about 53 kHz, and
`pasco_bias`'s last port, `fst`, a logic input from the sequencer, shorts that filter for the
start-up: high with `en`, held for at least 128 ns after `en` rises, low in operation.

## Phases
`p0..p7` are the ring's eight phases: `p(k)` lags `p(k-1)` by Tvco/8 and `p(k+4)` is the
complement of `p(k)`, indices modulo 8. Each phase sees the same load.
The ring starts by itself: its main inverters close one loop of eight inversions, which also
has a latched state, so a start-up inside `pasco_vco` holds the four pairs apart while `vreg`
comes up (a timer from `vreg`, about 30 ns at tt) and then lets go; a start from an operating
point, where that timer is already done, must set a pair apart itself (the loop bench does).
The ring bench proves the start from a power-up with no initial condition at every corner and
both temperature ends (`start_ns`).

## Fractional division by multiphase switching
Each reference cycle the divider must span `K` eighths of a VCO period, with
`K = 8*M + Fi + y`: `M` the integer part, `Fi = F[18:16]` the integer eighths of the
fractional word and `y` (-3..+4) the MASH output for `F[15:0]`.

- The phase mux (`pasco_pmux`) holds a pointer `ptr` and a target. On the `ck` rising edge at
  which `ld` is high, the target takes `sel`. On every later `ck` rising edge while
  `ptr != target`, `ptr` steps by one, so that the mux moves forward by one eighth in that
  VCO period, which is then 9/8 of Tvco long. It never steps back, and never by more than
  one eighth in a period. The pointer's next state (a Gray code compared with the target in
  Gray code, its increment from a registered parity) settles within one VCO period at
  3.5 GHz at the slowest corner (spice/pasco_pmux.sp, Timing).
- Glitch-free stepping: `ck = OR_i(p_i AND en_i)` with one-hot enables; `en_i` is a flop on
  the rising edge of `p((i+5) mod 8)` (that is, Tvco/8 after `p(i)` falls), with `D = (ptr == i)`.
  A step from phase `p` to `p+1` clears `en_p` while `p` is low and sets `en_(p+1)` an eighth
  later while `p+1` is low, before `p+1` rises: `ck` is low through the hand-over.
- The counter (`pasco_counter`) counts `n` periods of `ck` and raises `tc` for the last one.
  It takes `n` at the edge where it reloads, the `ck` edge at which `tc` is high.
- The retiming flop (`pasco_retime`) samples `tc` on `ck`, so `fb` rises on a mux edge.
  `ld` is wired to `tc`: the mux takes the new `sel` on the same edge where the counter takes
  the new `n`, the edge on which `fb` rises.
- The logic (`pasco_divctl`, with `pasco_mash`) runs on the rising edge of `fb`, the
  divider's output at the reference rate. At each edge it computes the pair for the next
  division: `sel' = (sel + K) mod 8` and `n = floor(K/8)`, so that the period is
  `n*Tvco + ((sel' - sel) mod 8)*Tvco/8 = K*Tvco/8`. The new `n` and `sel` reach the counter
  and mux one full division later, so the pipeline is one reference cycle deep and no edge
  races: the values change just after the `fb` edge and are taken at the next one.
- The logic clamps the ratio word to the specification's `N_F` of 9.95 to 14 before it
  reads it, so `K` spans 76 to 116 (the instantaneous modulus `K/8`, 9.5 to 14.5) and `n`
  spans 9 to 14 whatever the registers or pins hold. The counter counts any `n` from 8 to 15
  (`spice/pasco_counter.sp`); 8 and 15 are never asked for.
- From reset, `n` is `floor(N_F)` and `sel` 0. The logic's `fb` domain leaves reset on the
  second `fb` edge after the counter's release (its reset is released synchronously, and
  `fb` does not run while the counter is in reset), so its first pair comes at the third
  edge and governs the division from the fourth edge: the divisions up to the fourth `fb`
  edge are by `floor(N_F)` (up to the second before the release was synchronised).

## The loop
`ref` (250 MHz) and `fb` go to the PFD; `up/dn` (and their complements, which steer the pump's currents between pulses) drive the pump into the second-order filter
(R1 in series with C1, C2 across) whose node is `vctrl`. Bandwidth 4 MHz, peaking under
1.5 dB, designed from the measured oscillator gain of each band.

The lock detector reads `up` and `dn` through the PFD's own buffers: `pasco_pfd`'s last two
ports, `up_ld` and `dn_ld` (and `pasco_pll`'s), each two inverters from `up` and `dn` (the
first of one fin), so that the nets that steer the pump carry the lock detector's path as
their load. Each drives one logic cell's input over its route; the logic samples them on the
reference's falling edge (below), where their delay of about 30 ps does not matter.

## The logic's pins on the analog part
Every logic output that reaches a block (`n`, `sel`, `band`, `trim`, `en` = `ldo_en`, `hold` =
`vc_hold`, `rstb` = `div_rstb`, `fst`) is driven by a logic output cell (in the loop bench a
kit BUFx2) over its route (the bench takes 1 fF); the logic's inputs from the analog part
(`fb`, `up_ld`, `dn_ld`) each enter a logic cell (in the loop bench `up_ld` and `dn_ld` each a
kit BUFx2 over 1 fF, whose output carries another 1 fF; `fb` reaches the bench's adc_bridge
with no cell of its own, a load that the bench does not yet model). `rstb` comes from the logic's
`div_rstb`, released on a reference edge, so the divider and the PFD start at a known phase
of the reference.

## The logic
`rtl/pasco_core.sv` (module `pasco_core`, named ports) holds the logic; `rtl/pasco_logic.sv`
is its thin wrapper for ngspice's `d_cosim` (one input and one output vector), and the C++
model instantiates `pasco_core` itself. Its self-checking bench closed around the model,
bench `logic` (`signoff sim signoff/pasco.toml logic --corner tt`, benches/logic.sh), runs the
cases listed in benches/logic/logic_bench.cpp's header at the three corners' parameter files.

### Ports of `pasco_core`
| port | dir | domain | what it is |
|---|---|---|---|
| `ref_clk` | in | ref | the 250 MHz reference |
| `fb_clk` | in | fb | the divider's output `fb` |
| `rst_n` | in | both | asynchronous active-low reset, released synchronously in each domain |
| `pfd_up`, `pfd_dn` | in | ref | the PFD's `up` and `dn`, for the lock detector (its buffered copies `up_ld`, `dn_ld`) |
| `reg_we`, `reg_addr[3:0]`, `reg_wdata[15:0]` | in | ref | the register write port |
| `reg_rdata[15:0]` | out | ref | read data for `reg_addr` |
| `ldo_en` | out | ref | the analog `en` (bias and LDO) |
| `band[3:0]`, `trim[3:0]` | out | ref | the ring's band and the pump's trim |
| `vc_hold` | out | ref | holds `vctrl` at mid-window during band search |
| `div_rstb` | out | ref | releases the counter and the PFD (the analog `rstb`), on a `ref_clk` edge |
| `n[3:0]`, `sel[2:0]` | out | fb | the counter's modulus and the mux's select |
| `lock`, `lol`, `cal_fail` | out | ref | status |
| `preset_i` | in | static | added at the end: the preset start (below) |
| `preset_w_i[22:0]` | in | pins | added at the end: the preset ratio word `{M, F}` |
| `fst` | out | ref | added after the preset pins: the bias's fast start (`pasco_bias`'s last port), high from the reference edge at which `ldo_en` rises for 36 reference periods (144 ns; the bias needs at least 128 ns), then low |
| `op_start_i` | in | static | added at the end: the start from an operating point, a strap tied low in a chip (below) |

### Clock domains
- `fb` (`fb_clk`): the ratio word's crossing (`pasco_wordsync`), `pasco_mash`,
  `pasco_divctl`, and a 12-bit Gray count of `fb`'s edges for the band search. Its reset is
  `rst_n` and, except in the preset start, `div_rstb` (the counter's reset): the MASH
  restarts with the divider. Released by `pasco_rstsync` on the second `fb` edge.
- `ref` (`ref_clk`): `pasco_regs`, `pasco_seq` (with `pasco_trim_table`), `pasco_lockdet`,
  `pasco_triangle`, and the crossing's source registers. Released by `pasco_rstsync` on the
  second `ref` edge. The lock detector's first sampling flops run on the falling edge.

### Crossings
Each is tested in `tests/logic/test_core.cpp` with `fb` from a clock unrelated to the
reference (259.3 MHz or a behavioural ring, its period drifting by up to 0.5 %).
- Ratio word, ref (or the preset pins) to fb: the ref side's `word_x` changes only at a tick
  (one reference cycle in 8, a prescaler of `pasco_core`); `pasco_wordsync` samples it on `fb`
  through three flops and takes it when two successive samples agree, so a word caught while
  it changed is never used; the source holds each value for at least three `fb` periods.
  While the `fb` domain is in reset the word is loaded through the first flop, and `n` reads
  the source word directly (it is held still while the divider starts). Test X1: in spread
  mode every word taken is one that `word_x` held, each within 6 `fb` edges.
- Integer mode, ref to fb: a level, taken at a tick, through a two-flop synchroniser
  (`pasco_sync`); the MASH is held cleared while it is high (test X2).
- `div_rstb`, ref to fb: it asserts the fb domain's reset at once (with `fb` stopped), and the
  fb domain's synchroniser releases it on the second `fb` edge (test X4).
- `fb`'s edge count, fb to ref: a 12-bit Gray counter, registered in the fb domain, through a
  two-flop synchroniser on `ref` (one bit changes an edge, so a sample is the count before or
  after an edge), then turned to binary. The band search takes differences over its window
  (test X3: every sample lies between the true count three reference cycles earlier and now).
- `pfd_up`, `pfd_dn`, the PFD to ref: each sampled on the reference's falling edge by a flop
  that may go metastable and settles for a full period before a second falling-edge flop
  takes it (`pasco_lockdet`; test X6 and `test_lockdet`).
- `preset_i`, `op_start_i`: static straps, read without synchronisation.

### Modes (register CTRL)
- integer (0): the MASH is cleared and held (output 0): the ratio is `M + F[18:16]/8`, a whole
  number of eighths, exact without the modulator;
- fractional (1, the default): the MASH on `F[15:0]`, `N_F = M + F/2^19`;
- spread (2): fractional, with `pasco_triangle` moving the whole word `{M, F}` down from `N_F`
  by up to the depth once the sequencer is in its locked state.

### Registers (`pasco_regs`; write at `ref_clk`'s rising edge, read combinational)
| addr | name | access | bits |
|---|---|---|---|
| 0x0 | CTRL | rw | [1:0] mode (0 integer, 1 fractional, 2 spread; 3 refused); [2] preset: the next restart closes the loop at once on OVR's band; [3] band override: OVR's band, no search; [4] trim override: OVR's trim, not the table. Reset 0x0001 |
| 0x1 | WORD_HI | rw | [6:0] the ratio word's bits 22:16: [6:3] M, [2:0] F[18:16] (WORD_HI = (M << 3) \| F[18:16]); a write commits {M, F[18:16], F_LO} as one word; reads give the committed word's bits 22:16. Reset M 12, F 0 (0x0060) |
| 0x2 | F_LO | rw | F[15:0], held until the next WORD_HI write; reads give the committed word's |
| 0x3 | DEPTH | rw | [8:0] d: the spread depth is d/2^16 of N_F. Reset 327 (0.499 %) |
| 0x4 | OVR | rw | [3:0] band, [7:4] trim. Reset band 6, trim 4 (where 3.2 GHz sits at tt, and the filter's design point) |
| 0x5 | CMD | w | [0] restart the sequencer; [1] clear the sticky flags (lol, err_*). Reads 0 |
| 0x6 | STATUS | r | [0] lock, [1] lol (sticky), [2] cal_fail, [3] err_m, [4] err_nf, [5] err_depth, [6] err_mode (sticky), [7] running, [11:8] band, [15:12] trim |
| 0x7 | SEQ | r | [3:0] the sequencer's state (0 idle, 1 LDO, 2 set, 3 settle, 4 count, 5 trim, 6 close, 7 lock wait, 8 run, 9 relock, 10 fail, 11 preset), [4] vc_hold, [5] div_rstb, [6] ldo_en |
| 0x8..0xF | - | r | 0 |

A write to CTRL, WORD_HI or DEPTH that would leave M outside 9..14 (err_m), N_F outside
9.95..14 (err_nf; in integer mode the ratio `M + F[18:16]/8`; in spread mode also the
triangle's bottom `N_F*(1 - d/2^16)`), d above 327 (err_depth: over 0.5 %) or the mode at 3
(err_mode) is refused whole: the register keeps its value, the flag is set, and the value
never reaches the divider. `pasco_divctl` clamps N_F to 9.95..14 as a last guard.

### Sequencer (`pasco_seq`; parameters with their defaults)
From the ref domain's release (and after CMD's restart):
0. Fast start: `fst` rises with `ldo_en` (the same reference edge, the first after the
   release) and falls `FST_CYCLES` = 36 edges later, so the bias's reference filter is shorted
   for 144 ns after `en` rises (the bias needs at least 128 ns, 32 cycles; four cycles are left
   for the paths of `en` and `fst`). `ldo_en` stays high after it rises (a restart leaves it
   on), so `fst` does not rise again until the next reset.
1. LDO: `ldo_en` high, `div_rstb` low, `vc_hold` high, for `LDO_WAIT` = 1250 cycles (5 us):
   the LDO alone starts in about 11 ns (bench ldo), but the bias's vref filter is being
   slowed to 100 kHz or lower, a time constant of 1.6 us at 100 kHz.
2. Band search (skipped with band override): successive approximation from code bit 3, with
   `vc_hold` high and the divider running; per trial `SETTLE` = 16 cycles, then `fb`'s edges
   over `WINDOW` = 256 reference cycles: more than 256 means the ring runs faster than
   `N_F * f_ref` at mid-window and the bit stays set. Then the chosen code is counted once
   more. The count is at the hold voltage, the window's middle; over the pump's own window
   band 15 reaches 16.5 % below its frequency there at tt, 14 % at ss_hot and 18 % at
   ff_cold (the model bench's ring tables), and N_F = 9.95 counts code 15 15.7 % fast at
   ff_cold (-40 C): so code 15 counted fast by up to `REACH` = 48 edges (18.75 %), or code 0
   slow by up to 48, is taken and the loop closed on it (the lock
   wait tells whether it reached). If code 15 runs faster than that, or code 0 slower (a dead
   ring counts nothing), the search ends in FAIL, 2616 cycles after the release at most; a
   target just beyond the end band's reach ends in FAIL at the lock wait's timeout.
3. Trim: `pasco_trim_table` (generated by `tools/gen_trim_table.py`: Icp*Kvco/N held at band
   6, trim 4, N_F 12.8, from the typical corner's gains at bands 0, 6 and 15), or OVR's.
4. Close: `div_rstb` low for `CLOSE_RST` = 8 cycles, then `vc_hold` low and `div_rstb` high on
   the same reference edge.
5. Lock wait: the lock detector; `LOCK_TIMEOUT` = 2500 cycles without lock ends in FAIL.
6. Run: `running` high (the triangle runs in spread mode). If lock drops, `RELOCK_WAIT` =
   2048 cycles for the loop to lock again on its own; then the band is searched again.

From the release to the loop's closing a cold start takes 2625 cycles (10.5 us) with these
defaults; lock follows 128 clean samples after the loop has pulled in.

FAIL leaves `cal_fail` high, `ldo_en` high, `vc_hold` high (vctrl at mid-window), `div_rstb`
low (divider and PFD in reset, the pump idle), the band where the search ended (0 or 15) and
the table's trim for it, until a restart. The preset start (the `preset_i` strap at the
release, or a restart with CTRL's preset) goes to OVR's band, the trim and the close at once
(the loop closed 11 cycles after the release; the pin is read at the release only); with the
register, after the LDO's wait.

The start from an operating point (the `op_start_i` strap high, `preset_i` low), which the
transistor loop bench uses: its deck starts from the analog part's operating point (bias and
LDO on, the filter at a preset, the PFD and divider in reset). From reset until the loop first
closes, `ldo_en` is high and `fst`, `vc_hold` and `div_rstb` low; `fst` never rises; band and
trim follow OVR (0 at reset, OVR's a cycle after the ref domain's release or a write). The
sequencer waits in IDLE for software: the registers are written as in a chip (OVR, F_LO,
WORD_HI, CTRL with preset and trim override, CMD's restart), and a restart with CTRL's preset
goes to PRESET at once (no LDO wait), then TRIM and CLOSE, which releases `div_rstb` on its
first cycle (no CLOSE_RST hold: the divider and the PFD have been in reset since reset):
`div_rstb` rises on the reference edge 4 cycles after the edge that takes the restart's write
(the register block's one-cycle `restart`, PRESET, TRIM, CLOSE). Later closes hold it low for
CLOSE_RST cycles as in a chip. The fb domain then runs as in a chip: its reset from `div_rstb`, its word
from the registers through the crossing. A restart without preset is a cold start. After the
first close every output follows the sequencer.

### Lock detector (`pasco_lockdet`)
Window: `pfd_up` and `pfd_dn` sampled at the reference's falling edge, 2 ns after its rising
edge: both low unless the phase error is more than about T_ref/2 less the PFD's reset delay
(1.9 ns either way); a coarse window that tells a tracking loop from one that slips cycles.
Lock after `LOCK_CYCLES` = 128 consecutive clean samples; loss after `LOL_CYCLES` = 2
consecutive unclean ones, which drops lock and sets the sticky `lol`; relock: lock rises
again after 128 clean samples, `lol` kept until cleared (CMD[1] or a restart).

### Triangle (`pasco_triangle`)
Down-spread on the whole word: `w - v`, `v` from 0 to `A = floor(w*d/2^16)` and back in
500 steps each way, one step a tick (8 reference cycles): period 8000 cycles exactly
(31.25 kHz), the bottom exactly `w - A` and never lower (steps `A div 500`, plus one when a
remainder of `A mod 500` a step passes 500). With N_F 10.0 at d = 327 the bottom is 9.95001,
M = 9.

### `pasco_logic`'s vectors (bit 0 first)
| bits | field |
|---|---|
| `in[0]` | `ref_clk` |
| `in[1]` | `fb_clk` |
| `in[2]` | `rst_n` |
| `in[3]` | `pfd_up` (from `up_ld`) |
| `in[4]` | `pfd_dn` (from `dn_ld`) |
| `in[5]` | `op_start_i` |
| `in[6]` | `reg_we` |
| `in[10:7]` | `reg_addr` |
| `in[26:11]` | `reg_wdata` |
| `out[3:0]` | `n` |
| `out[6:4]` | `sel` |
| `out[10:7]` | `band` |
| `out[14:11]` | `trim` |
| `out[15]` | `ldo_en` inverted (`ldo_en_n`) |
| `out[16]` | `vc_hold` |
| `out[17]` | `div_rstb` |
| `out[18]` | `lock` |
| `out[19]` | `lol` |
| `out[20]` | `cal_fail` |
| `out[21]` | `fst` |

The wrapper carries the register write port (21 bits), so that a deck writes the registers on
reference edges as a chip's software does, and the logic in the deck is the chip's; `preset_i`
and the preset word pins are tied off (there is no room for the 23-bit word beside the write
port in `d_cosim`'s 32 bits; the C++ model, on `pasco_core`, keeps them). The read data is not
brought out (22 + 16 bits would pass 32); status is on `out[20:18]`. `out[15]` is `ldo_en`'s
complement: `d_cosim` posts every output with its delay, so each output bit is 0 until its
first step, in the transient's operating point too; `en` is the one output high at the
operating point (under `op_start_i`), and carried inverted, through an inverting `dac_bridge`
in the deck, it is high from t = 0 with no step. The loop deck (`benches/lib/loop_deck.sh`)
writes OVR, F_LO, WORD_HI, CTRL and CMD on the reference's edges 3 to 7 and the logic
releases the loop on edge 11 (`tests/logic/test_loopdeck.cpp` replays it).
