from pathlib import Path

import numpy as np
import pytest

from pump import bench, measure, ngspice


def stalling_runs(monkeypatch, outcomes):
    decks = []

    def run_batch(path, folder, timeout):
        decks.append(path.read_text())
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(ngspice, "run_batch", run_batch)
    return decks


def stall():
    return ngspice.NgspiceError("doAnalyses: TRAN:  Timestep too small; time = 2.1e-06")


def test_run_deck_steps_past_a_stall_with_other_integration(tmp_path, monkeypatch, capsys):
    path = tmp_path / "lock.sp"
    path.write_text("* lock\nR1 a 0 1k\n.control\ntran 1n 1u\n.endc\n.end\n")
    decks = stalling_runs(monkeypatch, [stall(), stall(), stall(), "settle_us = 9.8"])
    assert bench.run_deck(path, tmp_path) == "settle_us = 9.8"
    assert ".options" not in decks[0]
    assert "\n.options reltol=0.0005\n.control\n" in decks[1]
    assert "\n.options maxord=1\n.control\n" in decks[2]
    assert "\n.options method=trap\n.control\n" in decks[3]
    printed = capsys.readouterr().out
    assert printed.count("stalled at 2.100 us") == 3
    assert " = " not in printed
    assert "too small" not in printed.lower()


def test_run_deck_gives_up_after_the_last_setting(tmp_path, monkeypatch):
    path = tmp_path / "lock.sp"
    path.write_text("* lock\n.control\n.endc\n.end\n")
    stalling_runs(monkeypatch, [stall(), stall(), stall(), stall()])
    with pytest.raises(ngspice.NgspiceError, match="Timestep too small"):
        bench.run_deck(path, tmp_path)


def test_tighter_reltol_halves_the_decks_own_setting():
    assert bench.tighter_reltol("* x\n.options method=gear reltol=1e-4 rshunt=1e12\n.end\n") == "reltol=5e-05"
    assert bench.tighter_reltol("* x\n.options method=gear\n.end\n") == "reltol=0.0005"


def test_run_deck_does_not_rerun_other_errors(tmp_path, monkeypatch):
    path = tmp_path / "lock.sp"
    path.write_text("* lock\n.control\n.endc\n.end\n")
    decks = stalling_runs(monkeypatch, [ngspice.NgspiceError("Error: unknown subckt cp_pfd")])
    with pytest.raises(ngspice.NgspiceError, match="unknown subckt"):
        bench.run_deck(path, tmp_path)
    assert len(decks) == 1


def test_pin_levels_spell_the_trim_code_and_modes():
    levels = bench.pin_levels(9, 1, 0, high=1.2, range_code=4)
    assert [levels[f"TRIM{bit}"] for bit in range(4)] == [1.2, 0, 0, 1.2]
    assert [levels[f"RANGE{bit}"] for bit in range(3)] == [0, 0, 1.2]
    assert (levels["TM_UP"], levels["TM_DN"]) == (1.2, 0)


def test_body_refuses_a_placeholder_left_unfilled():
    with pytest.raises(bench.deck.DeckError, match="@TSTOP@"):
        bench.body("netcharge", **bench.pin_levels(8, 0, 0))


class LockSession:
    """Stands in for ngspice: a loop whose FB offset decays from 2 ns with a 2 us time constant to a
    residual, paused where the bench sets its stop condition and written out as wrdata would."""

    def __init__(self, residual, stall_at=None):
        self.residual = residual
        self.stall_at = stall_at
        self.commands = []
        self.pause = None
        self.time = 0.0

    def __call__(self, deck_path, folder, timeout):
        return self

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def command(self, text, pause=False):
        self.commands.append(text)
        if text.startswith("stop when time > "):
            self.pause = float(text.split(">")[1])
        elif text == "delete all":
            self.pause = None
        elif text.startswith("tran ") or text == "resume":
            stop = float(text.split()[2]) if text.startswith("tran ") else self.stop
            self.stop = stop
            end = min(self.pause, stop) if self.pause else stop
            if self.stall_at and self.stall_at < end:
                raise ngspice.NgspiceError(f"'{text}' failed: Timestep too small; time = {self.stall_at:.4e}")
            self.time = end
        elif text.startswith("wrdata "):
            self.write(text.split()[1])
        return ""

    def write(self, path):
        rise = 100e-12
        cycles = np.arange(0, self.time / bench.PERIOD + 1)
        ref_edges = bench.FIRST_EDGE + cycles * bench.PERIOD
        fb_edges = ref_edges + 2e-9 * np.exp(-ref_edges / 2e-6) + self.residual

        def clock(edges):
            corners = np.concatenate([edges, edges + rise, edges + bench.PERIOD / 2, edges + bench.PERIOD / 2 + rise])
            levels = np.concatenate([np.zeros_like(edges), np.full_like(edges, 1.2), np.full_like(edges, 1.2),
                                     np.zeros_like(edges)])
            order = np.argsort(corners)
            return corners[order], levels[order]

        ref_corners, ref_levels = clock(ref_edges)
        fb_corners, fb_levels = clock(fb_edges)
        time = np.unique(np.concatenate([[0.0, self.time], ref_corners, fb_corners]))
        time = time[time <= self.time]
        rows = np.column_stack([time, np.interp(time, ref_corners, ref_levels, left=0),
                                np.interp(time, fb_corners, fb_levels, left=0), np.full_like(time, 1.5)])
        np.savetxt(path, rows, header="time v(ref) v(fb) v(vctrl)", comments="")


def lock_run(tmp_path, monkeypatch, session):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    monkeypatch.setattr(ngspice, "Session", session)
    deck_path = tmp_path / "lock.sp"
    deck_path.write_text("* lock\n.options method=gear reltol=1e-3\n.control\n.endc\n.end\n")
    edges = tmp_path / "lock_edges.txt"
    trace, ref, fb = bench.with_fallbacks(deck_path, lambda path: bench.lock_transient(path, tmp_path, edges, 20e-6, 60))
    assert trace["time"][-1] == bench.lock_edges(edges)[0]["time"][-1]
    return trace["time"][-1], measure.lock_time(ref, fb, bench.LOCK_TOLERANCE, trace["time"][-1])


def test_lock_run_ends_once_the_offset_has_held_within_half_the_tolerance(tmp_path, monkeypatch):
    end, settled = lock_run(tmp_path, monkeypatch, LockSession(residual=20e-12))
    # 2 ns e^(-t / 2 us) + 20 ps is under 100 ps from 6.4 us and under 50 ps from 8.4 us on
    assert settled == pytest.approx(6.4e-6, abs=0.1e-6)
    assert 8.4e-6 + bench.LOCK_HOLD <= end <= 8.4e-6 + bench.LOCK_HOLD + bench.LOCK_CHECK + 0.1e-6


def test_lock_run_goes_to_the_stop_when_the_offset_never_holds(tmp_path, monkeypatch):
    end, settled = lock_run(tmp_path, monkeypatch, LockSession(residual=60e-12))
    assert end == pytest.approx(20e-6)
    assert settled < 20e-6


def test_lock_run_starts_again_after_a_stall(tmp_path, monkeypatch, capsys):
    session = LockSession(residual=20e-12, stall_at=5.1e-6)
    calls = []

    def once_stalling(deck_path, folder, timeout):
        calls.append(deck_path.name)
        session.stall_at = session.stall_at if len(calls) == 1 else None
        session.pause, session.time = None, 0.0
        return session

    end, _ = lock_run(tmp_path, monkeypatch, once_stalling)
    assert calls == ["lock.sp", "lock_reltol0.0005.sp"]
    assert end < 20e-6
    assert "stalled at 5.100 us; run again with reltol=0.0005" in capsys.readouterr().out
