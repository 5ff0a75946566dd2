import os
from pathlib import Path

import pytest

from pump.ngspice import NgspiceError, Session, parse_figures, run_batch, write_spiceinit

DIVIDER = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.tran 1u 10u
.meas tran vb avg v(b) from=1u to=10u
{extra}
.end
"""

SLOW = """* slow
V1 a 0 SIN(0 1 1G)
R1 a 0 1k
.end
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# parse_figures

def test_parse_figures_reads_meas_and_echo_lines():
    text = """Circuit: * trim
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 122
imean               =  3.998651e-04 from=  8.500000e-05 to=  9.500000e-05
trim_stop = 9.5E-05
Shift = -2
gain = 1.5,0.000000e+00
"""
    assert parse_figures(text) == {"imean": 3.998651e-04, "trim_stop": 9.5e-05, "shift": -2.0, "gain": 1.5}


@pytest.mark.parametrize("line", [
    "imean = 3.99e-0x4",
    "imean               =  failed",
    "imean = nan",
    "imean = inf",
    "imean =",
    "gain = 1.5,2.000000e+00",
    "vdd = 3.3V",
])
def test_parse_figures_refuses_garbled_number(line):
    with pytest.raises(NgspiceError, match="no number"):
        parse_figures(f"Circuit: * trim\n{line}\n")


def test_parse_figures_refuses_missing_figure():
    assert parse_figures("") == {}
    with pytest.raises(NgspiceError, match="printed no trim_mean"):
        parse_figures("trim_first = 1e-4\n", required=("trim_first", "trim_mean"))


# run_batch

def test_run_batch_returns_log(tmp_path):
    deck = write(tmp_path, "divider.sp", DIVIDER.format(extra=""))
    figures = parse_figures(run_batch(deck, tmp_path, timeout_s=30), required=("vb",))
    assert figures["vb"] == pytest.approx(0.75)


def test_run_batch_fails_on_failed_meas(tmp_path):
    deck = write(tmp_path, "divider.sp", DIVIDER.format(extra=".meas tran cross when v(b)=2"))
    with pytest.raises(NgspiceError, match="Error: measure"):
        run_batch(deck, tmp_path, timeout_s=30)


def test_run_batch_fails_on_unknown_subcircuit(tmp_path):
    deck = write(tmp_path, "divider.sp", DIVIDER.format(extra="X1 a b nosuch"))
    with pytest.raises(NgspiceError, match="unknown subckt"):
        run_batch(deck, tmp_path, timeout_s=30)


def test_run_batch_fails_on_missing_include(tmp_path):
    deck = write(tmp_path, "divider.sp", DIVIDER.format(extra=f".include {tmp_path / 'absent.spice'}"))
    with pytest.raises(NgspiceError, match="include file"):
        run_batch(deck, tmp_path, timeout_s=30)


def test_run_batch_fails_on_missing_deck(tmp_path):
    with pytest.raises(NgspiceError, match="does not exist"):
        run_batch(tmp_path / "absent.sp", tmp_path, timeout_s=30)


def test_run_batch_fails_on_time_out(tmp_path):
    deck = write(tmp_path, "slow.sp", SLOW.replace(".end", ".tran 1p 1 0 1p\n.meas tran peak max v(a)\n.end"))
    with pytest.raises(NgspiceError, match="ran past"):
        run_batch(deck, tmp_path, timeout_s=1)


# Session

def test_session_runs_commands_in_turn(tmp_path):
    deck = write(tmp_path, "divider.sp", DIVIDER.format(extra=""))
    with Session(deck, tmp_path, timeout_s=30) as session:
        session.command("tran 1u 10u")
        first = parse_figures(session.command("meas tran vb avg v(b) from=1u to=10u"), required=("vb",))
        session.command("alter R2 = 1k")
        session.command("tran 1u 10u")
        second = parse_figures(session.command("meas tran vb avg v(b) from=1u to=10u"), required=("vb",))
    assert first["vb"] == pytest.approx(0.75)
    assert second["vb"] == pytest.approx(0.5)


@pytest.mark.parametrize("command, message", [
    ("alter @VNOPE[pulse] = [ 0 1.2 5u 2n 2n 1 2 ]", "no such device"),
    ("meas tran cross when v(b)=2", "Error: measure"),
    ("frobnicate", "no such command"),
])
def test_session_fails_on_error(tmp_path, command, message):
    deck = write(tmp_path, "divider.sp", DIVIDER.format(extra=""))
    with Session(deck, tmp_path, timeout_s=30) as session:
        session.command("tran 1u 10u")
        with pytest.raises(NgspiceError, match=message):
            session.command(command)


def test_session_pauses_and_resumes_a_transient(tmp_path):
    deck = write(tmp_path, "divider.sp", DIVIDER.format(extra=""))
    with Session(deck, tmp_path, timeout_s=30) as session:
        session.command("stop when time > 4u")
        session.command("tran 0.1u 10u", pause=True)
        session.command("let last = time[length(time) - 1]")
        paused = parse_figures(session.command('echo "last = $&last"'))
        session.command("delete all")
        session.command("resume", pause=True)
        session.command("let last = time[length(time) - 1]")
        ended = parse_figures(session.command('echo "last = $&last"'))
    assert 4e-6 < paused["last"] < 5e-6
    assert ended["last"] == pytest.approx(10e-6)


def test_session_without_pause_reads_a_stopped_transient_as_a_failure(tmp_path):
    deck = write(tmp_path, "divider.sp", DIVIDER.format(extra=""))
    with Session(deck, tmp_path, timeout_s=30) as session:
        session.command("stop when time > 4u")
        with pytest.raises(NgspiceError, match="interrupted"):
            session.command("tran 0.1u 10u")


def test_session_fails_on_broken_deck(tmp_path):
    deck = write(tmp_path, "divider.sp", DIVIDER.format(extra="X1 a b nosuch"))
    with pytest.raises(NgspiceError, match="unknown subckt"):
        Session(deck, tmp_path, timeout_s=30)


def test_session_fails_on_time_out(tmp_path):
    deck = write(tmp_path, "slow.sp", SLOW)
    # the start-up gets time of its own, so that a loaded machine fails only the transient
    with Session(deck, tmp_path, timeout_s=60) as session:
        session.timeout_s = 1
        with pytest.raises(NgspiceError, match="ran past"):
            session.command("tran 1p 1 0 1p")
        with pytest.raises(NgspiceError, match="exited"):
            session.command("echo again")


# start-up file

def test_write_spiceinit(tmp_path):
    path = write_spiceinit(tmp_path)
    lines = path.read_text().splitlines()
    assert path.name == ".spiceinit"
    assert lines[:4] == ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    assert lines[4:] == [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]


def test_write_spiceinit_needs_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NgspiceError, match="PDK_ROOT"):
        write_spiceinit(tmp_path)


def test_write_spiceinit_needs_every_model(tmp_path, monkeypatch):
    osdi = tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True)
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
        (osdi / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(NgspiceError, match="mosvar.osdi"):
        write_spiceinit(tmp_path)
