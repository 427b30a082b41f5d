"""Corner headers and an ngspice runner shared by the sizing sweeps."""

import argparse
import csv
import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "tables"

# the three corners of the locked limits file
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "passives": "nom"},
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "passives": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 105, "passives": "low"},
    # crossings that the ranges allow but the signoff corners omit
    "ss_hot": {"process": "ss", "vdd": 1.71, "temp": 105, "passives": "high"},
    "ff_hot_low": {"process": "ff", "vdd": 1.71, "temp": 105, "passives": "low"},
}

DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "polarity": 1},
    "nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "polarity": 1},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "polarity": -1},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "polarity": -1},
}


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SystemExit(f"no model library at {path}")
    return path


def model_lines(corner):
    """The kit's section for the corner, with the passive corner swapped in as signoff does."""
    path = library()
    spec = CORNERS[corner]
    lines = list(_section(path, spec["process"]))
    if spec["passives"] != "nom":
        swap = spec["passives"]
        lines = [line.replace("res_nom", f"res_{swap}").replace("cap_nom", f"cap_{swap}")
                 .replace("res_typical__cap_typical", f"res_{swap}__cap_{swap}") for line in lines]
    return lines


def _section(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner):
    spec = CORNERS[corner]
    return "\n".join(model_lines(corner) + [f".temp {spec['temp']}", f".param vdd={spec['vdd']}"]) + "\n"


def diffusion(width, fingers=1):
    """ad, as, pd and ps for a device of total width and finger count, 0.29 um diffusion each side."""
    extent = 0.29
    area = width * extent
    perimeter = 2 * (width + fingers * extent)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def run(deck, folder=None):
    """Run a deck in batch mode on one thread. Raises on any error line or a non-zero exit."""
    folder = Path(folder or tempfile.mkdtemp(prefix="sizing-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    bad = [line for line in log.split("\n") if re.match(r"\s*(Error|error:|Fatal)", line)]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:3] or done.returncode}")
    return folder, log


def write_table(name, columns, rows):
    path = BUILD / name
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    return path


def build_all(function, jobs):
    """Run function on each job, a few at a time, as --jobs asks."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    BUILD.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(args.jobs) as pool:
        for path in pool.map(lambda job: function(*job), jobs):
            print(f"wrote {path.relative_to(ROOT)}")
