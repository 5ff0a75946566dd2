import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

PROJECT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "plots"

spec = importlib.util.spec_from_file_location("plots", PROJECT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def case(name):
    return (CASES / name).read_text()


def without(text, start):
    lines = [line for line in text.splitlines() if not line.startswith(start)]
    assert len(lines) < len(text.splitlines())
    return "\n".join(lines) + "\n"


# trim log

def test_trim_log_gives_mismatch_before_and_after_trim():
    sample = plots.trim_log(case("trim_command.log"))
    assert sample["before_pct"] == pytest.approx(abs(399.540 - 397.932) / 4, abs=1e-9)
    assert sample["after_pct"] == pytest.approx(0.4020)
    assert sample["code"] == 8


def test_trim_log_takes_the_last_of_a_retried_reading():
    text = case("trim_command.log").replace("reading up at trim 8: 399.540 uA, drift 0.0009 %",
                                            "reading up at trim 8: 420.000 uA, drift 0.0900 %\n"
                                            "reading up at trim 8: 401.932 uA, drift 0.0001 %")
    assert plots.trim_log(text)["before_pct"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("start", ["reading dn at trim 8", "reading up at trim 8", "mismatch_pct", "code ="])
def test_trim_log_without_a_needed_line_fails(start):
    with pytest.raises(plots.PlotError):
        plots.trim_log(without(case("trim_command.log"), start))


# linearity log

def test_linearity_log_gives_every_offset():
    linearity = plots.linearity_log(case("linearity_run.log"))
    assert linearity["i_up_ua"] == pytest.approx(400.19)
    assert linearity["i_dn_ua"] == pytest.approx(400.866)
    assert linearity["zero_offset_charge_fc"] == pytest.approx(-1.94531)
    assert len(linearity["small"]) == 12 and len(linearity["capture"]) == 6
    small = {round(offset * 1e12): charge for offset, (charge, _) in linearity["small"].items()}
    capture = {round(offset * 1e9): charge for offset, (charge, _) in linearity["capture"].items()}
    assert small[50] == pytest.approx(18.6483)
    assert small[-2000] == pytest.approx(-794.931)
    assert capture[-55] == pytest.approx(-21.4111)
    assert linearity["capture_error_pct"] == pytest.approx(4.08887)


@pytest.mark.parametrize("start", ["offset -50p:", "offset 2n:", "offset 55n:", "offset -20n:", "i_dn_ua",
                                   "capture_error_pct"])
def test_linearity_log_without_a_needed_line_fails(start):
    with pytest.raises(plots.PlotError):
        plots.linearity_log(without(case("linearity_run.log"), start))


def test_linearity_log_does_not_take_a_charge_in_pc_for_a_small_offset():
    text = case("linearity_run.log").replace("offset 1n: charge 394.783 fC", "offset 1n: charge 394.783 pC")
    with pytest.raises(plots.PlotError):
        plots.linearity_log(text)


# lock trace

def test_lock_trace_reads_time_and_vctrl():
    time, vctrl = plots.lock_trace(CASES / "lock_edges.txt")
    assert time.size == 8
    assert time[-1] == pytest.approx(12.500014263e-6)
    assert vctrl[0] == pytest.approx(1.4)
    assert vctrl[-1] == pytest.approx(1.5002219428)


def test_lock_trace_without_vctrl_fails(tmp_path):
    path = tmp_path / "lock_edges.txt"
    path.write_text(case("lock_edges.txt").replace("v(vctrl)", "v(vx)", 1))
    with pytest.raises(plots.PlotError):
        plots.lock_trace(path)


def test_lock_trace_with_a_short_row_fails(tmp_path):
    path = tmp_path / "lock_edges.txt"
    path.write_text(case("lock_edges.txt").rstrip() + "\n 1.3e-05  1.2  1.2\n")
    with pytest.raises(plots.PlotError):
        plots.lock_trace(path)


# records

def test_currents_record_gives_codes_and_curves():
    currents = plots.currents_record(case("pump_currents.txt"))
    assert [currents[corner]["code"] for corner in plots.CORNERS] == [8, 7, 9]
    slow = currents["slow"]
    assert plots.at_point(slow["up"], slow["vctrl"], 2.4) == pytest.approx(397.948)
    assert plots.at_point(slow["dn"], slow["vctrl"], 0.6) == pytest.approx(399.260)
    assert plots.record_source(case("pump_currents.txt"), "record") == "schematic of every block"


@pytest.mark.parametrize("start", ["fast  ", "      2.4"])
def test_currents_record_without_a_needed_line_fails(start):
    with pytest.raises(plots.PlotError):
        plots.currents_record(without(case("pump_currents.txt"), start))


def test_currents_record_with_a_failed_corner_fails():
    text = case("pump_currents.txt").replace("fast       9        400.291        400.924        0.5",
                                             "fast    failed: NgspiceError: ngspice -b range.sp failed")
    with pytest.raises(plots.PlotError):
        plots.currents_record(text)


def test_span_record_gives_every_code():
    span = plots.span_record(case("range_span_slow.txt"))
    assert sorted(span) == list(range(1, 8))
    assert span[7]["up"] == (0.30, 2.06)
    assert span[7]["dn"] == (0.59, 2.70)
    assert span[7]["both"] == (0.59, 2.06)


def test_span_record_without_a_code_fails():
    with pytest.raises(plots.PlotError):
        plots.span_record(without(case("range_span_slow.txt"), "   5 "))


def test_record_that_names_no_netlist_fails():
    with pytest.raises(plots.PlotError):
        plots.record_source("UP and DN current against VCTRL\n", "record")


# run folder

def run_folder(root, samples=2):
    spec = root / "spec"
    rows = ["row,where,value,unit,netlist"]
    for corner in plots.CORNERS:
        for sample in range(1, samples + 1):
            folder = spec / "trim" / f"{corner}_temp_27_vdd_3.3_vddl_1.2_sample_{sample}"
            folder.mkdir(parents=True)
            shutil.copy(CASES / "trim_command.log", folder / "command.log")
            shutil.copy(CASES / "cells.spice", folder / "cells.spice")
            rows.append(f"trim_mismatch,{corner} temp=27 vdd=3.3 vddl=1.2 sample {sample},0.402,%,schematic")
        for bench, files in (("linearity", {"linearity_run.log": "run.log"}),
                             ("lock", {"lock_edges.txt": "lock_edges.txt", "lock_command.log": "command.log"}),
                             ("model", {"model_command.log": "command.log"})):
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            shutil.copy(CASES / "cells.spice", folder / "cells.spice")
            for source, target in files.items():
                shutil.copy(CASES / source, folder / target)
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return root


def test_read_run_reads_every_corner(tmp_path):
    found = plots.read_run(run_folder(tmp_path))
    assert [len(found["samples"][corner]) for corner in plots.CORNERS] == [2, 2, 2]
    assert found["lock"]["slow"]["settle_us"] == pytest.approx(9.663)
    assert found["netlist"]["lock"] == "extracted cp_core, schematic of the other blocks"


def test_read_run_without_a_sample_that_values_csv_names_fails(tmp_path):
    run = run_folder(tmp_path)
    shutil.rmtree(run / "spec" / "trim" / "fast_temp_27_vdd_3.3_vddl_1.2_sample_2")
    with pytest.raises(plots.PlotError, match="sample 2"):
        plots.read_run(run)


def test_read_run_with_a_log_that_disagrees_with_values_csv_fails(tmp_path):
    run = run_folder(tmp_path)
    path = run / "spec" / "trim" / "typ_temp_27_vdd_3.3_vddl_1.2_sample_1" / "command.log"
    path.write_text(path.read_text().replace("mismatch_pct = 0.4020", "mismatch_pct = 0.5020"))
    with pytest.raises(plots.PlotError):
        plots.read_run(run)


def test_read_run_without_a_lock_trace_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / "spec" / "lock" / "fast" / "lock_edges.txt").unlink()
    with pytest.raises(plots.PlotError, match="lock_edges.txt"):
        plots.read_run(run)


def test_summary_gives_the_numbers_of_a_known_run(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "CURRENTS_RECORD", CASES / "pump_currents.txt")
    monkeypatch.setattr(plots, "SPAN_RECORD", CASES / "range_span_slow.txt")
    text = plots.summary(plots.read_run(run_folder(tmp_path)), plots.read_records(), "python3 doc/plots.py RUN",
                         "known run")
    lines = text.splitlines()
    assert lines[0].startswith("generated by python3 doc/plots.py RUN")
    assert "run: known run" in lines
    assert any(line.split()[:4] == ["typ", "2", "0.402", "0.402"] for line in lines)
    assert any(line.split()[:3] == ["slow", "7", "399.97"] for line in lines)
    assert any(line.split() == ["7", "699.6", "700.0", "0.30", "2.06", "0.59", "2.70", "0.59", "2.06"] for line in lines)
    assert any(line.split() == ["fast", "-95.1", "-92.2", "-1.81", "23.1", "0.003"] for line in lines)


def test_read_run_without_a_model_figure_fails(tmp_path):
    run = run_folder(tmp_path)
    path = run / "spec" / "model" / "slow" / "command.log"
    path.write_text(path.read_text().replace("spur_dbc", "spur"))
    with pytest.raises(plots.PlotError, match="spur_dbc"):
        plots.read_run(run)


# electrical table

def table_run(tmp_path):
    run = run_folder(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + "lock,typ,9.663,us,schematic\nlock,slow,11.862,us,schematic\n"
                      "lock,fast,7.647,us,schematic\nlogic_bench,typ,0,,schematic\n")
    return run


def test_electrical_table_gives_the_worst_figure_at_each_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "CONFIGURATION", CASES / "rows.toml")
    table = plots.electrical_table(table_run(tmp_path)).splitlines()
    assert table[0].startswith("| Row |")
    assert table[2] == ("| lock | time until every REF to FB edge offset stays within 100 ps | at most 15 us | 9.663 "
                        "| 11.86 | 7.647 | lock bench, extracted cp_core, schematic of the other blocks |")
    assert table[3].startswith("| trim_mismatch | UP/DN mismatch after trim \\| every sample | at most 1 % | 0.402 | 0.402 |")
    assert table[4] == "| logic_bench | failures of the logic bench | at most 0 | 0 |  |  | RTL in Icarus |"


def test_electrical_table_without_a_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "CONFIGURATION", CASES / "rows.toml")
    with pytest.raises(plots.PlotError, match="no figure for the row lock"):
        plots.electrical_table(run_folder(tmp_path))


def test_results_table_gives_each_rows_worst_and_where(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "CONFIGURATION", CASES / "rows.toml")
    table = plots.results_table([(CASES / "rows.toml", table_run(tmp_path))]).splitlines()
    assert table[0] == "| Row | Limit | Worst | At | Netlist |"
    assert table[2] == "| lock | at most 15 us | 11.86 | slow | extracted cp_core, schematic of the other blocks |"
    assert table[3].startswith("| trim_mismatch | at most 1 % | 0.402 | ")
    assert table[4] == "| logic_bench | at most 0 | 0 | typ | RTL in Icarus |"


def test_results_table_takes_the_lowest_figure_of_a_min_row(tmp_path):
    run = tmp_path / "block"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nmargin,typ,71.2,deg,layout\n"
                                              "margin,slow,58.4,deg,layout\nmargin,fast,64.9,deg,layout\n")
    configuration = tmp_path / "block.toml"
    configuration.write_text('[[spec]]\nname = "margin"\nfigure = "bench.margin_deg"\nmin = 55.0\nunit = "deg"\n'
                             'about = "phase margin"\n')
    table = plots.results_table([(configuration, run)]).splitlines()
    assert table[2] == "| margin | at least 55 deg | 58.4 | slow | extracted |"
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nother,typ,1,,layout\n")
    with pytest.raises(plots.PlotError, match="no figure for the row margin"):
        plots.results_table([(configuration, run)])


def test_tables_replace_the_blocks_between_their_markers():
    tables = {"electrical table": ("known run", "| a |\n"), "trim table": ("known record", "| b |\n")}
    text = plots.write_tables(CASES / "datasheet.md", tables, "python3 doc/plots.py RUN")
    assert "old table" not in text and "old trim" not in text
    assert "<!-- generated electrical table: python3 doc/plots.py RUN; edit" in text
    assert "From the known record:\n\n| b |" in text
    assert "edit the script, not the table -->\n\nFrom the known run:\n\n| a |\n\n<!-- end of electrical table -->" in text
    assert "| b |\n\n<!-- end of trim table -->\n\nText after the tables.\n" in text


def test_table_without_its_markers_fails(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text("# Electrical characteristics\n<!-- generated electrical table: -->\n<!-- end of electrical table -->\n")
    with pytest.raises(plots.PlotError, match="trim table"):
        plots.write_tables(path, {"electrical table": ("run", "| a |\n"), "trim table": ("run", "| b |\n")}, "command")


def test_datasheet_tables_of_a_known_run(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "CURRENTS_RECORD", CASES / "pump_currents.txt")
    monkeypatch.setattr(plots, "SPAN_RECORD", CASES / "range_span_slow.txt")
    run_data = plots.read_run(run_folder(tmp_path))
    assert "| typ | 2 | " in plots.mismatch_table(run_data)
    assert plots.span_table(plots.read_records()).splitlines()[-1] == "| 7 | 700 uA | 0.59 to 2.06 V |"
    assert plots.model_table(run_data).splitlines()[-1] == ("| fast | -95.1 dBc | -92.2 dBc/Hz | -111.5 dBc/Hz, 0.0117 | -1.81 fC "
                                                            "| -2.26 fC | 23.1 pA/rtHz |")
