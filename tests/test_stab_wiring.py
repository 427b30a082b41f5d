"""The loop-gain bench must wire the blocks exactly as the top level does, but for its injection source."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# top-level ports and the bench nets that carry them
PORTS = {"vdd": "vdd", "vss": "0", "en": "en", "data": "data", "vref": "vref", "ibias": "ibias", "outp": "outp", "outn": "outn"}


def lines(path):
    text = path.read_text().lower()
    text = re.sub(r"\n\+", " ", text)
    return [line.strip() for line in text.split("\n") if line.strip() and not line.strip().startswith("*")]


def top_instances():
    body = lines(ROOT / "netlist" / "lvds_tx.spice")
    start = next(index for index, line in enumerate(body) if line.startswith(".subckt lvds_tx "))
    header = body[start].split()[2:]
    assert header == list(PORTS), f"lvds_tx ports changed: {header}"
    instances = {}
    for line in body[start + 1:]:
        if line.startswith(".ends"):
            break
        words = line.split()
        assert words[0].startswith("x"), f"the top level holds more than block instances: {line}"
        instances[words[0]] = (words[-1], tuple(PORTS.get(node, node) for node in words[1:-1]))
    return instances


def bench_instances(path):
    body = lines(path)
    cells = {cell for cell, _ in top_instances().values()}
    injection = [line.split() for line in body if line.startswith("vinject ")]
    assert len(injection) == 1, "the bench needs exactly one injection source"
    ota_side, divider_side = injection[0][1:3]
    instances = {}
    for line in body:
        words = line.split()
        if words[0].startswith("x") and words[-1] in cells:
            nodes = tuple(divider_side if node == ota_side else node for node in words[1:-1])
            instances[words[0]] = (words[-1], nodes)
    return instances, ota_side


def test_stab_bench_matches_top_level():
    instances, ota_side = bench_instances(ROOT / "bench" / "stab.sp")
    assert instances == top_instances()


def test_injection_sits_at_the_ota_input_alone():
    body = lines(ROOT / "bench" / "stab.sp")
    _, ota_side = bench_instances(ROOT / "bench" / "stab.sp")
    users = [line.split()[0] for line in body if ota_side in line.split()[1:-1] and not line.startswith(".")]
    assert sorted(users) == ["vinject", "xota"]
    ota = next(line.split() for line in body if line.startswith("xota "))
    assert ota[3] == ota_side, "the injection must feed the OTA's VCMS input"
