# Shared set-up of the ring's development scripts (benches/dev/ring_points.sh, ring_start.sh):
# source it from the project's root, then call
#   ring_dev_folder RUNDIR OUT [VCO_SP]
# It checks RUNDIR (a signoff sim run folder of bench ring or vco: header.spice, cells.spice,
# and signoff's ngspice start-up file in build/signoff/<out>/spice), exports SPICE_USERINIT_DIR,
# empties OUT and copies the header and the cell list into it, with pasco_vco replaced by VCO_SP
# when given, or with spice/pasco_vco.sp without its start-up when RING_NOSTART is set (a
# control). It sets OUT to OUT's absolute path.
ring_dev_folder() {
  local run=$1 vco=${3:-} init
  OUT=$2
  need_file "$run/header.spice" "the corner header"
  need_file "$run/cells.spice" "the cell list"
  init=$(cd "$run/../../.." && pwd)/spice
  need_file "$init/.spiceinit" "signoff's ngspice start-up file"
  export SPICE_USERINIT_DIR="$init"
  rm -rf "$OUT"; mkdir -p "$OUT"; OUT=$(cd "$OUT" && pwd)
  cp "$run/header.spice" "$OUT/header.spice"
  if [ -n "${RING_NOSTART:-}" ] && [ -z "$vco" ]; then
    # pasco_vco without its start-up: the lines of Rpu, Cpu, the two inverters, the eight forcing
    # devices and the three nets' wire loads taken out (a control for the start-up's figures)
    vco="$OUT/pasco_vco_nostart.sp"
    sed -E -e '/^(Rpu|Cpu|Npi1|Nni1|Npi2|Nni2|Nfp[0-3]|Nfn[4-7]|Cwps|Cwpk|Cwpkb) /d' \
        -e "s#^\.include pasco_junctions\.inc#.include $(pwd)/spice/pasco_junctions.inc#" spice/pasco_vco.sp > "$vco"
    ! grep -v '^\*' "$vco" | grep -q -E ' (ps|pk|pkb)( |$)' || { echo "ring dev: the start-up is still in $vco" >&2; exit 3; }
  fi
  if [ -n "$vco" ]; then
    vco=$(cd "$(dirname "$vco")" && pwd)/$(basename "$vco")
    sed -e "s#^\.include \".*/pasco_vco\.sp\"#.include \"$vco\"#" "$run/cells.spice" > "$OUT/cells.spice"
    grep -q "$vco" "$OUT/cells.spice" || { echo "ring dev: no pasco_vco line in $run/cells.spice" >&2; exit 3; }
  else
    cp "$run/cells.spice" "$OUT/cells.spice"
  fi
}
