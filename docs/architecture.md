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
stacks carry half their sum, `Iu` = 1.25 uA a unit). `vref` sets the LDO's output and biases
the ring's fixed footer (`pasco_vco`'s last port, `vfix`); it is filtered at about 53 kHz, and
`pasco_bias`'s last port, `fst`, a logic input from the sequencer, shorts that filter for the
start-up: high with `en`, held for at least 128 ns after `en` rises, low in operation.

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
- With `N_F` from 9.95 to 14 the instantaneous modulus `K/8` spans 9.5 to 14.5 and `n` spans
  9 to 14; the counter counts any `n` from 8 to 15.

## The loop
`ref` (250 MHz) and `fb` go to the PFD; `up/dn` (and their complements, which steer the pump's currents between pulses) drive the pump into the second-order filter
(R1 in series with C1, C2 across) whose node is `vctrl`. Bandwidth 4 MHz, peaking under
1.5 dB, designed from the measured oscillator gain of each band.
