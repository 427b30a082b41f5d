"""Characteristics tables and curves of the datasheet, from a signoff run and the dc sweeps.

python3 -m lvds_tx.datasheet SIGNOFF_RUN SWEEPS DOC_FOLDER
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from lvds import prbs, raw  # noqa: E402

from . import corners, eye, model, post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_low")
BLOCKS = ("lvds_bias", "lvds_bridge", "lvds_decap", "lvds_divider", "lvds_ota", "lvds_predriver")
FIGURE = {"figsize": (7.5, 3.0), "dpi": 100}

# label, row (or row|condition, or (bench, figure) of the model bench), unit, conditions, bench, source
CHARACTERISTICS = [
    ("Differential output", "vdiff", "mV", "magnitude, each data state", "dc", "extracted"),
    ("Static common mode", "vcm_static", "V", "each static data state, no trim", "dc", "extracted"),
    ("Static common mode, mismatch", "vcm_static_mismatch", "V", "30 fixed-seed samples a corner", "dc", "extracted"),
    ("Common-mode ripple, peak-to-peak", "vcm_ripple", "mV", "PRBS7, 1 Gb/s, 2 pF trace", "prbs", "extracted"),
    ("Eye height", "eye_height", "mV", "PRBS7, 1 Gb/s, 2 pF trace", "prbs", "extracted"),
    ("Eye height", "eye_height_1g5", "mV", "PRBS7, 1.5 Gb/s, 2 pF trace", "prbs", "extracted"),
    ("Bit errors", "prbs7_corners", "", "PRBS7, 1 Gb/s, eye centre", "prbs", "extracted"),
    ("Supply power", "supply_power", "mW", "PRBS7, 1 Gb/s", "prbs", "extracted"),
    ("Loop phase margin", "loop_phase_margin|ctrace=0", "deg", "bare pad, worse data state", "stab", "extracted"),
    ("Loop phase margin", "loop_phase_margin|ctrace=5e-12", "deg", "5 pF trace, worse data state", "stab", "extracted"),
    ("Overshoot after a 10 mV VREF step", "vref_step_overshoot|ctrace=0", "%", "bare pad", "vref_step", "extracted"),
    ("Overshoot after a 10 mV VREF step", "vref_step_overshoot|ctrace=5e-12", "%", "5 pF trace", "vref_step", "extracted"),
    ("Common-mode settling after EN", "enable_settle", "ns", "to 25 mV, 2 pF trace", "enable", "extracted"),
    ("Supply current, disabled", "idle_current", "µA", "EN low, less IBIAS", "enable", "extracted"),
    ("VDD − VCTRL, disabled", "vctrl_disabled", "mV", "EN low", "enable", "extracted"),
    ("Switch-gate crossing error", "crossing_rising_data", "VDD", "rising DATA", "crossing", "extracted"),
    ("Switch-gate crossing error", "crossing_falling_data", "VDD", "falling DATA", "crossing", "extracted"),
    ("Switch-gate skew", "skew_rising_data", "ps", "rising DATA", "crossing", "extracted"),
    ("Switch-gate skew", "skew_falling_data", "ps", "falling DATA", "crossing", "extracted"),
    ("Common-mode step at one edge", "vcm_step_rising_data", "mV", "rising DATA, within 15 ns", "kick", "extracted"),
    ("Common-mode step at one edge", "vcm_step_falling_data", "mV", "falling DATA, within 15 ns", "kick", "extracted"),
    ("Top-source saturation margin", "mpt_saturation", "mV", "worse data state", "dc", "extracted"),
    ("Tail saturation margin", "tail_saturation", "mV", "smaller of tail and cascode", "dc", "extracted"),
    ("Common-mode ripple with the package", "package_vcm_ripple", "mV", "1 nH and 0.2 Ω a rail, PRBS7", "package", "extracted"),
    ("Eye height with the package", "package_eye", "mV", "1 nH and 0.2 Ω a rail, PRBS7", "package", "extracted"),
    ("VDD − VSS on the die with the package", "package_die_supply", "mV", "peak-to-peak, PRBS7", "package", "extracted"),
    ("Eye height, model", ("model", "model_eye_mv"), "mV", "PRBS7, 1 Gb/s, 2 pF trace", "model", "model"),
    ("Model eye error", ("model", "eye_error_mv"), "mV", "model less transistors, magnitude", "model", "model"),
    ("Common-mode ripple, model", ("model", "model_ripple_mv"), "mV", "PRBS7, 1 Gb/s, 2 pF trace", "model", "model"),
    ("Model ripple error", ("model", "ripple_error_mv"), "mV", "model less transistors, magnitude", "model", "model"),
    ("Eye height, PRBS15", ("model", "prbs15_eye_mv"), "mV", "1 Gb/s, 2 pF trace", "model", "model"),
    ("Common-mode ripple, PRBS15", ("model", "prbs15_ripple_mv"), "mV", "1 Gb/s, 2 pF trace", "model", "model"),
    ("Static common mode, model", ("model", "model_vcm_v"), "V", "data high and low mean", "model", "model"),
    ("Random jitter, estimate from .noise", ("model", "random_jitter_fs"), "fs rms", "600 kHz to 1 GHz", "model", "model"),
]

# label, row, conditions; unit and bench come from the row in the configuration
SWITCHING = [
    ("Transition time, 20 to 80 %", "transition_time", "1 Gb/s, slower edge of each direction"),
    ("Transition time, 20 to 80 %", "transition_time_1g5", "1.5 Gb/s, slower edge of each direction"),
    ("Propagation delay", "propagation_delay", "DATA at VDD/2 to output crossing, t_PLH and t_PHL"),
    ("Pulse skew", "pulse_skew", "|t_PHL − t_PLH|"),
    ("Deterministic jitter, peak-to-peak", "deterministic_jitter", "PRBS7, 1 Gb/s, against the bit grid"),
    ("Change of VOD between data states", "vod_change", "magnitude"),
    ("Change of VOS between data states", "vos_change", "magnitude"),
]

FAULTS = [
    ("Short-circuit supply current", "short_circuit_current", "one output held at 0 V"),
    ("Short-circuit current, outputs shorted", "short_circuit_differential", "OUTP shorted to OUTN"),
    ("Supply current during a short, peak-to-peak", "short_supply_steady", "last 150 ns of each short, data static"),
    ("Recovery after a short", "short_recovery", "OUTP, the high output (data high), held at 0 V and released, VCM within 25 mV"),
    ("Current limit replica ratio", "limit_replica_ratio", "replica over reference, normal operation"),
    ("Output current, disabled", "disabled_output_current", "EN low, output held at 0 V or VDD"),
]

CONFIGURATION = Path("signoff/lvds_tx.toml")

# model parameters printed by the model bench, for the parameter table
PARAMETERS = [
    ("R_P", "load in parallel with the divider", "parallel_resistance_ohm", "Ω"),
    ("V_S", "swing, data high", "swing_high_mv", "mV"),
    ("R_ON,P / R_ON,N", "switch resistance, PMOS and NMOS", ("switch_resistance_p_ohm", "switch_resistance_n_ohm"), "Ω"),
    ("C_X", "extracted capacitance at each output pin", "output_capacitance_pf", "pF"),
    ("tau_O", "differential output time constant", "output_time_constant_ps", "ps"),
    ("q_E peak", "charge on the outputs after one edge, rising and falling", ("charge_rise_peak_fc", "charge_fall_peak_fc"), "fC"),
    ("f_1 / f_2", "loop poles of the two-pole fit", ("loop_pole_low_hz", "loop_pole_high_hz"), "Hz"),
    ("sigma_V", "differential output noise, 600 kHz to 1 GHz", "output_noise_uv", "µV rms"),
    ("S", "slope of VOUTP − VOUTN at its crossing", "edge_slope_v_per_ns", "V/ns"),
]


class DatasheetError(ValueError):
    """A run that the datasheet cannot be made from."""


def read_values(path):
    """{row: [(corner, condition, value)]} from a signoff values.csv."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no values file, run make test first")
    rows = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable record {record}") from None
            corner, _, condition = record["where"].partition(" ")
            rows.setdefault(record["row"], []).append((corner, condition, value))
    return rows


def configured_rows(path):
    """{row: its [[spec]] table} from a configuration and the files it includes."""
    rows, pending, seen = {}, [Path(path)], set()
    while pending:
        current = pending.pop()
        if current in seen:
            continue
        seen.add(current)
        if not current.is_file():
            raise DatasheetError(f"{current}: no configuration")
        try:
            data = tomllib.loads(current.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{current}: {error}") from None
        included = data.get("include", [])
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def logged(path):
    """Every 'name = number' that a run printed, as {name: [values]}."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no log")
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(errors="replace")):
        found.setdefault(name, []).append(float(value))
    return found


def spread(entries):
    """(least, typical, greatest, where least, where greatest) over the corners and samples.
    Typical is the mean of the nominal tt values."""
    if not entries:
        raise DatasheetError("no values to spread")
    by_place = {f"{corner} {condition}".strip() + f" #{index}": value
                for index, (corner, condition, value) in enumerate(entries)}
    low_place, low = corners.worst(by_place, "min")
    high_place, high = corners.worst(by_place, "max")
    nominal = [value for corner, condition, value in entries if corner == "tt" and "sample" not in condition]
    typical = sum(nominal) / len(nominal) if nominal else float("nan")
    return low, typical, high, low_place.split(" #")[0], high_place.split(" #")[0]


def model_figures(run):
    """{corner: {figure: value}} from the model bench's log at each corner."""
    figures = {}
    for corner in CORNERS:
        found = logged(run / "spec" / "model" / corner / "command.log")
        figures[corner] = {name: values[-1] for name, values in found.items()}
    return figures


def number(value, unit=""):
    if value != value:
        return "–"
    magnitude = abs(value)
    if unit == "V":
        return f"{value:.4f}"
    if unit == "VDD":
        return f"{value:.3f}"
    if magnitude >= 1e4:
        return f"{value:.3g}"
    if magnitude >= 10 or magnitude == 0:
        return f"{value:.1f}" if value != int(value) or magnitude >= 10 else f"{value:.0f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    if magnitude >= 0.01:
        return f"{value:.3f}"
    return f"{value:.1e}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


HEADER = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Min / max at", "Bench, source"]


def row_values(values, key):
    row, _, only = key.partition("|")
    if row not in values:
        raise DatasheetError(f"the run has no row {row}")
    entries = [entry for entry in values[row] if not only or entry[1] == only]
    if not entries:
        raise DatasheetError(f"the run has no value of {row} at {only}")
    return entries


def line(label, condition, entries, unit, bench, source):
    low, typical, high, low_place, high_place = spread(entries)
    shared = {entry[1] for entry in entries}
    if len(shared) == 1 and shared != {""}:
        common = f" {next(iter(shared))}"
        low_place, high_place = low_place.replace(common, ""), high_place.replace(common, "")
    return [label, condition, number(low, unit), number(typical, unit), number(high, unit), unit,
            f"{low_place} / {high_place}", f"{bench}, {source}"]


def characteristics(values, models):
    rows = []
    for label, key, unit, condition, bench, source in CHARACTERISTICS:
        if isinstance(key, tuple):
            entries = [(corner, "", models[corner][key[1]]) for corner in CORNERS]
        else:
            entries = row_values(values, key)
        rows.append(line(label, condition, entries, unit, bench, source))
    return table(HEADER, rows)


def configured_table(values, configuration, listed):
    """A characteristics table of own rows, with the unit and bench of each taken from the configuration."""
    rows = []
    for label, row, condition in listed:
        if row not in configuration:
            raise DatasheetError(f"the configuration has no row {row}")
        spec = configuration[row]
        bench, dot, _ = spec.get("figure", "").partition(".")
        if not dot:
            raise DatasheetError(f"row {row} has no figure of the form bench.name")
        unit = spec.get("unit", "").replace("uA", "µA")
        rows.append(line(label, condition, row_values(values, row), unit, bench, "extracted"))
    return table(HEADER, rows)


def parameter_table(models):
    rows = []
    for symbol, meaning, names, unit in PARAMETERS:
        cells = []
        for corner in CORNERS:
            figures = models[corner]
            if isinstance(names, tuple):
                cells.append(" / ".join(number(figures[name]) for name in names))
            else:
                cells.append(number(figures[names]))
        rows.append([symbol, meaning, *cells, unit])
    return table(["Symbol", "Meaning", *CORNERS, "Unit"], rows)


def areas(run):
    rows, total = [], 0.0
    for block in BLOCKS:
        report = run.parent / block / "report.json"
        if not report.is_file():
            raise DatasheetError(f"{report}: no report of the block's own signoff run")
        figures = json.loads(report.read_text()).get("figures", {})
        area = figures.get(f"{block}.area_um2")
        if not isinstance(area, (int, float)):
            raise DatasheetError(f"{report}: no area of {block}")
        total += area
        rows.append([block, number(area)])
    rows.append(["total of the drawn blocks", number(total)])
    report = run.parent / "lvds_tx_macro" / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: no report of the macro's own signoff run")
    area = json.loads(report.read_text()).get("figures", {}).get("lvds_tx.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError(f"{report}: no area of lvds_tx")
    rows.append(["lvds_tx macro, wiring and pins included", number(area)])
    return table(["Block", "Area (µm²)"], rows)


# curves

def eye_plot(run, values, target):
    worst, _ = corners.worst({corner: value for corner, condition, value in values["eye_height"]}, "min")
    figure, axes = plt.subplots(1, 2, sharey=True, **FIGURE)
    for axis, corner in zip(axes, ("tt", worst)):
        _, time, outp, outn, period, result, start, _ = post.prbs_run(run / "spec" / "prbs" / corner)
        shift = result.centre - period
        for index in range(len(prbs.measured()[1]) - 2):
            begin = start + index * period + shift
            window = (time >= begin) & (time <= begin + 2 * period)
            axis.plot((time[window] - begin) * 1e12, 1e3 * (outp - outn)[window], color="tab:blue", linewidth=0.4, alpha=0.5)
        axis.set_title(f"{corner}: {1e3 * result.height:.0f} mV")
        axis.set_xlabel("time in two bits (ps)")
    axes[0].set_ylabel("VOUTP − VOUTN (mV)")
    save(figure, target)


def common_mode_plot(run, target):
    folder = run / "spec" / "prbs" / "tt"
    _, time, outp, outn, period, _, start, stop = post.prbs_run(folder)
    parameters = model.load(run / "spec" / "model" / "tt" / "model_parameters.json")
    first, judged = prbs.measured()
    predicted = model.predict(parameters, prbs.stream(), first, judged, period)
    inside = (time >= start) & (time <= stop)
    vcm = (outp + outn) / 2
    offset = np.mean(vcm[inside])
    shown = (predicted.time >= start) & (predicted.time <= stop)
    model_vcm = predicted.common_mode[shown]
    figure, axis = plt.subplots(**FIGURE)
    axis.plot(time[inside] * 1e9, 1e3 * (vcm[inside] - offset), color="tab:orange", linewidth=0.6,
              label=f"transistors, {1e3 * eye.ripple(time, vcm, start, stop):.1f} mV p-p")
    axis.plot(predicted.time[shown] * 1e9, 1e3 * (model_vcm - np.mean(model_vcm)), color="black", linewidth=0.5,
              label=f"model, {1e3 * predicted.ripple:.1f} mV p-p")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel(f"VCM − {offset:.4f} V (mV)")
    axis.legend(loc="upper right", fontsize=8)
    save(figure, target)


def loop_plot(run, target):
    figure, (gain, phase) = plt.subplots(1, 2, **FIGURE)
    for label, folder in (("0 pF", "tt_ctrace_0"), ("5 pF", "tt_ctrace_5e-12")):
        for state, style in (("high", "-"), ("low", ":")):
            path = run / "spec" / "stab" / folder / f"loop_{state}.txt"
            if not path.is_file():
                raise DatasheetError(f"{path}: no loop gain data")
            data = np.loadtxt(path)
            gain.semilogx(data[:, 0], data[:, 1], style, linewidth=0.8, label=f"{label}, data {state}")
            phase.semilogx(data[:, 0], data[:, 3], style, linewidth=0.8, label=f"{label}, data {state}")
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_xlabel("frequency (Hz)")
    gain.set_ylabel("loop gain (dB)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylabel("loop phase (deg)")
    gain.legend(fontsize=7)
    save(figure, target)


def enable_plot(run, values, target):
    worst, _ = corners.worst({corner: value for corner, condition, value in values["enable_settle"]}, "max")
    figure, axis = plt.subplots(**FIGURE)
    for corner in dict.fromkeys(("tt", worst)):
        waves = raw.read(run / "spec" / "enable" / corner / "enable.raw")
        time = post.vector(waves, "time")
        vcm = (post.vector(waves, "v(outp)") + post.vector(waves, "v(outn)")) / 2
        axis.plot(time * 1e9, vcm, linewidth=0.8, label=corner)
    axis.axhspan(1.175, 1.225, color="grey", alpha=0.2, label="1.2 V ± 25 mV")
    axis.set_xlim(0, 500)
    axis.set_xlabel("time (ns), EN rises at 50 ns")
    axis.set_ylabel("(VOUTP + VOUTN)/2 (V)")
    axis.legend(fontsize=8)
    save(figure, target)


def sweep(folder, parameter):
    rows = read_values(folder / "spec" / "values.csv")
    points = {}
    for row in ("vdiff", "vcm_static"):
        for corner, condition, value in rows[row]:
            match = re.search(rf"\b{parameter}=(\S+)", condition)
            if not match:
                raise DatasheetError(f"{folder}: a {row} value without {parameter}: {condition!r}")
            points.setdefault(row, {}).setdefault(float(match.group(1)), []).append(value)
    return points


def supply_temperature_plot(sweeps, target):
    figure, axes = plt.subplots(1, 2, **FIGURE)
    for axis, (parameter, label) in zip(axes, (("vdd", "VDD (V), 27 °C"), ("temp", "temperature (°C), 1.8 V"))):
        points = sweep(sweeps / parameter, parameter)
        right = axis.twinx()
        x = sorted(points["vdiff"])
        axis.plot(x, [np.mean(points["vdiff"][value]) for value in x], "o-", color="tab:blue")
        right.plot(x, [1e3 * np.mean(points["vcm_static"][value]) for value in x], "s--", color="tab:orange")
        axis.ticklabel_format(useOffset=False)
        right.ticklabel_format(useOffset=False)
        axis.set_xlabel(label)
        axis.set_ylabel("|VDIFF| (mV)", color="tab:blue")
        right.set_ylabel("VCM (mV)", color="tab:orange")
    save(figure, target)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target}")


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, sweeps, doc = (Path(argument) for argument in argv)
    try:
        values = read_values(run / "spec" / "values.csv")
        configuration = configured_rows(CONFIGURATION)
        models = model_figures(run)
        text = "\n\n".join([
            ".. generated by python3 -m lvds_tx.datasheet from the signoff run of signoff/lvds_tx.toml; do not edit",
            "Electrical characteristics\n--------------------------",
            characteristics(values, models),
            "Switching characteristics\n-------------------------",
            configured_table(values, configuration, SWITCHING),
            "Driver faults and disabled state\n--------------------------------",
            configured_table(values, configuration, FAULTS),
            "Model parameters\n----------------",
            parameter_table(models),
            "Block areas\n-----------",
            areas(run),
        ]) + "\n"
        (doc / "characteristics.rst").write_text(text)
        print(f"wrote {doc / 'characteristics.rst'}")
        eye_plot(run, values, doc / "eye.png")
        common_mode_plot(run, doc / "common_mode.png")
        loop_plot(run, doc / "loop.png")
        enable_plot(run, values, doc / "enable.png")
        supply_temperature_plot(sweeps, doc / "supply_temperature.png")
    except (DatasheetError, eye.MeasureError, raw.RawError, model.ParameterError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
