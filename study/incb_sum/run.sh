#!/bin/sh
# figures of the incb_sum study; run from the repository's root
set -u

fail() {
    echo "incb_sum: $*" >&2
    exit 1
}

[ -f study/incb_sum/measure.py ] || fail "run this from the repository's root"
for tool in signoff ngspice magic python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

begin=$(date +%s)
candidates=$(ls study/incb_sum/candidates)
echo "figures written by study/incb_sum/run.sh $*, run from the repository's root"
echo
python3 study/incb_sum/measure.py $candidates "$@" || exit 1
echo "wall time: $(( $(date +%s) - begin )) s"
