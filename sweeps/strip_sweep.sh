#!/bin/sh
# Strip and emitter-return inductances at half and twice their drawn values, fast_cold.
# Each scale runs in a copy of the project, so the committed include stays as drawn.
set -u
status=0
for scale in 0.5 2; do
    copy=build/strip_sweep/x$scale
    rm -rf "$copy"
    mkdir -p "$copy/build"
    cp -r circuits benches measure signoff "$copy/"
    if [ -d build/gds ]; then cp -r build/gds "$copy/build/"; fi
    python3 - "$copy/circuits/interconnect.spice" "$scale" <<'PYTHON'
import re, sys
path, scale = sys.argv[1], float(sys.argv[2])
text = open(path).read()
scaled, count = re.subn(r"=([0-9.]+)p\b", lambda m: f"={float(m.group(1)) * scale:.4g}p", text)
if count == 0:
    sys.exit("no inductance found to scale")
open(path, "w").write(scaled)
PYTHON
    python3 sweeps/record.py --cwd "$copy" \
        --note "Every strip and emitter-return inductance of circuits/interconnect.spice is multiplied by $scale in a copy of the project, and mu and the kick Q are read at fast_cold in both ranges." \
        "doc/records/strip_sweep_x$scale.md" "Strip and emitter-return inductance times $scale at fast_cold" -- signoff sim signoff/aubade_chirp.toml sparam_high sparam_low kick_high kick_low \
        --corner fast_cold --samples 0 --out build/strip || status=1
done
exit $status
