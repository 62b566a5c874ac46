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
  holds its current, is 0.15 to 0.50 V, which the ring bench sweeps. The pump's bench measured
  0.102 to 0.583 V at tt, 0.082 to 0.640 V at ff_cold and 0.133 to 0.502 V at ss_hot at trim 6
  (spice/pasco_cp.sp).
- Every local net carries `{cwire}` to `vss`. Resistors and capacitors are ideal,
  `{R*rscale}` and `{C*cscale}`.

## Polarities
- Higher `vctrl`, higher frequency (positive oscillator gain).
- `up` high sources the pump's current into `vctrl`; `dn` high sinks it. The PFD raises `up`
  when `ref` leads `fb`.
- Band code `b = 8*band3 + 4*band2 + 2*band1 + band0`: each set bit switches its binary share of
  the band capacitance onto every ring node, so a higher code gives a lower frequency.
- Trim code `t = 8*trim3 + 4*trim2 + 2*trim1 + trim0`: pump current `Icp = Iu*(4 + t)`, with
  `Iu` about 1.25 uA at typical (5 to 23.75 uA over the code; trim 4, 10 uA, is the design point
  of the loop filter at band 6).

## Bias currents
`pasco_bias` gives `vbn` and `vbp` as the gate voltages of diode-connected mirrors: `vbn` that
of a 4-fin `nmos_lvt` sinking 10 uA, `vbp` that of a 4-fin `pmos_lvt` sourcing 10 uA, at
typical (so 2.5 uA a fin; the pump's trim DAC is one-fin mirrors of `vbn`, and its output
stacks carry half their sum, `Iu` = 1.25 uA a unit). `vref` sets the LDO's output.

## Phases
`p0..p7` are the ring's eight phases: `p(k)` lags `p(k-1)` by Tvco/8 and `p(k+4)` is the
complement of `p(k)`, indices modulo 8. Each phase sees the same load.

## Fractional division by multiphase switching
Each reference cycle the divider must span `K` eighths of a VCO period, with
`K = 8*M + Fi + y`: `M` the integer part, `Fi = F[18:16]` the integer eighths of the
fractional word and `y` (-3..+4) the MASH output for `F[15:0]`.

- The phase mux (`pasco_pmux`) holds a pointer `ptr` and a target. On the `ck` rising edge at
  which `ld` is high, the target takes `sel`. On every later `ck` rising edge while
  `ptr != target`, `ptr` steps by one, so that the mux moves forward by one eighth in that
  VCO period, which is then 9/8 of Tvco long. It never steps back, and never by more than
  one eighth in a period.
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

## The logic
`rtl/pasco_core.sv` (module `pasco_core`, named ports) holds the logic; `rtl/pasco_logic.sv`
is its thin wrapper for ngspice's `d_cosim` (one input and one output vector), and the C++
model instantiates `pasco_core` itself.

### Ports of `pasco_core`
| port | dir | domain | what it is |
|---|---|---|---|
| `ref_clk` | in | ref | the 250 MHz reference |
| `fb_clk` | in | fb | the divider's output `fb` |
| `rst_n` | in | both | asynchronous active-low reset, released synchronously in each domain |
| `pfd_up`, `pfd_dn` | in | ref | the PFD's `up` and `dn`, for the lock detector |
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

### Clock domains
- `fb` (`fb_clk`): the ratio word's crossing (`pasco_wordsync`), `pasco_mash` and
  `pasco_divctl`. Its reset is `rst_n` and, except in the preset start, `div_rstb` (the
  counter's reset): the MASH restarts with the divider. Released by `pasco_rstsync` on the
  second `fb` edge.
- `ref` (`ref_clk`): the rest. Released by `pasco_rstsync` on the second `ref` edge.

### Crossings
- Ratio word, ref (or the preset pins) to fb: `pasco_wordsync` samples the word on `fb`
  through three flops and takes it when two successive samples agree, so a word caught while
  it changed is never used; the source holds each value for at least three `fb` periods. While
  the `fb` domain is in reset the word is loaded through the first flop, and `n` reads the
  source word directly (it is held still while the divider starts).
- Integer mode, ref to fb: a two-flop synchroniser (`pasco_sync`).
- `div_rstb`, ref to fb: an asynchronous assertion of the fb domain's reset, released by its
  synchroniser.

### Preset start
With `preset_i` high (a static strap, tied low in a chip) the fb domain takes its ratio word
from the pins `preset_w_i` (`N_F = preset_w_i / 2^19`) in fractional mode, and its reset
follows `rst_n` alone: the transistor loop bench starts this way, the loop closed from the
release, with no reference running before it (`benches/lib/loop_deck.sh`).

### `pasco_logic`'s vectors (bit 0 first)
| bits | field |
|---|---|
| `in[0]` | `ref_clk` |
| `in[1]` | `fb_clk` |
| `in[2]` | `rst_n` |
| `in[3]` | `pfd_up` |
| `in[4]` | `pfd_dn` |
| `in[5]` | `preset_i` |
| `in[24:6]` | `F` = `preset_w_i[18:0]` |
| `in[28:25]` | `M` = `preset_w_i[22:19]` |
| `out[3:0]` | `n` |
| `out[6:4]` | `sel` |
| `out[10:7]` | `band` |
| `out[14:11]` | `trim` |
| `out[15]` | `ldo_en` |
| `out[16]` | `vc_hold` |
| `out[17]` | `div_rstb` |
| `out[18]` | `lock` |
| `out[19]` | `lol` |
| `out[20]` | `cal_fail` |

The register port is tied off in the wrapper (no write, read data not brought out): the
vectors would need 26 and 16 more bits than `d_cosim` takes (32 a vector). The preset pins,
the clocks and the reset alone take 27 bits, so preset band and trim codes do not fit beside
them: the loop deck drives band and trim as static levels.

### Blocks not built yet
The ref domain's blocks (`pasco_regs`, `pasco_seq`, `pasco_lockdet`, `pasco_triangle`) are
not built yet: `pasco_core` holds its ref-domain outputs at fixed levels (`ldo_en` and
`div_rstb` high after the ref domain's release in the preset start and low otherwise; band,
trim, `vc_hold`, status and read data low) and the registers' ratio word at 12.
