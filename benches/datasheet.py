#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from one sign-off run of signoff/lpf.toml and from the model filter."""

import argparse
import importlib.util
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import modelfit  # noqa: E402
import pbmeas as meas  # noqa: E402


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = _load("crossings", ROOT / "benches" / "crossings.py")
model_bench = _load("model_run", ROOT / "benches" / "model" / "run.py")

CONFIG = "signoff/lpf.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
SUPPLIES = (1.71, 1.8, 1.89)
TEMPERATURES = (-40, 27, 85)
CODES = range(32)
DOC = ROOT / "doc" / "datasheet.md"
WORK = ROOT / "build" / "datasheet"
OSDI = ROOT / "build" / "models"
MODEL_BENCH_DECK = ROOT / "benches" / "model" / "lpf_va.sp"
LAYOUT_PICTURE = ROOT / "doc" / "pb_gm_layout.png"
MODEL_CORNERS = ROOT / "models" / "corners"

# model values as the datasheet prints them: name, label, scale
MODEL_VALUES = (
    ("g", "G (uS)", 1e6), ("tau", "tau (ps)", 1e12), ("plateau", "Current plateau I_p (uA)", 1e6),
    ("cubic", "Cubic term c_3", 1.0), ("quintic", "Quintic term c_5", 1.0),
    ("go", "g_o per side (uS)", 1e6), ("co", "C_o per side (fF)", 1e15), ("ci", "C_i per side (fF)", 1e15),
    ("k", "K (uS)", 1e6), ("c0_n1", "C_0 node 1 (pF)", 1e12), ("cu_n1", "C_u node 1 (fF)", 1e15),
    ("ron_n1", "R_on node 1 (Ohm)", 1.0), ("c0_n2", "C_0 node 2 (pF)", 1e12),
    ("cu_n2", "C_u node 2 (fF)", 1e15), ("ron_n2", "R_on node 2 (Ohm)", 1.0),
    ("idd", "Supply current (mA)", 1e3),
)
PLOT_LIMIT_BYTES = 150_000

# model tone records as in the hd3 bench: 1 us to settle, a 1 us window, 1 ns steps, reltol 1e-4
TONE_HZ = 2e6
TONE_VPP = 0.3
SETTLE = 1e-6
WINDOW = 1e-6
STEP = 1e-9
AMPLITUDES_VPP = tuple(round(0.1 + 0.05 * index, 3) for index in range(11))
FREQUENCIES_HZ = (1e6, 2e6, 3e6, 4e6, 5e6)
AMPLITUDE_TOLERANCE = 0.1

# transistor points beside the model's HD3 against amplitude, from the hd3 bench at its largest amplitude
LARGE_VPP = 0.6
LARGE_AT = "outpp=600m"
LARGE_RUN = WORK / "hd3_600mvpp"

# the code-load bench's departures in mV: pins high through power-up, then pins low
CODE_LOAD_FIGURES = ("n1_code0_mv", "out_code0_mv", "n1_code31_mv", "out_code31_mv",
                     "low_n1_code31_mv", "low_out_code31_mv")

# cross-checks between the script's own readings and what the benches printed
MODEL_FC_TOLERANCE = 5e-4
TUNE_FC_TOLERANCE = 1e-4
NOISE_TOLERANCE = 0.01
OFFSET_TOLERANCE_MV = 1e-3
CODE_LOAD_TOLERANCE_MV = 1e-3

# the tuner's sign-off run
TUNE_CONFIG = "signoff/tune.toml"
LOOP_SAMPLES = 30
# the loop's mismatch samples run at tt only; at ss_cold, with mismatch, the loop was seen to leave the
# cutoff under the window, a case that no sign-off row runs, so the budget states it in words
SLOW_MISMATCH = "at ss_cold, with mismatch, failing (the cutoff was seen under 9.5 MHz)"
# the tuner's analog part has no power-down, and the power bench leaves it out
TUNER_POWER = ("The tuner's analog part has no power-down and stays biased after done. Its supply current is not "
               "in the filter's power figure, and with it a filter draws more than the 6 mW of the specification's "
               "power row at tt.")
# (N, clock in MHz) for each reference that the controller accepts: a run takes 5 (N + 3) cycles
REFERENCES = ((2, 20), (4, 40), (8, 80))
# the error budget's lines in %, as planned, each way
BUDGET = (("Quantization, threshold half a step low", 1.1),
          ("Master offset left after chopping", 0.3),
          ("Comparator offset, 3 sigma, referred to alpha V_i", 1.0),
          ("G of the master against the filter's cells, 3 sigma", 1.0),
          ("C_m against the filter over the codes", 0.5),
          ("Master departures over the corners", 1.0))

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
PASSIVES = {"high": "high", "low": "low", None: "nominal"}

# the source line of lpf_va.sp, and the same source with the tone of the hd3 bench
SOURCE_LINES = {
    "vsigp sigp 0 dc 0.9 ac 0.5": "vsigp sigp 0 dc 0.9 ac 0.5 sin(0.9 {amp} {freq})",
    "vsign sign 0 dc 0.9 ac 0.5 180": "vsign sign 0 dc 0.9 ac 0.5 180 sin(0.9 {-amp} {freq})",
}


class DatasheetError(Exception):
    pass


def number_text(value):
    return f"{value:g}"


def where_text(corner, at=()):
    """A run's name in spec/values.csv, such as 'tt temp=27 vdd=1.71'."""
    return " ".join([corner] + [f"{key}={number_text(value)}" for key, value in at])


def where_folder(corner, at=()):
    """A run's folder under spec/BENCH, such as 'tt_temp_27_vdd_1.71'."""
    return "_".join([corner] + [f"{key}_{number_text(value)}" for key, value in at])


def sample_folder(corner, sample):
    return f"{corner}_sample_{sample}"


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: value {text}")
    return value


# configuration

def read_config(path=CONFIG, root=ROOT):
    """Corners by name and rows by name, from the configuration and its includes."""
    try:
        tables = crossings.load_config(path, root)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    corners, rows = {}, {}
    for table in tables:
        for corner in table.get("corner", []):
            corners[corner["name"]] = corner
        for row in table.get("spec", []):
            rows[row["name"]] = row
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise DatasheetError(f"{path} has no corner {', '.join(missing)}")
    return corners, rows


# run folders

class Runs:
    """One whole sign-off run, or several single-bench runs merged, each with its own spec folder."""

    def __init__(self, folders):
        # absolute, because the model runs in a folder of its own and includes files from these
        self.folders = [pathlib.Path(folder).resolve() for folder in folders]
        if not self.folders:
            raise DatasheetError("no run folder given")
        for folder in self.folders:
            if not (folder / "spec").is_dir():
                raise DatasheetError(f"{folder} has no spec folder, so it is not a signoff run or sim folder")
        self.read = {}
        self.values = {}
        for folder in self.folders:
            path = folder / "spec" / "values.csv"
            if not path.is_file():
                raise DatasheetError(f"{path} is missing")
            try:
                rows = crossings.read_values(path)
            except crossings.ReadError as error:
                raise DatasheetError(str(error)) from None
            for row, entries in rows.items():
                for where, value, unit in entries:
                    owner, values = self.values.setdefault((row, where), (folder, []))
                    if owner != folder:
                        raise DatasheetError(f"row {row} at {where} is in both {owner} and {folder}")
                    values.append((value, unit))

    def names(self):
        return ", ".join(str(folder) for folder in self.folders)

    def all_values(self, row, where, unit):
        if (row, where) not in self.values:
            raise DatasheetError(f"spec/values.csv has no row {row} at {where} (in {self.names()})")
        folder, values = self.values[(row, where)]
        for _, found in values:
            if found != unit:
                raise DatasheetError(f"row {row} at {where} is in {found}, {unit} expected")
        return [value for value, _ in values]

    def value(self, row, where, unit):
        values = self.all_values(row, where, unit)
        if len(values) != 1:
            raise DatasheetError(f"row {row} at {where} has {len(values)} values, one expected")
        return values[0]

    def folder(self, bench, where):
        found = [folder / "spec" / bench / where for folder in self.folders
                 if (folder / "spec" / bench / where).is_dir()]
        if not found:
            raise DatasheetError(f"no run folder spec/{bench}/{where} in {self.names()}")
        if len(found) > 1:
            raise DatasheetError(f"spec/{bench}/{where} is in more than one run: {', '.join(map(str, found))}")
        self.read[(bench, where)] = found[0]
        return found[0]

    def file(self, bench, where, name):
        path = self.folder(bench, where) / name
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        return path

    def figure(self, bench, where, name, log="post.log"):
        return printed_figure(self.file(bench, where, log), name)

    def kinds(self):
        """Each folder's report.json (a whole run) or None (signoff sim)."""
        reports = []
        for folder in self.folders:
            path = folder / "report.json"
            if not path.is_file():
                reports.append(None)
                continue
            try:
                report = json.loads(path.read_text())
            except (OSError, json.JSONDecodeError) as error:
                raise DatasheetError(f"{path}: {error}") from None
            if report.get("name") != "lpf" or "verdict" not in report:
                raise DatasheetError(f"{path} is not the report of a run of {CONFIG}")
            reports.append(report)
        return reports

    def cells(self):
        """Each cell's netlist ('extracted' or 'schematic') over the filter's bench folders read so far."""
        found = {}
        for (bench, where), folder in self.read.items():
            sources = cell_sources(folder / "cells.spice")
            if "pb_gm" not in sources:
                raise DatasheetError(f"{folder / 'cells.spice'} holds no pb_gm")
            for cell, source in sources.items():
                # the model bench also characterises a schematic pb_cmfb of its own, so only its pb_gm counts
                if bench == "model" and cell != "pb_gm":
                    continue
                found.setdefault(cell, {}).setdefault(source, []).append(f"{bench}/{where}")
        for cell, sources in found.items():
            if len(sources) > 1:
                detail = "; ".join(f"{source} in {', '.join(places[:3])}" for source, places in sources.items())
                raise DatasheetError(f"the runs mix netlists of {cell}: {detail}")
        return {cell: next(iter(sources)) for cell, sources in found.items()}


def cell_sources(path):
    """'extracted' or 'schematic' for every subcircuit of a run's cells.spice, from the line above it."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    sources = {}
    previous = ""
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            sources[fields[1]] = "extracted" if "extracted" in previous else "schematic"
        if line.strip():
            previous = line
    return sources


def printed_figure(path, name):
    """The value printed as 'name = number' in a log; printed twice, both must agree."""
    pattern = re.compile(rf"{re.escape(name)}\s*=\s*(\S+)")
    found = set()
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line.strip())
        if match:
            found.add(parse_number(match.group(1), f"{path} {name}"))
    if not found:
        raise DatasheetError(f"{path} prints no {name}")
    if len(found) > 1:
        raise DatasheetError(f"{path} prints {name} as {', '.join(map(number_text, sorted(found)))}")
    return found.pop()


# model bench's records

def read_model_table(path):
    """Transistor and model cutoffs in Hz and the model's error in %, by code."""
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    header = ["code", "fc_transistors_hz", "fc_model_hz", "error_pct"]
    if not lines or lines[0].split(",") != header:
        raise DatasheetError(f"{path}: header is not {','.join(header)}")
    table = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, {len(header)} expected")
        code = parse_number(fields[0], f"{path} line {number}")
        if code != int(code) or int(code) not in CODES or int(code) in table:
            raise DatasheetError(f"{path} line {number}: code {fields[0]}")
        table[int(code)] = [parse_number(field, f"{path} line {number}") for field in fields[1:]]
    missing = [str(code) for code in CODES if code not in table]
    if missing:
        raise DatasheetError(f"{path} has no code {', '.join(missing)}")
    return {
        "transistors": np.array([table[code][0] for code in CODES]),
        "model": np.array([table[code][1] for code in CODES]),
        "error_pct": np.array([table[code][2] for code in CODES]),
    }


def read_model_values(path):
    """The .param lines that the model bench wrote for pb_lpf_model."""
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        match = re.fullmatch(r"\.param\s+(\w+)=(\S+)", line.strip(), re.IGNORECASE)
        if not match:
            raise DatasheetError(f"{path} line {number}: '{line.strip()}' is not a .param line")
        if match.group(1) in values:
            raise DatasheetError(f"{path} line {number}: {match.group(1)} given twice")
        values[match.group(1)] = parse_number(match.group(2), f"{path} line {number}")
    missing = [name for name, _, _ in MODEL_VALUES if name not in values]
    if missing:
        raise DatasheetError(f"{path}: no value for {', '.join(missing)}")
    return values


def write_model_corner(corner, run_name, folder=MODEL_CORNERS):
    """One corner's values for users of pb_lpf_model, copied from the model bench's run."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{corner['name']}.spice"
    lines = [f"* pb_lpf_model values at {corner['name']}, generated by benches/datasheet.py from the model",
             f"* bench of run \"{run_name}\". Do not edit; run make datasheet again."]
    lines += [f".param {name}={value:.8g}" for name, value in corner["model_values"].items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_code(path):
    try:
        params = meas.read_params(path)
        code = meas.param_values(params, "code", 1)[0]
    except meas.MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if code != int(code) or int(code) not in CODES:
        raise DatasheetError(f"{path}: code {number_text(code)} is not a 5-bit code")
    return int(code)


def header_conditions(path):
    """Temperature and supply that a run's PDK header sets."""
    text = path.read_text()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE)
    if not temp or not vdd:
        raise DatasheetError(f"{path} sets no .temp or no vdd")
    return parse_number(temp.group(1), f"{path} .temp"), parse_number(vdd.group(1), f"{path} vdd")


# measurements on the records

def integrated_rms(freq, density):
    """RMS of a noise density in V/sqrt(Hz), taken as a power law between neighbouring points."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(freq) < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise meas.MeasureError("noise frequencies are not positive and increasing")
    if np.any(power <= 0):
        raise meas.MeasureError("noise density is not positive")
    ratio = freq[1:] / freq[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    parts = np.where(flat, power[:-1] * freq[:-1] * np.log(ratio),
                     power[:-1] * freq[:-1] * (ratio**safe - 1) / safe)
    return float(math.sqrt(parts.sum()))


def offset_statistics(samples):
    """Mean, sample sigma and the two 3-sigma bounds about the mean, in the samples' unit."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 2:
        raise meas.MeasureError(f"{len(samples)} offset samples, at least 2 needed")
    mean = float(samples.mean())
    sigma = float(samples.std(ddof=1))
    low, high = mean - 3 * sigma, mean + 3 * sigma
    worst = high if abs(high) >= abs(low) else low
    return {"mean": mean, "sigma": sigma, "low": low, "high": high, "worst": worst}


# model filter records by ngspice

def tone_points():
    """(frequency, output Vpp) of every tone record: the amplitude sweep at 2 MHz, then the frequencies."""
    points = [(TONE_HZ, amplitude) for amplitude in AMPLITUDES_VPP]
    points += [(freq, TONE_VPP) for freq in FREQUENCIES_HZ if freq != TONE_HZ]
    return points


def model_deck(corner, model_folder, code, points, osdi=OSDI):
    """Deck of the model filter with lpf_va.sp's source, load and trim pins: response, then tones."""
    bench = MODEL_BENCH_DECK.read_text()
    if ".control" not in bench:
        raise DatasheetError(f"{MODEL_BENCH_DECK} has no control block")
    lines = bench.split(".control")[0].splitlines()
    for old, new in SOURCE_LINES.items():
        hits = [index for index, line in enumerate(lines) if line.strip() == old]
        if len(hits) != 1:
            raise DatasheetError(f"{MODEL_BENCH_DECK} does not hold the line '{old}' exactly once")
        lines[hits[0]] = new
    circuit = "\n".join(lines).replace("$RUN", str(model_folder)).replace("$ROOT", str(ROOT))

    control = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"pre_osdi {osdi / 'pb_gm_va.osdi'} {osdi / 'pb_capbank_va.osdi'}",
        f"alterparam code={code}",
        "reset",
        "save outp outn sigp sign",
        "ac dec 100 10k 100meg",
        "let h = (v(outp)-v(outn))/(v(sigp)-v(sign))",
        "wrdata response.dat h",
        "destroy all",
    ]
    # Gear integration, because the bank's switch time constant (about 57 ps) is far below the step
    # and the trapezoidal rule leaves such a state ringing. At ss_cold, code 0, where the array's
    # inner nodes carry no current, the transient stalled. Gear gives the same HD3 at tt within
    # 0.001 dB.
    for index, (freq, vpp) in enumerate(points):
        control += [
            "",
            f"* tone {index}: {freq / 1e6:g} MHz, {vpp * 1e3:g} mVpp at the output",
            f"alterparam freq={freq:g}",
            "alterparam amp=0",
            "reset",
            "save outp outn sigp sign",
            f"ac lin 1 {freq:g} {freq:g}",
            f"let value = {vpp / 4:g} / mag((v(outp)-v(outn))/(v(sigp)-v(sign)))",
            "set amp = $&value",
            "alterparam amp=$amp",
            "reset",
            "option reltol=1e-4 method=gear",
            "save outp outn",
            f"tran {STEP:g} {SETTLE + WINDOW:g} 0 {STEP:g}",
            "let vout = v(outp) - v(outn)",
            f"wrdata tone_{index:02d}.dat vout",
            "destroy all",
        ]
    control += [".endc", "", ".end", ""]

    title = [f"pleatbiquad datasheet: model filter at {corner}, code {code}",
             f".include {model_folder / 'header.spice'}",
             ".param amp=0 freq=2meg"]
    return "\n".join(title) + "\n" + circuit + "\n" + "\n".join(control)


def run_model(corner, model_folder, code, points, work, osdi=OSDI):
    """Runs the model deck in work; returns the response (freq, h) and each tone's (hd3_dbc, vpp)."""
    for module in ("pb_gm_va", "pb_capbank_va"):
        library = osdi / f"{module}.osdi"
        source = ROOT / "models" / f"{module}.va"
        if not library.is_file():
            raise DatasheetError(f"{library} is missing (make models)")
        if source.stat().st_mtime > library.stat().st_mtime:
            raise DatasheetError(f"{library} is older than {source} (make models)")
    for name in ("header.spice", "model_params.spice"):
        if not (model_folder / name).is_file():
            raise DatasheetError(f"{model_folder / name} is missing")

    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*.dat"):
        old.unlink()
    (work / ".spiceinit").write_text(model_bench.SPICEINIT)
    deck = work / "model.sp"
    deck.write_text(model_deck(corner, model_folder, code, points, osdi))
    meas.ngspice(work, deck)

    freq, data = meas.read_wrdata(work / "response.dat", ["h"])
    tones = []
    for index, (tone_freq, vpp) in enumerate(points):
        time, record = meas.read_wrdata(work / f"tone_{index:02d}.dat", ["vout"])
        level, measured = meas.hd3(time, record["vout"], tone_freq, WINDOW)
        if abs(measured / vpp - 1) > AMPLITUDE_TOLERANCE:
            raise DatasheetError(f"model at {corner}: {measured * 1e3:.4g} mVpp at the output where "
                                 f"{vpp * 1e3:.4g} mVpp was set ({tone_freq / 1e6:g} MHz)")
        tones.append((level, measured))
    return freq, data["h"], tones


# one corner

def read_benches(runs, corner, conditions, rows):
    """Every figure of one corner that its bench runs hold."""
    figures = {"name": corner, "model_folder": runs.folder("model", corner)}
    figures["model_values"] = read_model_values(runs.file("model", corner, "model_params.spice"))
    figures["vdd"] = conditions["vdd"]
    figures["curve_err_pct"] = runs.figure("model", corner, "curve_err_pct", "command.log")

    # trim codes of the benches that search
    figures["code"] = read_code(runs.file("model", corner, "lpf_code.txt"))
    codes = {"model": figures["code"],
             "tune": read_code(runs.file("tune", corner, "tune.par")),
             "hd3": int(runs.figure("hd3", corner, "code", "run.log")),
             "noise": int(runs.figure("noise", corner, "code", "run.log"))}
    if len(set(codes.values())) != 1:
        found = ", ".join(f"{bench} {code}" for bench, code in codes.items())
        raise DatasheetError(f"the trim searches at {corner} disagree ({found}), so the runs come from "
                             f"different netlists")

    temp, vdd = header_conditions(runs.file("model", corner, "header.spice"))
    if not (math.isclose(temp, conditions["temp"]) and math.isclose(vdd, conditions["vdd"])):
        raise DatasheetError(f"the model run at {corner} has {number_text(temp)} C and {number_text(vdd)} V, "
                             f"the corner {number_text(conditions['temp'])} C and "
                             f"{number_text(conditions['vdd'])} V")

    # cutoff against code
    figures["table"] = read_model_table(runs.file("model", corner, "model_table.csv"))
    figures["model_error"] = modelfit.worst_error(figures["table"]["error_pct"])
    figures["step_pct"] = runs.value("trim_step", corner, "%")

    # cutoff after trim and against temperature, code held
    figures["cutoff"] = [runs.value("cutoff", where_text(corner, (("temp", 27), ("vdd", supply))), "MHz")
                         for supply in SUPPLIES]
    figures["temperature"] = []
    for temp in TEMPERATURES:
        at = (("temp", temp),) if temp != 27 else (("temp", 27), ("vdd", conditions["vdd"]))
        figures["temperature"].append(runs.figure("tune", where_folder(corner, at), "fc_mhz"))
    figures["drift"] = [runs.value("drift", where_text(corner, (("temp", temp),)), "%") for temp in (-40, 85)]

    # both ends of the trim range at each temperature
    figures["reach"] = [(runs.value("reach_code0", where_text(corner, (("temp", temp),)), "MHz"),
                         runs.value("reach_code31", where_text(corner, (("temp", temp),)), "MHz"))
                        for temp in TEMPERATURES]

    # first code loads after power-up, pins high and, printed beside them, pins low
    figures["code_load"] = runs.value("code_load", corner, "mV")
    figures["code_loads"] = {name: runs.figure("codeload", corner, name) for name in CODE_LOAD_FIGURES}
    worst = max(abs(figures["code_loads"][name]) for name in CODE_LOAD_FIGURES if not name.startswith("low_"))
    if abs(worst - figures["code_load"]) > CODE_LOAD_TOLERANCE_MV:
        raise DatasheetError(f"codeload at {corner}: the loads give {worst:.4g} mV at worst, the row "
                             f"{figures['code_load']:.4g} mV")

    # transistor response at the corner's own temperature and supply
    freq, data = meas.read_wrdata(runs.file("tune", corner, "tune_run.dat"), ["h"])
    figures["response"] = (freq, data["h"])
    fc = meas.cutoff(freq, data["h"]) / 1e6
    printed = runs.figure("tune", corner, "fc_mhz")
    if abs(fc / printed - 1) > TUNE_FC_TOLERANCE:
        raise DatasheetError(f"tune at {corner}: tune_run.dat has its cutoff at {fc:.6g} MHz, the bench "
                             f"printed {printed:.6g}")
    figures["fc_transistors"] = fc
    figures["gain"] = runs.value("gain", corner, "dB")
    figures["peaking"] = runs.figure("tune", corner, "peaking_db")

    # noise
    figures["noise"] = runs.value("noise", corner, "uV")
    freq, data = meas.read_wrdata(runs.file("noise", corner, "noise_density.dat"), ["onoise_spectrum"])
    density = np.abs(data["onoise_spectrum"])
    rms = 1e6 * integrated_rms(freq, density)
    if abs(rms / figures["noise"] - 1) > NOISE_TOLERANCE:
        raise DatasheetError(f"noise at {corner}: the density integrates to {rms:.4g} uV, the bench printed "
                             f"{figures['noise']:.4g}")
    figures["noise_density"] = (freq, density)

    # distortion and common mode with the tone
    figures["hd3"] = runs.value("hd3", corner, "dBc")
    figures["output_cm"] = runs.value("output_cm", corner, "V")
    figures["node1_cm"] = runs.figure("hd3", corner, "n1_cm_v")

    # offset over the mismatch samples
    count = int(rows["offset"].get("samples", 0))
    if count < 2:
        raise DatasheetError("the offset row has no mismatch samples")
    samples = [runs.figure("offset", sample_folder(corner, sample), "vos_mv") for sample in range(1, count + 1)]
    statistics = offset_statistics(samples)
    judged = sorted(runs.all_values("offset", f"{corner}, 3sigma of {count} samples", "mV"))
    if len(judged) != 2 or any(abs(a - b) > OFFSET_TOLERANCE_MV
                               for a, b in zip(judged, (statistics["low"], statistics["high"]))):
        raise DatasheetError(f"offset at {corner}: the samples give {statistics['low']:.4g} to "
                             f"{statistics['high']:.4g} mV, spec/values.csv {', '.join(map(number_text, judged))}")
    statistics["count"] = count
    figures["offset"] = statistics

    # power, where the specification gives it
    power_corners = rows["power"].get("corners", list(CORNERS))
    figures["power"] = runs.value("power", corner, "mW") if corner in power_corners else None
    return figures


def add_model_records(figures, work, osdi=OSDI):
    """The model's response and tone records at the corner's trimmed code, checked against the model bench."""
    corner = figures["name"]
    points = tone_points()
    freq, response, tones = run_model(corner, figures["model_folder"], figures["code"], points, work, osdi)
    model_fc = meas.cutoff(freq, response)
    bench_fc = figures["table"]["model"][figures["code"]]
    if abs(model_fc / bench_fc - 1) > MODEL_FC_TOLERANCE:
        raise DatasheetError(f"model at {corner}: this run has its cutoff at {model_fc / 1e6:.6g} MHz, "
                             f"the model bench's at {bench_fc / 1e6:.6g} MHz")
    figures["model_response"] = (freq, response)
    figures["model_fc"] = model_fc / 1e6
    figures["model_gain"] = meas.at_frequency(freq, meas.db(response), 1e6)
    figures["model_amplitude"] = tones[:len(AMPLITUDES_VPP)]
    figures["model_frequency"] = [tones[points.index((freq_hz, TONE_VPP))] for freq_hz in FREQUENCIES_HZ]
    figures["model_hd3"] = tones[points.index((TONE_HZ, TONE_VPP))][0]
    figures["model_large_hd3"] = tones[points.index((TONE_HZ, LARGE_VPP))][0]
    figures["amplitude_error"] = max(abs(measured / vpp - 1) for (_, vpp), (_, measured) in zip(points, tones))
    return figures


# transistor points at 600 mVpp

def large_signal_command(folder):
    return ["signoff", "sim", CONFIG, "hd3", "--corner", ",".join(CORNERS), "--at", LARGE_AT,
            "--out", str(folder)]


def run_large_signal(folder=LARGE_RUN):
    """The hd3 bench at 600 mVpp at every corner, by signoff sim into its own folder."""
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.parent / f"{folder.name}.log"
    with open(log, "w") as handle:
        try:
            done = subprocess.run(large_signal_command(folder), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise DatasheetError(f"signoff sim of the hd3 bench at {LARGE_AT} does not start: {error}") from None
    # signoff sim exits with 1 when a row is missed, as the hd3 rows are at this amplitude, so only a
    # larger code fails here; a run that gave no figure fails when its figures are read.
    if done.returncode not in (0, 1):
        raise DatasheetError(f"signoff sim of the hd3 bench at {LARGE_AT} exits with {done.returncode}, see {log}")
    return folder


def read_large_signal(folder, corner, code, source):
    """HD3 of the transistor filter at 600 mVpp at one corner, from a signoff sim run of the hd3 bench."""
    where = folder / "spec" / "hd3" / f"{corner}_{LARGE_AT.replace('=', '_')}"
    if not where.is_dir():
        raise DatasheetError(f"no run folder {where} for the transistor point at {LARGE_AT}")
    for name in ("post.log", "run.log"):
        if not (where / name).is_file():
            raise DatasheetError(f"{where / name} is missing")
    level = printed_figure(where / "post.log", "hd3_dbc")
    vpp = printed_figure(where / "post.log", "out_vpp")
    if abs(vpp / LARGE_VPP - 1) > AMPLITUDE_TOLERANCE:
        raise DatasheetError(f"{where}: the hd3 bench gave {vpp * 1e3:.4g} mVpp where {LARGE_VPP * 1e3:g} mVpp "
                             f"was wanted")
    run_code = printed_figure(where / "run.log", "code")
    if run_code != code:
        raise DatasheetError(f"{where}: trim code {number_text(run_code)} against {code} in the sign-off run at "
                             f"{corner}, so the runs come from different netlists")
    found = cell_sources(where / "cells.spice").get("pb_gm")
    if found != source:
        raise DatasheetError(f"{where}: pb_gm is {found or 'missing'} there and {source} in the sign-off run")
    return {"hd3": level, "vpp": vpp, "folder": where}


# plots

def new_plot(title, run_name):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.set_title(f"{title}\nrun \"{run_name}\"", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.tick_params(labelsize=8)
    return figure, axes


def save_plot(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, more than {PLOT_LIMIT_BYTES}")
    return path


def response_difference_db(model_freq, model_response, freq, response):
    """Model gain less the transistor gain in dB, at the transistor sweep's frequencies."""
    inside = (freq >= model_freq[0]) & (freq <= model_freq[-1])
    if not inside.any():
        raise meas.MeasureError("the model and transistor sweeps do not overlap")
    model_db = np.interp(np.log10(freq[inside]), np.log10(model_freq), meas.db(model_response))
    return freq[inside], model_db - meas.db(response[inside])


def plot_response(corners, source, run_name, path):
    figure, (axes, lower) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    axes.set_title(f"Response at the trimmed code, model (lines) and {source} (dashed)\nrun \"{run_name}\"",
                   fontsize=9)
    for corner in corners:
        colour = COLOURS[corner["name"]]
        model_freq, model_h = corner["model_response"]
        freq, h = corner["response"]
        axes.semilogx(model_freq, meas.db(model_h), color=colour, linewidth=1.2, label=f"{corner['name']} model")
        axes.semilogx(freq, meas.db(h), color=colour, linewidth=1.2, linestyle="--",
                      label=f"{corner['name']} {source}")
        lower.semilogx(*response_difference_db(model_freq, model_h, freq, h), color=colour, linewidth=1.0)
    axes.set_ylim(-45, 3)
    axes.set_ylabel("Differential gain (dB)", fontsize=8)
    axes.legend(fontsize=7, ncol=2)
    lower.set_xlabel("Frequency (Hz)", fontsize=8)
    lower.set_ylabel(f"Model less\n{source} (dB)", fontsize=7)
    for each in (axes, lower):
        each.grid(True, which="both", linewidth=0.3)
        each.tick_params(labelsize=8)
    return save_plot(figure, path)


def plot_cutoff_code(corners, source, run_name, path):
    figure, axes = new_plot(f"Cutoff against trim code, model (lines) and {source} (points)", run_name)
    for corner in corners:
        colour = COLOURS[corner["name"]]
        table = corner["table"]
        axes.plot(list(CODES), table["model"] / 1e6, color=colour, linewidth=1.2, label=f"{corner['name']} model")
        axes.plot(list(CODES), table["transistors"] / 1e6, color=colour, linestyle="none", marker="o",
                  markersize=3, label=f"{corner['name']} {source}")
        axes.plot([corner["code"]], [table["transistors"][corner["code"]] / 1e6], color=colour,
                  linestyle="none", marker="s", markersize=7, markerfacecolor="none")
    axes.axhline(10, color="grey", linewidth=0.6)
    axes.set_xlabel("Trim code (squares: trimmed code)", fontsize=8)
    axes.set_ylabel("Cutoff (MHz)", fontsize=8)
    axes.legend(fontsize=7, ncol=2)
    return save_plot(figure, path)


def plot_cutoff_temperature(corners, source, run_name, path):
    figure, axes = new_plot(f"Cutoff against temperature, code held ({source})", run_name)
    for corner in corners:
        axes.plot(TEMPERATURES, corner["temperature"], color=COLOURS[corner["name"]], marker="o", markersize=4,
                  linewidth=1.2, label=f"{corner['name']} {source}")
    axes.set_xlabel("Temperature (C)", fontsize=8)
    axes.set_ylabel("Cutoff (MHz)", fontsize=8)
    axes.legend(fontsize=7)
    return save_plot(figure, path)


def plot_noise(corners, source, run_name, path):
    figure, axes = new_plot(f"Differential output noise density ({source})", run_name)
    for corner in corners:
        freq, density = corner["noise_density"]
        axes.loglog(freq, 1e9 * density, color=COLOURS[corner["name"]], linewidth=1.2,
                    label=f"{corner['name']} {source}")
    axes.set_xlabel("Frequency (Hz)", fontsize=8)
    axes.set_ylabel("Noise density (nV/sqrt(Hz))", fontsize=8)
    axes.legend(fontsize=7)
    return save_plot(figure, path)


def plot_hd3(corners, source, run_name, path, against):
    if against == "amplitude":
        title = "HD3 against output amplitude at 2 MHz"
        x_values = [1e3 * amplitude for amplitude in AMPLITUDES_VPP]
        key, point, label = "model_amplitude", 1e3 * TONE_VPP, "Differential output (mVpp)"
    else:
        title = "HD3 against tone frequency at 300 mVpp"
        x_values = [freq / 1e6 for freq in FREQUENCIES_HZ]
        key, point, label = "model_frequency", TONE_HZ / 1e6, "Tone frequency (MHz)"
    figure, axes = new_plot(f"{title}, model (lines) and {source} (points)", run_name)
    for corner in corners:
        colour = COLOURS[corner["name"]]
        axes.plot(x_values, [level for level, _ in corner[key]], color=colour, linewidth=1.2, marker=".",
                  markersize=4, label=f"{corner['name']} model")
        axes.plot([point], [corner["hd3"]], color=colour, linestyle="none", marker="o", markersize=6,
                  label=f"{corner['name']} {source}")
        if against == "amplitude":
            axes.plot([1e3 * LARGE_VPP], [corner["large"]["hd3"]], color=colour, linestyle="none", marker="s",
                      markersize=6, markerfacecolor="none",
                      label=f"{corner['name']} {source}, {1e3 * LARGE_VPP:g} mVpp run")
    axes.set_xlabel(label, fontsize=8)
    axes.set_ylabel("HD3 (dBc)", fontsize=8)
    if against == "amplitude":
        axes.legend(fontsize=6, ncol=3, loc="lower right")
    else:
        axes.legend(fontsize=7, ncol=2)
    return save_plot(figure, path)


# markdown

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def caption(source, run_name):
    return f"*{source}, run \"{run_name}\".*"


def describe_runs(reports, folder_count):
    whole = [report for report in reports if report is not None]
    if len(whole) == 1 and folder_count == 1:
        report = whole[0]
        return (f"The run is one whole `signoff run {CONFIG}` (signoff {report.get('version', 'of unknown version')}), "
                f"which ended SIGNOFF {report['verdict']}.")
    if not whole:
        return (f"The figures come from {folder_count} single-bench runs of `signoff sim {CONFIG}`, merged. "
                f"They are not a sign-off, and no verdict applies to them.")
    return (f"The figures come from {folder_count} run folders merged, {len(whole)} of them whole sign-off runs. "
            f"They are not one sign-off, and no single verdict applies to them.")


def corner_row(corners, label, render):
    return [label] + [render(corner) for corner in corners]


def netlist_text(cells):
    """How the transistor filter was netlisted, in words."""
    extracted = sorted(cell for cell, source in cells.items() if source == "extracted")
    schematic = sorted(cell for cell, source in cells.items() if source == "schematic")
    parts = []
    if extracted:
        drawn = " (drawn with its pb_cmfb in one flat cell)" if "pb_gm" in extracted and "pb_cmfb" not in cells else ""
        names = ", ".join(extracted[:-1]) + " and " + extracted[-1] if len(extracted) > 1 else extracted[0]
        layouts = "their layouts" if len(extracted) > 1 else "its layout"
        parts.append(f"{names}{drawn} extracted by Magic from {layouts} with the wiring "
                     f"capacitance and no wire resistance")
    if schematic:
        loads = " with estimated wire loads" if extracted else ""
        parts.append(f"{', '.join(schematic[:-1]) + ' and ' if len(schematic) > 1 else ''}{schematic[-1]} "
                     f"from {'their schematics' if len(schematic) > 1 else 'its schematic'}{loads}")
    return ", and ".join(parts)


def large_signal_text(large, source):
    """Which run gave the transistor points at 600 mVpp, in words."""
    folder = pathlib.Path(large["folder"]).resolve()
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    command = " ".join(large_signal_command(shown)[:-2])
    made = ("which this script ran when it wrote the datasheet, on the working tree of that moment"
            if large["made"] else "a run given to this script")
    return (f"The transistor points at {1e3 * LARGE_VPP:g} mVpp come from `{command}` in {shown}, {made}, on the "
            f"{source} pb_gm. Its trim codes match the sign-off run's at every corner.")


def write_markdown(path, corners, conditions, rows, run_name, cells, reports, folder_count, plots, large,
                   tuner_lines=()):
    names = [corner["name"] for corner in corners]
    source = cells["pb_gm"]
    measured = source.capitalize()
    power_reason = rows["power"].get("reason", "the specification gives no supply power at this corner")

    def figure(plot, alt):
        return f"![{alt}]({pathlib.Path(os.path.relpath(plot, path.parent)).as_posix()})"

    typical = next(corner for corner in corners if corner["name"] == "tt")["table"]["transistors"]

    text = []
    text.append("# pleatbiquad datasheet")
    kind = "sign-off run" if folder_count == 1 and reports[0] is not None else "runs"
    text.append(f"This file is generated by benches/datasheet.py from the {kind} \"{run_name}\" and from the "
                f"model, so it must not be edited by hand. Run `make datasheet` again instead.")
    text.append("pleatbiquad is a fully differential second-order Butterworth gm-C lowpass in SKY130 with a 10 MHz "
                "cutoff, the channel-select filter of a direct-conversion receiver. Four identical transconductors "
                "(pb_gm) and two 5-bit MIM banks set the response, and a constant-gm bias cell makes every "
                "transconductance follow one over the poly resistance. The output drives the ADC's sampling capacitors "
                "(2 pF per side) directly.")

    text.append("## Pins")
    text.append(table(["Pin", "Direction", "Description"], [
        ["inp, inn", "in", "Differential input, 0.9 V common mode"],
        ["outp, outn", "out", "Differential output into the ADC's sampling capacitors, 0.9 V common mode"],
        ["vcm", "in", "0.9 V common-mode reference, gates only"],
        ["t0 to t4", "in", "Trim code, t4 the most significant bit, 1.8 V CMOS levels. All five are held high "
                           "from the start of the supply ramp until 0.5 us after its end (see Power-up)"],
        ["ibt", "out", "The bias cell's fifth 19.5 uA reference, into the tuning loop's master cell (a diode to vss)"],
        ["vdd, vss", "supply", "1.71 to 1.89 V"],
    ]))

    text.append("## Normal operation")
    text.append(f"The trim code on t4 to t0 switches unit MIM capacitors into both integrating nodes. A higher "
                f"code adds capacitance and lowers the cutoff, from {typical[0] / 1e6:.2f} MHz at code 0 to "
                f"{typical[-1] / 1e6:.2f} MHz at code 31 at tt ({source}). The code is chosen once at 27 C and "
                f"1.8 V, as the one whose cutoff lies nearest 10 MHz, and is then held over temperature and "
                f"supply. Every trimmed bench below makes that same search at its own process before it measures.")
    text.append(table(["Figure"] + names, [
        corner_row(corners, "Trimmed code", lambda c: str(c["code"])),
        corner_row(corners, "Cutoff after trim, 27 C, 1.71 / 1.8 / 1.89 V (MHz)",
                   lambda c: " / ".join(f"{value:.2f}" for value in c["cutoff"])),
        corner_row(corners, "Largest trim step (%)", lambda c: f"{c['step_pct']:.3f}"),
    ]))
    text.append(caption(measured, run_name))
    text.append("The trim range is centred on the spread of process and temperature together, so that a code "
                "chosen at the die's own temperature can always reach the cutoff window. Code 0 gives the highest "
                "cutoff and code 31 the lowest. The reach bench reads both at each corner's process and supply, "
                "at -40, 27 and 85 C.")
    text.append(table(["Figure"] + names, [
        corner_row(corners, f"Cutoff at code 0, {' / '.join(number_text(t) for t in TEMPERATURES)} C (MHz)",
                   lambda c: " / ".join(f"{fc0:.3f}" for fc0, _ in c["reach"])),
        corner_row(corners, f"Cutoff at code 31, {' / '.join(number_text(t) for t in TEMPERATURES)} C (MHz)",
                   lambda c: " / ".join(f"{fc31:.3f}" for _, fc31 in c["reach"])),
    ]))
    text.append(caption(measured, run_name))

    text.append("## Power-up")
    text.append("Each trim unit's bottom plate is switched to vss by its own NMOS switch. A switch that is off "
                "leaves its plate floating, and a floating plate follows its node. If the pins are low while the "
                "filter starts, the plates rise with the nodes to about 0.85 V and keep that charge, and the "
                "first code that closes those switches later dumps it onto the nodes. The trim pins must "
                "therefore all be high from the start of the supply ramp until 0.5 us after its end, with vcm "
                "settling with the supply. Every plate then sits at vss when the first code is applied, and any "
                "later code moves the common mode by only a few millivolts. Releasing the pins at the end of the "
                "ramp is too early, because plates that open while the filter is still starting follow their "
                "node up as well.")
    text.append("The code-load bench ramps the supply in 100 ns with the pins high, applies code 0 at 0.5 us after "
                "the ramp and code 31 100 ns later, and gives the largest departure of each node's common mode "
                "from vcm in the 100 ns after each load. The last two rows hold the pins low through power-up "
                "instead and apply code 31 at the same time, for comparison.")
    loads = [("Node 1 after code 0, pins high (mV)", "n1_code0_mv"),
             ("Output after code 0, pins high (mV)", "out_code0_mv"),
             ("Node 1 after code 31, pins high (mV)", "n1_code31_mv"),
             ("Output after code 31, pins high (mV)", "out_code31_mv"),
             ("Node 1 after code 31, pins low through power-up (mV)", "low_n1_code31_mv"),
             ("Output after code 31, pins low through power-up (mV)", "low_out_code31_mv")]
    text.append(table(["Figure"] + names, [
        corner_row(corners, label, lambda c, name=name: f"{c['code_loads'][name]:+.1f}") for label, name in loads]))
    text.append(caption(measured, run_name))

    text.append("## Sources of the figures")
    text.append(f"Every figure is marked by its source. \"{source.capitalize()}\" figures come from the transistor "
                f"filter in the run's own benches, with {netlist_text(cells)}. "
                "\"Model\" figures come from the Verilog-A model filter (pb_lpf_model) with the values that the "
                "model bench characterised at that corner, the same source, trim pins and ADC load as the benches, "
                "and the corner's own PDK header. The model records are run by this script, because they are too "
                f"long for CI. {describe_runs(reports, folder_count)}")
    text.append(table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                      [[name, conditions[name]["process"], number_text(conditions[name]["vdd"]),
                        number_text(conditions[name]["temp"]), PASSIVES[conditions[name].get("res")]]
                       for name in names]))

    text.append("## Cutoff against code")
    text.append("The model bench runs the model filter and the transistor filter at all 32 codes at the corner's "
                "own temperature and supply. The trimmed code of each corner is marked with an asterisk.")
    text.append(figure(plots["cutoff_code"], "Cutoff against code"))
    header = ["Code"]
    for name in names:
        header += [f"{name} {source} (MHz)", f"{name} model (MHz)"]
    code_rows = []
    for code in CODES:
        row = [str(code)]
        for corner in corners:
            mark = "*" if code == corner["code"] else ""
            row += [f"{corner['table']['transistors'][code] / 1e6:.3f}{mark}",
                    f"{corner['table']['model'][code] / 1e6:.3f}{mark}"]
        code_rows.append(row)
    text.append(table(header, code_rows))
    text.append(caption(f"{measured} and model, both from the model bench", run_name))
    text.append(table(["Figure"] + names, [
        corner_row(corners, "Largest model error over the codes (%)",
                   lambda c: f"{c['model_error'][0]:+.3f} at code {c['model_error'][1]}"),
    ]))
    text.append(caption("Model against " + source, run_name))

    text.append("## Cutoff against temperature")
    text.append("The code found at 27 C and 1.8 V is held while the temperature moves, at the corner's own "
                "supply. The drift is taken against the cutoff at 27 C and the same supply.")
    text.append(figure(plots["cutoff_temperature"], "Cutoff against temperature"))
    text.append(table(["Temperature (C)"] + names,
                      [[number_text(temp)] + [f"{corner['temperature'][index]:.3f}" for corner in corners]
                       for index, temp in enumerate(TEMPERATURES)]
                      + [["Drift at -40 / 85 C (%)"] + [" / ".join(f"{value:+.2f}" for value in corner["drift"])
                                                       for corner in corners]]))
    text.append(caption(f"{measured}, cutoff in MHz", run_name))

    text.append("## Response and passband gain")
    text.append("The response is taken at each corner's own temperature and supply with the trimmed code, "
                "from the tune bench on the transistors and from this script's run of the model.")
    text.append(figure(plots["response"], "Response"))
    text.append(table(["Figure"] + names, [
        corner_row(corners, f"Cutoff, {source} (MHz)", lambda c: f"{c['fc_transistors']:.3f}"),
        corner_row(corners, "Cutoff, model (MHz)", lambda c: f"{c['model_fc']:.3f}"),
        corner_row(corners, f"Passband gain at 1 MHz, {source} (dB)", lambda c: f"{c['gain']:+.3f}"),
        corner_row(corners, "Passband gain at 1 MHz, model (dB)", lambda c: f"{c['model_gain']:+.3f}"),
        corner_row(corners, f"Passband peaking, {source} (dB)", lambda c: f"{c['peaking']:.4f}"),
    ]))
    text.append(caption(f"{measured} and model as marked", run_name))

    text.append("## Noise")
    text.append("The differential output noise is found by .noise from 10 kHz to 100 MHz with the trimmed code, "
                "the source's 500 Ohm per side included.")
    text.append(figure(plots["noise"], "Output noise density"))
    text.append(table(["Figure"] + names, [
        corner_row(corners, "Output noise, 10 kHz to 100 MHz (uVrms)", lambda c: f"{c['noise']:.1f}"),
    ]))
    text.append(caption(measured, run_name))

    text.append("## Distortion")
    text.append("HD3 is the third harmonic of a tone against the tone at the differential output, with the input "
                "amplitude set from the small-signal gain so the output has the wanted peak-to-peak amplitude. "
                "The specification's point is 300 mVpp at 2 MHz, which the hd3 bench measures on the transistors. "
                "The sweeps come from the model. The model's output amplitude came within "
                f"{100 * max(c['amplitude_error'] for c in corners):.1f}% of the wanted amplitude at every point.")
    text.append(f"Each model cell follows the cell's DC curve up to its current plateau. The curvature is fitted "
                f"below three quarters of the plateau, which holds the cells at 300 mVpp, and the whole curve, "
                f"knee included, follows the cell's within {max(c['curve_err_pct'] for c in corners):.2g}% of the "
                f"plateau at every corner. At {1e3 * LARGE_VPP:g} mVpp, the top of the amplitude sweep, the cells run into that "
                f"knee, so the hd3 bench was run there too. The model's curves are meant to hold up to "
                f"{1e3 * LARGE_VPP:g} mVpp. Above it the cells clip, and the model has not been compared with the "
                f"transistors there.")
    text.append(table(["Figure"] + names, [
        corner_row(corners, f"HD3 at 300 mVpp, 2 MHz, {source} (dBc)", lambda c: f"{c['hd3']:.1f}"),
        corner_row(corners, "HD3 at 300 mVpp, 2 MHz, model (dBc)", lambda c: f"{c['model_hd3']:.1f}"),
    ]))
    text.append(caption(f"{measured} and model as marked", run_name))
    text.append(large_signal_text(large, source))
    text.append(table(["Figure"] + names, [
        corner_row(corners, f"HD3 at {1e3 * LARGE_VPP:g} mVpp, 2 MHz, {source} (dBc)",
                   lambda c: f"{c['large']['hd3']:.1f}"),
        corner_row(corners, f"HD3 at {1e3 * LARGE_VPP:g} mVpp, 2 MHz, model (dBc)",
                   lambda c: f"{c['model_large_hd3']:.1f}"),
    ]))
    text.append(f"*{measured} from the hd3 bench's run named above, model with the values of run \"{run_name}\".*")
    text.append(figure(plots["hd3_amplitude"], "HD3 against amplitude"))
    text.append(table(["Output (mVpp)"] + names,
                      [[f"{1e3 * amplitude:g}"] + [f"{corner['model_amplitude'][index][0]:.1f}" for corner in corners]
                       for index, amplitude in enumerate(AMPLITUDES_VPP)]))
    text.append(caption("Model, HD3 in dBc at 2 MHz", run_name))
    text.append(figure(plots["hd3_frequency"], "HD3 against frequency"))
    text.append(table(["Tone (MHz)"] + names,
                      [[f"{freq / 1e6:g}"] + [f"{corner['model_frequency'][index][0]:.1f}" for corner in corners]
                       for index, freq in enumerate(FREQUENCIES_HZ)]))
    text.append(caption("Model, HD3 in dBc at 300 mVpp", run_name))

    text.append("## Offset")
    count = corners[0]["offset"]["count"]
    text.append(f"The differential output offset is taken untrimmed into the sampling load, with the inputs at "
                f"0.9 V, over {count} mismatch samples at each corner. Sigma is the sample standard deviation.")
    text.append(table(["Figure"] + names, [
        corner_row(corners, "Mean (mV)", lambda c: f"{c['offset']['mean']:+.2f}"),
        corner_row(corners, "Sigma (mV)", lambda c: f"{c['offset']['sigma']:.2f}"),
        corner_row(corners, "Mean - 3 sigma / mean + 3 sigma (mV)",
                   lambda c: f"{c['offset']['low']:+.2f} / {c['offset']['high']:+.2f}"),
    ]))
    text.append(caption(measured, run_name))

    text.append("## Output common mode and power")
    text.append("The common mode is averaged over the last 1 us of the hd3 bench's 2 MHz tone at 300 mVpp. The "
                "supply power is the idle power of the whole filter with its bias, without the tuner, which stays "
                "biased after done and adds to it; the power bench measures it at tt, where the specification sets "
                "its limit. The row below it gives the model bench's supply "
                "current (the bias cell's and four times one cell's, at the operating point) times the corner's "
                "supply at every corner.")
    text.append(table(["Figure"] + names, [
        corner_row(corners, "Output common mode (V)", lambda c: f"{c['output_cm']:.3f}"),
        corner_row(corners, "Node 1 common mode (V)", lambda c: f"{c['node1_cm']:.3f}"),
        corner_row(corners, "Supply power (mW)",
                   lambda c: f"{c['power']:.2f}" if c["power"] is not None else f"not run ({power_reason})"),
        corner_row(corners, "Supply current times supply, model bench (mA, V, mW)",
                   lambda c: f"{1e3 * c['model_values']['idd']:.2f} at {number_text(c['vdd'])} V, "
                             f"{1e3 * c['model_values']['idd'] * c['vdd']:.2f}"),
    ]))
    text.append(caption(measured, run_name))

    text.append("## Model values")
    text.append("The model bench takes these values of pb_lpf_model from the transistor cells at each corner, "
                "with pb_gm extracted and biased by pb_bias. models/corners/ holds them as .param lines for "
                "a deck that uses the model. tau is signed, and the fixed pole f_p is 1 GHz. Each cell's current "
                "is I_p tanh(u (1 + c_3 u^2 + c_5 u^4)) with u = G y / I_p, where I_p is the cell's current "
                "plateau and the cubic and quintic terms c_3 and c_5 are fitted to the cell's DC curve below "
                "three quarters of the plateau. The last row is the largest departure of that curve from the "
                "cell's over the whole DC sweep.")
    text.append(table(["Value"] + names, [
        corner_row(corners, label, lambda c, name=name, scale=scale: f"{c['model_values'][name] * scale:.4g}")
        for name, label, scale in MODEL_VALUES] + [
        corner_row(corners, "Departure of the curve from the cell's (% of the plateau)",
                   lambda c: f"{c['curve_err_pct']:.2f}")]))
    text.append(caption("Model bench, characterised on the extracted pb_gm", run_name))

    text.extend(tuner_lines)

    text.append("## Layout of pb_gm")
    text.append("One pb_gm with its pb_cmfb is drawn flat in one cell, every half mirroring the other about the "
                "vertical axis. "
                + ("Its extracted netlist is the one that the extracted figures above ran on."
                   if source == "extracted" else "The figures above ran on the schematic, not on this layout."))
    text.append(figure(LAYOUT_PICTURE, "pb_gm layout"))

    path.write_text("\n\n".join(text) + "\n")
    return path


# the tuner

def sample_statistics(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise DatasheetError(f"{len(values)} samples, no spread")
    return {"min": float(values.min()), "max": float(values.max()), "mean": float(values.mean()),
            "sigma": float(values.std(ddof=1))}


def first_strobe_threshold(path):
    """V_t (alpha V_i) at the first strobe of a loop run, from the loop bench's record."""
    time, data = meas.read_wrdata(path, ["vt", "strobe"])
    high = np.nonzero(data["strobe"] > 0.9)[0]
    if len(high) == 0:
        raise DatasheetError(f"{path}: no strobe")
    return float(data["vt"][high[0]])


def read_tuner(runs):
    """Figures of one sign-off run of signoff/tune.toml."""
    tuner = {"loop": {}, "corners": {}}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            log = runs.file("loop", f"{corner}_temp_{temp}", "command.log")
            tuner["loop"][(corner, temp)] = {"fc": printed_figure(log, "fc_mhz"),
                                             "code": int(printed_figure(log, "code"))}
        auto = runs.file("auto", corner, "command.log")
        comparator = runs.file("cmpoffset", corner, "post.log")
        stability = runs.file("tunestab", corner, "post.log")
        flatness = runs.file("flatness", corner, "command.log")
        tuner["corners"][corner] = {
            "auto_code": int(printed_figure(auto, "code")), "mask": printed_figure(auto, "mask_db"),
            "delay": printed_figure(comparator, "delay_ns"), "kick": printed_figure(comparator, "kick_uv"),
            "pm_amp": printed_figure(stability, "pm_amp_deg"), "pm_master": printed_figure(stability, "pm_master_deg"),
            "flat": printed_figure(flatness, "flat_pct"), "spread": printed_figure(flatness, "spread_pct"),
            "headroom": printed_figure(runs.file("tunehead", corner, "post.log"), "margin_min_mv"),
        }

    samples = [runs.file("loop", f"tt_sample_{index}", "command.log") for index in range(1, LOOP_SAMPLES + 1)]
    tuner["samples"] = sample_statistics([printed_figure(log, "fc_mhz") for log in samples])
    tuner["sample_codes"] = sorted({int(printed_figure(log, "code")) for log in samples})
    offsets = [printed_figure(runs.file("cmpoffset", f"tt_sample_{index}", "post.log"), "offset_mv")
               for index in range(1, LOOP_SAMPLES + 1)]
    tuner["offset"] = offset_statistics(offsets)

    typical = runs.folder("loop", "tt_temp_27")
    tuner["run_ns"] = printed_figure(typical / "command.log", "run_ns")
    tuner["threshold_mv"] = 1000 * first_strobe_threshold(typical / "loop_tran.dat")
    tuner["record"] = typical / "loop_tran.dat"

    flow = runs.file("flow", "tt", "command.log")
    tuner["flow"] = {name: printed_figure(flow, name)
                     for name in ("violations", "setup_slack_ns", "hold_slack_ns", "area_um2")}
    logic = runs.file("logic", "tt", "command.log")
    tuner["logic"] = {name: int(printed_figure(logic, name)) for name in ("failures", "x_outputs")}
    return tuner


def plot_loop_run(tuner, run_name, path):
    time, data = meas.read_wrdata(tuner["record"], ["vo", "vt", "strobe", "dec"])
    figure, axes = new_plot("Master output and threshold through a loop run (tt, 27 C, 80 MHz reference)", run_name)
    axes.plot(time * 1e6, data["vo"] * 1e3, label="V_o (capacitors)", linewidth=0.8)
    axes.plot(time * 1e6, data["vt"] * 1e3, label="alpha V_i (threshold)", linewidth=0.8)
    axes.plot(time * 1e6, data["strobe"] * 100, label="strobe (x100 mV/V)", linewidth=0.5, color="grey")
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("mV", fontsize=8)
    axes.legend(fontsize=7)
    return save_plot(figure, path)


def tuner_markdown(tuner, corners, run_name, plot, path):
    """The datasheet's lines on the tuner."""
    text = ["## Tuning loop"]
    text.append("The tuner sets the trim code on chip from a reference clock. A master integrator (one pb_gm on the "
                "filter's own bias cell, into a pb_capbank2 on the trial code) integrates a fraction V_i of a "
                "resistor string for T = 100 ns, chopped at T / 2, and a clocked comparator holds its output V_o "
                "against alpha V_i from the same string. A 5-bit SAR (pb_tune_ctrl) keeps each bit whose V_o "
                "is above the threshold, so the loop sets G / C_m = alpha / (2 T) and the filter's cutoff with it, "
                "whatever the supply or the string's resistance. The loop's code goes to the filter's t0 to t4 "
                "only when a run ends.")
    text.append(table(["Pin", "Direction", "Description"], [
        ["clk", "in", "Reference clock, 20, 40 or 80 MHz, 1.8 V CMOS. It can stop once done is high"],
        ["rst_n", "in", "Asynchronous reset, active low. Held low from the start of the supply ramp until at least "
                        "0.5 us after its end; code is 31 while it is low and 13 on release"],
        ["start", "in", "A rising edge starts a run. Ignored while busy"],
        ["auto", "in", "High: the filter takes the loop's code, and a run starts by itself on the release of "
                       "rst_n. Low: the filter takes code_in and the loop is idle"],
        ["ref_sel[1:0]", "in", "N = 2, 4 or 8 reference cycles for T, for a 20, 40 or 80 MHz clock"],
        ["code_in[4:0]", "in", "Manual code"],
        ["code[4:0]", "out", "To the filter's t0 to t4"],
        ["busy, done", "out", "busy while a run is on; done from the end of a run until the next start"],
    ]))
    text.append("At power-up the receiver holds rst_n low through the supply ramp and for 0.5 us after it, which "
                "keeps every bank switch on. With auto high the loop runs once on release and done rises "
                "5 (N + 3) reference cycles later; the filter passes signal at code 13 in the meantime and at the "
                "loop's code after it. A rising edge on start runs the loop again, for example after the die has "
                "warmed up. With auto low the filter follows code_in at once, and the reference clock is not "
                "needed. The code register, the SAR and every phase output are reset by rst_n, and the master's "
                "capacitors are shorted while the loop is idle. The comparator's hold latch has no reset, so its "
                "output is undefined from power-up until the first strobe; the controller reads it only after a "
                "strobe.")
    text.append(TUNER_POWER)
    text.append(table(["Reference", "N", "Run (cycles)", "Run (ns)"], [
        [f"{clock} MHz", n, 5 * (n + 3), number_text(5 * (n + 3) * 1e3 / clock)] for n, clock in REFERENCES]))
    text.append(f"The loop bench measured {number_text(tuner['run_ns'])} ns from busy to done at 80 MHz; the "
                "20 and 40 MHz rows follow from the cycle count and were not simulated.")

    text.append("### Cutoff set by the loop")
    text.append("Each entry is the cutoff of a copy of the filter at the code that the loop left, with the loop run "
                "at that corner's process and supply and at the temperature shown. The cutoff window is 9.5 to "
                "10.5 MHz.")
    rows = []
    for corner in CORNERS:
        rows.append([corner] + [f"{tuner['loop'][(corner, temp)]['fc']:.2f} MHz (code "
                                f"{tuner['loop'][(corner, temp)]['code']})" for temp in TEMPERATURES])
    text.append(table(["Corner"] + [f"{temp} C" for temp in TEMPERATURES], rows))
    spread = tuner["samples"]
    text.append(f"In {LOOP_SAMPLES} mismatch samples at tt and 27 C, the bias cell, the master, the comparator and "
                f"the filter each drawn independently, the cutoff lay between {spread['min']:.2f} and "
                f"{spread['max']:.2f} MHz (mean {spread['mean']:.2f}, sigma {spread['sigma']:.3f} MHz, codes "
                f"{', '.join(map(str, tuner['sample_codes']))}).")
    text.append(table(["Whole circuit from power-up"] + list(CORNERS), [
        ["Code that the loop set"] + [str(tuner["corners"][corner]["auto_code"]) for corner in CORNERS],
        ["Largest departure of the 1, 10 and 30 MHz tones from Butterworth (dB, at most 1.5)"]
        + [f"{tuner['corners'][corner]['mask']:.2f}" for corner in CORNERS]]))
    text.append(f"![loop run]({pathlib.Path(os.path.relpath(plot, path.parent)).as_posix()})")

    text.append("### Error budget")
    text.append("Each line of the plan's budget, with what was measured for it. Lines without a run of their own are "
                "inside the mismatch spread and the corner runs above.")
    offset = tuner["offset"]
    offset_3sigma = abs(offset["worst"])
    half_steps = [corner["step_pct"] / 2 for corner in corners]
    flats = [tuner["corners"][corner]["flat"] for corner in CORNERS]
    departures = [100 * abs(entry["fc"] / 10 - 1) for entry in tuner["loop"].values()]
    sample_departure = 100 * max(abs(spread["min"] / 10 - 1), abs(spread["max"] / 10 - 1))
    measured = [
        f"{max(half_steps):.2f}% (half the largest trim step of the filter run)",
        "not run on its own",
        f"{offset_3sigma:.2f} mV, {100 * offset_3sigma / tuner['threshold_mv']:.2f}% of alpha V_i = "
        f"{tuner['threshold_mv']:.0f} mV ({LOOP_SAMPLES} samples of the comparator alone)",
        "not run on its own",
        f"{max(flats):.2f}% (flatness of fc(k) / V_o(k), which holds this line and the next)",
        "in the line above",
    ]
    rows = [[line, f"+/-{limit}%", found] for (line, limit), found in zip(BUDGET, measured)]
    rows.append(["Sum", "4.9% worst case, 2.1% root sum square",
                 f"{max(departures):.2f}% worst over corners and temperatures, {sample_departure:.2f}% worst over "
                 f"the samples at tt, {100 * 3 * spread['sigma'] / 10:.2f}% at 3 sigma at tt; {SLOW_MISMATCH}"])
    text.append(table(["Line", "Plan", "Measured"], rows))
    text.append("The flatness row ran at each corner's own temperature. Its tilt changes sign between ss_cold "
                "(rising with the code) and ff_hot (falling), so no fixed count of the master's bank flattens both, "
                "and a small-signal C_m, which leaves out the charge that the chop moves off the master's own "
                "outputs, is not flat either.")

    text.append("### Master, comparator and controller")
    text.append(table(["Figure"] + list(CORNERS), [
        ["Flatness of fc(k) / V_o(k) over the codes, largest departure (%)"]
        + [f"{tuner['corners'][corner]['flat']:.2f}" for corner in CORNERS],
        ["Master's smallest saturation margin over the trials of a run (mV)"]
        + [f"{tuner['corners'][corner]['headroom']:.1f}" for corner in CORNERS],
        ["Phase margin of the string amplifier (deg)"]
        + [f"{tuner['corners'][corner]['pm_amp']:.1f}" for corner in CORNERS],
        ["Phase margin of the master's common-mode loop (deg)"]
        + [f"{tuner['corners'][corner]['pm_master']:.1f}" for corner in CORNERS],
        ["Comparator delay at 1 mV overdrive (ns)"] + [f"{tuner['corners'][corner]['delay']:.2f}" for corner in CORNERS],
        ["Comparator's kick on the capacitors after a decision (uV)"]
        + [f"{tuner['corners'][corner]['kick']:.0f}" for corner in CORNERS],
    ]))
    flow = tuner["flow"]
    text.append(f"The comparator's offset over {LOOP_SAMPLES} samples at tt has mean {offset['mean']:.2f} mV and "
                f"sigma {offset['sigma']:.2f} mV. The controller's self-checking bench found "
                f"{tuner['logic']['failures']} failures and the reset test {tuner['logic']['x_outputs']} unknown "
                f"outputs. Through the kit's OpenROAD flow (sky130hd, 80 MHz, slow and fast corners with a 5% "
                f"derate) it takes {flow['area_um2']:.0f} um2 with {int(flow['violations'])} violations, "
                f"{flow['setup_slack_ns']:.2f} ns of setup slack and {flow['hold_slack_ns']:.3f} ns of hold slack.")
    text.append(caption("Tuner's schematic cells with pb_gm, pb_bias and the banks extracted", run_name))
    return text


# main

def arguments(argv):
    parser = argparse.ArgumentParser(description="Writes the datasheet from a sign-off run of signoff/lpf.toml.")
    parser.add_argument("--run", action="append", required=True,
                        help="sign-off run folder, such as build/signoff/lpf; give it again to merge single-bench runs")
    parser.add_argument("--name", required=True, help="name of the run, printed beside every figure")
    parser.add_argument("--tune-run", required=True,
                        help=f"sign-off run folder of {TUNE_CONFIG}, such as build/signoff/tune")
    parser.add_argument("--doc", default=str(DOC), help="markdown to write; the plots go in the folder of its name")
    parser.add_argument("--work", default=str(WORK), help="folder for the model's ngspice runs")
    parser.add_argument("--large-signal",
                        help=f"signoff sim run of the hd3 bench at {LARGE_AT} at every corner; without it the "
                             f"script makes that run itself in {LARGE_RUN.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    if not args.name.strip():
        parser.error("the run name is empty (make datasheet RUN_NAME=...)")
    return args


def main(argv=None):
    args = arguments(argv)
    try:
        conditions, rows = read_config()
        runs = Runs(args.run)
        reports = runs.kinds()
        corners = [read_benches(runs, name, conditions[name], rows) for name in CORNERS]
        cells = runs.cells()
        source = cells["pb_gm"]
        if args.large_signal:
            large_folder, large_made = pathlib.Path(args.large_signal), False
        else:
            large_folder, large_made = run_large_signal(), True
        for corner in corners:
            corner["large"] = read_large_signal(large_folder, corner["name"], corner["code"], source)
        large = {"folder": large_folder, "made": large_made}
        for corner in corners:
            add_model_records(corner, pathlib.Path(args.work) / corner["name"])

        if not LAYOUT_PICTURE.is_file():
            raise DatasheetError(f"{LAYOUT_PICTURE} is missing (make layout-png)")
        doc = pathlib.Path(args.doc)
        plots_folder = doc.with_suffix("")
        plots_folder.mkdir(parents=True, exist_ok=True)
        name = args.name.strip()
        plots = {
            "response": plot_response(corners, source, name, plots_folder / "response.png"),
            "cutoff_code": plot_cutoff_code(corners, source, name, plots_folder / "cutoff_code.png"),
            "cutoff_temperature": plot_cutoff_temperature(corners, source, name,
                                                          plots_folder / "cutoff_temperature.png"),
            "noise": plot_noise(corners, source, name, plots_folder / "noise_density.png"),
            "hd3_amplitude": plot_hd3(corners, source, name, plots_folder / "hd3_amplitude.png", "amplitude"),
            "hd3_frequency": plot_hd3(corners, source, name, plots_folder / "hd3_frequency.png", "frequency"),
        }
        tuner = read_tuner(Runs([args.tune_run]))
        plots["loop_run"] = plot_loop_run(tuner, name, plots_folder / "loop_run.png")
        tuner_lines = tuner_markdown(tuner, corners, name, plots["loop_run"], doc)
        write_markdown(doc, corners, conditions, rows, name, cells, reports, len(runs.folders), plots, large,
                       tuner_lines)
        for corner in corners:
            write_model_corner(corner, name)
    except (DatasheetError, meas.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for corner in corners:
        print(f"{corner['name']}: code {corner['code']}, HD3 at 2 MHz, 300 mVpp {source} {corner['hd3']:.2f} dBc, "
              f"model {corner['model_hd3']:.2f} dBc; 600 mVpp {source} {corner['large']['hd3']:.2f} dBc, "
              f"model {corner['model_large_hd3']:.2f} dBc")
    print(f"datasheet: wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
