#!/usr/bin/env bash
# crossing, skew, step per edge and ripple of the product and of a copy whose predriver is
# drawn without its cross-coupled latch (bench/no_latch.patch), on the extracted blocks at the
# five corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${LATCH_OUT:-$root/build/latch_effect}
jobs=${JOBS:-$(nproc)}
corners="tt ss_cold ss_hot ff_hot ff_hot_low"
rm -rf "$out"
mkdir -p "$out"

for variant in product no_latch; do
    tree=$out/$variant/tree
    mkdir -p "$tree/build/layout"
    cp -r "$root/Makefile" "$root/netlist" "$root/bench" "$root/signoff" "$root/lvds_tx" "$root/layout" "$tree/"
    cp "$root"/build/layout/*.gds "$root"/build/layout/*.log "$tree/build/layout/"
    if [ "$variant" = no_latch ]; then
        patch -s -p1 -d "$tree" --no-backup-if-mismatch <"$root/bench/no_latch.patch"
    fi

    # both variants redraw the predriver the same way
    make -s -C "$tree" layout BLOCKS=lvds_predriver >"$out/$variant/layout.log" 2>&1 \
        || { echo "latch effect: no predriver layout for $variant, see $tree/build/layout/lvds_predriver.log"; exit 1; }

    # signoff sim exits non-zero on a missed row, so the run is judged by its values below
    (cd "$tree" && signoff sim signoff/lvds_tx.toml crossing kick prbs --corner "${corners// /,}" \
        --samples 0 -j "$jobs" --out "$out/$variant/run") >"$out/$variant/run.log" 2>&1 || true

    # every block is drawn, so no figure may come from a schematic
    if grep -qi "schematic" "$out/$variant/run.log"; then
        echo "latch effect: $variant did not run on the extracted blocks, see $out/$variant/run.log"
        exit 1
    fi
done

python3 - "$out" $corners <<'PY'
import csv
import sys

out, corners = sys.argv[1], sys.argv[2:]
rows = ["crossing_rising_data", "crossing_falling_data", "skew_rising_data", "skew_falling_data",
        "vcm_step_rising_data", "vcm_step_falling_data", "vcm_ripple", "eye_height"]
values = {}
for variant in ("product", "no_latch"):
    path = f"{out}/{variant}/run/spec/values.csv"
    try:
        handle = open(path)
    except OSError:
        sys.exit(f"latch effect: {path} is missing, see {out}/{variant}/run.log")
    with handle:
        for record in csv.DictReader(handle):
            values[variant, record["row"], record["where"]] = (float(record["value"]), record["unit"])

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
