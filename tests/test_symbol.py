"""The xschem symbol of the macro against the ports of netlist/lvds_tx.spice."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SYMBOL = ROOT / "xschem" / "lvds_tx.sym"
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "EN": "in", "DATA": "in", "VREF": "in", "IBIAS": "in", "OUTP": "out", "OUTN": "out"}


def ports():
    line = re.search(r"(?im)^\.subckt\s+lvds_tx\s+(.*)$", (ROOT / "netlist" / "lvds_tx.spice").read_text())
    return line[1].split()


def pins(symbol_text):
    """{name: (direction, x, y)} of the pin boxes, at their centres."""
    found = {}
    for x1, y1, x2, y2, attributes in re.findall(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}", symbol_text):
        values = dict(re.findall(r"(\w+)=(\S+)", attributes))
        found[values.get("name")] = (values.get("dir"), (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
    return found


def pin_problems(symbol_text):
    drawn, problems = pins(symbol_text), []
    for port in ports():
        if port not in drawn:
            problems.append(f"pin {port} is missing")
            continue
        direction, x, y = drawn[port]
        if direction != DIRECTIONS.get(port):
            problems.append(f"pin {port} has dir={direction}, not {DIRECTIONS.get(port)}")
        side = {"in": x < 0, "out": x > 0}.get(direction, y < 0 if port == "VDD" else y > 0)
        if not side:
            problems.append(f"pin {port} is on the wrong side at ({x:g}, {y:g})")
    problems += [f"pin {name} is no port of lvds_tx" for name in drawn if name not in ports()]
    if len(drawn) != len(ports()):
        problems.append(f"{len(drawn)} pins for {len(ports())} ports")
    return problems


def netlist(library, folder):
    """The spice netlist that xschem writes for the placed symbol, found in library."""
    if not shutil.which("xschem"):
        pytest.fail("xschem is not on PATH")
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--tcl", f'set XSCHEM_LIBRARY_PATH "{library}:$XSCHEM_LIBRARY_PATH"',
               "-o", str(folder), "-N", "lvds_tx_symbol.spice", str(CASES / "lvds_tx_symbol.sch")]
    # xschem writes its own start-up file into HOME, so keep it in the test's folder
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, env={**os.environ, "HOME": str(folder)})
    written = folder / "lvds_tx_symbol.spice"
    assert done.returncode == 0 and written.exists(), f"xschem failed ({done.returncode}):\n{done.stdout}{done.stderr}"
    return written.read_text()


def instance_problems(netlist_text):
    expected = [f"tx_{port.lower()}" for port in ports()]
    lines = re.findall(r"(?im)^xdut\s.*$", netlist_text)
    if len(lines) != 1:
        return [f"{len(lines)} instance lines for xdut in the netlist"]
    words = lines[0].lower().split()
    problems = [f"{net} ({port}) is not on the instance" for port, net in zip(ports(), expected) if net not in words]
    if words[-1] != "lvds_tx":
        problems.append(f"the instance calls {words[-1]}, not lvds_tx")
    if words[1:-1] != expected:
        problems.append(f"nodes {' '.join(words[1:-1])}, not {' '.join(expected)}")
    return problems


def symbol_copy(folder, removed):
    """The symbol as committed, or with one pin box taken out."""
    text = SYMBOL.read_text()
    if removed:
        text = re.sub(rf"(?m)^B 5 .*\{{name={removed} .*\n", "", text)
        (folder / "lvds_tx.sym").write_text(text)
    return text, folder if removed else SYMBOL.parent


@pytest.mark.parametrize("removed", [None, "EN"], ids=["intact", "without_EN"])
def test_pins_match_ports(tmp_path, removed):
    text, _ = symbol_copy(tmp_path, removed)
    problems = pin_problems(text)
    if removed:
        assert f"pin {removed} is missing" in problems
    else:
        assert not problems, "\n".join(problems)


@pytest.mark.parametrize("removed", [None, "EN"], ids=["intact", "without_EN"])
def test_netlist_follows_port_order(tmp_path, removed):
    _, library = symbol_copy(tmp_path, removed)
    output = tmp_path / "netlist"
    output.mkdir()
    problems = instance_problems(netlist(library, output))
    if removed:
        assert f"tx_{removed.lower()} ({removed}) is not on the instance" in problems
    else:
        assert not problems, "\n".join(problems)
