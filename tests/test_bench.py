import pytest

from pump import bench, ngspice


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
