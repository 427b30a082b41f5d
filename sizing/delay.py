#!/usr/bin/env python3
"""Inverter switching threshold and delay tables from ngspice transients, one CSV per corner in build/tables."""

import kit

RATIOS = [1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 6.0]
FANOUTS = [1, 2, 4, 8]
WIDTH_N = 1.0
LENGTH = 0.15
COLUMNS = ["wp_wn", "fanout", "vm_v", "vm_frac", "tphl_ps", "tplh_ps", "tr_ps", "tf_ps"]


def inverter(name, output, node, ratio, supply="vdd"):
    width_p = WIDTH_N * ratio
    return (f"{name}p {output} {node} {supply} {supply} sky130_fd_pr__pfet_01v8 w={width_p} l={LENGTH} {kit.diffusion(width_p)}\n"
            f"{name}n {output} {node} 0 0 sky130_fd_pr__nfet_01v8 w={WIDTH_N} l={LENGTH} {kit.diffusion(WIDTH_N)}\n")


def deck(corner):
    vdd = kit.CORNERS[corner]["vdd"]
    body = kit.header(corner) + f"vsup vdd 0 {vdd}\n"
    # switching threshold: input tied to output
    for index, ratio in enumerate(RATIOS):
        body += inverter(f"xvm{index}", f"vm{index}", f"vm{index}", ratio)
    # fanout chains: a shaping stage, the stage under test, then its fanout of equal inverters
    body += f"vin in 0 pulse(0 {vdd} 100p 50p 50p 1n 2n)\n"
    measures = []
    for index, ratio in enumerate(RATIOS):
        for fanout in FANOUTS:
            tag = f"r{index}f{fanout}"
            body += inverter(f"xs{tag}", f"a{tag}", "in", ratio)
            body += inverter(f"xd{tag}", f"y{tag}", f"a{tag}", ratio)
            for load in range(fanout):
                body += inverter(f"xl{tag}_{load}", f"z{tag}_{load}", f"y{tag}", ratio)
                body += inverter(f"xq{tag}_{load}", f"q{tag}_{load}", f"z{tag}_{load}", ratio)
            half = vdd / 2
            measures += [
                f".meas tran tphl_{tag} trig v(a{tag}) val={half} rise=1 targ v(y{tag}) val={half} fall=1",
                f".meas tran tplh_{tag} trig v(a{tag}) val={half} fall=1 targ v(y{tag}) val={half} rise=1",
                f".meas tran tr_{tag} trig v(y{tag}) val={0.2 * vdd} rise=1 targ v(y{tag}) val={0.8 * vdd} rise=1",
                f".meas tran tf_{tag} trig v(y{tag}) val={0.8 * vdd} fall=1 targ v(y{tag}) val={0.2 * vdd} fall=1",
            ]
    for index in range(len(RATIOS)):
        measures.append(f".meas tran vm{index} find v(vm{index}) at=50p")
    body += "\n".join(measures) + "\n.tran 1p 2.2n\n"
    return f"* inverter tables {corner}\n" + body + ".end\n"


def table(corner):
    _, log = kit.run(deck(corner), kit.BUILD / "runs" / f"delay_{corner}")
    found = {}
    for line in log.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[1] == "=":
            try:
                found[words[0].lower()] = float(words[2])
            except ValueError:
                pass
    vdd = kit.CORNERS[corner]["vdd"]
    rows = []
    for index, ratio in enumerate(RATIOS):
        for fanout in FANOUTS:
            tag = f"r{index}f{fanout}"
            names = [f"vm{index}", f"tphl_{tag}", f"tplh_{tag}", f"tr_{tag}", f"tf_{tag}"]
            missing = [name for name in names if name not in found]
            if missing:
                raise RuntimeError(f"delay table at {corner}: no value for {missing}")
            vm = found[f"vm{index}"]
            rows.append([ratio, fanout, round(vm, 4), round(vm / vdd, 4)] +
                        [round(found[name] * 1e12, 2) for name in names[1:]])
    return kit.write_table(f"delay_{corner}.csv", COLUMNS, rows)


def main():
    kit.build_all(table, [(corner,) for corner in kit.CORNERS])


if __name__ == "__main__":
    main()
