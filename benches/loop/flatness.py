"""Flatness bench: the filter's cutoff fc(k) and the master's output V_o(k) after one trial at each
of the 32 codes.

A trial ends at V_o(k) = 2 G V_i T / C_m(k), so fc(k) / V_o(k) follows fc(k) C_m(k) with all that
the loop meets in a trial: the charge that the chop moves off the master's own outputs, their
conductance over T and the comparator's inputs count in C_m. A small-signal C_m leaves the first
two out, which at tt amount to about 0.7 pF.
"""

import importlib.util
import pathlib
import re

import numpy as np

# the loop bench's deck writer and runner, under a name of its own beside the model bench's run.py
_spec = importlib.util.spec_from_file_location("loop_run", pathlib.Path(__file__).with_name("run.py"))
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

meas = loop.meas
MeasureError = loop.MeasureError

CODES = range(32)
IC_LINE = re.compile(r"^\.ic\s+(v\(\S+\)\s*=\s*\S+)\s*$")


def nodeset(run, name, header, netlist, parts, roots):
    """Every node's operating point as a .nodeset file, from a deck of the parts alone.

    Started from this, each operating point of the sweep takes a few iterations in place of several
    hundred of gmin stepping.
    """
    op = f"\n.control\nset num_threads=1\nop\nwrnodev {name}.ic\n.endc\n"
    deck = loop.write_deck(run, f"{name}_op", header, netlist, parts, roots)
    deck.write_text(deck.read_text().replace("\n.end\n", op + ".end\n"))
    loop.ngspice(run, deck)
    return write_nodeset(run / f"{name}.ic", run / f"{name}.nodeset")


def write_nodeset(source, target):
    lines = []
    try:
        text = source.read_text()
    except OSError as error:
        raise MeasureError(f"{source.name}: {error.strerror}") from None
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{source.name}: unread line '{line.strip()}'")
        lines.append(f".nodeset {match.group(1)}")
    if not lines:
        raise MeasureError(f"{source.name}: no node voltages")
    target.write_text("\n".join(lines) + "\n")
    return target


def code_cutoff(reference_path, window_path):
    """Cutoff from the passband reference points and the window of points around -3 dB."""
    ref_freq, ref = meas.read_wrdata(reference_path, ["h"])
    freq, window = meas.read_wrdata(window_path, ["h"])
    if ref_freq[-1] >= freq[0]:
        raise MeasureError(f"{reference_path.name}: the reference is not below the window")
    level = meas.db(window["h"]) - meas.db(ref["h"])[0] + meas.HALF_POWER_DB
    if not (level[0] > 0 > level[-1]):
        raise MeasureError(f"{window_path.name}: the window misses the -3 dB point")
    return meas.cutoff(np.concatenate([ref_freq, freq]), np.concatenate([ref["h"], window["h"]]))


def flatness(cutoffs, outputs):
    """Largest departure of fc(k) / V_o(k) from its mean over the codes, and its spread, in %."""
    cutoffs = np.asarray(cutoffs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if cutoffs.shape != outputs.shape or len(cutoffs) < 2:
        raise MeasureError(f"{len(cutoffs)} cutoffs against {len(outputs)} outputs")
    if np.any(cutoffs <= 0) or np.any(outputs <= 0):
        raise MeasureError("a cutoff or a master output is not positive")
    product = cutoffs / outputs
    departure = product / product.mean() - 1
    return {"flat_pct": float(100 * np.abs(departure).max()),
            "spread_pct": float(100 * (product.max() / product.min() - 1)),
            "vo0_mv": float(1000 * outputs[0]), "vo31_mv": float(1000 * outputs[-1])}


def measure():
    header = loop.environment("SIGNOFF_HEADER")
    netlist = loop.environment("SIGNOFF_NETLIST")
    run = pathlib.Path(loop.environment("SIGNOFF_DIR"))
    (run / ".spiceinit").write_text(loop.SPICEINIT)
    for old in list(run.glob("*.dat")) + list(run.glob("*.ic")) + list(run.glob("*.nodeset")):
        old.unlink()
    roots = {"$ROOT": str(loop.ROOT)}

    logs = {}
    for name, circuit, control in (("master", "master.inc", "master.sp"), ("codes", "codes.inc", "codes.sp")):
        start = nodeset(run, name, header, netlist, [circuit], roots)
        logs[name] = loop.ngspice(run, loop.write_deck(run, name, header, netlist, [circuit, control],
                                                       roots | {"$NODESET": str(start)}))

    names = [f"vo_{code:02d}" for code in CODES]
    found = loop.figures(logs["master"], names, "master.sp")
    cutoffs = [code_cutoff(run / f"reference_{code:02d}.dat", run / f"window_{code:02d}.dat") for code in CODES]
    return flatness(cutoffs, [found[name] for name in names])


if __name__ == "__main__":
    meas.run(measure)
