"""Inner nets that the benches probe, against the netlists that signoff simulates."""

import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TERMINALS = {"m": 4, "q": 3, "j": 3, "e": 4, "g": 4, "s": 4}
PROBE = re.compile(r"(?<![\w.])(@|i\()?([a-z_]\w*(?:\.\w+)+)")


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


@dataclass
class Circuit:
    source: str
    ports: list = field(default_factory=list)
    nodes: set = field(default_factory=set)
    devices: set = field(default_factory=set)
    instances: dict = field(default_factory=dict)


def cards(path, parents=()):
    """(file, card) in lower case, with continuations joined, comments dropped and .include files read in."""
    lines = path.read_text(errors="replace").lower().replace("\n+", " ").split("\n")
    if not parents and not lines[0].startswith("."):
        lines = lines[1:]
    for line in lines:
        line = re.sub(r"\s+(\$\s|;).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        include = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if not include:
            yield path, line
        elif (other := (path.parent / include[1]).resolve()) not in parents:
            yield from cards(other, (*parents, path.resolve()))


def terminals(words):
    """Nodes of an element card, and for an instance its subcircuit last."""
    if words[0][0] == "x":
        return re.split(r"\s+params:|\s+\S+\s*=", " ".join(words))[0].split()[1:]
    count = TERMINALS.get(words[0][0], 2)
    return [word for word in words[1:1 + count] if not re.search(r"[=({]", word)]


def parse(path, source=None):
    """The subcircuits of a SPICE file, and the cards outside them (.control sections included)."""
    circuits, outside, top = {}, [], Circuit(source or shown(path))
    current, control = top, False
    for file, card in cards(path):
        words = card.split()
        control = words[0] == ".control" or control and words[0] != ".endc"
        if words[0] == ".subckt":
            ports = re.split(r"\s+params:|\s+\S+\s*=", card)[0].split()[2:]
            current = circuits[words[1]] = Circuit(source or shown(file), ports)
        elif words[0] == ".ends":
            current = top
        elif not control and words[0][0] != ".":
            nodes = terminals(words)
            current.devices.add(words[0])
            if words[0][0] == "x":
                current.instances[words[0]] = nodes.pop()
            current.nodes.update(nodes)
        if current is top:
            outside.append(card)
    return circuits, top, outside


def read_config(path):
    data = tomllib.loads(path.read_text())
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in read_config(ROOT / name).items():
            if isinstance(value, list):
                data[key] = data.get(key, []) + value
            elif isinstance(value, dict):
                data[key] = {**value, **data.get(key, {})}
    return data


def config_cells(data):
    """{cell: (layout, schematic)} as the configuration gives them, an empty string where it gives none."""
    library = data.get("library", {})
    cells = {cell: (library.get("layout", ""), library.get("schematic", "")) for cell in library.get("cells", [])}
    for entry in data.get("cell", []):
        layout, schematic = cells.get(entry["name"], (library.get("layout", ""), library.get("schematic", "")))
        cells[entry["name"]] = (entry.get("layout", layout), entry.get("schematic", schematic))
    return {cell: (layout.format(cell=cell), schematic.format(cell=cell)) for cell, (layout, schematic) in cells.items()}


class Extractions:
    """signoff extract, run once a layout for the session."""

    def __init__(self, folder):
        self.folder, self.done = folder, {}

    def __call__(self, config, layouts):
        wanted = [cell for cell, layout in layouts.items() if (cell, layout) not in self.done]
        if wanted:
            run = self.folder / f"run{len(self.done)}"
            command = ["signoff", "extract", shown(config), *wanted, "-j", "2", "--to", str(run / "cells"), "--out", str(run / "log")]
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            said = (done.stdout + done.stderr).strip().splitlines()[-15:]
            if done.returncode:
                pytest.fail(f"{' '.join(command[:3 + len(wanted)])} failed:\n" + "\n".join(said))
            for cell in wanted:
                path = run / "cells" / f"{cell}.spice"
                if not path.exists():
                    pytest.fail(f"signoff extract wrote no {path.name}:\n" + "\n".join(said))
                source = f"the extracted {cell} (signoff extract {shown(config)} {cell})"
                self.done[(cell, layouts[cell])] = parse(path, source)[0][cell]
        return {cell: self.done[(cell, layout)] for cell, layout in layouts.items()}


def why_missing(parts, cell, circuits, flat, device):
    """Why the path names nothing inside cell, or None where it does."""
    circuit = circuits[cell]
    if cell in flat:
        # signoff turns xdut.x1.n into xdut.x1_n once the cell is extracted
        name = "_".join(parts)
        if device:
            return f"devices of {circuit.source} are renumbered"
        if name in circuit.ports:
            return f"{name} is a port of {cell}, which ngspice names by the net outside"
        return None if name in circuit.nodes else f"no net {name} in {circuit.source}"
    if len(parts) == 1:
        if device:
            return None if parts[0] in circuit.devices else f"no device {parts[0]} in {cell} of {circuit.source}"
        if parts[0] in circuit.ports:
            return f"{parts[0]} is a port of {cell}, which ngspice names by the net outside"
        return None if parts[0] in circuit.nodes else f"no net {parts[0]} in {cell} of {circuit.source}"
    inner = circuit.instances.get(parts[0])
    if inner is None:
        return f"no instance {parts[0]} in {cell} of {circuit.source}"
    if inner not in circuits:
        return None if device else f"{parts[0]} in {cell} is the kit's {inner}, whose nets are not the project's"
    return why_missing(parts[1:], inner, circuits, flat, device)


def probe_problems(deck, config=None, extractions=None):
    """Probes of the deck that name no inner net of the netlist simulated for their cell."""
    circuits, top, outside = parse(deck)
    data = read_config(config) if config else {}
    cells = config_cells(data)
    for cell, (_, schematic) in cells.items():
        if schematic:
            circuits[cell] = parse(ROOT / schematic)[0][cell]
    layouts = {cell: layout for cell, (layout, _) in cells.items() if layout}
    if layouts:
        circuits.update(extractions(config, layouts))

    used = {name: cell for name, cell in top.instances.items() if cell in circuits}
    if not used:
        return [f"{shown(deck)}: instantiates no cell of its own at top level"]

    problems = []
    for card in outside:
        for prefix, path in PROBE.findall(card):
            parts = path.split(".")[1:] if prefix == "@" else path.split(".")
            if parts[0] in used:
                reason = why_missing(parts[1:], used[parts[0]], circuits, set(layouts), bool(prefix))
            elif parts[0].startswith("x") and parts[0] not in top.instances:
                reason = "no such instance at top level"
            else:
                continue
            if reason:
                problems.append(f"{shown(deck)}: {prefix}{path}: {reason}")
    return sorted(set(problems))


def benches():
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        for bench in read_config(config).get("bench", []):
            if "deck" in bench:
                yield pytest.param(config, ROOT / bench["deck"], id=f"{config.stem}-{bench['name']}")


@pytest.fixture(scope="session")
def extractions(tmp_path_factory):
    return Extractions(tmp_path_factory.mktemp("extracted"))


@pytest.mark.parametrize("config, deck", list(benches()))
def test_probed_nets_exist(config, deck, extractions):
    problems = probe_problems(deck, config, extractions)
    assert not problems, "\n".join(problems)


def test_missing_net_is_reported():
    problems = probe_problems(CASES / "probe_missing.sp")
    assert problems == [
        "tests/cases/probe_missing.sp: xdut.outp: outp is a port of lvds_tx, which ngspice names by the net outside",
        "tests/cases/probe_missing.sp: xdut.xbridge.nowhere: no net nowhere in lvds_bridge of netlist/lvds_bridge.spice",
    ]
