#!/bin/sh
# Strip and emitter-return inductances at half and twice their drawn values, alone
# and together: mu and kick Q at fast_cold in both ranges, and the compression benches
# at slow_hot, where the returns move the stage gain most. Each case runs in a copy of
# the project, so the committed include stays as drawn. The cases run side by
# side, two cores each, as many at a time as JOBS allows.
set -u

run_case() {
    case=$1
    status=0
    group=${case%%:*}
    scale=${case##*:}
    copy=build/strip_sweep/${group}_x$scale
    rm -rf "$copy"
    mkdir -p "$copy/build"
    cp -r circuits benches measure signoff "$copy/"
    cp -r build/gds build/model "$copy/build/"
    python3 - "$copy/circuits/interconnect.spice" "$group" "$scale" <<'PYTHON'
import re, sys
path, group, scale = sys.argv[1], sys.argv[2], float(sys.argv[3])
text = open(path).read()

def scaled(match):
    is_return = match.group(1).endswith("_return")
    if group == "both" or (group == "return") == is_return:
        return f"{match.group(1)}={float(match.group(2)) * scale:.4g}p"
    return match.group(0)

text, count = re.subn(r"(\w+)=([0-9.]+)p\b", scaled, text)
if count != 8:
    sys.exit(f"expected 8 inductances, found {count}")
open(path, "w").write(text)
PYTHON
    case $group in
        strip) what="Every CB strip inductance" ;;
        return) what="Every emitter-return inductance" ;;
        both) what="Every strip and emitter-return inductance" ;;
    esac
    python3 sweeps/record.py --cwd "$copy" \
        --note "$what of circuits/interconnect.spice is multiplied by $scale in a copy of the project, and mu and the kick Q are read at fast_cold in both ranges (extracted stages)." \
        "doc/records/strip_sweep_${group}_x$scale.md" "$what times $scale at fast_cold" \
        -- signoff sim signoff/aubade_chirp.toml sparam_high sparam_low kick_high kick_low \
        --corner fast_cold --samples 0 -j 2 --out build/strip || status=1
    python3 sweeps/record.py --cwd "$copy" \
        --note "$what of circuits/interconnect.spice is multiplied by $scale in a copy of the project, and OP1dB and the driver's own compression at the chain's OP1dB are read at slow_hot in both ranges (extracted stages)." \
        "doc/records/strip_sweep_${group}_x${scale}_compression.md" "$what times $scale, compression at slow_hot" \
        -- signoff sim signoff/aubade_chirp.toml compression_high compression_low \
        --corner slow_hot --samples 0 -j 2 --out build/strip_compression || status=1
    return $status
}

# as many cases side by side as JOBS (default: the machine's cores) gives two cores each
jobs=${JOBS:-$(nproc)}
width=$((jobs / 2))
[ "$width" -ge 1 ] || width=1
status=0
pids=""
running=0
for case in strip:0.5 strip:2 return:0.5 return:2 both:0.5 both:2; do
    run_case "$case" &
    pids="$pids $!"
    running=$((running + 1))
    if [ "$running" -ge "$width" ]; then
        for pid in $pids; do
            wait "$pid" || status=1
        done
        pids=""
        running=0
    fi
done
for pid in $pids; do
    wait "$pid" || status=1
done
exit $status
