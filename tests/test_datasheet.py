import importlib.util
import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

import benchdata
import pbmeas

ROOT = pathlib.Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "benches" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

DatasheetError = datasheet.DatasheetError
CONDITIONS = {"process": "tt", "vdd": 1.8, "temp": 27}
ROWS = {"offset": {"samples": 3}, "power": {"corners": ["tt"], "reason": "typical corner only"}}
OFFSETS = (4.0, -2.0, 7.0)
REACH = ((13.0, 7.8), (12.7, 7.6), (12.4, 7.4))
CODE_LOAD_TEXT = ("n1_code0_mv = -4.8\nout_code0_mv = -3.9\nn1_code31_mv = 2.2\nout_code31_mv = 2.3\n"
                  "low_n1_code31_mv = -355.7\nlow_out_code31_mv = -331.8\nworst_mv = 4.8\n")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


# a run folder with every bench of one corner

def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f'{row},"{where}",{value},{unit},schematic' for row, where, value, unit in rows]
    path.write_text("\n".join(lines) + "\n")


EXTRACTED_CELLS = """* The cells of the bench
* pb_gm, extracted by Magic
.subckt pb_gm inp inn outp outn sp sn vcm ib vdd vss
.ends
* pb_bias
.subckt pb_bias ib1 ib2 ib3 ib4 ibt vdd vss
.ends
* pb_capbank
.subckt pb_capbank p n t0 t1 t2 t3 t4 vss
.ends
"""
SCHEMATIC_CELLS = EXTRACTED_CELLS.replace("* pb_gm, extracted by Magic", "* pb_gm")


MODEL_VALUES_TEXT = """* pb_lpf_model values at corner tt
.param g=0.000365
.param tau=1.5e-10
.param fp=1e+09
.param plateau=0.000144
.param cubic=0.25
.param quintic=0.11
.param go=3.6e-06
.param co=1.12e-13
.param ci=9.4e-14
.param k=0.00076
.param c0_n1=1.25e-11
.param cu_n1=2.77e-13
.param ron_n1=195
.param c0_n2=4.32e-12
.param cu_n2=1.4e-13
.param ron_n2=400
.param idd=0.00267
"""


def bench_folder(run, bench, where, files):
    folder = run / "spec" / bench / where
    folder.mkdir(parents=True)
    cells = EXTRACTED_CELLS if (run / "extracted").exists() else SCHEMATIC_CELLS
    for name, text in dict({"cells.spice": cells}, **files).items():
        (folder / name).write_text(text)
    return folder


def write_run(run, corner="tt", code=13, fc_hz=10e6, noise_density=20e-9, extracted=True):
    run.mkdir(parents=True)
    if extracted:
        (run / "extracted").write_text("")

    # tune: the corner's own run and its temperature and supply variants
    freq = benchdata.log_sweep(1e4, 1e8, 40)
    for where, fc in ((corner, fc_hz), (f"{corner}_temp_-40", 1.02 * fc_hz), (f"{corner}_temp_85", 0.98 * fc_hz),
                      (f"{corner}_temp_27_vdd_1.71", fc_hz), (f"{corner}_temp_27_vdd_1.8", fc_hz),
                      (f"{corner}_temp_27_vdd_1.89", fc_hz)):
        folder = bench_folder(run, "tune", where, {"tune.par": f"code {code}\n"})
        benchdata.write_wrdata(folder / "tune_run.dat", "frequency", freq, {"h": benchdata.biquad(freq, fc)})
        fc_printed = pbmeas.cutoff(freq, benchdata.biquad(freq, fc)) / 1e6
        (folder / "post.log").write_text(f"fc_mhz = {fc_printed:.7g}\npeaking_db = 0\ncode = {code}\n")

    # noise: white density from 10 kHz to 100 MHz
    folder = bench_folder(run, "noise", corner, {"run.log": f"code = {code}\n"})
    noise_freq = benchdata.log_sweep(1e4, 1e8, 20)
    benchdata.write_wrdata(folder / "noise_density.dat", "frequency", noise_freq,
                           {"onoise_spectrum": np.full(len(noise_freq), noise_density)})
    noise_uv = 1e6 * noise_density * math.sqrt(noise_freq[-1] - noise_freq[0])

    bench_folder(run, "hd3", corner, {"run.log": f"code = {code}\n",
                                      "post.log": "hd3_dbc = -50\nout_cm_v = 0.9\nn1_cm_v = 0.899\n"})
    for sample, offset in enumerate(OFFSETS, start=1):
        bench_folder(run, "offset", f"{corner}_sample_{sample}", {"post.log": f"vos_mv = {offset}\n"})

    bench_folder(run, "codeload", corner, {"post.log": CODE_LOAD_TEXT})

    # model bench
    table = ["code,fc_transistors_hz,fc_model_hz,error_pct"]
    table += [f"{k},{fc_hz * 1.022 ** (13 - k):.6e},{fc_hz * 1.022 ** (13 - k) * 1.001:.6e},0.1000"
              for k in range(32)]
    bench_folder(run, "model", corner, {"lpf_code.txt": f"code {code}\n",
                                        "header.spice": f"* {corner}\n.temp 27\n.param vdd=1.8\n",
                                        "model_table.csv": "\n".join(table) + "\n",
                                        "model_params.spice": MODEL_VALUES_TEXT,
                                        "command.log": "fc_err_pct = 0.03\ncurve_err_pct = 0.29\n"})

    mean, sigma = np.mean(OFFSETS), np.std(OFFSETS, ddof=1)
    rows = [("cutoff", f"{corner} temp=27 vdd={vdd}", fc_hz / 1e6, "MHz") for vdd in ("1.71", "1.8", "1.89")]
    rows += [("drift", f"{corner} temp=-40", 2.0, "%"), ("drift", f"{corner} temp=85", -2.0, "%"),
             ("gain", corner, -0.08, "dB"), ("noise", corner, noise_uv, "uV"), ("hd3", corner, -50, "dBc"),
             ("output_cm", corner, 0.9, "V"), ("power", corner, 4.8, "mW"), ("trim_step", corner, 2.19, "%"),
             ("offset", f"{corner}, 3sigma of 3 samples", mean - 3 * sigma, "mV"),
             ("offset", f"{corner}, 3sigma of 3 samples", mean + 3 * sigma, "mV"),
             ("code_load", corner, 4.8, "mV")]
    for temp, (fc0, fc31) in zip((-40, 27, 85), REACH):
        rows += [("reach_code0", f"{corner} temp={temp}", fc0, "MHz"),
                 ("reach_code31", f"{corner} temp={temp}", fc31, "MHz")]
    write_values(run / "spec" / "values.csv", rows)
    return run


def read(run, corner="tt"):
    return datasheet.read_benches(datasheet.Runs([run]), corner, CONDITIONS, ROWS)


def edit_values(run, old, new):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace(old, new))


def drop_values(run, start):
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(start)))


# integrated noise

def test_white_noise_integrates_to_density_times_root_bandwidth():
    freq = benchdata.log_sweep(1e4, 1e8, 20)
    rms = datasheet.integrated_rms(freq, np.full(len(freq), 10e-9))
    assert rms == pytest.approx(10e-9 * math.sqrt(1e8 - 1e4), rel=1e-9)


def test_flicker_noise_integrates_to_log_of_band():
    freq = benchdata.log_sweep(1e4, 1e8, 20)
    rms = datasheet.integrated_rms(freq, np.sqrt(1e-10 / freq))
    assert rms == pytest.approx(math.sqrt(1e-10 * math.log(1e4)), rel=1e-9)


def test_noise_with_a_zero_or_backwards_sweep_fails():
    freq = benchdata.log_sweep(1e4, 1e8, 20)
    density = np.full(len(freq), 10e-9)
    density[5] = 0
    with pytest.raises(pbmeas.MeasureError, match="not positive"):
        datasheet.integrated_rms(freq, density)
    with pytest.raises(pbmeas.MeasureError, match="increasing"):
        datasheet.integrated_rms(freq[::-1], np.full(len(freq), 10e-9))


# worst picks

def test_offset_worst_bound_has_the_larger_magnitude_either_way():
    samples = [1.0, 2.0, 6.0]
    statistics = datasheet.offset_statistics(samples)
    assert statistics["mean"] == pytest.approx(3.0)
    assert statistics["sigma"] == pytest.approx(math.sqrt(7.0))
    assert statistics["worst"] == pytest.approx(3.0 + 3 * math.sqrt(7.0))
    flipped = datasheet.offset_statistics([-value for value in samples])
    assert flipped["worst"] == pytest.approx(-3.0 - 3 * math.sqrt(7.0))
    assert flipped["low"] < flipped["high"]


def test_offset_needs_two_samples():
    with pytest.raises(pbmeas.MeasureError, match="1 offset samples"):
        datasheet.offset_statistics([3.0])


def test_response_difference_is_model_less_transistors():
    model_freq = benchdata.log_sweep(1e4, 1e8, 100)
    freq = benchdata.log_sweep(1e3, 1e9, 40)
    model = 10 ** (0.5 / 20) * benchdata.biquad(model_freq, 10e6)
    points, difference = datasheet.response_difference_db(model_freq, model, freq, benchdata.biquad(freq, 10e6))
    assert points[0] >= 1e4 and points[-1] <= 1e8
    assert difference == pytest.approx(np.full(len(points), 0.5), abs=0.01)


# run folders

def test_names_of_runs_and_their_folders():
    at = (("temp", 27), ("vdd", 1.71))
    assert datasheet.where_text("ss_cold", at) == "ss_cold temp=27 vdd=1.71"
    assert datasheet.where_folder("ss_cold", at) == "ss_cold_temp_27_vdd_1.71"
    assert datasheet.where_folder("tt", (("temp", -40),)) == "tt_temp_-40"
    assert datasheet.where_folder("tt", (("vdd", 1.8),)) == "tt_vdd_1.8"


def test_whole_corner_reads(tmp_path):
    figures = read(write_run(tmp_path / "run"))
    assert figures["code"] == 13
    assert figures["cutoff"] == pytest.approx([10.0, 10.0, 10.0])
    assert figures["temperature"][0] > figures["temperature"][1] > figures["temperature"][2]
    assert figures["fc_transistors"] == pytest.approx(10.0, rel=1e-4)
    assert figures["offset"]["worst"] == pytest.approx(np.mean(OFFSETS) + 3 * np.std(OFFSETS, ddof=1))
    assert figures["power"] == 4.8
    assert figures["model_error"] == (pytest.approx(0.1), 0)
    # the trim bench's own figure, not the model table's 2.2
    assert figures["step_pct"] == pytest.approx(2.19)
    assert figures["curve_err_pct"] == pytest.approx(0.29)
    # the corner's supply, for the model bench's supply power
    assert figures["vdd"] == 1.8
    assert figures["model_values"]["idd"] == pytest.approx(2.67e-3)


def test_power_is_left_out_where_the_row_has_no_corner(tmp_path):
    run = write_run(tmp_path / "run", corner="ff_hot")
    figures = datasheet.read_benches(datasheet.Runs([run]), "ff_hot", CONDITIONS, ROWS)
    assert figures["power"] is None


def test_merged_single_bench_runs_read_as_one(tmp_path):
    whole = write_run(tmp_path / "whole")
    second = tmp_path / "second"
    (second / "spec").mkdir(parents=True)
    shutil.move(whole / "spec" / "offset", second / "spec" / "offset")
    (second / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    figures = datasheet.read_benches(datasheet.Runs([whole, second]), "tt", CONDITIONS, ROWS)
    assert figures["offset"]["count"] == 3


def test_missing_bench_folder_is_named(tmp_path):
    run = write_run(tmp_path / "run")
    shutil.rmtree(run / "spec" / "tune" / "tt_temp_85")
    with pytest.raises(DatasheetError, match="spec/tune/tt_temp_85"):
        read(run)


def test_missing_sample_is_named(tmp_path):
    run = write_run(tmp_path / "run")
    shutil.rmtree(run / "spec" / "offset" / "tt_sample_3")
    with pytest.raises(DatasheetError, match="spec/offset/tt_sample_3"):
        read(run)


def test_missing_file_is_named(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "noise" / "tt" / "noise_density.dat").unlink()
    with pytest.raises(DatasheetError, match="noise_density.dat is missing"):
        read(run)


def test_values_without_a_row_fail(tmp_path):
    run = write_run(tmp_path / "run")
    drop_values(run, "hd3,")
    with pytest.raises(DatasheetError, match="no row hd3 at tt"):
        read(run)


def test_values_with_an_unparsable_number_fail(tmp_path):
    run = write_run(tmp_path / "run")
    edit_values(run, 'gain,"tt",-0.08', 'gain,"tt",-0.08x')
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.Runs([run])


def test_values_in_another_unit_fail(tmp_path):
    run = write_run(tmp_path / "run")
    edit_values(run, "4.8,mW", "4800,uW")
    with pytest.raises(DatasheetError, match="power at tt is in uW, mW expected"):
        read(run)


def test_missing_printed_figure_is_named(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "hd3" / "tt" / "post.log").write_text("hd3_dbc = -50\nout_cm_v = 0.9\n")
    with pytest.raises(DatasheetError, match="post.log prints no n1_cm_v"):
        read(run)


def test_garbled_printed_figure_fails(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "offset" / "tt_sample_2" / "post.log").write_text("vos_mv = 1.2.3\n")
    with pytest.raises(DatasheetError, match="'1.2.3' is not a number"):
        read(run)


def test_figure_printed_twice_with_two_values_fails(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "noise" / "tt" / "run.log").write_text("code = 13\ncode = 14\n")
    with pytest.raises(DatasheetError, match="prints code as 13, 14"):
        read(run)


def test_trim_codes_that_disagree_fail(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "tune" / "tt" / "tune.par").write_text("code 14\n")
    with pytest.raises(DatasheetError, match="disagree"):
        read(run)


def test_model_run_at_other_conditions_fails(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "model" / "tt" / "header.spice").write_text(".temp -40\n.param vdd=1.71\n")
    with pytest.raises(DatasheetError, match="-40 C and 1.71 V"):
        read(run)


def test_noise_density_that_does_not_match_the_printed_noise_fails(tmp_path):
    run = write_run(tmp_path / "run")
    path = run / "spec" / "values.csv"
    lines = [line if not line.startswith("noise,") else 'noise,"tt",100,uV,schematic'
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="density integrates to 200"):
        read(run)


def test_offset_samples_that_do_not_match_the_judged_bounds_fail(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "offset" / "tt_sample_1" / "post.log").write_text("vos_mv = 5.0\n")
    with pytest.raises(DatasheetError, match="offset at tt"):
        read(run)


def test_response_that_does_not_match_the_printed_cutoff_fails(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "tune" / "tt" / "post.log").write_text("fc_mhz = 10.5\npeaking_db = 0\n")
    with pytest.raises(DatasheetError, match="tune_run.dat has its cutoff at 10"):
        read(run)


def test_folder_in_two_runs_fails(tmp_path):
    first = write_run(tmp_path / "first")
    second = tmp_path / "second"
    (second / "spec" / "hd3").mkdir(parents=True)
    shutil.copytree(first / "spec" / "hd3" / "tt", second / "spec" / "hd3" / "tt")
    (second / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError, match="spec/hd3/tt is in more than one run"):
        datasheet.Runs([first, second]).folder("hd3", "tt")


def test_row_in_two_runs_fails(tmp_path):
    first = write_run(tmp_path / "first")
    second = tmp_path / "second"
    (second / "spec").mkdir(parents=True)
    write_values(second / "spec" / "values.csv", [("hd3", "tt", -49, "dBc")])
    with pytest.raises(DatasheetError, match="row hd3 at tt is in both"):
        datasheet.Runs([first, second])


def test_folder_without_spec_is_no_run(tmp_path):
    with pytest.raises(DatasheetError, match="has no spec folder"):
        datasheet.Runs([tmp_path])


def test_cells_name_the_source_of_each_netlist(tmp_path):
    extracted = datasheet.Runs([write_run(tmp_path / "extracted")])
    read_figures = datasheet.read_benches(extracted, "tt", CONDITIONS, ROWS)
    assert read_figures["code"] == 13
    assert extracted.cells() == {"pb_gm": "extracted", "pb_bias": "schematic", "pb_capbank": "schematic"}
    schematic = datasheet.Runs([write_run(tmp_path / "schematic", extracted=False)])
    datasheet.read_benches(schematic, "tt", CONDITIONS, ROWS)
    assert schematic.cells()["pb_gm"] == "schematic"


def test_runs_that_mix_netlists_of_pb_gm_fail(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "hd3" / "tt" / "cells.spice").write_text(SCHEMATIC_CELLS)
    runs = datasheet.Runs([run])
    datasheet.read_benches(runs, "tt", CONDITIONS, ROWS)
    with pytest.raises(DatasheetError, match="mix netlists of pb_gm: extracted in .*; schematic in hd3/tt"):
        runs.cells()


def test_bench_folder_without_cells_fails(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "noise" / "tt" / "cells.spice").unlink()
    runs = datasheet.Runs([run])
    datasheet.read_benches(runs, "tt", CONDITIONS, ROWS)
    with pytest.raises(DatasheetError, match="noise/tt/cells.spice is missing"):
        runs.cells()


def test_netlists_in_words():
    words = datasheet.netlist_text({"pb_gm": "extracted", "pb_bias": "schematic", "pb_capbank": "schematic"})
    assert words.startswith("pb_gm (drawn with its pb_cmfb in one flat cell) extracted by Magic")
    assert words.endswith("pb_bias and pb_capbank from their schematics with estimated wire loads")


# model bench's records

def test_model_table_without_a_code_fails(tmp_path):
    run = write_run(tmp_path / "run")
    path = run / "spec" / "model" / "tt" / "model_table.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("17,")))
    with pytest.raises(DatasheetError, match="no code 17"):
        datasheet.read_model_table(path)


def test_model_table_with_a_garbled_number_fails(tmp_path):
    run = write_run(tmp_path / "run")
    path = run / "spec" / "model" / "tt" / "model_table.csv"
    path.write_text(path.read_text().replace("\n5,", "\n5,x"))
    with pytest.raises(DatasheetError, match="is not a number"):
        datasheet.read_model_table(path)


def test_trim_code_outside_five_bits_fails(tmp_path):
    path = tmp_path / "lpf_code.txt"
    path.write_text("code 32\n")
    with pytest.raises(DatasheetError, match="not a 5-bit code"):
        datasheet.read_code(path)


def test_model_deck_needs_the_bench_source(tmp_path, monkeypatch):
    deck = tmp_path / "lpf_va.sp"
    deck.write_text(datasheet.MODEL_BENCH_DECK.read_text().replace("vsign sign 0 dc 0.9 ac 0.5 180", "vsign sign 0 0.9"))
    monkeypatch.setattr(datasheet, "MODEL_BENCH_DECK", deck)
    with pytest.raises(DatasheetError, match="vsign sign 0 dc 0.9 ac 0.5 180"):
        datasheet.model_deck("tt", tmp_path, 13, [(2e6, 0.3)])


# transistor points at 600 mVpp

def write_large_run(folder, corner="tt", code=13, hd3="-28.36", vpp="0.5956", extracted=True):
    where = folder / "spec" / "hd3" / f"{corner}_outpp_600m"
    where.mkdir(parents=True)
    (where / "post.log").write_text(f"hd3_dbc = {hd3}\nout_cm_v = 0.8945\nn1_cm_v = 0.8943\nout_vpp = {vpp}\n")
    (where / "run.log").write_text(f"code = {code}\n")
    (where / "cells.spice").write_text(EXTRACTED_CELLS if extracted else SCHEMATIC_CELLS)
    return folder


def test_large_signal_point_reads(tmp_path):
    folder = write_large_run(tmp_path / "large", corner="ss_cold", code=0)
    point = datasheet.read_large_signal(folder, "ss_cold", 0, "extracted")
    assert point["hd3"] == pytest.approx(-28.36)
    assert point["vpp"] == pytest.approx(0.5956)
    assert point["folder"].name == "ss_cold_outpp_600m"


def test_large_signal_point_of_another_corner_is_not_read(tmp_path):
    folder = write_large_run(tmp_path / "large", corner="tt")
    with pytest.raises(DatasheetError, match="no run folder .*ss_cold_outpp_600m"):
        datasheet.read_large_signal(folder, "ss_cold", 13, "extracted")


def test_large_signal_point_without_its_figure_fails(tmp_path):
    folder = write_large_run(tmp_path / "large", hd3="nan")
    with pytest.raises(DatasheetError, match="hd3_dbc: value nan"):
        datasheet.read_large_signal(folder, "tt", 13, "extracted")
    (folder / "spec" / "hd3" / "tt_outpp_600m" / "post.log").write_text("out_vpp = 0.6\n")
    with pytest.raises(DatasheetError, match="prints no hd3_dbc"):
        datasheet.read_large_signal(folder, "tt", 13, "extracted")


def test_large_signal_point_at_the_default_amplitude_fails(tmp_path):
    folder = write_large_run(tmp_path / "large", vpp="0.2999")
    with pytest.raises(DatasheetError, match="299.9 mVpp where 600 mVpp"):
        datasheet.read_large_signal(folder, "tt", 13, "extracted")


def test_large_signal_point_of_another_netlist_fails(tmp_path):
    folder = write_large_run(tmp_path / "large", code=12)
    with pytest.raises(DatasheetError, match="trim code 12 against 13"):
        datasheet.read_large_signal(folder, "tt", 13, "extracted")
    folder = write_large_run(tmp_path / "schematic", extracted=False)
    with pytest.raises(DatasheetError, match="pb_gm is schematic there and extracted"):
        datasheet.read_large_signal(folder, "tt", 13, "extracted")


def test_large_signal_run_that_fails_stops_the_datasheet(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "large_signal_command", lambda folder: ["sh", "-c", "exit 2"])
    with pytest.raises(DatasheetError, match="exits with 2"):
        datasheet.run_large_signal(tmp_path / "large")
    monkeypatch.setattr(datasheet, "large_signal_command", lambda folder: [str(tmp_path / "nosignoff")])
    with pytest.raises(DatasheetError, match="does not start"):
        datasheet.run_large_signal(tmp_path / "large")


def test_large_signal_run_with_missed_rows_is_read_on(tmp_path, monkeypatch):
    # the hd3 rows miss at 600 mVpp, so signoff sim exits with 1 and the figures decide
    monkeypatch.setattr(datasheet, "large_signal_command", lambda folder: ["sh", "-c", "exit 1"])
    folder = datasheet.run_large_signal(tmp_path / "large")
    with pytest.raises(DatasheetError, match="no run folder"):
        datasheet.read_large_signal(folder, "tt", 13, "extracted")


def test_large_signal_run_is_the_hd3_bench_at_600_mvpp_at_every_corner(tmp_path):
    command = datasheet.large_signal_command(tmp_path / "large")
    assert command[:4] == ["signoff", "sim", "signoff/lpf.toml", "hd3"]
    assert command[command.index("--corner") + 1] == "tt,ss_cold,ff_hot"
    assert command[command.index("--at") + 1] == "outpp=600m"
    assert command[command.index("--out") + 1] == str(tmp_path / "large")


def test_datasheet_without_its_large_signal_run_fails(tmp_path, monkeypatch, capsys):
    run = write_run(tmp_path / "run")
    monkeypatch.setattr(datasheet, "read_benches", lambda runs, name, conditions, rows: {"name": name, "code": 13})
    monkeypatch.setattr(datasheet.Runs, "cells", lambda self: {"pb_gm": "extracted"})
    doc = tmp_path / "datasheet.md"
    argv = ["--run", str(run), "--tune-run", str(tmp_path / "tune"), "--name", "test", "--doc", str(doc),
            "--large-signal", str(tmp_path / "missing")]
    assert datasheet.main(argv) == 1
    assert "no run folder" in capsys.readouterr().err
    assert not doc.exists()


# model filter by ngspice, with an ideal capacitor for the kit's MIM

MODEL_PARAMS = {"g": 365e-6, "tau": 0, "fp": 1e9, "plateau": 144e-6, "cubic": 0.25, "quintic": 0.11,
                "go": 3.6e-6, "co": 110e-15, "ci": 95e-15, "k": 760e-6, "c0_n1": 12.5e-12, "cu_n1": 277e-15,
                "ron_n1": 195, "c0_n2": 4.3e-12, "cu_n2": 140e-15, "ron_n2": 400, "idd": 2.7e-3}


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    for module in ("pb_gm_va", "pb_capbank_va"):
        done = subprocess.run([tool("openvaf"), str(ROOT / "models" / f"{module}.va"), "-o",
                               str(folder / f"{module}.osdi")], capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return folder


def model_folder(folder, **changes):
    folder.mkdir()
    (folder / "header.spice").write_text(
        ".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1\nc1 c0 c1 {w*l*2f}\n.ends\n.temp 27\n.param vdd=1.8\n")
    params = dict(MODEL_PARAMS, **changes)
    (folder / "model_params.spice").write_text("".join(f".param {name}={value:g}\n" for name, value in params.items()))
    return folder


def test_model_tone_has_the_wanted_amplitude(libraries, tmp_path):
    tool("ngspice")
    folder = model_folder(tmp_path / "model")
    freq, response, tones = datasheet.run_model("tt", folder, 13, [(2e6, 0.3)], tmp_path / "work", libraries)
    [(level, vpp)] = tones
    assert vpp == pytest.approx(0.3, rel=0.01)
    assert -70 < level < -30
    assert 5e6 < pbmeas.cutoff(freq, response) < 20e6


def test_model_without_limiting_has_no_third_harmonic(libraries, tmp_path):
    tool("ngspice")
    folder = model_folder(tmp_path / "model", plateau=1.0, cubic=0, quintic=0)
    _, _, [(level, vpp)] = datasheet.run_model("tt", folder, 13, [(2e6, 0.3)], tmp_path / "work", libraries)
    assert vpp == pytest.approx(0.3, rel=0.001)
    assert level < -90


def test_model_run_needs_the_corner_params(libraries, tmp_path):
    folder = model_folder(tmp_path / "model")
    (folder / "model_params.spice").unlink()
    with pytest.raises(DatasheetError, match="model_params.spice is missing"):
        datasheet.run_model("tt", folder, 13, [(2e6, 0.3)], tmp_path / "work", libraries)


# command line

@pytest.mark.parametrize("name", [None, "", "  "])
def test_run_name_is_required(tmp_path, capsys, name):
    argv = ["--run", str(tmp_path), "--tune-run", str(tmp_path), "--doc", str(tmp_path / "datasheet.md")]
    if name is not None:
        argv += ["--name", name]
    with pytest.raises(SystemExit) as stop:
        datasheet.main(argv)
    assert stop.value.code != 0
    assert "name" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


# model values

def test_model_values_read_and_written_back(tmp_path):
    path = tmp_path / "model_params.spice"
    path.write_text(MODEL_VALUES_TEXT)
    values = datasheet.read_model_values(path)
    assert values["g"] == pytest.approx(365e-6)
    assert values["tau"] == pytest.approx(150e-12)
    written = datasheet.write_model_corner({"name": "tt", "model_values": values}, "test run", tmp_path / "corners")
    assert datasheet.read_model_values(written) == values
    assert "test run" in written.read_text()


def test_model_values_with_a_garbled_line_fail(tmp_path):
    path = tmp_path / "model_params.spice"
    path.write_text(MODEL_VALUES_TEXT.replace(".param k=0.00076", ".param k 0.00076"))
    with pytest.raises(DatasheetError, match="not a .param line"):
        datasheet.read_model_values(path)


def test_model_values_with_a_missing_value_fail(tmp_path):
    path = tmp_path / "model_params.spice"
    path.write_text(MODEL_VALUES_TEXT.replace(".param ci=9.4e-14\n", ""))
    with pytest.raises(DatasheetError, match="no value for ci"):
        datasheet.read_model_values(path)


# trim reach and code loads

def test_reach_is_read_at_each_temperature(tmp_path):
    figures = read(write_run(tmp_path / "run"))
    assert figures["reach"] == [pytest.approx(pair) for pair in REACH]


def test_reach_without_a_temperature_fails(tmp_path):
    run = write_run(tmp_path / "run")
    drop_values(run, 'reach_code31,"tt temp=85"')
    with pytest.raises(DatasheetError, match="no row reach_code31 at tt temp=85"):
        read(run)


def test_code_loads_are_read_with_their_signs(tmp_path):
    figures = read(write_run(tmp_path / "run"))
    loads = figures["code_loads"]
    assert loads["n1_code0_mv"] == -4.8 and loads["out_code31_mv"] == 2.3
    assert loads["low_n1_code31_mv"] == -355.7
    assert figures["code_load"] == 4.8


def test_code_load_row_that_is_not_the_worst_load_fails(tmp_path):
    run = write_run(tmp_path / "run")
    edit_values(run, 'code_load,"tt",4.8', 'code_load,"tt",3.9')
    with pytest.raises(DatasheetError, match="the loads give 4.8 mV at worst, the row 3.9 mV"):
        read(run)


def test_code_load_without_the_pins_low_case_fails(tmp_path):
    run = write_run(tmp_path / "run")
    log = run / "spec" / "codeload" / "tt" / "post.log"
    log.write_text(log.read_text().replace("low_out_code31_mv = -331.8\n", ""))
    with pytest.raises(DatasheetError, match="prints no low_out_code31_mv"):
        read(run)


# the tuner's run

def write_tune_run(folder, offsets=None):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    write_values(spec / "values.csv", [("loop_tt", "tt", 9.9, "MHz")])

    def log(bench, where, name, text):
        path = spec / bench / where
        path.mkdir(parents=True, exist_ok=True)
        (path / name).write_text(text)
        return path

    for corner_index, corner in enumerate(datasheet.CORNERS):
        for temp_index, temp in enumerate(datasheet.TEMPERATURES):
            log("loop", f"{corner}_temp_{temp}", "command.log",
                f"fc_mhz = {9.6 + 0.1 * corner_index + 0.01 * temp_index}\ncode = {10 + corner_index}\n"
                "run_ns = 687.5\nmid_mv = 0.01\n")
        log("auto", corner, "command.log", f"mask_db = {0.5 + corner_index}\ncode = {7 + corner_index}\n")
        log("cmpoffset", corner, "post.log", f"offset_mv = 0.1\ndelay_ns = {6 + corner_index}\nkick_uv = 800\n")
        log("tunestab", corner, "post.log", "pm_deg = 60\npm_amp_deg = 60\npm_master_deg = 80\n")
        log("flatness", corner, "command.log", f"flat_pct = {0.2 + corner_index}\nspread_pct = 0.5\n")
        log("tunehead", corner, "post.log", "margin_min_mv = 63\n")
    offsets = offsets if offsets is not None else [0.5 * (-1) ** index for index in range(30)]
    for index in range(1, 31):
        log("loop", f"tt_sample_{index}", "command.log", f"fc_mhz = {9.7 + 0.01 * index}\ncode = {12 + index % 3}\n")
        log("cmpoffset", f"tt_sample_{index}", "post.log", f"offset_mv = {offsets[index - 1]}\n")
    time = np.linspace(0, 1e-6, 101)
    strobe = np.where((time > 0.5e-6) & (time < 0.55e-6), 1.8, 0.0)
    threshold = np.where(time > 0.2e-6, 0.22, 0.1)
    benchdata.write_wrdata(spec / "loop" / "tt_temp_27" / "loop_tran.dat", "time", time,
                           {"vo": 0.3 * time / 1e-6, "vt": threshold, "strobe": strobe, "dec": 0 * time})
    log("flow", "tt", "command.log", "violations = 0\nsetup_slack_ns = 5.1\nhold_slack_ns = 0.08\narea_um2 = 2320\n")
    log("logic", "tt", "command.log", "failures = 0\nx_outputs = 0\n")
    return folder


def test_tuner_figures_and_text(tmp_path):
    tuner = datasheet.read_tuner(datasheet.Runs([write_tune_run(tmp_path / "tune")]))
    assert tuner["loop"][("ss_cold", 85)] == {"fc": pytest.approx(9.72), "code": 11}
    assert tuner["corners"]["ff_hot"]["mask"] == pytest.approx(2.5)
    assert tuner["samples"]["min"] == pytest.approx(9.71) and tuner["samples"]["max"] == pytest.approx(10.0)
    assert tuner["sample_codes"] == [12, 13, 14]
    assert tuner["offset"]["mean"] == pytest.approx(0) and tuner["offset"]["sigma"] == pytest.approx(0.5085, rel=1e-3)
    assert tuner["threshold_mv"] == pytest.approx(220)
    assert tuner["run_ns"] == 687.5

    corners = [{"name": name, "step_pct": step} for name, step in zip(datasheet.CORNERS, (2.2, 2.0, 2.1))]
    plot = datasheet.plot_loop_run(tuner, "test", tmp_path / "loop_run.png")
    text = "\n\n".join(datasheet.tuner_markdown(tuner, corners, "test", plot, tmp_path / "datasheet.md"))
    assert "| ss_cold | 9.70 MHz (code 11) | 9.71 MHz (code 11) | 9.72 MHz (code 11) |" in text
    assert "| 80 MHz | 8 | 55 | 687.5 |" in text and "| 20 MHz | 2 | 25 | 1250 |" in text
    assert "1.10% (half the largest trim step" in text
    # 3 sigma of +/-0.5 mV samples about a zero mean, against a 220 mV threshold
    assert "1.53 mV, 0.69% of alpha V_i = 220 mV" in text
    assert "2.20% (flatness" in text
    assert "| Sum | 4.9% worst case, 2.1% root sum square | 4.00% worst over corners and temperatures, 2.90% worst" in text
    assert "worst over the samples at tt, " in text and "at 3 sigma at tt; at ss_cold, with mismatch, failing" in text
    assert datasheet.TUNER_POWER in text


def test_tuner_offset_worst_side_in_both_orders(tmp_path):
    high = datasheet.read_tuner(datasheet.Runs([write_tune_run(tmp_path / "a", [1.0] * 15 + [0.0] * 15)]))
    low = datasheet.read_tuner(datasheet.Runs([write_tune_run(tmp_path / "b", [0.0] * 15 + [-1.0] * 15)]))
    corners = [{"name": name, "step_pct": 2.0} for name in datasheet.CORNERS]
    texts = ["\n".join(datasheet.tuner_markdown(tuner, corners, "t", tmp_path / "p.png", tmp_path / "d.md"))
             for tuner in (high, low)]
    # mean 0.5 and sigma 0.5085: 2.03 mV on the side away from zero, whichever side that is
    assert "2.03 mV" in texts[0] and "2.03 mV" in texts[1]


def test_tuner_missing_bench_fails(tmp_path):
    folder = write_tune_run(tmp_path / "tune")
    shutil.rmtree(folder / "spec" / "flatness" / "ff_hot")
    with pytest.raises(DatasheetError, match="flatness/ff_hot"):
        datasheet.read_tuner(datasheet.Runs([folder]))
    folder = write_tune_run(tmp_path / "tune2")
    (folder / "spec" / "auto" / "tt" / "command.log").write_text("mask_db = x\ncode = 13\n")
    with pytest.raises(DatasheetError):
        datasheet.read_tuner(datasheet.Runs([folder]))
