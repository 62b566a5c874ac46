* spacing bench, deck 2 (one a seed): the eight phases at the phase mux's output (ck) at
* 3.5 GHz with the seed's thresholds, the ring tuned as the sequencer tunes the product.
* pasco_bias, pasco_ldo and pasco_vco from {vdd} give p0..p7 to pasco_pmux -> ck ->
* pasco_counter -> tc -> pasco_retime -> fb, wired as in spice/pasco_pll.sp (ld = tc, the retime
* flop clocked by ck); p0 also drives pasco_outbuf into 50 fF (the serializer's clock input) and
* fb a kit inverter (INVx2), the PFD's input. Every FinFET of these blocks carries its own
* delvtrand (the seed's copies of the block files, benches/spacing.sh); the kit's cells at the
* bench's edge carry none.
* Boundary: en through 1 kohm into BUFx2; the bias's fast-start input low through 1 kohm; the
* band code and vctrl DC levels, each through 1 kohm, which this deck's own control block steps
* while it tunes; the counter's n (9, the shortest division) DC levels through 1 kohm; the mux's
* sel DC levels each through 1 kohm into a kit buffer (BUFx2), as the logic's outputs reach the
* blocks in the loop deck; rstb a PWL with a 20 ps edge through 1 kohm into BUFx2, released at
* @TRST@ s.
* Start: from the seed's operating point of bias, LDO and ring (deck 1), uic, the ring's pair
* q0/q4 set apart (q0 at 0.8 vdd, q4 at 0), as the model bench's divider deck starts: this deck
* starts from an operating point, where the ring's own start (spice/pasco_vco.sp) has ended, so
* it sets a pair apart itself; every divider node starts at 0 V.
* Tuning, in one transient (the control block below stops the analysis, changes a source's DC
* level and resumes): the ring settles @TSETTLE@ s at the start band @BSTART@ with vctrl at the
* hold level @VMID@ V (the pump's window's middle), then runs one segment at band 0 with vctrl
* at the window's top (@VTOP@ V: the seed's best frequency), then the sequencer's band search at
* the hold level (the band taken is the lowest code whose frequency at the hold level is below
* @FT@ Hz, from the start band up or down one code a segment; code 15 fast takes 15, code 0 slow
* takes 0), then vctrl by the secant method from the hold level and the window's end on the side of
* the target, to within @FTOL@ of @FT@ Hz or @NITER@ steps. A segment lasts 7 periods of the
* last frequency measured (the segment after band 0's: of the start band's, to which it returns;
* band 0 at the window's top runs far above the target, 5.8 GHz at ss_hot, and 7 of its periods
* would leave a slower band too few edges), its frequency from p0's rising edges 1 and 3 through
* @PLVL@ V (half the operating point's vreg) after 2.8 periods. A seed whose band 0 at the window's top is
* below the target stays there: it is short of the target, and the bench says so.
* Steps: then sel steps 1, 2, ..., 7, 0 (one eighth a division) and 7 (a burst of seven eighths
* in one division, the most that the MASH gives), each change in the middle of a division (half
* a division after tc's last rising edge), so that the mux loads it at the next tc; one
* division more ends the run. The bench measures ck and the mux's internal nodes from the first
* change on.
* benches/spacing.sh fills in the fields marked with at-signs.
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
.options method=trap klu abstol=1e-10
Vdd vdd 0 {vdd}
Ven ensrc 0 {vdd}
Ren ensrc ena 1k
Xenb ena vdd 0 en BUFx2_ASAP7_75t_L
Vfst fstsrc 0 0
Rfst fstsrc fst 1k
Xbias vdd 0 en vbn vbp vref fst pasco_bias
Xldo vdd 0 en vref vbn vreg pasco_ldo
Vctl vcsrc 0 @VMID@
Rctl vcsrc vctrl 1k
Vb0 bsrc0 0 @B0@
Vb1 bsrc1 0 @B1@
Vb2 bsrc2 0 @B2@
Vb3 bsrc3 0 @B3@
Rb0 bsrc0 band0 1k
Rb1 bsrc1 band1 1k
Rb2 bsrc2 band2 1k
Rb3 bsrc3 band3 1k
Xvco vreg 0 vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vref pasco_vco
* ---- the divider, wired as in pasco_pll
Xpmux vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 sel0 sel1 sel2 tc ck pasco_pmux
Xcnt vdd 0 ck n0 n1 n2 n3 rstb tc pasco_counter
Xret vdd 0 tc ck fb fbb pasco_retime
Xob vdd 0 p0 clkout pasco_outbuf
Cload clkout 0 50f
Xfbl fb vdd 0 fbl INVx2_ASAP7_75t_L
* ---- reset, released at @TRST@ s
Vrst rstsrc 0 PWL(0 0 @TRST@ 0 @TRST2@ {vdd})
Rrst rstsrc rsta 1k
Xrstbuf rsta vdd 0 rstb BUFx2_ASAP7_75t_L
* ---- the logic's outputs as levels: n = 9; sel, stepped by the control block
Vn0 nsrc0 0 {vdd}
Vn1 nsrc1 0 0
Vn2 nsrc2 0 0
Vn3 nsrc3 0 {vdd}
Rn0 nsrc0 n0 1k
Rn1 nsrc1 n1 1k
Rn2 nsrc2 n2 1k
Rn3 nsrc3 n3 1k
Vs0 ssrc0 0 0
Vs1 ssrc1 0 0
Vs2 ssrc2 0 0
Rs0 ssrc0 a_s0 1k
Rs1 ssrc1 a_s1 1k
Rs2 ssrc2 a_s2 1k
Xsb0 a_s0 vdd 0 sel0 BUFx2_ASAP7_75t_L
Xsb1 a_s1 vdd 0 sel1 BUFx2_ASAP7_75t_L
Xsb2 a_s2 vdd 0 sel2 BUFx2_ASAP7_75t_L
* ---- initial conditions: the seed's operating point, the ring's pair set apart
.include "@IC@"
.control
save v(p0) v(ck) v(tc) v(vreg) v(vctrl)
+ v(xpmux.en0) v(xpmux.en1) v(xpmux.en2) v(xpmux.en3) v(xpmux.en4) v(xpmux.en5) v(xpmux.en6) v(xpmux.en7)
+ v(xpmux.e0_x) v(xpmux.e1_x) v(xpmux.e2_x) v(xpmux.e3_x) v(xpmux.e4_x) v(xpmux.e5_x) v(xpmux.e6_x) v(xpmux.e7_x)
+ v(xpmux.r0) v(xpmux.r1) v(xpmux.r2) v(xpmux.r3) v(xpmux.r4) v(xpmux.r5) v(xpmux.r6) v(xpmux.r7)
+ v(xpmux.g0) v(xpmux.g1) v(xpmux.g2)
let ft = @FT@
let ftol = @FTOL@
let niter = @NITER@
let pl = @PLVL@
let hl = @HALF@
let vdd0 = @VDD@
let vmid = @VMID@
let vtop = @VTOP@
let vlow = @VLOW@
let band = @BSTART@
let vc = vmid
let fest = ft
let tend = @TSETTLE@
let tseg = 7 / fest
* the settle's frequency from p0's rises after 3 ns, so that a slow ring (a seed whose vreg is
* low) still shows two periods in it
let ta = 3e-9
* phases: 1 the settle, 2 band 0 at the window's top, 3 the band search, 4 the first point of
* vctrl's search, 5 the secant steps, 6 done
let ph = 1
let fs = 0
let ftop = 0
let dir = 0
let fprev = 0
let va = 0
let fa = 0
let vb = 0
let fb = 0
let it = 0
let short = 0
let bsel = band
stop when time > $&tend
tran @TSTEP@ @TSTOP@ 0 @TSTEP@ uic
* a ring that does not swing at the start band (a seed whose vreg is far low) is not tuned and
* not stepped: the seed is short of the target, with no frequency
meas tran p0pp pp v(p0) from=3e-9 to=$&tend
let dead = 0
if p0pp < 1.2 * pl
  let dead = 1
  let ph = 6
  let short = 1
  let f = 0
end
while ph < 6
  meas tran tr1 when v(p0)=$&pl rise=1 td=$&ta
  meas tran tr3 when v(p0)=$&pl rise=3 td=$&ta
  let f = 2 / (tr3 - tr1)
  echo "tune_segment: phase $&ph band $&band vctrl $&vc f $&f"
  let fest = f
  if ph = 1
    let fs = f
    let ph = 2
    let band = 0
    let vc = vtop
  else
    if ph = 2
      let ftop = f
      * the next segment returns to the start band at the hold level: its length and lead-in
      * from that band's frequency, not band 0's (band 0 at the window's top can run far above)
      let fest = fs
      let band = bsel
      let vc = vmid
      if fs > ft
        let dir = 1
      else
        let dir = -1
      end
      let fprev = fs
      let ph = 3
      if dir > 0
        if bsel < 15
          let band = bsel + 1
        else
          let ph = 4
        end
      else
        if bsel > 0
          let band = bsel - 1
        else
          let ph = 4
        end
      end
      if ph = 4
        let fa = fs
      end
    else
      if ph = 3
        if dir > 0
          if f > ft
            if band < 15
              let band = band + 1
            else
              let fa = f
              let ph = 4
            end
          else
            let fa = f
            let ph = 4
          end
        else
          if f > ft
            let band = band + 1
            let fa = fprev
            let ph = 4
          else
            if band > 0
              let fprev = f
              let band = band - 1
            else
              let fa = f
              let ph = 4
            end
          end
        end
        if ph = 4
          let bsel = band
          let va = vmid
          if fa < ft
            let vc = vtop
          else
            let vc = vlow
          end
        end
      else
        if ph = 4
          let vb = vc
          let fb = f
          if band = 0
            if vc = vtop
              * band 0 at the window's top again, later and so more settled: the seed's best
              let ftop = f
            end
          end
          if (fb - ft) * (fa - ft) > 0
            if fb < ft
              let short = 1
            end
            let ph = 6
          else
            let ph = 5
            let vc = va + (ft - fa) * (vb - va) / (fb - fa)
          end
        else
          let it = it + 1
          if abs(f / ft - 1) < ftol
            let ph = 6
          else
            if it >= niter
              let ph = 6
            else
              let va = vb
              let fa = fb
              let vb = vc
              let fb = f
              let vc = vb + (ft - fb) * (vb - va) / (fb - fa)
              if vc > vtop
                let vc = vtop
              end
              if vc < vlow
                let vc = vlow
              end
            end
          end
        end
      end
    end
  end
  if ph < 6
    let b0 = vdd0 * (band - 2 * floor(band / 2))
    let b1 = vdd0 * (floor(band / 2) - 2 * floor(band / 4))
    let b2 = vdd0 * (floor(band / 4) - 2 * floor(band / 8))
    let b3 = vdd0 * floor(band / 8)
    alter Vb0 dc = $&b0
    alter Vb1 dc = $&b1
    alter Vb2 dc = $&b2
    alter Vb3 dc = $&b3
    alter Vctl dc = $&vc
    let tseg = 7 / fest
    let ta = tend + 2.8 / fest
    let tend = tend + tseg
    delete all
    stop when time > $&tend
    resume
  end
end
echo "tune_band = $&band"
echo "tune_vctrl_v = $&vc"
echo "tune_f_hz = $&f"
echo "tune_ftop_hz = $&ftop"
echo "tune_fhold_hz = $&fs"
echo "tune_short = $&short"
echo "tune_iterations = $&it"
* a ring whose phases do not clock the divider (tc never rises: a seed whose vreg is so low that
* the mux's input inverters do not switch) is not stepped either
if dead = 0
  meas tran tcpp pp v(tc) from=3e-9 to=$&tend
  if tcpp < hl
    let dead = 2
  end
end
echo "tune_dead = $&dead"
* the steps: sel 1, 2, ..., 7, 0, then 7, each in the middle of a division
let k = 0
let tmeas0 = 0
if dead > 0
  let k = 10
  let tmeas0 = 3e-9
else
  let tdiv = 9 / f
end
while k < 10
  meas tran ttc when v(tc)=$&hl rise=last
  let tch = ttc + 0.5 * tdiv
  let tnow = time[length(time) - 1]
  while tch < tnow + 0.5 * tdiv
    let tch = tch + tdiv
  end
  if k = 9
    let tch = tch + tdiv
  end
  delete all
  stop when time > $&tch
  resume
  if k = 0
    let tmeas0 = time[length(time) - 1]
  end
  if k < 9
    let s = k + 1
    if k = 7
      let s = 0
    end
    if k = 8
      let s = 7
    end
    let s0 = vdd0 * (s - 2 * floor(s / 2))
    let s1 = vdd0 * (floor(s / 2) - 2 * floor(s / 4))
    let s2 = vdd0 * floor(s / 4)
    alter Vs0 dc = $&s0
    alter Vs1 dc = $&s1
    alter Vs2 dc = $&s2
    echo "sel_change: $&s at $&tch"
  end
  let k = k + 1
end
let pasco_tlast = time[length(time) - 1]
echo "tmeas0_s = $&tmeas0"
meas tran vreg_v avg v(vreg) from=$&tmeas0 to=$&pasco_tlast
echo "pasco_tend = $&pasco_tlast"
set wr_singlescale
set wr_vecnames
wrdata spacing_seed.dat v(p0) v(ck) v(tc) v(vreg) v(vctrl)
+ v(xpmux.en0) v(xpmux.en1) v(xpmux.en2) v(xpmux.en3) v(xpmux.en4) v(xpmux.en5) v(xpmux.en6) v(xpmux.en7)
+ v(xpmux.e0_x) v(xpmux.e1_x) v(xpmux.e2_x) v(xpmux.e3_x) v(xpmux.e4_x) v(xpmux.e5_x) v(xpmux.e6_x) v(xpmux.e7_x)
+ v(xpmux.r0) v(xpmux.r1) v(xpmux.r2) v(xpmux.r3) v(xpmux.r4) v(xpmux.r5) v(xpmux.r6) v(xpmux.r7)
+ v(xpmux.g0) v(xpmux.g1) v(xpmux.g2)
.endc
.end
