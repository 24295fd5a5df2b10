"""Model bench: characterise pb_gm and the trim banks at the run's corner, then the model filter
against the transistor filter at all 32 codes."""

import concurrent.futures
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import modelfit  # noqa: E402
import pbmeas as meas  # noqa: E402
from pbmeas import MeasureError  # noqa: E402

BENCH = ROOT / "benches" / "model"
CODES = range(32)

# signoff's own session settings; without ngbehavior=hsa the kit's operating points are wrong
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def write_deck(run, name, header, netlist, substitutions):
    body = (BENCH / f"{name}.sp").read_text()
    for key, value in substitutions.items():
        body = body.replace(key, value)
    lines = [f"pleatbiquad model bench: {name}", f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    path = run / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n" + body)
    return path


def cutoffs(run, prefix):
    try:
        return meas.code_cutoffs([run / f"{prefix}_{code:02d}.dat" for code in CODES])
    except MeasureError as error:
        raise MeasureError(f"{prefix} {error}") from None


def characterise(run):
    freq, data = meas.read_wrdata(run / "gm_g.dat", ["g", "yin"])
    values = modelfit.transconductance(freq, data["g"])
    values["ci"] = modelfit.capacitance(freq, data["yin"])

    freq, data = meas.read_wrdata(run / "gm_out.dat", ["yout"])
    values.update(modelfit.output_admittance(freq, data["yout"]))

    freq, data = meas.read_wrdata(run / "gm_cm.dat", ["ycm"])
    values["k"] = modelfit.common_mode_conductance(freq, data["ycm"])

    vd, data = meas.read_wrdata(run / "gm_dc.dat", ["id"])
    shape = modelfit.current_curve(vd, data["id"])
    for name in ("plateau", "cubic", "quintic", "curve_err_pct"):
        values[name] = shape[name]

    supply = meas.read_params(run / "gm_op.txt")
    ibias = meas.param_values(supply, "ibias", 1)[0]
    icell = meas.param_values(supply, "icell", 1)[0]
    values["idd"] = ibias + 4 * icell

    low = meas.read_wrdata(run / "bank_0.dat", ["y1", "y2"])
    top = meas.read_wrdata(run / "bank_31.dat", ["y1", "y2"])
    if not np.array_equal(low[0], top[0]):
        raise MeasureError("bank sweeps at codes 0 and 31 differ")
    for node, column in (("n1", "y1"), ("n2", "y2")):
        for name, value in modelfit.bank(low[0], low[1][column], top[1][column]).items():
            values[f"{name}_{node}"] = value

    values["fp"] = modelfit.POLE_HZ
    modelfit.check_values({key: value for key, value in values.items()
                           if key not in ("lag_deg", "curve_err_pct")})
    return values


def write_params(run, values):
    names = ["g", "tau", "fp", "plateau", "cubic", "quintic", "go", "co", "ci", "k", "c0_n1", "cu_n1",
             "ron_n1", "c0_n2", "cu_n2", "ron_n2", "idd"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    lines = [f"* pb_lpf_model values at corner {corner}, written by benches/model/run.py",
             f"* cell lag {values['lag_deg']:.4f} deg at 10 MHz, DC curve followed within "
             f"{values['curve_err_pct']:.3g}% of its plateau"]
    lines += [f".param {name}={values[name]:.8g}" for name in names]
    (run / "model_params.spice").write_text("\n".join(lines) + "\n")


def transistor_filter(run, header, netlist):
    deck = write_deck(run, "lpf", header, netlist, {"$ROOT": str(ROOT)})
    meas.ngspice(run, deck)


def block_runs(run, header, netlist):
    for name in ("gm", "bank"):
        meas.ngspice(run, write_deck(run, name, header, netlist, {}))


def build_models(run):
    log = run / "models.log"
    with open(log, "w") as handle:
        done = subprocess.run(["make", "-s", "models"], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"make models fails, see {log.name}")


def measure():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    run = pathlib.Path(environment("SIGNOFF_DIR"))
    (run / ".spiceinit").write_text(SPICEINIT)
    for old in run.glob("*.dat"):
        old.unlink()
    build_models(run)

    # the transistor filter runs beside the block simulations
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(transistor_filter, run, header, netlist),
                pool.submit(block_runs, run, header, netlist)]
        for job in jobs:
            job.result()

    values = characterise(run)
    write_params(run, values)
    deck = write_deck(run, "lpf_va", header, None, {"$ROOT": str(ROOT), "$RUN": str(run)})
    meas.ngspice(run, deck)

    transistors = cutoffs(run, "lpf")
    model = cutoffs(run, "lpf_va")
    errors = 100 * (model / transistors - 1)
    worst, worst_code = modelfit.worst_error(errors)
    code = int(meas.param_values(meas.read_params(run / "lpf_code.txt"), "code", 1)[0])
    if code not in CODES:
        raise MeasureError(f"trim search gives code {code}")

    with open(run / "model_table.csv", "w") as handle:
        handle.write("code,fc_transistors_hz,fc_model_hz,error_pct\n")
        for index in CODES:
            handle.write(f"{index},{transistors[index]:.6e},{model[index]:.6e},{errors[index]:.4f}\n")
    for index in CODES:
        print(f"code {index:2d}: transistors {transistors[index] / 1e6:8.4f} MHz, "
              f"model {model[index] / 1e6:8.4f} MHz, error {errors[index]:+.3f} %")

    return {
        "fc_err_pct": worst,
        "worst_code": worst_code,
        "fc_err_trim_pct": errors[code],
        "code": code,
        "fc_trim_mhz": model[code] / 1e6,
        "fc_trim_transistors_mhz": transistors[code] / 1e6,
        "g_us": 1e6 * values["g"],
        "tau_ps": 1e12 * values["tau"],
        "lag_deg": values["lag_deg"],
        "plateau_ua": 1e6 * values["plateau"],
        "cubic": values["cubic"],
        "quintic": values["quintic"],
        "curve_err_pct": values["curve_err_pct"],
        "go_us": 1e6 * values["go"],
        "co_ff": 1e15 * values["co"],
        "ci_ff": 1e15 * values["ci"],
        "k_us": 1e6 * values["k"],
        "c0_n1_pf": 1e12 * values["c0_n1"],
        "cu_n1_ff": 1e15 * values["cu_n1"],
        "ron_n1_ohm": values["ron_n1"],
        "c0_n2_pf": 1e12 * values["c0_n2"],
        "cu_n2_ff": 1e15 * values["cu_n2"],
        "ron_n2_ohm": values["ron_n2"],
        "idd_ma": 1e3 * values["idd"],
    }


if __name__ == "__main__":
    meas.run(measure)
