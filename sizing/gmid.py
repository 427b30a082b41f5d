#!/usr/bin/env python3
"""gm/ID tables from ngspice DC sweeps, one CSV per device and corner in build/tables."""

import numpy as np

import kit

LENGTHS = {
    "nfet_01v8": [0.15, 0.25, 0.35, 0.5, 1.0, 2.0],
    "nfet_01v8_lvt": [0.15, 0.25, 0.35, 0.5, 1.0, 2.0],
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
    if not rows:
        raise RuntimeError(f"empty table for {device} at {corner}")
    return kit.write_table(f"gmid_{device}_{corner}.csv", COLUMNS,
                           [[f"{value:.6g}" if isinstance(value, float) else value for value in row] for row in rows])


def main():
    kit.build_all(table, [(device, corner) for device in kit.DEVICES for corner in kit.CORNERS])


if __name__ == "__main__":
    main()
