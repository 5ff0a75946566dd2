import math
import re
import sys
from pathlib import Path

import numpy as np

from pump import deck, measure, ngspice, trim

BENCHES = deck.PROJECT / "benches"
COMMAND = BENCHES / "command"
PLACEHOLDER = re.compile(r"@[A-Z0-9_]+@")

FREF = 16.368e6
PERIOD = 1 / FREF
FIRST_EDGE = 10e-9
NOMINAL = 400e-6

NETCHARGE_SKIP = 20
NETCHARGE_CYCLES = 200
LOCK_STOP = 20e-6
LOCK_START = 1.4
# the model's inverters delay FB by about 0.9 ns, so this puts the first REF and FB edges within 1 ns
LOCK_FB_FIRST = 9.2e-9
LOCK_TOLERANCE = 100e-12
# the run ends once every offset has stayed within half the tolerance for 1.5 us, 25 reference periods
# and about half the slowest decay time of the loop seen (3.3 us at the slow corner): an offset that
# has fallen to half the tolerance and stayed there that long does not reach the tolerance again
# (an oscillation that did would need a period of some 9 us). The test is made every quarter
# microsecond from 4 us on
LOCK_HOLD_BAND = LOCK_TOLERANCE / 2
LOCK_HOLD = 1.5e-6
LOCK_FIRST_CHECK = 4e-6
LOCK_CHECK = 0.25e-6
RAMP = 10e-6
STARTUP_BAND_CURRENT = 0.02
STARTUP_BAND_VX = 10e-3

TRIM_TIMEOUT = 900
TRAN_TIMEOUT = 2700


def body(name, **fields):
    text = (COMMAND / f"{name}.cir").read_text()
    for part in ("pins", "ramp"):
        text = text.replace(f"@{part.upper()}@", (COMMAND / f"{part}.cir").read_text())
    fields = {"BENCHES": BENCHES, **fields}
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    unfilled = sorted(set(PLACEHOLDER.findall(text)))
    if unfilled:
        raise deck.DeckError(f"{name}.cir keeps the placeholders {', '.join(unfilled)}")
    return text


def pin_levels(code, tm_up, tm_dn, high="{vddl}", range_code=4):
    levels = {f"TRIM{bit}": high if code >> bit & 1 else 0 for bit in range(4)}
    levels |= {f"RANGE{bit}": high if range_code >> bit & 1 else 0 for bit in range(3)}
    levels["TM_UP"] = high if tm_up else 0
    levels["TM_DN"] = high if tm_dn else 0
    return levels


def write_deck(folder, name, text):
    path = Path(folder, f"{name}.sp")
    path.write_text(text)
    return path


def corner_deck(folder, name, **fields):
    text = deck.compose(deck.signoff_header(), deck.signoff_netlist(), deck.top_file(), body(name, **fields),
                        title=f"* cplf {name} bench")
    return write_deck(folder, name, text)


def stall_time(error):
    # ngspice's own words would read as a failed run to whoever reads this output, so only the time is kept
    found = re.search(r"time\s*=?\s*([-+0-9.eE]+)", str(error))
    return f" at {float(found[1]) * 1e6:.3f} us" if found else ""


def tighter_reltol(text):
    """Half the deck's own reltol (ngspice's default is 1e-3), the cheapest setting that steps elsewhere."""
    found = re.findall(r"^\.options\b.*\breltol=(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
    return f"reltol={float(found[-1]) / 2 if found else 0.5e-3:.3g}"


def with_fallbacks(path, attempt):
    """attempt(deck path), and again on a copy with another integration setting where ngspice stalls."""
    # the kit's PSP models have no iterate limiting, so a latch flip can stall ngspice at one
    # time point; another integration setting steps past it. A tighter reltol takes other time
    # points at about 1.3 times the cost and is tried first; first-order gear costs about four times
    path = Path(path)
    text = path.read_text()
    deck_path = path
    fallbacks = (tighter_reltol(text), *trim.INTEGRATION_FALLBACKS)
    for setting in (None, *fallbacks):
        if setting:
            say(f"{path.name} stalled{stall_time(failure)}; run again with {setting}")
            deck_path = path.with_name(f"{path.stem}_{setting.replace('=', '')}.sp")
            deck_path.write_text(text.replace("\n.control\n", f"\n.options {setting}\n.control\n", 1))
        try:
            return attempt(deck_path)
        except ngspice.NgspiceError as error:
            if not ngspice.stalled(error) or setting == fallbacks[-1]:
                raise
            failure = error


def run_deck(path, folder, timeout=TRAN_TIMEOUT):
    """Runs a deck in batch, and again with another integration setting where ngspice stalls."""
    return with_fallbacks(path, lambda deck_path: ngspice.run_batch(deck_path, folder, timeout))


def say(line):
    print(line, flush=True)


def trim_die(folder):
    text = deck.compose(deck.at_trim_condition(deck.signoff_header()), deck.signoff_netlist(), deck.top_file(),
                        body("trim", **pin_levels(trim.BLANK_FUSES, 0, 0, high=deck.TRIM_VDDL, range_code=0)),
                        title="* cplf trim at 27 C, 3.3 V")
    path = write_deck(folder, "trim", text)
    with ngspice.Session(path, folder, TRIM_TIMEOUT) as session:
        tester = trim.SimTester(session, vddl=deck.TRIM_VDDL)
        result = trim.run_trim(tester)

    for mode, code, reading in result.readings:
        say(f"reading {mode} at trim {code}: {reading.current * 1e6:.3f} uA, drift {reading.drift * 100:.4f} %")
    say(f"trim code {result.code}: IUP {result.iup * 1e6:.3f} uA, IDN {result.idn * 1e6:.3f} uA")
    say(f"retries = {trim.retries(result.readings)}")
    if tester.step_retries:
        say(f"{tester.step_retries} trim transients stalled and were run again with another integration setting")
    return result


def run_trim(folder):
    result = trim_die(folder)
    say(f"mismatch_pct = {result.mismatch_pct:.4f}")
    say(f"code = {result.code}")
    say(f"iup_ua = {result.iup * 1e6:.4f}")
    say(f"idn_ua = {result.idn * 1e6:.4f}")


def sweep_figures(folder, code):
    path = corner_deck(folder, "sweep", **pin_levels(code, 1, 1))
    return ngspice.parse_figures(run_deck(path, folder),
                                 required=("mismatch_pct", "mismatch_at_0v6", "mismatch_at_1v5", "mismatch_at_2v4", "di_at_1v5"))


def run_sweep(folder):
    code = trim_die(folder).code
    figures = sweep_figures(folder, code)
    say(f"mismatch_pct = {figures['mismatch_pct']:.4f}")
    for point in ("0v6", "1v5", "2v4"):
        say(f"mismatch_at_{point}_pct = {figures['mismatch_at_' + point]:.4f}")
    say(f"code = {code}")


def run_netcharge(folder):
    code = trim_die(folder).code
    di = sweep_figures(folder, code)["di_at_1v5"]

    start = FIRST_EDGE + (NETCHARGE_SKIP + 0.5) * PERIOD
    stop = start + NETCHARGE_CYCLES * PERIOD
    path = corner_deck(folder, "netcharge", TSTOP=f"{stop + PERIOD / 2:.6e}", TFROM=f"{start:.6e}",
                       TTO=f"{stop:.6e}", **pin_levels(code, 0, 0))
    figures = ngspice.parse_figures(run_deck(path, folder),
                                    required=("charge_total", "vx_mean", "vctrl_start", "vctrl_end"))

    charge = figures["charge_total"] / NETCHARGE_CYCLES
    say(f"charge_fc = {abs(charge) * 1e15:.3f}")
    say(f"signed_charge_fc = {charge * 1e15:.3f}")
    say(f"vx_minus_vctrl_mv = {figures['vx_mean'] * 1e3:.3f}")
    say(f"up_minus_dn_ua = {di * 1e6:.3f}")
    say(f"vctrl_drift_mv = {(figures['vctrl_end'] - figures['vctrl_start']) * 1e3:.3f}")
    say(f"code = {code}")


def lock_edges(path):
    trace = measure.read_columns(path, ["v(ref)", "v(fb)", "v(vctrl)"])
    threshold = float(deck.signoff_variable("VDDL")) / 2
    ref = measure.rising_edges(trace["time"], trace["v(ref)"], threshold)
    fb = measure.rising_edges(trace["time"], trace["v(fb)"], threshold)
    return trace, ref, fb


def lock_transient(deck_path, folder, edges, stop, timeout):
    """The lock transient to stop, paused at each check and ended there once the loop has held lock;
    returns the trace and edges as last written. The time-out holds for each stretch between checks."""
    with ngspice.Session(deck_path, folder, timeout) as session:
        check = LOCK_FIRST_CHECK
        command = f"tran 50p {stop:.6e} 0 200p"
        while True:
            if check < stop:
                session.command(f"stop when time > {check:.6e}")
            session.command(command, pause=True)
            session.command(f"wrdata {edges} v(ref) v(fb) v(vctrl)")
            trace, ref, fb = lock_edges(edges)
            if trace["time"][-1] >= stop * (1 - 1e-9):
                return trace, ref, fb
            times, offsets = measure.edge_offsets(ref, fb)
            if measure.held_within(times, offsets, LOCK_HOLD_BAND, LOCK_HOLD):
                return trace, ref, fb
            session.command("delete all")
            check += LOCK_CHECK
            command = "resume"


def run_lock(folder, start=LOCK_START, fb_first=LOCK_FB_FIRST, stop=LOCK_STOP):
    code = trim_die(folder).code
    edges = Path(folder, "lock_edges.txt")
    path = corner_deck(folder, "lock", VSTART=start, FB_FIRST=f"{fb_first:.6e}", **pin_levels(code, 0, 0))
    # a longer run, as in the acquisition record, gets a time-out in proportion for its first stretch
    timeout = TRAN_TIMEOUT * max(1.0, stop / LOCK_STOP)
    trace, ref, fb = with_fallbacks(path, lambda deck_path: lock_transient(deck_path, folder, edges, stop, timeout))
    end = trace["time"][-1]
    settled = measure.lock_time(ref, fb, LOCK_TOLERANCE, end)
    times, offsets = measure.edge_offsets(ref, fb)

    say(f"settle_us = {settled * 1e6:.3f}")
    say(f"run_end_us = {end * 1e6:.3f}")
    say(f"final_offset_ps = {abs(offsets[-1]) * 1e12:.2f}")
    say(f"final_vctrl_v = {trace['v(vctrl)'][-1]:.4f}")
    say(f"code = {code}")


def run_startup(folder):
    code = trim_die(folder).code
    trace_path = Path(folder, "startup_trace.txt")
    path = corner_deck(folder, "startup", TRACE=trace_path, **pin_levels(code, 0, 0))
    run_deck(path, folder)

    trace = measure.read_columns(trace_path, ["i(vdd)", "v(vctrl)", "v(xdut.vx)"])
    time = trace["time"]
    supply = -trace["i(vdd)"]
    final = supply[-1]
    current_settled = measure.settle_time(time, supply, final, STARTUP_BAND_CURRENT * abs(final), start=RAMP)
    dump_settled = measure.settle_time(time, trace["v(xdut.vx)"] - trace["v(vctrl)"], 0.0, STARTUP_BAND_VX,
                                       start=RAMP)
    # a figure still out at the last sample is reported as the whole run after the ramp
    ceiling = time[-1] - RAMP
    settled = min(max(current_settled, dump_settled) - RAMP, ceiling)
    if not math.isfinite(max(current_settled, dump_settled)):
        say("startup did not settle by the end of the run")

    say(f"settle_us = {settled * 1e6:.3f}")
    say(f"supply_settle_us = {min(current_settled - RAMP, ceiling) * 1e6:.3f}")
    say(f"dump_settle_us = {min(dump_settled - RAMP, ceiling) * 1e6:.3f}")
    say(f"final_ivdd_ua = {final * 1e6:.2f}")
    say(f"code = {code}")


BENCHES_BY_NAME = {
    "trim": run_trim,
    "sweep": run_sweep,
    "netcharge": run_netcharge,
    "lock": run_lock,
    "startup": run_startup,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES_BY_NAME:
        print(f"usage: python3 -m pump.bench {{{'|'.join(BENCHES_BY_NAME)}}}", file=sys.stderr)
        return 2
    folder = deck.signoff_folder()
    ngspice.write_spiceinit(folder)
    try:
        BENCHES_BY_NAME[arguments[0]](folder)
    except (trim.TrimError, ngspice.NgspiceError, deck.DeckError, measure.MeasureError) as error:
        print(f"{arguments[0]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
