#!/usr/bin/env bash
# Amplifier output arrival at ss_cold
set -euo pipefail
cd "$(dirname "$0")/.."

# temperature of the ss, 1.62 V run: -40 by default, 105 for the slow Liberty corner's pairing
temp=${1:--40}
out=build/arrival_${temp}
rm -rf "$out"
mkdir -p "$out/benches" "$out/signoff"

# write a 12-cycle macro deck that saves the latch outputs
python3 scripts/macro_bench.py --cycles 12 --out "$out/benches/macro.sp"
python3 flow/sa_out_arrival.py --add-probes "$out/benches/macro.sp"
sed "s|benches/macro.sp|$out/benches/macro.sp|" signoff/kabru_bank.toml > "$out/signoff/macro_arrival.toml"
sed -i '1a name = "macro_arrival"' "$out/signoff/macro_arrival.toml"

# The macro post needs the full pattern and fails on 12 cycles, so only the raw file is read.
# A run that left no raw file fails below.
signoff sim "$out/signoff/macro_arrival.toml" macro --corner ss_cold --at vdd=1.62 --at "temp=$temp" \
    --out "$out/run" -j 1 > "$out/signoff.log" 2>&1 || echo "signoff sim exited with $? (the short run's post is expected to fail)"

python3 flow/sa_out_arrival.py "$out/run/spec/macro/ss_cold_temp_${temp}.0_vdd_1.62/macro.raw" --vdd 1.62
