"""Loop bench: the tuning loop from power-up with the logic in Icarus, then the filter's cutoff at
the code that the loop left. With the argument auto, the whole-circuit bench: the loop from
power-up, then the function bench's three tones through the filter.

Icarus cannot be started twice in one ngspice session, so the cutoff runs as a second deck on the
same circuit. Both decks list the same devices in the same order, so a mismatch sample draws the
same values for the bias cell and the tuner in both, which the script checks on the master's
reference level (ibt), a few mV apart between samples.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import pbmeas as meas  # noqa: E402
from pbmeas import MeasureError  # noqa: E402

BENCH = ROOT / "benches" / "loop"
RTL = [ROOT / "rtl" / "pb_tune_cosim.sv", ROOT / "rtl" / "pb_tune_ctrl.sv"]

# signoff's own session settings, as in the model bench
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# XSPICE elements would cut the truncation tolerance to 1; the other benches run at the default 7
XTRTOL = "set xtrtol=7\n"

# agreement of the two decks' static levels, well under one sample's spread
BIAS_MATCH_MV = 0.1

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def compile_logic(run):
    binary = run / "pb_tune_cosim"
    log = run / "iverilog.log"
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in RTL],
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("iverilog not found on PATH") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"iverilog exits with {done.returncode}, see {log.name}")
    return binary


def write_deck(run, name, header, netlist, parts, substitutions):
    lines = [f"pleatbiquad loop bench: {name}", f".include {header}", f".include {netlist}"]
    for part in parts:
        lines.append((BENCH / part).read_text())
    text = "\n".join(lines) + "\n.end\n"
    for key, value in substitutions.items():
        text = text.replace(key, value)
    path = run / f"{name}.sp"
    path.write_text(text)
    return path


# XSPICE messages that ngspice prints without failing: a code model's complaint, and Icarus started twice
XSPICE_FAILURES = ("message:", "can not be reused")


def ngspice(run, deck):
    return meas.ngspice(run, deck, XSPICE_FAILURES)


def figures(text, names, deck):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = meas._number(match.group(2), f"{deck}: {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{deck} printed no {', '.join(missing)}")
    return found


def check_same_draws(loop_mv, cutoff_mv):
    if abs(cutoff_mv - loop_mv) > BIAS_MATCH_MV:
        raise MeasureError(f"ibt at {loop_mv:.3f} mV after the loop but {cutoff_mv:.3f} mV in the "
                           f"cutoff deck: the decks differ")


def decode(code):
    if code != int(code) or not 0 <= code <= 31:
        raise MeasureError(f"code {code} is not a 5-bit code")
    return int(code)


def whole_circuit(run, header, netlist, roots):
    text = ngspice(run, write_deck(run, "auto", header, netlist,
                                   ["circuit.inc", "logic.inc", "auto.sp", "filter.inc"], roots))
    code = decode(figures(text, ["code"], "auto.sp")["code"])
    time, data = meas.read_wrdata(run / "function.dat", ["vin", "vout"])
    return {**meas.tone_mask(time, data["vin"], data["vout"]), "code": code}


def measure():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    run = pathlib.Path(environment("SIGNOFF_DIR"))
    (run / ".spiceinit").write_text(SPICEINIT + XTRTOL)
    for old in run.glob("*.dat"):
        old.unlink()

    binary = compile_logic(run)
    roots = {"$ROOT": str(ROOT), "$COSIM": str(binary)}
    if sys.argv[1:] == ["auto"]:
        return whole_circuit(run, header, netlist, roots)
    if sys.argv[1:]:
        raise MeasureError(f"unknown argument {' '.join(sys.argv[1:])}, only auto")
    loop = ngspice(run, write_deck(run, "loop", header, netlist,
                                   ["circuit.inc", "logic.inc", "loop.sp"], roots))
    result = figures(loop, ["code", "run_ns", "ibt_end_mv"], "loop.sp")
    code = decode(result["code"])

    bits = " ".join(f"bit{pin}={(code >> pin) & 1}" for pin in range(5))
    cutoff = ngspice(run, write_deck(run, "cutoff", header, netlist,
                                     ["circuit.inc", "cutoff.sp", "filter.inc"], {**roots, ".param ramp=100n": f".param ramp=100n {bits}"}))
    held = figures(cutoff, ["mid_op_mv", "ibt_op_mv"], "cutoff.sp")
    check_same_draws(result["ibt_end_mv"], held["ibt_op_mv"])

    freq, data = meas.read_wrdata(run / "loop_ac.dat", ["h"])
    return {"fc_mhz": meas.cutoff(freq, data["h"]) / 1e6, "code": code, "run_ns": result["run_ns"],
            "mid_mv": held["mid_op_mv"]}


if __name__ == "__main__":
    meas.run(measure)
