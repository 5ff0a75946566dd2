import math
from dataclasses import dataclass
from typing import NamedTuple

from pump.ngspice import NgspiceError, parse_figures, stalled

NOMINAL = 400e-6
STEP = 6e-6
MIDDLE = 8
# an unprogrammed fuse reads 0, so a die leaves reset at RANGE 0, TRIM 0, normal mode
BLANK_FUSES = 0
LOWEST = 0
HIGHEST = 15

RANGE_CODE = 4
MODES = {"up": (1, 0), "dn": (0, 1)}

# register port of cp_ctrl
CONTROL = 0
STATUS = 1
PINS = 2
APPLIED = 0x1
# a write takes three REF falling edges and two bus clocks, up to 21 reads at 100 MHz against
# 16.368 MHz when the tester reads on every bus clock
STATUS_POLLS = 64

DRIFT_LIMIT = 0.0005
RETRIES = 2
RANGE_LIMIT = 0.25

FIRST_STOP = 95e-6
INTEGRATION_FALLBACKS = ("maxord=1", "method=trap")
INTEGRATION_DEFAULT = "method=gear maxord=2"
RETRY_DELAY = 40e-6
WINDOW = 10e-6


class TrimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reading:
    current: float
    drift: float


class Measurement(NamedTuple):
    mode: str
    code: int
    reading: Reading


@dataclass(frozen=True)
class TrimResult:
    code: int
    idn: float
    iup: float
    mismatch_pct: float
    readings: tuple


def round_half_away(value):
    # ratios within 1e-9 of a half count as the half, so 15 uA / 6 uA still rounds up
    value = round(value, 9)
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def clamp(code):
    return min(max(code, LOWEST), HIGHEST)


def first_estimate(idn, iup, step=STEP):
    return clamp(MIDDLE + round_half_away((idn - iup) / step))


def candidate_codes(estimate):
    return [code for code in (estimate - 1, estimate, estimate + 1) if LOWEST <= code <= HIGHEST]


def best_code(idn, up_currents, estimate, tolerance=1e-12):
    errors = {code: abs(current - idn) for code, current in up_currents.items()}
    smallest = min(errors.values())
    tied = [code for code, error in errors.items() if error <= smallest + tolerance]
    return min(tied, key=lambda code: (abs(code - estimate), code))


def mismatch_pct(iup, idn, nominal=NOMINAL):
    return abs(iup - idn) / nominal * 100


def control_word(range_code, code, tm_up=0, tm_dn=0):
    return tm_dn << 9 | tm_up << 8 | code << 4 | range_code


def word_fields(word):
    return {"range": word & 0x7, "trim": word >> 4 & 0xF, "tm_up": word >> 8 & 1, "tm_dn": word >> 9 & 1}


def apply_word(tester, word):
    # cp_ctrl moves a word to the pins on a REF falling edge, so REF runs during every write
    tester.clock(True)
    tester.write(CONTROL, word)
    for _ in range(STATUS_POLLS):
        if tester.read(STATUS) & APPLIED:
            break
    else:
        tester.clock(False)
        raise TrimError(f"the word {word:#05x} did not reach the pins after {STATUS_POLLS} status reads "
                        "with REF running; nothing was measured")
    pins = tester.read(PINS)
    tester.clock(False)

    if pins != word:
        raise TrimError(f"status shows the word applied, but the pins hold {pins:#05x} after a write of "
                        f"{word:#05x}; nothing was measured")


def settled_reading(tester, mode, code, nominal, log, range_code=RANGE_CODE):
    apply_word(tester, control_word(range_code, code, *MODES[mode]))

    for _ in range(1 + RETRIES):
        reading = tester.measure()
        log.append(Measurement(mode, code, reading))

        # a drifting reading is taken again before its level is judged, and nan counts as drifting
        if not reading.drift <= DRIFT_LIMIT:
            continue

        offset = abs(reading.current - nominal) / nominal
        if not offset <= RANGE_LIMIT:
            raise TrimError(f"{mode.upper()} at TRIM={code} reads {reading.current * 1e6:.2f} uA, "
                            f"{offset * 100:.1f} % from the nominal {nominal * 1e6:.0f} uA; "
                            "the macro did not take the word or is broken")
        return reading

    raise TrimError(f"{mode.upper()} at TRIM={code} still drifts {reading.drift * 100:.3f} % over its last 10 us "
                    f"after {RETRIES} retries (limit {DRIFT_LIMIT * 100:.2f} %)")


def retries(readings):
    """Readings taken again because they drifted: repeats of one mode and code."""
    return len(readings) - len({(mode, code) for mode, code, _ in readings})


def run_trim(tester, nominal=NOMINAL):
    log = []
    step = STEP * nominal / NOMINAL

    idn = settled_reading(tester, "dn", MIDDLE, nominal, log).current
    up_currents = {MIDDLE: settled_reading(tester, "up", MIDDLE, nominal, log).current}

    estimate = first_estimate(idn, up_currents[MIDDLE], step)

    for code in candidate_codes(estimate):
        if code not in up_currents:
            up_currents[code] = settled_reading(tester, "up", code, nominal, log).current
    candidates = {code: up_currents[code] for code in candidate_codes(estimate)}
    code = best_code(idn, candidates, estimate, tolerance=nominal * 1e-9)

    iup = candidates[code]
    return TrimResult(code, idn, iup, mismatch_pct(iup, idn, nominal), tuple(log))


class PortDie:
    """A die behind cp_ctrl whose UP current is (56 + TRIM) / 64 of 400 uA times up_gain and DN 400 uA times
    dn_gain. A word reaches the pins once REF runs after its write."""

    def __init__(self, up_gain=1.0, dn_gain=1.0):
        self.up_gain = up_gain
        self.dn_gain = dn_gain
        self.running = False
        self.written = control_word(0, BLANK_FUSES)
        self.pins = self.written
        self.writes = []

    def clock(self, running):
        self.running = running
        if running:
            self.pins = self.written

    def write(self, address, value):
        if address == CONTROL:
            self.written = value
            self.writes.append(value)
            if self.running:
                self.pins = value

    def read(self, address):
        return {CONTROL: self.written, STATUS: int(self.pins == self.written), PINS: self.pins}.get(address, 0)

    def measure(self):
        fields = word_fields(self.pins)
        scale = fields["range"] / RANGE_CODE * NOMINAL
        if (fields["tm_up"], fields["tm_dn"]) == MODES["dn"]:
            return Reading(scale * self.dn_gain, 0.0)
        if (fields["tm_up"], fields["tm_dn"]) == MODES["up"]:
            return Reading(scale * self.up_gain * (56 + fields["trim"]) / 64, 0.0)
        return Reading(0.0, 0.0)


def procedure_writes(up_gain=0.97):
    """CONTROL words that the procedure writes, in order, for a die whose UP source is up_gain of nominal."""
    die = PortDie(up_gain)
    run_trim(die)
    return list(die.writes)


class SimTester:
    """Stands in for cp_ctrl and the tester in one ngspice run: a word written while REF runs is driven onto
    the pins from the PULSE sources V<pin>, and a reading is the current into VSMU, which holds VCTRL."""

    def __init__(self, session, vddl=1.2, initial=control_word(0, BLANK_FUSES)):
        self.session = session
        self.vddl = vddl
        self.running = False
        self.written = initial
        self.pins = self.written
        self.state = self.levels(self.pins)
        self.before = None
        self.repeats = 0
        self.step_retries = 0

    @staticmethod
    def levels(word):
        fields = word_fields(word)
        pins = {"TM_UP": fields["tm_up"], "TM_DN": fields["tm_dn"]}
        pins |= {f"TRIM{bit}": fields["trim"] >> bit & 1 for bit in range(4)}
        pins |= {f"RANGE{bit}": fields["range"] >> bit & 1 for bit in range(3)}
        return pins

    def clock(self, running):
        self.running = running
        if running:
            self.pins = self.written

    def write(self, address, value):
        if address != CONTROL:
            raise ValueError(f"register {address} cannot be written")
        if not 0 <= value < 1 << 10:
            raise ValueError(f"no CONTROL word {value:#x}")
        self.written = value
        if self.running:
            self.pins = value

    def read(self, address):
        return {CONTROL: self.written, STATUS: int(self.pins == self.written), PINS: self.pins}[address]

    def measure(self):
        """A second reading with the pins unchanged takes the same transient on, 40 us later."""
        if self.running:
            raise TrimError("REF still runs; the readings are taken with the clocks held")
        target = self.levels(self.pins)
        if target == self.state and self.before is not None:
            self.repeats += 1
        else:
            self.before, self.state, self.repeats = self.state, target, 0
        fields = word_fields(self.pins)
        mode = {MODES["up"]: "up", MODES["dn"]: "dn"}.get((fields["tm_up"], fields["tm_dn"]))
        if mode is None:
            raise TrimError(f"the pins hold {self.pins:#05x}, which is neither UP-only nor DN-only")
        code = fields["trim"]

        for pin, level in self.state.items():
            before, after = self.before[pin] * self.vddl, level * self.vddl
            self.session.command(f"alter @V{pin}[pulse] = [ {before:g} {after:g} 5u 2n 2n 1 2 ]")

        stop = FIRST_STOP + self.repeats * RETRY_DELAY
        start = stop - WINDOW
        self.transient(stop)
        self.session.command("let trim_stop = time[length(time) - 1]")
        output = "\n".join([
            self.session.command("echo trim_stop = $&trim_stop"),
            self.session.command(f"meas tran trim_mean avg i(VSMU) from={start * 1e6:g}u to={stop * 1e6:g}u"),
            self.session.command(f"meas tran trim_first find i(VSMU) at={start * 1e6:g}u"),
            self.session.command(f"meas tran trim_last find i(VSMU) at={stop * 1e6:g}u"),
        ])
        figures = parse_figures(output, required=("trim_stop", "trim_mean", "trim_first", "trim_last"))

        # meas quietly clips a window that runs past the transient, so check where it ended
        if figures["trim_stop"] < stop * (1 - 1e-6):
            raise TrimError(f"the transient for {mode.upper()} at TRIM={code} stopped at "
                            f"{figures['trim_stop'] * 1e6:.3f} us, short of {stop * 1e6:g} us")

        mean = figures["trim_mean"]
        if (mean > 0) != (mode == "up") or mean == 0:
            raise TrimError(f"{mode.upper()}-only reading at TRIM={code} gives i(VSMU) = {mean:.4g} A, "
                            f"which should be {'positive' if mode == 'up' else 'negative'}")
        drift = abs(figures["trim_last"] - figures["trim_first"]) / abs(mean)
        return Reading(abs(mean), drift)

    def transient(self, stop):
        # the kit's PSP models have no iterate limiting, so a latch flip can leave ngspice with
        # "timestep too small"; the same transient is then run again with another integration setting
        command = f"tran 100n {stop * 1e6:g}u 0 1u"
        for setting in (None, *INTEGRATION_FALLBACKS):
            if setting:
                self.step_retries += 1
                self.session.command(f"option {setting}")
            try:
                return self.session.command(command)
            except NgspiceError as error:
                if not stalled(error) or setting == INTEGRATION_FALLBACKS[-1]:
                    raise
            finally:
                if setting:
                    self.session.command(f"option {INTEGRATION_DEFAULT}")
