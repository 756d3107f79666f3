#!/bin/bash
# Block benches at the corner crossings
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${JOBS:-6}
record=runs/crossings.txt

# Copy the project outside itself, so that its lock copy stays equal to the lock
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
echo "copying the project to $scratch"
git ls-files -z | xargs -0 tar cf - | tar xf - -C "$scratch"
make -C "$scratch" extracted

# Add the crossings as corners of the copy
cat >> "$scratch/signoff/rx.limits.toml" <<'EOF'

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_low_supply"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_cold_high"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.62
temp = -40

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.62
temp = 85

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.62
temp = -40

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.62
temp = 85
EOF

# Run every block at the passive crossings, and the switch pair, op-amps and comparator at sf and fs
{
    echo "# Block benches at the corner crossings, schematic blocks with the extracted core;"
    echo "# made by scripts/crossings.sh on commit $(git rev-parse --short HEAD), $(date -u +%Y-%m-%d)"
} > "$record"
passive=ss_cold_low,ss_hot_low,ff_hot_low_supply,ff_cold_high
skewed=sf_cold,sf_hot,fs_cold,fs_hot
status=0
for set in "$passive lnta_stability servo_loop startup tia_loop vga_loop threshold s11 nf frontend" \
           "$skewed tia_loop vga_loop threshold frontend"; do
    read -r corners benches <<< "$set"
    echo "running $benches at $corners"
    (cd "$scratch" && signoff sim signoff/rx.toml $benches --corner "$corners" --samples 0 -j "$jobs" \
        --out "build/crossings") 2>&1 | tee -a "$record" || status=1
done
exit "$status"
