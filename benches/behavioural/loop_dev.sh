#!/bin/bash
# Development deck of the closed loop with behavioural stand-ins (this folder) for the blocks
# named in STANDIN, and the transistor blocks of spice/ for the rest. No signoff bench runs it.
#   STANDIN="pfd cp" bash benches/behavioural/loop_dev.sh RUNDIR [CORNER]
# Stand-ins: vco (bh_vco.sp), pfd (bh_pfd.sp), cp (bh_cp.sp), supply (bh_supply.sp: bias and
# LDO), divider (mux, counter and retime together with the divider logic, as one d_cosim model
# in the development top bh_pll_top.sp; `make behavioural-build` makes its library).
# The run follows the bench loop (benches/loop.sh) with the same decks (benches/lib/loop_deck.sh):
# the operating point of the analog part, a short run without the reference that finds the first
# fb edge after rstb's release, and the main run with the reference's first edge 1 ns before it;
# the corner's preset from benches/loop_presets.txt. The divider stand-in carries the logic
# itself, so with it the operating point's deck and the main deck have no logic of their own.
# Prints the same lock figures as the bench (pasco_measure lock and the start's phase error).
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
. "$ROOT/benches/lib/spice.sh"
. "$ROOT/benches/lib/loop_deck.sh"
run=${1:?run folder}; corner=${2:-tt}
mkdir -p "$run"; run=$(cd "$run" && pwd)
case $corner in
  tt) proc=TT; temp=25; vdd=0.70; rs=1.0 ;;
  ss_hot) proc=SS; temp=125; vdd=0.665; rs=1.2 ;;
  ff_cold) proc=FF; temp=-40; vdd=0.735; rs=0.8 ;;
  *) echo "loop_dev: unknown corner $corner" >&2; exit 3 ;;
esac
cat > "$run/.spiceinit" <<EOI
set num_threads=1
set ng_nomodcheck
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
EOI
cat > "$run/header.spice" <<EOI
* $corner (development header, as signoff's)
.include $PDK_ROOT/asap7/models/ngspice/7nm_$proc.pm
.option seed=1 cshunt=1e-16
.temp $temp
.param vdd=$vdd
.param rscale=$rs
.param cscale=$rs
.param cwire=1.5e-16
.param vt_sigma=0.01
EOI
declare -A bh=( [vco]=bh_vco.sp [pfd]=bh_pfd.sp [cp]=bh_cp.sp [divider]= [supply]=bh_supply.sp )
declare -A real=( [vco]="pasco_vco" [pfd]="pasco_pfd" [cp]="pasco_cp" [divider]="pasco_pmux pasco_counter pasco_retime" [supply]="pasco_bias pasco_ldo" )
NETLISTS="$ROOT/spice/pasco_lpf.sp $ROOT/spice/pasco_outbuf.sp"
for b in vco pfd cp divider supply; do
  if [[ " ${STANDIN:-} " == *" $b "* ]]; then
    [ -z "${bh[$b]}" ] || NETLISTS="$NETLISTS $ROOT/benches/behavioural/${bh[$b]}"
  else for c in ${real[$b]}; do NETLISTS="$NETLISTS $ROOT/spice/$c.sp"; done; fi
done
HEADER=$run/header.spice
KIT=$ROOT/build/kit/asap7sc7p5t_28_L_schematic.sp
need_file "$KIT" "the kit's cells (make build)"
loop_tools
read -r BAND TRIM VCTRL0 < <(awk -v c="$corner" '$1 == c {print $2, $3, $4}' "$ROOT/benches/loop_presets.txt")
M=${M:-12}; F=${F:-419430}
TRST=${TRST:-40e-9}; TSTEP=${TSTEP:-5e-12}; SETTLE=${SETTLE:-200e-9}
HALF=$(awk -v v=$vdd 'BEGIN{print v/2}')
NF=$(awk -v m=$M -v f=$F 'BEGIN{printf "%.10f", m + f/524288}')
TOP=$ROOT/spice/pasco_pll.sp; NO_LOGIC=0
if [[ " ${STANDIN:-} " == *" divider "* ]]; then
  TOP=$run/bh_pll_top.sp; NO_LOGIC=1
  { sed -n '1,/RATIO_BITS/p' "$ROOT/benches/behavioural/bh_pll_top.sp"
    for i in 0 1 2 3; do echo "Adm$i dm$i bh_$([ $(( (M >> i) & 1 )) = 1 ] && echo one || echo zero)"; done
    for i in $(seq 0 18); do echo "Adf$i df$i bh_$([ $(( (F >> i) & 1 )) = 1 ] && echo one || echo zero)"; done
    sed -n '/RATIO_BITS/,$p' "$ROOT/benches/behavioural/bh_pll_top.sp" | tail -n +2
  } > "$TOP"
fi
export SPICE_USERINIT_DIR=$run
cd "$run"
loop_start "$run"
write_loop_deck "$run/loop.sp"
t0=$(date +%s)
spice_run "$run/loop.sp" "$run/loop.log" "$TSTOP"
echo "wall_s = $(( $(date +%s) - t0 ))"
"$MEAS" lock "$WAVE" --vco 'v(clkout)' --ref 'v(ref)' --level "$HALF" --ref-level "$HALF" --cycles 100 --ratio "$NF" --tstop "$TSTOP"
first_ref=$("$MEAS" freq "$WAVE" --col 'v(ref)' --level "$HALF" --tstop "$TSTOP" | sed -n 's/^first_edge_s = //p')
first_fb=$("$MEAS" freq "$WAVE" --col 'v(fb)' --level "$HALF" --from "$TRST" --tstop "$TSTOP" | sed -n 's/^first_edge_s = //p')
awk -v r="$first_ref" -v f="$first_fb" 'BEGIN{printf "phase_error_start_ns = %.4f\n", (f - r)*1e9}'
