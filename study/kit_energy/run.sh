#!/bin/sh
# figures of the kit_energy study; run from the repository's root
set -u

fail() {
    echo "kit_energy: $*" >&2
    exit 1
}

begin=$(date +%s)
study=study/kit_energy
out=build/study/kit_energy
cells="inv_1 inv_4 maj3_1 maj3_2 ha_1 and2_1 and2b_1 a21o_1 buf_2"

[ -f "$study/energy.py" ] || fail "run this from the repository's root"
for tool in magic ngspice signoff python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
python3 -c "import liberty.parser" 2> /dev/null || fail "python3 lacks the liberty-parser package (pip install liberty-parser==0.0.29)"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
hs_gds=$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
hd_gds=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
for file in "$magicrc" "$hs_gds" "$hd_gds"; do
    [ -f "$file" ] || fail "$file is missing"
done

rm -rf "$out"
mkdir -p "$out/hs" "$out/hd" "$out/hd_magic" || fail "cannot make $out"
export OMP_NUM_THREADS=1

# hs cells from the kit's GDS, and hd cells the same way to compare with signoff's
extract() {
    kit=$1 gds=$2 folder=$3
    names=$(for cell in $cells; do printf 'sky130_fd_sc_%s__%s ' "$kit" "$cell"; done)
    KIT_GDS=$gds KIT_CELLS=$names KIT_OUT=$(pwd)/$folder \
        magic -dnull -noconsole -rcfile "$magicrc" "$study/extract.tcl" < /dev/null > "$folder/magic.log" 2>&1 \
        || fail "Magic failed on $gds ($(tail -n 1 "$folder/magic.log")); see $folder/magic.log"
    for name in $names; do
        [ -s "$folder/$name.spice" ] || fail "Magic wrote no $folder/$name.spice; see $folder/magic.log"
    done
}
extract hs "$hs_gds" "$out/hs"
extract hd "$hd_gds" "$out/hd_magic"

# hd cells as the project's benches get them
names=$(for cell in $cells; do printf 'sky130_fd_sc_hd__%s ' "$cell"; done)
signoff extract signoff/ubchain.toml $names --to "$out/hd" -j 1 > "$out/hd/signoff.log" 2>&1 \
    || fail "signoff extract failed; see $out/hd/signoff.log"

python3 "$study/energy.py" "$out" --cells $cells || exit 1
echo "wall time: $(( $(date +%s) - begin )) s"
