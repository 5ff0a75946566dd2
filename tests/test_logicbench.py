import stat
from pathlib import Path

import pytest

from pump import logicbench, trim
from pump.logicbench import BenchError

CASES = Path(__file__).parent / "cases"

FAKE_IVERILOG = """#!/bin/sh
[ -n "$FAKE_COMPILE_EXIT" ] && exit "$FAKE_COMPILE_EXIT"
while [ $# -gt 0 ]; do
    [ "$1" = -o ] && : > "$2"
    shift
done
exit 0
"""

FAKE_VVP = """#!/bin/sh
case "$2" in
    *reset*) /bin/cat "$FAKE_RESET_LOG" ;;
    *) /bin/cat "$FAKE_BENCH_LOG" ;;
esac
exit "${FAKE_RUN_EXIT:-0}"
"""


def case(name):
    return (CASES / name).read_text()


@pytest.fixture
def tools(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        path = folder / name
        path.write_text(text)
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
    # the stand-ins alone on the PATH, so that removing one leaves no real tool behind it
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setenv("FAKE_BENCH_LOG", str(CASES / "logic_bench.log"))
    monkeypatch.setenv("FAKE_RESET_LOG", str(CASES / "logic_reset.log"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    (tmp_path / "run").mkdir()
    return tmp_path


# figures

def test_figures_of_a_whole_run():
    assert logicbench.figure(case("logic_bench.log"), "failures", "bench") == 0
    assert logicbench.figure(case("logic_bench.log"), "checks", "bench") == 106568
    assert logicbench.figure(case("logic_reset.log"), "reset_unknowns", "reset") == 0


def test_missing_line_fails():
    with pytest.raises(BenchError, match="no 'failures = ' line"):
        logicbench.figure(case("logic_bench_cut.log"), "failures", "bench")


def test_case_lines_are_not_the_total():
    with pytest.raises(BenchError):
        logicbench.figure("case fields  checks 10  failures 0\n", "failures", "bench")


@pytest.mark.parametrize("text", ["failures = x\n", "failures = -1\n", "failures = \n", "failures = 1.5\n"])
def test_unparsable_count_fails(text):
    with pytest.raises(BenchError):
        logicbench.figure(text, "failures", "bench")


def test_unknown_count_fails():
    with pytest.raises(BenchError, match="no count"):
        logicbench.figure(case("logic_reset_unknown.log"), "reset_unknowns", "reset")


def test_repeated_line_fails():
    with pytest.raises(BenchError, match="2 times"):
        logicbench.figure("failures = 0\nfailures = 3\n", "failures", "bench")


# write sequence

def test_write_sequence_is_hex_a_line(tmp_path):
    path = logicbench.write_sequence(tmp_path / "writes.hex", [0x284, 0x184, 0xFFFF, 0])
    assert path.read_text() == "0284\n0184\nffff\n0000\n"


def test_trim_procedure_words(tmp_path):
    path = logicbench.write_sequence(tmp_path / "writes.hex", trim.procedure_writes())
    assert path.read_text().split() == ["0284", "0184", "0194", "01a4", "01b4"]


@pytest.mark.parametrize("words", [[], [0x10000], [-1], [0x284, "0x184"]])
def test_bad_write_sequence_fails(tmp_path, words):
    with pytest.raises(BenchError):
        logicbench.write_sequence(tmp_path / "writes.hex", words)


# folder

def test_folder_from_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logicbench.run_folder() == tmp_path / "run"


def test_folder_without_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert logicbench.run_folder() == logicbench.DEFAULT_FOLDER


# whole runner with stand-in tools

def test_runner_prints_figures(tools, capsys):
    assert logicbench.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    assert "reset_unknowns = 0" in lines
    assert (tools / "run" / logicbench.WRITES).read_text().split()[0] == "0284"


def test_missing_simulator_fails(tools, monkeypatch, capsys):
    (tools / "bin" / "vvp").unlink()
    assert logicbench.main([]) == 1
    output = capsys.readouterr()
    assert "vvp is not on the PATH" in output.err
    assert output.out == ""


def test_compile_failure_fails(tools, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_COMPILE_EXIT", "1")
    assert logicbench.main([]) == 1
    assert capsys.readouterr().out == ""


def test_crash_fails(tools, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_RUN_EXIT", "139")
    assert logicbench.main([]) == 1
    assert capsys.readouterr().out == ""


def test_cut_run_fails(tools, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_BENCH_LOG", str(CASES / "logic_bench_cut.log"))
    assert logicbench.main([]) == 1
    assert capsys.readouterr().out == ""


def test_unknown_reset_count_fails(tools, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_RESET_LOG", str(CASES / "logic_reset_unknown.log"))
    assert logicbench.main([]) == 1
    assert capsys.readouterr().out == ""


def test_no_checks_fails(tools, monkeypatch, capsys):
    empty = tools / "empty.log"
    empty.write_text("checks = 0\nfailures = 0\n")
    monkeypatch.setenv("FAKE_BENCH_LOG", str(empty))
    assert logicbench.main([]) == 1
    assert capsys.readouterr().out == ""
