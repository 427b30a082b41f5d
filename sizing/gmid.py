#!/usr/bin/env python3
"""gm/ID tables from ngspice DC sweeps, one CSV per device and corner in build/tables."""

import argparse
import csv
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import kit

LENGTHS = {
    "nfet_01v8": [0.15, 0.25, 0.35, 0.5, 1.0, 2.0],
    "pfet_01v8": [0.15, 0.25, 0.35, 0.5, 1.0, 2.0],
    "pfet_01v8_lvt": [0.35, 0.5, 1.0, 2.0],
}
WIDTH = 10.0
VDS = [0.1, 0.2, 0.3, 0.45, 0.9]
QUANTITIES = ["id", "gm", "gds", "vth", "vdsat", "cgg"]
COLUMNS = ["l_um", "vds", "vgs", "id_per_um", "gm_id", "gm_gds", "vth", "vdsat", "vov", "cgg_ff_per_um", "ft_ghz"]


def deck(device, corner):
    spec = kit.DEVICES[device]
    sign = spec["polarity"]
    vdd = kit.CORNERS[corner]["vdd"]
    body = kit.header(corner)
    body += "vg g 0 0\nvd d 0 0\n"
    saves = []
    for index, length in enumerate(LENGTHS[device]):
        name = f"xm{index}"
        bulk = "0"
        body += f"{name} d g 0 {bulk} {spec['model']} w={WIDTH} l={length} {kit.diffusion(WIDTH)}\n"
        saves += [f"@m.{name}.m{spec['model']}[{quantity}]" for quantity in QUANTITIES]
    lines = [".control", "save " + " ".join(saves)]
    for step, vds in enumerate(VDS):
        lines += [f"alter vd dc = {sign * vds}", f"dc vg 0 {sign * vdd:.3f} {sign * 0.01:.3f}",
                  f"wrdata sweep{step}.txt " + " ".join(saves)]
    lines += [".endc", ".end"]
    return f"* gm/ID sweep {device} {corner}\n" + body + "\n".join(lines) + "\n"


def table(device, corner):
    folder = kit.BUILD / "runs" / f"gmid_{device}_{corner}"
    kit.run(deck(device, corner), folder)
    sign = kit.DEVICES[device]["polarity"]
    count = len(LENGTHS[device])
    rows = []
    for step, vds in enumerate(VDS):
        data = np.loadtxt(folder / f"sweep{step}.txt")
        vgs = np.abs(data[:, 0])
        values = data[:, 1::2]
        for index, length in enumerate(LENGTHS[device]):
            ident, gm, gds, vth, vdsat, cgg = (values[:, index * len(QUANTITIES) + k] for k in range(len(QUANTITIES)))
            ident = np.abs(ident)
            good = ident > 1e-12
            for point in np.flatnonzero(good):
                gm_id = abs(gm[point]) / ident[point]
                cap = abs(cgg[point])
                rows.append([length, vds, round(vgs[point], 4), ident[point] / WIDTH, gm_id,
                             abs(gm[point]) / max(abs(gds[point]), 1e-15), abs(vth[point]), abs(vdsat[point]),
                             vgs[point] - abs(vth[point]), cap / WIDTH * 1e15,
                             abs(gm[point]) / (2 * np.pi * max(cap, 1e-18)) / 1e9])
    path = kit.BUILD / f"gmid_{device}_{corner}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows([[f"{value:.6g}" if isinstance(value, float) else value for value in row] for row in rows])
    assert count and rows, f"empty table for {device} at {corner}"
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    kit.BUILD.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for device in kit.DEVICES for corner in kit.CORNERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        for path in pool.map(lambda job: table(*job), jobs):
            print(f"wrote {path.relative_to(kit.ROOT)}")


if __name__ == "__main__":
    main()
