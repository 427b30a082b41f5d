"""Command bench of the model: block runs at one corner, the model, and the transistor PRBS7 run.

Run by signoff once for each corner from the project root: python3 -m lvds_tx.model_bench
"""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from lvds import prbs, raw

from . import eye, model, post

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
NETLIST = ROOT / "netlist"
TOP = NETLIST / "lvds_tx.spice"
CELLS = ("lvds_bias", "lvds_bridge", "lvds_decap", "lvds_divider", "lvds_ota", "lvds_predriver")

# the prbs bench's load and rate (bench/fixture.spice, bench/prbs.sp)
LOAD_RESISTANCE = 100.0
PAD_CAPACITANCE = 1e-12
TRACE_CAPACITANCE = 2e-12
RATE = 1e9

# single data edges of bench/kick.sp, at the middle of the DATA source's 100 ps edge
FALLING_EDGE = 200.05e-9
RISING_EDGE = 230.05e-9
CHARGE_WINDOW = 2e-9
CHARGE_STEP = 10e-12

REFERENCE_VOLTAGE = 1.2
DECKS = ("bridge", "divider", "output_cap", "ota", "crossing", "kick", "stab", "noise", "dc", "prbs")
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
FAILED = re.compile(r"(?im)^.*(\berror\b|timestep too small|singular matrix|failed).*$")


class BenchError(RuntimeError):
    """A run or a figure that the model cannot take."""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def top_level():
    """lvds_tx's own subcircuit, without the includes of its blocks."""
    return "".join(line for line in TOP.read_text().splitlines(keepends=True)
                   if not line.lower().startswith(".include"))


def holds_macro(netlist):
    """Whether signoff's cells hold the extracted lvds_tx, which is then simulated in place of the top level."""
    path = Path(netlist)
    return path.is_file() and re.search(r"(?im)^\.subckt\s+lvds_tx\s", path.read_text(errors="replace")) is not None


def flat_probes(text):
    """Probes into the blocks of the extracted macro, whose inner nets are flattened (xdut.xbridge.top is xdut.xbridge_top)."""
    return re.sub(r"(?i)(?<![\w.])(xdut\.x\w+)\.", r"\1_", text)


def expand(deck, header, netlist, vdd):
    """The deck with signoff's models and cells in place of the project's includes."""
    lines = deck.read_text().splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    macro = holds_macro(netlist)
    for line in lines[1:]:
        match = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if line.strip().lower() == ".end":
            continue
        if not match:
            body.append(flat_probes(line) if macro else line)
            continue
        target = (deck.parent / match.group(1)).resolve()
        if target == TOP.resolve():
            if not macro:
                body.append(top_level())
        elif target.parent == NETLIST.resolve() and target.stem in CELLS:
            continue
        elif target.parent == BENCH.resolve() and target.is_file():
            body.append(target.read_text())
        else:
            raise BenchError(f"{deck}: cannot place the include {match.group(1)}")
    # signoff's corner supply wins over a deck's own default
    body += [f".param vdd={vdd}", ".end", ""]
    return "\n".join(body)


def simulate(name, env):
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(expand(BENCH / f"{name}.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                          env["SIGNOFF_VDD"]))
    (folder / ".spiceinit").write_text(SPICEINIT)
    start = time.perf_counter()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve())})
    seconds = time.perf_counter() - start
    text = (folder / "run.log").read_text(errors="replace")
    failed = FAILED.search(text)
    if result.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit status {result.returncode}"
        raise BenchError(f"{name} run failed: {reason}; see {folder / 'run.log'}")
    return folder, seconds


def pair(folder, name):
    values = post.logged_all(folder, name)
    if len(values) != 2:
        raise BenchError(f"{folder.name} printed {len(values)} values of {name}, one for each data state is needed")
    return values


def edge_waves(folder):
    """Common-mode excursion after each single data edge, and the slower differential slope
    at the zero crossing."""
    waves = raw.read(folder / "kick.raw")
    times = post.vector(waves, "time")
    outp, outn = post.vector(waves, "v(outp)"), post.vector(waves, "v(outn)")
    vcm, vdiff = (outp + outn) / 2, outp - outn
    charges, slopes = {}, []
    for label, edge in (("fall", FALLING_EDGE), ("rise", RISING_EDGE)):
        if times[0] > edge - 1e-9 or times[-1] < edge + CHARGE_WINDOW:
            raise BenchError(f"the kick run ends before the {label}ing edge's window")
        before = np.interp(edge - 1e-9, times, vcm)
        offsets = np.arange(int(round(CHARGE_WINDOW / CHARGE_STEP)) + 1) * CHARGE_STEP
        charges[label] = np.interp(edge + offsets, times, vcm) - before
        inside = (times > edge) & (times < edge + CHARGE_WINDOW)
        sign = np.sign(vdiff[inside])
        crossings = np.flatnonzero(sign[1:] != sign[:-1])
        if len(crossings) != 1:
            raise BenchError(f"VOUTP - VOUTN crosses zero {len(crossings)} times after the {label}ing edge")
        index = np.flatnonzero(inside)[crossings[0]]
        slopes.append(abs(vdiff[index + 1] - vdiff[index]) / (times[index + 1] - times[index]))
    return charges, min(slopes)


def characterise(env):
    folders, seconds = {}, {}
    for name in DECKS:
        folders[name], seconds[name] = simulate(name, env)

    currents = pair(folders["bridge"], "bridge_ma")
    drops_p = pair(folders["bridge"], "mp_drop_mv")
    drops_n = pair(folders["bridge"], "mn_drop_mv")
    crossing = folders["crossing"]
    charges, slope = edge_waves(folders["kick"])
    pin_capacitance = post.logged(folders["output_cap"], "cside_pf") * 1e-12
    load = PAD_CAPACITANCE + TRACE_CAPACITANCE + pin_capacitance
    values = {
        "bridge_current_high": currents[0] * 1e-3,
        "bridge_current_low": currents[1] * 1e-3,
        "switch_drop_p": min(drops_p) * 1e-3,
        "switch_drop_n": min(drops_n) * 1e-3,
        "divider_resistance": post.logged(folders["divider"], "differential_kohm") * 1e3,
        "load_resistance": LOAD_RESISTANCE,
        "pad_capacitance": PAD_CAPACITANCE,
        "trace_capacitance": TRACE_CAPACITANCE,
        "output_capacitance": pin_capacitance,
        "gate_edge": post.logged(crossing, "gate_edge_mean_ps") * 1e-12,
        "skew_rise": post.logged(crossing, "skew_rise_ps") * 1e-12,
        "skew_fall": post.logged(crossing, "skew_fall_ps") * 1e-12,
        "delay_rise": post.logged(crossing, "delay_rise_ps") * 1e-12,
        "delay_fall": post.logged(crossing, "delay_fall_ps") * 1e-12,
        "loop_gain": 10 ** (post.logged(folders["stab"], "loop_gain_db") / 20),
        "unity_gain_frequency": post.logged(folders["stab"], "ugf_hz"),
        "phase_margin": post.logged(folders["stab"], "pm_deg"),
        "output_noise": post.logged(folders["noise"], "output_noise_uv") * 1e-6,
        "edge_slope": slope,
        "charge_step": CHARGE_STEP,
        "reference_voltage": REFERENCE_VOLTAGE,
        "control_voltage": sum(pair(folders["bridge"], "vctrl_v")) / 2,
        "balanced_voltage": post.logged(folders["ota"], "mirror_v"),
        "amplifier_gain": 10 ** (post.logged(folders["ota"], "ota_gain_db") / 20),
        "charge_rise": [float(value) for value in 2 * load * charges["rise"]],
        "charge_fall": [float(value) for value in 2 * load * charges["fall"]],
    }
    return values, folders, seconds


def times(folder):
    """The model's PRBS15 time against the transistor PRBS7 run's, from one model bench run."""
    path = Path(folder) / "model_times.json"
    try:
        recorded = json.loads(path.read_text())
        transistor, predicted = float(recorded["transistor_prbs7_s"]), float(recorded["model_prbs15_s"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1
    short, long = len(prbs.stream(7)), len(prbs.stream(15))
    print(f"transistor PRBS7, {short} bits in ngspice: {transistor:.1f} s")
    print(f"model PRBS15, {long} bits: {predicted:.2f} s")
    print(f"time ratio {transistor / predicted:.0f} for {long / short:.0f} times as many bits")
    return 0


def main(argv=()):
    if len(argv) == 2 and argv[0] == "times":
        return times(argv[1])
    if argv:
        print("usage: python3 -m lvds_tx.model_bench [times FOLDER]", file=sys.stderr)
        return 2
    try:
        env = environment()
        values, folders, seconds = characterise(env)
        folder = Path(env["SIGNOFF_DIR"])
        model.save(folder / "model_parameters.json", values)
        parameters = model.load(folder / "model_parameters.json")

        period = 1 / RATE
        first, judged = prbs.measured(7)
        short = model.predict(parameters, prbs.stream(7), first, judged, period)
        start = time.perf_counter()
        first15, judged15 = prbs.measured(15)
        long = model.predict(parameters, prbs.stream(15), first15, judged15, period)
        model_seconds = time.perf_counter() - start
        transistor = post.prbs_figures(folders["prbs"])
        transistor_vcm = pair(folders["dc"], "vcm_v")
        transistor_bot = pair(folders["dc"], "bot_v")
    except (BenchError, model.ParameterError, eye.MeasureError, raw.RawError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    (folder / "model_times.json").write_text(json.dumps(
        {"transistor_prbs7_s": seconds["prbs"], "model_prbs15_s": model_seconds}, indent=1))
    omega_1, omega_2 = model.loop_poles(parameters)
    vcm = model.static_common_mode(parameters)
    top, bottom = model.top_and_bottom(parameters, vcm)
    transistor_mean = sum(transistor_vcm) / 2
    figures = {
        "model_eye_mv": short.eye_height * 1e3,
        "transistor_eye_mv": transistor["eye_mv"],
        "eye_error_mv": abs(short.eye_height * 1e3 - transistor["eye_mv"]),
        "model_ripple_mv": short.ripple * 1e3,
        "transistor_ripple_mv": transistor["vcm_ripple_mv"],
        "ripple_error_mv": abs(short.ripple * 1e3 - transistor["vcm_ripple_mv"]),
        "model_bit_errors": short.errors,
        "model_vcm_v": vcm,
        "transistor_vcm_v": transistor_mean,
        "vcm_error_mv": abs(vcm - transistor_mean) * 1e3,
        "model_top_v": top,
        "model_bot_v": bottom,
        "transistor_bot_v": transistor_bot[0],
        "prbs15_eye_mv": long.eye_height * 1e3,
        "prbs15_ripple_mv": long.ripple * 1e3,
        "prbs15_bit_errors": long.errors,
        "random_jitter_fs": model.random_jitter(parameters) * 1e15,
        "output_noise_uv": parameters.output_noise * 1e6,
        "edge_slope_v_per_ns": parameters.edge_slope * 1e-9,
        "parallel_resistance_ohm": model.parallel_resistance(parameters),
        "swing_high_mv": model.swing(parameters, 1) * 1e3,
        "swing_low_mv": model.swing(parameters, 0) * 1e3,
        "switch_resistance_p_ohm": parameters.switch_drop_p / parameters.bridge_current_high,
        "switch_resistance_n_ohm": parameters.switch_drop_n / parameters.bridge_current_high,
        "output_capacitance_pf": parameters.output_capacitance * 1e12,
        "output_time_constant_ps": model.time_constant(parameters) * 1e12,
        "charge_rise_peak_fc": max(parameters.charge_rise, key=abs) * 1e15,
        "charge_fall_peak_fc": max(parameters.charge_fall, key=abs) * 1e15,
        "loop_pole_low_hz": omega_1 / (2 * np.pi),
        "loop_pole_high_hz": omega_2 / (2 * np.pi),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
