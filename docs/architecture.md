# Pasco: architecture and block interfaces

This is the contract between Pasco's blocks: levels, polarities, timing and the division
scheme. Each block's own file in `spice/` or `rtl/` gives its topology and sizes; this page
gives what the others may rely on. Ports are in the order of the block's `.subckt` line.

## Supplies and levels
- `vdd`: 0.70 V (0.665 to 0.735 over corners), shared with digital neighbours. Every block
  but the ring runs from it; logic levels are 0 and `vdd`.
- `vreg`: the LDO's output, 0.86 `vdd` (0.602 V at tt, 0.572 V at ss_hot, 0.632 V at
  ff_cold), feeding the ring (`pasco_vco`) alone. It follows `vref`, which a divider of resistors
  on `vdd` sets behind a low-pass of about 37 kHz (`pasco_bias`): no threshold sets the level, so
  mismatch moves `vreg` only by the LDO's own offset (about 19 mV sd over the mismatch seeds), and
  below the filter's corner `vreg` follows `vdd` ratiometrically (0.86 V/V), a drift that the
  loop follows. The ring's phase buffers also run from `vreg`, so `p0..p7` swing 0 to `vreg`;
  the blocks that receive them (`pasco_pmux`, `pasco_outbuf`) restore full `vdd` swing in their
  first stage.
- `vctrl`: the loop filter's node. The control window, the span over which the charge pump
  holds its current, is nominally 0.15 to 0.50 V; it moves with corner and temperature, and the
  ring bench measures it by the pump's static sweep at its own corner and temperature (the span
  that trims 0, 6 and 15 share) and sweeps the ring over it (benches/ring.sh). The pump's bench measured
  0.101 to 0.585 V at tt, 0.080 to 0.643 V at ff_cold and 0.135 to 0.502 V at ss_hot at trim 9
  (`signoff sim signoff/pasco.toml pump --corner C` on commit 82e41b5).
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
- Trim code `t = 8*trim3 + 4*trim2 + 2*trim1 + trim0`: pump current `Icp = Iu*(8 + t)`, with
  `Iu` about 0.21 uA at typical (1.76 to 4.90 uA over the code at tt, a step of 8.8 to 5.0 % at
  the trims 2 to 11 that the loop takes; the sequencer picks the trim that holds Icp*Kvco/N at
  the loop filter's design value, 1006 A*Hz/V: trim 6 at band 9 and N = 12.8 at tt with the
  gain of the loop's own deck).
- `hold` (the pump's last port, and pasco_pll's): while high the pump holds `vctrl` at the
  middle of its window through a switched resistor divider (the sequencer's band search, with
  the PFD in reset); low in closed loop.

## Bias currents
`pasco_bias` gives `vbn` and `vbp` as the gate voltages of diode-connected mirrors: `vbn` that
of a 4-fin `nmos_lvt` sinking 10 uA, `vbp` that of a 4-fin `pmos_lvt` sourcing 10 uA, at
typical (so 2.5 uA a fin; the pump's trim DAC is one-fin mirrors of `vbn`, and its output
stacks carry 30/378 of their sum, `Iu` = 0.21 uA a unit). The current comes from a beta
multiplier whose two degenerated pairs set it in weak inversion, so it rises with temperature:
about 6.2 uA at ss, -40 C to 17.0 uA at ff, 125 C in the 4-fin copy (spice/pasco_bias.sp); the
pump's trim and the sequencer's gain measurement take that spread up. `vref` (0.86 `vdd`, from
resistors) sets the LDO's output and biases the ring's fixed footer (`pasco_vco`'s last port,
`vfix`); it is filtered at about 37 kHz, and `pasco_bias`'s last port, `fst`, a logic input from
the sequencer, shorts that filter for the start-up: high with `en`, held for at least 128 ns
after `en` rises, low in operation.

## Power and area plan
A plan, not a measurement: no power bench is built yet (the power row of the Pasco
specification, at most 30 mW at typical, 3.5 GHz, spread on, LDO included, stands in
`signoff/pending` for that reason). Each line says where its figure comes from: a bench command
(transistors), or a calculation from a block's design and a bench's figures. All at tt (0.70 V,
25 C), the loop locked at 3.5 GHz (N = 14).

### Currents from `vdd`
| block | current | why | source |
|---|---|---|---|
| `pasco_bias`, core | 20 uA (two branches of 10 uA) | the contract's 10 uA in the 4-fin diodes N1 and P1, 2.5 uA a fin, the unit that the pump's and the LDO's mirrors copy; both pairs degenerated (R1 13.4 kohm, R2 15.4 kohm, K = 64), so that 10 mV draws move it by 9 to 17 % (sd) rather than 27 % | calculation from spice/pasco_bias.sp's design; `signoff sim signoff/pasco.toml ldo --corner tt` reads ibias_ua = 10.21 in a 4-fin mirror of vbn |
| `pasco_bias`, vref's divider | 0.21 mA | Rt and Rb (3.29 kohm in all) set vref = 0.86 vdd with no threshold in it; their 400 ohm Thevenin resistance lets the fast start settle vref within fst's 128 ns, and the node r at vref's level lets the filter's switch leak nothing | calculation (0.70 V / 3.29 kohm; spice/pasco_bias.sp) |
| `pasco_bias`, start-up | about 0.7 uA in operation | Rsu's 1 Mohm from vdd into y, held near vss once the core runs | calculation (0.7 V / 1 Mohm) |
| `pasco_ldo`, OTA tail | 200 uA | Nt, a 20:1 mirror of the bias's vbn diode: the gm that sets the crossover above Cq's zero; Rp3 and Rp4 (6 kohm from vdd) carry part of it past the mirror | calculation from the mirror ratio (spice/pasco_ldo.sp) |
| `pasco_ldo`, bleeder | 0.2 mA | Nbl, an 80-fin vbn mirror: a minimum load that keeps the OTA's output-side mirror device out of triode at the ring's lightest load | calculation from the mirror ratio |
| `pasco_vco` (through the LDO's pass device) | 0.99 mA | the ring's current from vreg (0.60 V): the starving footers set it; more current than the range alone needs buys speed over the fixed wire and mux loads and lowers the ring's sensitivity to its thresholds and its noise | bench ldo, iring_ma = 0.937 at band 8, vctrl 0.325 V, 3.32 GHz (`signoff sim signoff/pasco.toml ldo --corner tt`); at 3.5 GHz scaled with frequency, a calculation (the footers set the current, which moves little with the band) |
| `pasco_cp` at trim 6 | 44 uA | the trim DAC's Iref = 2.5 uA x (8 + 6) = 35 uA through the p reference (a base of 8 units, so that a trim step is 8.8 to 5.0 % of the pump's current where the loop works), and three output stacks of Icp(6) = 3.01 / 3.03 uA (the p copy into the n reference, the up and the down stacks, whose currents never stop: dumped between pulses); the hold's divider draws only while hold is high (band search) | calculation from spice/pasco_cp.sp's topology and `signoff sim signoff/pasco.toml pump --corner tt` (up / down at trim 6); trim 6 is tt's preset (benches/loop_presets.txt), and the sequencer takes 6 and 7 at tt in the bench model (`signoff sim signoff/pasco.toml model --corner tt`, bw_m<M>_trim); the pump bench does not measure its supply current |
| `pasco_outbuf` | at least 0.12 mA | the 50 fF load alone, 50 fF x 0.70 V x 3.5 GHz; its own four stages come on top | calculation (C V f); no bench measured it |
| `pasco_pfd`, `pasco_pmux`, `pasco_counter`, `pasco_retime` | not measured | switching current: the PFD at 250 MHz; the mux's eight input inverters, combiner and output inverters at 3.5 GHz, its enable flops, pointer and decode; the counter and the retiming flop on ck | no bench measured it |
| the logic (`pasco_core`) and its output cells | not measured | the registers, sequencer, lock detector and triangle on the 250 MHz reference, the MASH and divider control on fb | no bench or flow figure yet |

What has a figure: 1.66 mA from vdd in operation (bias 0.23 mA, LDO 0.40 mA, ring 0.99 mA, pump
44 uA) and the output buffer's load, 0.12 mA: 1.78 mA, 1.25 mW at 0.70 V (a calculation on the
figures above), 4.2 % of the specification's 30 mW, which leaves 28.7 mW for the lines without
a figure (the PFD, the mux, the counter, the retiming flop, the output buffer's own stages and
the logic). The power bench is to measure every line, locked at 3.5 GHz with the spread on
(0.5 % down in frequency).

### Capacitors
The kit models no capacitor but its MOS devices; every explicit capacitor in `spice/` is ideal
(`{C*cscale}`), and is planned here as a metal capacitor at an assumed 2 fF/um^2 (the bias's
Cf cannot be a MOS capacitor: its gate leakage would drop 13 to 33 mV across Rf,
spice/pasco_bias.sp). Nominal values; the corners scale them by cscale. The wire loads
(`{cwire}`) are estimates of route, not capacitors, and are not in the plan.

| capacitor | block | value | area at 2 fF/um^2 | what for |
|---|---|---|---|---|
| Cout | `pasco_ldo` | 120 pF | 60 000 um^2 | vreg's dominant pole, the charge for the ring's current pulses |
| C1 | `pasco_lpf` | 30 pF | 15 000 um^2 | the loop's zero with R1 (20 kohm) |
| Cf | `pasco_bias` | 25 pF | 12 500 um^2 | vref's 37 kHz filter with Rf (170 kohm): kT/C noise and supply rejection |
| Cq | `pasco_ldo` | 2.5 pF | 1 250 um^2 | the lag network with Rg (zero at 16 MHz), to vdd |
| Cvsn | `pasco_vco` | 1 pF | 500 um^2 | holds the starving node vsn within a cycle |
| C2 | `pasco_lpf` | 0.25 pF | 125 um^2 | the loop's third pole, smooths the pump's pulses |
| Cbn, Cbp | `pasco_bias` | 0.2 pF each | 100 um^2 each | hold vbn and vbp against the mirrors' kick |
| Cfn, Cfp | `pasco_cp` | 0.2 pF each | 100 um^2 each | the cascodes' gate filters (with 20 kohm) |
| Cap, Can | `pasco_cp` | 0.2 pF each | 100 um^2 each | hold the p and n references' mirror gates, ap (to vdd) and an |
| Cd | `pasco_pfd` | 2 fF | 1 um^2 | the PFD's reset delay |

Cout, C1 and Cf: 175 pF, 87 500 um^2 (about 0.088 mm^2). The other ten: 4.95 pF, about
2 480 um^2. All explicit capacitors: 179.95 pF, about 90 000 um^2 (0.090 mm^2), a calculation at
the stated density.

MOS capacitors: the ring's band capacitors (`pasco_vco`, Nc00 to Nc37), `nmos_lvt` at
l = 120 nm, 25, 50, 100 and 200 fins for bits 0 to 3 on each of the eight ring nodes: 375 fins a
node, 3 000 fins in all (about 12.5 um^2 of device at a fin pitch of 27 nm by l + 34 nm a gate,
before wells and routing; a calculation). They switch with the band code.

## Phases
`p0..p7` are the ring's eight phases: `p(k)` lags `p(k-1)` by Tvco/8 and `p(k+4)` is the
complement of `p(k)`, indices modulo 8. Each phase sees the same load.
The ring starts by itself, with no timer: its main inverters close one loop of eight inversions,
but each node's latch inverter (from its pair's other node) and skew inverter (from two stages
back) outvote its main inverter in that loop's latched state, so the ring has no state but the
oscillation (spice/pasco_vco.sp; docs/notes/ring-skew-start.md). A ring that does not run all
the same (no `fb` edge in a whole band search) gets one restart of the LDO and the bias from the
sequencer before `cal_fail` (Sequencer, below). The ring bench powers the ring up with no initial
condition at the sequencer's start band and the hold level at every corner and both temperature
ends (`start_hold_ns`).

## Fractional division by multiphase switching
Each reference cycle the divider must span `K` eighths of a VCO period, with
`K = 8*M + Fi + y`: `M` the integer part, `Fi = F[18:16]` the integer eighths of the
fractional word and `y` (-3..+4) the MASH output for `F[15:0]`.

- The phase mux (`pasco_pmux`) holds a pointer `ptr` and a target. On the `ck` rising edge at
  which `ld` is high, the target takes `sel`. On every later `ck` rising edge while
  `ptr != target`, `ptr` steps by one, so that the mux moves forward by one eighth in that
  VCO period, which is then 9/8 of Tvco long. It never steps back, and never by more than
  one eighth in a period. The pointer's next state (a Gray code compared with the target in
  Gray code, its increment the Gray successor taken from the pointer itself) settles within one VCO period at
  3.5 GHz at the slowest corner (spice/pasco_pmux.sp, Timing).
- Glitch-free stepping: `ck = OR_i(p_i AND en_i)` with one-hot enables; `en_i` is a flop on
  the rising edge of `r_(i+2) = NOT p(i+2)`, that is of `p((i+6) mod 8)` (6/8 Tvco after `p(i)`
  rises, 2/8 after it falls), with `D = (ptr == i)`.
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
`vc_hold`, `rstb` = `div_rstb`, `fst`, `pfd_rstb`) is driven by a logic output cell (in the loop
bench a kit INVx2, the 6 + 6-fin output stage of a BUFx2) over its route (the bench takes 1 fF); the logic's inputs from the analog part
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
| `div_rstb` | out | ref | releases the counter and the fb domain (the analog `rstb`), on a `ref_clk` edge |
| `n[3:0]`, `sel[2:0]` | out | fb | the counter's modulus and the mux's select |
| `lock`, `lol`, `cal_fail` | out | ref | status |
| `preset_i` | in | static | added at the end: the preset start (below) |
| `preset_w_i[22:0]` | in | pins | added at the end: the preset ratio word `{M, F}` |
| `fst` | out | ref | added after the preset pins: the bias's fast start (`pasco_bias`'s last port), high from the reference edge at which `ldo_en` rises for 36 reference periods (144 ns; the bias needs at least 128 ns), then low |
| `op_start_i` | in | static | added at the end: the start from an operating point, a strap tied low in a chip (below) |
| `pfd_rstb` | out | ref | added at the end: the PFD's own reset (the PFD's `rstb` in `pasco_pll`): low from reset through the LDO's wait, the band search, the gain counts and the trim; high with `div_rstb` low in the gain measurement's forced-up step; rising with `div_rstb` on one reference edge when the loop closes; low in FAIL |

Constants: `pasco_core`'s localparams marked `/*verilator public*/` (the word's span `WORD_MIN`,
`WORD_MAX`; the triangle's `TRI_TICK`, `TRI_STEPS`, `TRI_PERIOD`; `DEPTH_MAX`, `DEPTH_RESET`;
the sequencer's parameters (`RESTART_OFF` among them) and `CAL_FAIL_BOUND`, `COLD_CLOSE`,
`COLD_CLOSE_MAX`, `RETRY_CLOSE`, `RETRY_CLOSE_MAX`; the lock
detector's `LOCK_CYCLES`, `LOL_K`, `LOL_N`) are the values the logic uses, passed to its blocks
from there; a program that Verilates `pasco_core` with the prefix `Vpasco_core` reads them as
`Vpasco_core_pasco_core::NAME`. The gain table (`pasco_gain_table`, generated) takes
`GAIN_WIN` and `GAIN_TRIM` as parameters from `pasco_seq` and fails to elaborate unless they are
the values it was generated for.

### Clock domains
- `fb` (`fb_clk`): the ratio word's crossing (`pasco_wordsync`), `pasco_mash`,
  `pasco_divctl`, and a 12-bit Gray count of `fb`'s edges for the band search. Its reset is
  `rst_n` and, except in the preset start, `div_rstb` (the counter's reset): the MASH
  restarts with the divider. Released by `pasco_rstsync` on the second `fb` edge.
- `ref` (`ref_clk`): `pasco_regs`, `pasco_seq` (with `pasco_gain_table`), `pasco_lockdet`,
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
- Integer mode, ref to fb: taken at the same tick as the word and carried with it as bit 23 of
  one 24-bit word through the same `pasco_wordsync`, so that no division takes a new mode with
  an old word; the MASH is held cleared while it is high and `pasco_divctl` reads its output as
  0 from the division that takes the mode (tests X2, X9).
- The start word: from the start of the band search (or of the preset's PRESET state) through
  the close and the lock wait (`pasco_seq`'s `word_hold`) the crossing's source registers keep
  the word and mode they took at the interval's first tick (within 8 cycles of its start, before
  any count): the band, the gain and the lock are for one word, and a register write in that
  interval reaches the fb domain once the sequencer is in RUN (test X8). After RELOCK's time-out
  that word is the un-spread word at every phase of the tick (the triangle's output is the
  programmed word from the cycle in which its `run` falls; test X11).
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
| 0x6 | STATUS | r | [0] lock, [1] lol (sticky), [2] cal_fail, [3] err_m, [4] err_nf, [5] err_depth, [6] err_mode, [7] err_wide (the five sticky), [11:8] band, [15:12] trim |
| 0x7 | SEQ | r | [3:0] the sequencer's state (0 idle, 1 LDO, 2 set, 3 settle, 4 count, 5 trim, 6 close, 7 lock wait, 8 run, 9 relock, 10 fail, 11 preset, 12 forced up, 13 LDO restart (off)), [4] vc_hold, [5] div_rstb, [6] ldo_en, [7] running, [8] pfd_rstb |
| 0x8 | CAL | r | the last gain measurement's Delta = N1 - N0 in fb edges, two's complement, sign-extended to 16 bits; 0 before the first |
| 0x9..0xF | - | r | 0 |

A write to CTRL, WORD_HI or DEPTH that would leave M outside 9..14 (err_m), N_F outside
9.95..14 (err_nf; in integer mode the ratio `M + F[18:16]/8`; in spread mode also the
triangle's bottom `N_F*(1 - d/2^16)`), d above 327 (err_depth: over 0.5 %) or the mode at 3
(err_mode) is refused whole: the register keeps its value, the flag is set, and the value
never reaches the divider. `pasco_divctl` clamps N_F to 9.95..14 as a last guard.

A write with a bit set above its register's fields (CTRL[15:5], WORD_HI[15:7], DEPTH[15:9],
OVR[15:8], CMD[15:2]) is refused whole in the same way (the register keeps its value; CMD gives
no restart and no clear) and sets the sticky `err_wide`, STATUS bit 7 (`running` moved to SEQ
bit 7 to make room). The value as written is also checked against the fields' limits: WORD_HI
with M = 28 sets err_m and err_nf as well, DEPTH 600 err_depth, and in spread mode the
triangle's bottom is computed from the depth as written, all 16 bits: DEPTH 0x264 (612, low 9
bits 100) at N_F 9.97 sets err_nf with err_wide and err_depth (100 would give a bottom of 9.955,
612 gives 9.877). A written depth always exceeds its low 9 bits and the bottom falls as d
grows, so no written depth passes the bottom while its low bits would fail it (test_regs R7,
every such value at five words; R8, 400000 random writes against a reference rule written in
the test: 0 disagreements). Refused rather than truncated
(M = 28 would have become 12 and DEPTH 600 would have become 88, values that pass every check)
or saturated (a frequency or a depth that software did not ask for): a refusal leaves the chip
as it was, as every other out-of-range write does, and software reads why (test_regs R6).

### Sequencer (`pasco_seq`; parameters with their defaults)
Why: the bandwidth goes as Icp * R1 * Kvco / N, each factor moving with the corner; the
sequencer measures that product at the chip's own corner, band and ratio and takes the trim
from the measurement. From the ref domain's release (and after CMD's restart):
0. Fast start: `fst` rises with `ldo_en` (the same reference edge, the first after the
   release) and falls `FST_CYCLES` = 36 edges later (the bias needs at least 128 ns, 32
   cycles). `ldo_en` stays high after it rises but in the LDO's restart (step 3a), at whose end
   it rises again with `fst` for 36 cycles; CMD's restart leaves it on (no `fst`).
1. LDO: `ldo_en` high, `div_rstb` and `pfd_rstb` low, `vc_hold` high, for `LDO_WAIT` = 1250
   cycles (5 us: three time constants of a 100 kHz vref filter).
2. Hold settle: no count of the band search or of N0 starts sooner than `HOLD_SETTLE` = 1250
   cycles after `vc_hold` last rose (the hold's (Rh + R1) C1 is about 1.0 us at tt, 1.46 us at
   ss_hot); in a cold start the LDO's wait covers it, after a loss of lock the first trial waits.
3. Band search (skipped with band override): successive approximation from code bit 3, vctrl
   held at Vh (`vc_hold` high, `pfd_rstb` low: the pump idle), the divider running; per trial
   `SETTLE` = 16 cycles, then `fb`'s edges over `WINDOW` = 128 cycles: more than 128 keeps the
   bit. The SAR ends on c, the largest code fast at Vh; the band taken is c + 1 (slow at Vh, so
   the loop locks above Vh, inside the gain's chord), 15 if code 15 is fast (within `REACH` =
   24 edges, 18.75 %: the reach, whose trim is corrected at step 7), 0 if no code is (code 0 is then counted once more; within 24 edges slow).
   Beyond the reach the search ends in FAIL (1831 cycles after the release too fast, 1976 too
   slow with an edge counted), but a search that counted no `fb` edge at all restarts the LDO
   first (step 3a).
3a. LDO restart (state 13 in SEQ[3:0]): when none of the search's counts (the four trials and
   code 0's) saw an `fb` edge, the ring did not run (it has no latched state by design, so this is
   the safety net for a die whose ring did not start for another cause, a supply that came up
   wrong or a fault). The first such search in a start does not fail: `ldo_en` (the bias's and the LDO's
   `en`) falls for `RESTART_OFF` = 64 cycles (256 ns) with `vc_hold` high, `div_rstb` and
   `pfd_rstb` low, band 0 and `cal_fail` low; then `ldo_en` rises with `fst` (step 0), and
   steps 1 to 3 run again as from reset. Only a second search with no `fb` edge ends in FAIL
   (or any of the other failures). A search that counts edges but finds no band fails as
   before. A start is the release, CMD's restart or the search after a loss of lock: the one
   restart is cleared by CMD's restart and when the loop locks. CMD's restart in the off-time
   keeps `ldo_en` low to its end. Why 256 ns (a calculation from the blocks' values,
   `pasco_seq` gives it): with `en` low the LDO's en-low switch (2 fins) discharges Cout
   (120 pF, 144 pF at ss_hot) to vss within 5 ns, and the ring's nodes with it (its starving node
   through the footers, its band nodes through their switches): 256 ns is fifty times that fall,
   so the restart powers the ring up from rest as at power-up; the bias's vbn and vbp go to their
   rails within ns, its divider's foot opens and vref drifts up through Rf Cf (2.7 to 6.1 us) by
   about 6 mV before `fst` shorts Rf again. Timing: the restart at cycle 1976 (`ldo_en` high again at 2040); a ring
   that never runs ends in FAIL at 4015; the bound on a search that cannot succeed is
   `CAL_FAIL_BOUND` = 2 (1 + `LDO_WAIT` + 5 (1 + `SETTLE` + `WINDOW`)) - 1 + `RESTART_OFF` + 2
   = 4017 (two above the longest, as 1978 was above 1976 before the restart); a ring that
   runs after the restart closes the loop at `RETRY_CLOSE` = 6185 cycles (24.74 us),
   `RETRY_CLOSE_MAX` = 6330 (25.32 us) when the second SAR ends on code 0 (both public in
   `pasco_core`, with `RESTART_OFF`): a recovery, past the cold-start row's 20 us. In the loop
   model with a ring latched at its first start (the logic bench, `signoff sim
   signoff/pasco.toml logic --corner tt`, cases `restart_*`) the lock flag rose at 25.26 to
   25.43 us; with a ring that never runs (`deadring_*`) `cal_fail` rose at reference edge 4016.
4. N0: at the band taken, vctrl held, the PFD in reset: `SETTLE`, then `fb`'s edges over
   `GAIN_WIN` = 512 cycles.
5. Forced up: `div_rstb` low, `pfd_rstb` high, trim `GAIN_TRIM` = 12, `vc_hold` high for
   `GAIN_SETTLE` = 1250 cycles: the PFD's up stays high and vctrl settles to V1 = Vh + Icp(12) Rh
   (about 57 mV above Vh at tt). The chord is short because the ring's frequency against vctrl
   bends (its gain falls above about 0.4 V) and band c + 1 locks just above Vh: the gain at the
   lock point over the chord's is 0.97 to 1.03 in the model's bandwidth runs, but at ff_cold's
   band 15 below Vh (the reach, below; `pasco_seq` gives the figures and their runs).
6. N1: `pfd_rstb` and `vc_hold` low on one edge (vctrl floats at V1), `div_rstb` high; `SETTLE`,
   then `fb`'s edges over `GAIN_WIN`.
7. Trim: Delta = N1 - N0 = GAIN_WIN Icp(T0) Rh (Kvco/N) / f_ref (CAL), T0 = `GAIN_TRIM`; the trim
   is `pasco_gain_table`'s, generated by `tools/gen_gain_table.py` (which fails if its GAIN_TRIM
   or GAIN_WIN is not `pasco_core`'s): t = round((a + T0) K / Delta - a) held to 0..15,
   a = 8.42 (the pump's trim-0 current in steps), K = 30.7 counts (the Delta at which T0 is the
   right trim, tuned on the model at tt: one number in the generator). Delta under
   `DELTA_MIN` = 8 ends in FAIL (a dead pump or hold, or a pump pushing the wrong way). With trim
   override steps 4 to 6 are skipped and the trim is OVR's.
   The reach: when band 15 was taken by the reach (code 15 fast at Vh), the loop locks below
   Vh, where band 15's gain falls, and N0 tells how far: D0 = N0 - `GAIN_WIN`, held to 0 .. 96
   (`REACH` / `WINDOW` of `GAIN_WIN`). Then, and only then, the table reads
   Delta_eff = Delta (1 - BETA D0 / GAIN_WIN), BETA = `REACH_BETA_NUM` / `REACH_BETA_DEN` = 7/2
   (public in `pasco_core`), in integers Delta - ((Delta D0 7) >> 10): a larger trim, the pump's
   current raised by the gain's loss. `DELTA_MIN` and CAL keep the raw Delta (CAL has no free
   field for Delta_eff). BETA comes from the model's bandwidth runs on the model bench's ring
   tables (`pasco_seq` gives the figures): at ff_cold, N_F = 9.95, band 15 at Vh runs 5.1 %
   fast and the gain at the lock is 0.81 of the chord's, a loss of 3.7 times the share.
8. Close: `div_rstb` and `pfd_rstb` low for `CLOSE_RST` = 8 cycles, then `vc_hold` low and both
   high on one reference edge, from wherever vctrl is.
9. Lock wait: `LOCK_TIMEOUT` = 2500 cycles without lock end in FAIL.
10. Run: `running` high (the triangle runs in spread mode). If lock drops, `RELOCK_WAIT` = 2048
   cycles for the loop to relock (the triangle stands still meanwhile and goes on from there if
   it does); then vc_hold rises, pfd_rstb falls and the band and the gain are measured again.

From the release to the loop's close a cold start takes 4146 cycles (16.584 us) with these
defaults, 4291 (17.164 us) when the SAR ends on code 0; the lock flag follows 128 clean samples
after the loop has pulled in, and the specification's 20 us to the lock flag leaves 2.9 us (2.3)
for the pull-in.

FAIL leaves `cal_fail` high, `ldo_en` high, `vc_hold` high (vctrl at Vh), `div_rstb` and
`pfd_rstb` low (divider and PFD in reset, the pump idle), the band where it ended, until a
restart (a new start, with its own LDO restart). The preset start (the `preset_i` strap at the release, or a restart with CTRL's preset)
goes to OVR's band, the trim (OVR's with trim override, else the last measured, `TRIM_RESET` =
6 before any: tt's preset) and the close at once (11 cycles after the release; with the register, after the
LDO's wait); no gain is measured.

The start from an operating point (the `op_start_i` strap high, `preset_i` low), which the
transistor loop bench uses: its deck starts from the analog part's operating point (bias and
LDO on, the filter at a preset, the PFD and divider in reset). From reset until the loop first
closes, `ldo_en` is high and `fst`, `vc_hold` and `div_rstb` low; `fst` never rises; band and
trim follow OVR (0 at reset, OVR's a cycle after the ref domain's release or a write). The
sequencer waits in IDLE for software: the registers are written as in a chip (OVR, F_LO,
WORD_HI, CTRL with preset and trim override, CMD's restart), and a restart with CTRL's preset
goes to PRESET at once (no LDO wait), then TRIM and CLOSE, which releases `div_rstb` on its
first cycle (no CLOSE_RST hold: the divider and the PFD have been in reset since reset):
`div_rstb` and `pfd_rstb` rise on the reference edge 4 cycles after the edge that takes the restart's write
(the register block's one-cycle `restart`, PRESET, TRIM, CLOSE). Later closes hold it low for
CLOSE_RST cycles as in a chip. The fb domain then runs as in a chip: its reset from `div_rstb`, its word
from the registers through the crossing. A restart without preset is a cold start. After the
first close every output follows the sequencer.

### Lock detector (`pasco_lockdet`)
Window: `pfd_up` and `pfd_dn` sampled at the reference's falling edge, 2 ns after its rising
edge: both low unless the phase error is more than about T_ref/2 less the PFD's reset delay
(1.9 ns either way); a coarse window that tells a tracking loop from one that slips cycles.
Lock after `LOCK_CYCLES` = 128 consecutive clean samples; loss at `LOL_K` = 4 unclean samples
among the last `LOL_N` = 16, which drops lock and sets the sticky `lol`: an isolated unclean
sample (a transient at the window's edge, or a sample that settled either way) or three in 16
keep lock, while a loop that slips cycles gives one every other sample or more and is caught
within 7 samples (every sample unclean: within 4); relock: lock rises again after 128 clean
samples, `lol` kept until cleared (CMD[1] or a restart).

### Triangle (`pasco_triangle`)
Down-spread on the whole word: `w - v`, `v` from 0 to `A = floor(w*d/2^16)` and back in
500 steps each way, one step a tick (8 reference cycles): period 8000 cycles exactly
(31.25 kHz), the bottom exactly `w - A` and never lower (steps `A div 500`, plus one when a
remainder of `A mod 500` a step passes 500). With N_F 10.0 at d = 327 the bottom is 9.95001,
M = 9. While the sequencer waits for a relock (RELOCK) the triangle stands still where it was
(no snap to its top); if the loop relocks it goes on from there, and if a new search starts it
returns to its top, whose word the search then holds. The triangle's output is the programmed
word whenever its `run` is low, from the very cycle in which `run` falls (the output is gated by
`run` itself): RELOCK's time-out drops `run` and `hold` on one edge, and the crossing may take
the word at a tick in that cycle and keep it through the whole search (`word_hold`), so the
search, the gain measurement and the lock are for the un-spread word at every phase of the tick
(test_core X11 forces the time-out at each of the 8 phases; test_triangle T5). In RUN the
triangle restarts from its top: the word stays `w` until its first step, `A div 500` down (52
at N_F 10.0, d = 327), and then moves by its steps alone.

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
| `out[22]` | `pfd_rstb` |

The wrapper carries the register write port (21 bits), so that a deck writes the registers on
reference edges as a chip's software does, and the logic in the deck is the chip's; `preset_i`
and the preset word pins are tied off (there is no room for the 23-bit word beside the write
port in `d_cosim`'s 32 bits; the C++ model, on `pasco_core`, keeps them). The read data is not
brought out (23 + 16 bits would pass 32); status is on `out[20:18]`. `out[15]` is `ldo_en`'s
complement: `d_cosim` posts every output with its delay, so each output bit is 0 until its
first step, in the transient's operating point too; `en` is the one output high at the
operating point (under `op_start_i`), and carried inverted, through an inverting `dac_bridge`
in the deck, it is high from t = 0 with no step. The loop deck (`benches/lib/loop_deck.sh`)
writes OVR, F_LO, WORD_HI, CTRL and CMD on the reference's edges 3 to 7 and the logic
releases the loop on edge 11 (`tests/logic/test_loopdeck.cpp` replays it).
