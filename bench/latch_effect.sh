#!/usr/bin/env bash
# crossing, skew, step per edge and ripple of the product and of a copy without the
# predriver latch (bench/no_latch.patch), on the schematic at the five corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${LATCH_OUT:-$root/build/latch_effect}
corners="tt ss_cold ss_hot ff_hot ff_hot_low"
rm -rf "$out"
mkdir -p "$out"

for variant in product no_latch; do
    tree=$out/$variant/tree
    mkdir -p "$tree"
    cp -r "$root/netlist" "$root/bench" "$root/signoff" "$root/lvds_tx" "$tree/"
    if [ "$variant" = no_latch ]; then
        patch -s -p1 -d "$tree" --no-backup-if-mismatch <"$root/bench/no_latch.patch"
    fi
    # signoff sim exits non-zero on a missed row, so a run is judged by its values below
    for corner in $corners; do
        (cd "$tree" && signoff sim signoff/lvds_tx.toml crossing kick prbs --corner "$corner" \
            --schematic --samples 0 --out "$out/$variant/$corner") >"$out/$variant/$corner.log" 2>&1 || true
    done
done

python3 - "$out" $corners <<'PY'
import csv
import sys

out, corners = sys.argv[1], sys.argv[2:]
rows = ["crossing_rising_data", "crossing_falling_data", "skew_rising_data", "skew_falling_data",
        "vcm_step_rising_data", "vcm_step_falling_data", "vcm_ripple", "eye_height"]
values = {}
for variant in ("product", "no_latch"):
    for corner in corners:
        path = f"{out}/{variant}/{corner}/spec/values.csv"
        try:
            handle = open(path)
        except OSError:
            sys.exit(f"latch effect: {path} is missing, see {out}/{variant}/{corner}.log")
        with handle:
            for record in csv.DictReader(handle):
                if record["where"] == corner:
                    values[variant, record["row"], corner] = (float(record["value"]), record["unit"])

missing = [(v, r, c) for v in ("product", "no_latch") for r in rows for c in corners
           if (v, r, c) not in values]
if missing:
    for key in missing:
        print("latch effect: no figure for %s %s at %s" % key)
    sys.exit(1)

print("%-22s %-6s %-11s" % ("row", "unit", "corner") + "%11s %11s" % ("latch", "no latch"))
for row in rows:
    for corner in corners:
        kept, unit = values["product", row, corner]
        removed, _ = values["no_latch", row, corner]
        print("%-22s %-6s %-11s %11.4g %11.4g" % (row, unit, corner, kept, removed))
PY
