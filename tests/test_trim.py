from pathlib import Path

import pytest

from pump import deck, ngspice, trim
from pump.trim import Reading, TrimError, best_code, candidate_codes, first_estimate, mismatch_pct, run_trim

CASES = Path(__file__).parent / "cases"
U = 1e-6


class FakeDie:
    """A die behind cp_ctrl's port. UP follows (56 + TRIM) / 64 of 400 uA times up_gain, DN is 400 uA times dn_gain.
    acknowledges=False never moves a word to the pins, and stale=True shows every word applied but keeps the old
    one on the pins."""

    def __init__(self, up_gain=1.0, dn_gain=1.0, drifts=None, currents=None, acknowledges=True, stale=False):
        self.up_gain = up_gain
        self.dn_gain = dn_gain
        self.drifts = {key: list(values) for key, values in (drifts or {}).items()}
        self.currents = currents or {}
        self.acknowledges = acknowledges
        self.stale = stale
        self.running = False
        self.written = trim.control_word(0, 8)
        self.pins = self.written
        self.calls = []
        self.writes = []
        self.clocked_readings = 0

    def clock(self, running):
        self.running = running

    def write(self, address, value):
        assert address == trim.CONTROL
        self.writes.append((value, self.running))
        self.written = value
        if self.running and self.acknowledges and not self.stale:
            self.pins = value

    def read(self, address):
        if address == trim.STATUS:
            return int(self.stale or self.pins == self.written)
        return {trim.CONTROL: self.written, trim.PINS: self.pins}[address]

    def measure(self):
        self.clocked_readings += self.running
        fields = trim.word_fields(self.pins)
        mode = {(1, 0): "up", (0, 1): "dn"}.get((fields["tm_up"], fields["tm_dn"]), "none")
        code = fields["trim"]
        self.calls.append((mode, code))
        if (mode, code) in self.currents:
            current = self.currents[mode, code]
        elif mode == "dn":
            current = 400 * U * self.dn_gain
        elif mode == "up":
            current = 400 * U * self.up_gain * (56 + code) / 64
        else:
            current = 0.0
        current *= fields["range"] / 4
        queue = self.drifts.get((mode, code), [])
        return Reading(current, queue.pop(0) if queue else 0.0)


def take_reading(tester, mode, code):
    trim.apply_word(tester, trim.control_word(4, code, *trim.MODES[mode]))
    return tester.measure()


# first estimate

@pytest.mark.parametrize("idn, iup, expected", [
    (400 * U, 400 * U, 8),
    (400 * U, 388 * U, 10),
    (388 * U, 400 * U, 6),
    (400 * U, 397.1 * U, 8),
    (400 * U, 397 * U, 9),
    (397 * U, 400 * U, 7),
    (415 * U, 400 * U, 11),
    (400 * U, 415 * U, 5),
    (439 * U, 400 * U, 15),
    (400 * U, 352 * U, 15),
    (400 * U, 456 * U, 0),
    (300 * U, 500 * U, 0),
])
def test_first_estimate(idn, iup, expected):
    assert first_estimate(idn, iup) == expected


@pytest.mark.parametrize("estimate, expected", [(8, [7, 8, 9]), (0, [0, 1]), (15, [14, 15]), (1, [0, 1, 2])])
def test_candidate_codes(estimate, expected):
    assert candidate_codes(estimate) == expected


# best code, with UP above and below DN

@pytest.mark.parametrize("up, expected", [
    ({7: 396 * U, 8: 401 * U, 9: 406 * U}, 8),
    ({7: 395 * U, 8: 399 * U, 9: 405 * U}, 8),
    ({7: 394 * U, 8: 399 * U, 9: 400.5 * U}, 9),
    ({7: 399.5 * U, 8: 406 * U, 9: 412 * U}, 7),
    ({7: 388 * U, 8: 394 * U, 9: 399.5 * U}, 9),
    ({7: 400.5 * U, 8: 406 * U, 9: 412 * U}, 7),
])
def test_best_code_takes_smallest_difference(up, expected):
    assert best_code(400 * U, up, estimate=8) == expected


def test_best_code_tie_goes_to_estimate():
    up = {9: 397 * U, 10: 403 * U, 11: 409 * U}
    assert best_code(400 * U, up, estimate=10) == 10
    up = {9: 397 * U, 10: 403 * U, 11: 409 * U}
    assert best_code(400 * U, up, estimate=9) == 9


def test_best_code_tie_goes_to_lower_code():
    up = {7: 397 * U, 8: 390 * U, 9: 403 * U}
    assert best_code(400 * U, up, estimate=8) == 7


def test_mismatch_pct():
    assert mismatch_pct(402 * U, 404 * U) == pytest.approx(0.5)
    assert mismatch_pct(404 * U, 402 * U) == pytest.approx(0.5)
    assert mismatch_pct(101 * U, 100 * U, nominal=100 * U) == pytest.approx(1.0)


# whole procedure on a die with known currents

@pytest.mark.parametrize("up_gain, dn_gain, code, measured", [
    (1.00, 1.00, 8, [7, 9]),
    (0.97, 1.00, 10, [9, 10, 11]),
    (1.03, 1.00, 6, [5, 6, 7]),
    (1.00, 1.0975, 14, [14, 15]),
    (1.10, 1.00, 2, [0, 1, 2]),
    (0.88, 1.00, 15, [14, 15]),
    (1.14, 1.00, 0, [0, 1]),
])
def test_trim_picks_code(up_gain, dn_gain, code, measured):
    die = FakeDie(up_gain, dn_gain)
    result = run_trim(die)

    assert result.code == code
    assert die.calls == [("dn", 8), ("up", 8)] + [("up", c) for c in measured]
    assert result.idn == pytest.approx(400 * U * dn_gain)
    assert result.iup == pytest.approx(400 * U * up_gain * (56 + code) / 64)
    assert result.mismatch_pct == pytest.approx(abs(result.iup - result.idn) / (400 * U) * 100)
    assert [(m.mode, m.code) for m in result.readings] == die.calls


def test_trim_result_mismatch_figure():
    result = run_trim(FakeDie(up_gain=0.96, dn_gain=1.01))
    assert result.code == 11
    assert result.idn == pytest.approx(404 * U)
    assert result.iup == pytest.approx(402 * U)
    assert result.mismatch_pct == pytest.approx(0.5)


def test_trim_scales_step_with_nominal():
    die = FakeDie(currents={("dn", 8): 100 * U, ("up", 8): 94 * U, ("up", 11): 98.5 * U,
                            ("up", 12): 100 * U, ("up", 13): 101.5 * U})
    assert run_trim(die, nominal=100 * U).code == 12


# writes through cp_ctrl's port

def test_every_write_has_ref_running_and_readings_have_it_held():
    die = FakeDie(up_gain=0.97)
    result = run_trim(die)

    assert [word for word, _ in die.writes] == [0x284, 0x184, 0x194, 0x1A4, 0x1B4]
    assert all(running for _, running in die.writes)
    assert die.clocked_readings == 0
    assert die.calls == [("dn", 8), ("up", 8), ("up", 9), ("up", 10), ("up", 11)]
    assert result.code == 10


def test_procedure_writes_are_the_words_of_a_trim():
    assert trim.procedure_writes(0.97) == [0x284, 0x184, 0x194, 0x1A4, 0x1B4]
    assert trim.procedure_writes(1.0) == [0x284, 0x184, 0x174, 0x194]


def test_control_word_fields():
    word = trim.control_word(7, 11, tm_up=1, tm_dn=0)
    assert word == 0x1B7
    assert trim.word_fields(word) == {"range": 7, "trim": 11, "tm_up": 1, "tm_dn": 0}


def test_tester_that_never_acknowledges_is_refused_before_any_reading():
    die = FakeDie(acknowledges=False)
    with pytest.raises(TrimError, match="did not reach the pins"):
        run_trim(die)
    assert die.calls == []
    assert not die.running


def test_tester_that_acknowledges_with_the_old_word_is_refused():
    die = FakeDie(stale=True)
    with pytest.raises(TrimError, match="pins hold 0x080"):
        run_trim(die)
    assert die.calls == []


def test_write_with_ref_stopped_is_refused_by_the_procedure():
    class NoClock(FakeDie):
        def clock(self, running):
            self.running = False

    die = NoClock()
    with pytest.raises(TrimError, match="did not reach the pins"):
        run_trim(die)
    assert die.calls == []


# refused readings

def test_drifting_reading_is_taken_again():
    die = FakeDie(up_gain=0.97, drifts={("up", 8): [0.002, 0.0006, 0.0001]})
    result = run_trim(die)

    assert result.code == 10
    assert die.calls[:4] == [("dn", 8), ("up", 8), ("up", 8), ("up", 8)]
    assert [m.reading.drift for m in result.readings[1:4]] == [0.002, 0.0006, 0.0001]


def test_drift_at_limit_is_accepted():
    die = FakeDie(drifts={("dn", 8): [0.0005]})
    run_trim(die)
    assert die.calls[:2] == [("dn", 8), ("up", 8)]


def test_die_that_keeps_drifting_fails():
    die = FakeDie(drifts={("up", 9): [0.001, 0.001, 0.001, 0.0]})
    with pytest.raises(TrimError, match="drifts"):
        run_trim(die)
    assert die.calls.count(("up", 9)) == 3


def test_nan_drift_is_refused():
    die = FakeDie(drifts={("dn", 8): [float("nan")] * 3})
    with pytest.raises(TrimError, match="drifts"):
        run_trim(die)


@pytest.mark.parametrize("currents, calls", [
    ({("dn", 8): 299 * U}, 1),
    ({("dn", 8): 501 * U}, 1),
    ({("up", 8): 0.0}, 2),
    ({("up", 8): 290 * U}, 2),
    ({("up", 9): 520 * U}, 4),
])
def test_reading_far_from_nominal_fails(currents, calls):
    die = FakeDie(currents=currents)
    with pytest.raises(TrimError, match="from the nominal"):
        run_trim(die)
    assert len(die.calls) == calls


def test_reading_within_range_is_kept():
    die = FakeDie(currents={("dn", 8): 301 * U, ("up", 8): 301 * U, ("up", 7): 300.5 * U, ("up", 9): 305 * U})
    assert run_trim(die).code == 8


# SimTester commands, on a scripted session

class ScriptedSession:
    def __init__(self, mean, first=None, last=None, short=0.0):
        self.mean = mean
        self.first = mean if first is None else first
        self.last = mean if last is None else last
        self.short = short
        self.commands = []
        self.stop = None

    def command(self, text):
        self.commands.append(text)
        if text.startswith("tran "):
            self.stop = float(text.split()[2].rstrip("u")) * U
        if text.startswith("echo trim_stop"):
            return f"trim_stop = {self.stop - self.short:.6e}"
        for name, value in (("trim_mean", self.mean), ("trim_first", self.first), ("trim_last", self.last)):
            if text.startswith(f"meas tran {name} "):
                return f"{name}               =  {value:.6e}"
        return ""

    def take(self):
        commands, self.commands = self.commands, []
        return commands


def test_sim_tester_moves_pins_and_retakes_later():
    session = ScriptedSession(mean=-404 * U, first=-403.9 * U, last=-404.1 * U)
    tester = trim.SimTester(session, vddl=1.2)

    reading = take_reading(tester, "dn", 8)
    assert reading.current == pytest.approx(404 * U)
    assert reading.drift == pytest.approx(0.2 / 404)
    assert session.take() == [
        "alter @VTM_UP[pulse] = [ 0 0 5u 2n 2n 1 2 ]",
        "alter @VTM_DN[pulse] = [ 0 1.2 5u 2n 2n 1 2 ]",
        "alter @VTRIM0[pulse] = [ 0 0 5u 2n 2n 1 2 ]",
        "alter @VTRIM1[pulse] = [ 0 0 5u 2n 2n 1 2 ]",
        "alter @VTRIM2[pulse] = [ 0 0 5u 2n 2n 1 2 ]",
        "alter @VTRIM3[pulse] = [ 0 1.2 5u 2n 2n 1 2 ]",
        "alter @VRANGE0[pulse] = [ 0 0 5u 2n 2n 1 2 ]",
        "alter @VRANGE1[pulse] = [ 0 0 5u 2n 2n 1 2 ]",
        "alter @VRANGE2[pulse] = [ 0 1.2 5u 2n 2n 1 2 ]",
        "tran 100n 95u 0 1u",
        "let trim_stop = time[length(time) - 1]",
        "echo trim_stop = $&trim_stop",
        "meas tran trim_mean avg i(VSMU) from=85u to=95u",
        "meas tran trim_first find i(VSMU) at=85u",
        "meas tran trim_last find i(VSMU) at=95u",
    ]

    take_reading(tester, "dn", 8)
    commands = session.take()
    assert "alter @VTM_DN[pulse] = [ 0 1.2 5u 2n 2n 1 2 ]" in commands
    assert "tran 100n 135u 0 1u" in commands
    assert "meas tran trim_mean avg i(VSMU) from=125u to=135u" in commands

    tester.measure()
    assert "tran 100n 175u 0 1u" in session.take()

    session.mean = session.first = session.last = 390 * U
    take_reading(tester, "up", 9)
    commands = session.take()
    assert commands[:4] == [
        "alter @VTM_UP[pulse] = [ 0 1.2 5u 2n 2n 1 2 ]",
        "alter @VTM_DN[pulse] = [ 1.2 0 5u 2n 2n 1 2 ]",
        "alter @VTRIM0[pulse] = [ 0 1.2 5u 2n 2n 1 2 ]",
        "alter @VTRIM1[pulse] = [ 0 0 5u 2n 2n 1 2 ]",
    ]
    assert "tran 100n 95u 0 1u" in commands


@pytest.mark.parametrize("mode, mean", [("up", -400 * U), ("dn", 400 * U), ("up", 0.0)])
def test_sim_tester_refuses_current_in_wrong_direction(mode, mean):
    with pytest.raises(TrimError, match="i\\(VSMU\\)"):
        take_reading(trim.SimTester(ScriptedSession(mean)), mode, 8)


def test_sim_tester_refuses_short_transient():
    with pytest.raises(TrimError, match="stopped at"):
        take_reading(trim.SimTester(ScriptedSession(400 * U, short=1e-6)), "up", 8)


# stub die in ngspice

def stub_deck(folder, tau):
    body = (CASES / "stub_trim.sp").read_text()
    assert body.count(".param tau=10u") == 1
    body = body.replace(".param tau=10u", f".param tau={tau}")
    header = deck.at_trim_condition((CASES / "stub_header.spice").read_text())
    path = folder / f"stub_{tau}.sp"
    path.write_text(deck.compose(header, CASES / "stub_blocks.spice", CASES / "stub_cplf.spice", body))
    ngspice.write_spiceinit(folder)
    return path


def trim_stub(folder, tau):
    with ngspice.Session(stub_deck(folder, tau), folder, timeout_s=60) as session:
        return run_trim(trim.SimTester(session))


def test_stub_die_trims_to_code_11(tmp_path):
    result = trim_stub(tmp_path, "8u")

    assert result.code == 11
    assert result.idn == pytest.approx(404 * U, rel=1e-3)
    assert result.iup == pytest.approx(402 * U, rel=1e-3)
    assert result.mismatch_pct == pytest.approx(0.5, abs=0.05)
    assert [(m.mode, m.code) for m in result.readings] == [("dn", 8), ("up", 8), ("up", 10), ("up", 11), ("up", 12)]


def test_stub_die_slow_to_settle_is_read_again(tmp_path):
    result = trim_stub(tmp_path, "13u")

    assert result.code == 11
    modes = [(m.mode, m.code) for m in result.readings]
    assert modes[:4] == [("dn", 8), ("dn", 8), ("up", 8), ("up", 8)]
    assert result.readings[0].reading.drift > trim.DRIFT_LIMIT
    assert result.readings[1].reading.drift < trim.DRIFT_LIMIT


def test_stub_die_too_slow_is_refused(tmp_path):
    with pytest.raises(TrimError, match="drifts"):
        trim_stub(tmp_path, "60u")


class StallingSession(ScriptedSession):
    def __init__(self, mean, stalls, message="doAnalyses: TRAN:  Timestep too small; time = 5.0006e-06"):
        super().__init__(mean)
        self.stalls = stalls
        self.message = message

    def command(self, text):
        if text.startswith("tran ") and self.stalls:
            self.stalls -= 1
            self.commands.append(text)
            raise ngspice.NgspiceError(f"{text!r} failed in trim.sp: {self.message}")
        return super().command(text)


def test_sim_tester_runs_a_stalled_transient_again_with_other_integration():
    session = StallingSession(mean=398 * U, stalls=2)
    tester = trim.SimTester(session, vddl=1.2)
    reading = take_reading(tester, "up", 8)
    assert reading.current == pytest.approx(398 * U)
    commands = [command for command in session.take() if command.startswith(("tran ", "option "))]
    assert commands == ["tran 100n 95u 0 1u",
                        "option maxord=1", "tran 100n 95u 0 1u", "option method=gear maxord=2",
                        "option method=trap", "tran 100n 95u 0 1u", "option method=gear maxord=2"]
    assert tester.step_retries == 2


def test_sim_tester_gives_up_after_the_last_integration_setting():
    tester = trim.SimTester(StallingSession(mean=398 * U, stalls=3), vddl=1.2)
    with pytest.raises(ngspice.NgspiceError, match="Timestep too small"):
        take_reading(tester, "up", 8)


def test_sim_tester_does_not_retry_other_failures():
    session = StallingSession(mean=398 * U, stalls=1, message="Error: unknown subckt")
    tester = trim.SimTester(session, vddl=1.2)
    with pytest.raises(ngspice.NgspiceError, match="unknown subckt"):
        take_reading(tester, "up", 8)
    assert [command for command in session.take() if command.startswith("tran ")] == ["tran 100n 95u 0 1u"]


def test_retries_count_repeated_readings_only():
    first = trim.Reading(400 * U, 0.002)
    again = trim.Reading(400 * U, 0.0001)
    readings = [("dn", 8, first), ("dn", 8, again), ("up", 8, again), ("up", 9, again), ("up", 7, again)]
    assert trim.retries(readings) == 1
    assert trim.retries(readings[2:]) == 0
    assert trim.retries([("up", 9, first)] * 3) == 2
