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


def run_deck(path, folder, timeout=TRAN_TIMEOUT):
    """Runs a deck, and again with another integration setting where ngspice stalls."""
    # the kit's PSP models have no iterate limiting, so a latch flip can stall ngspice at one
    # time point; another integration setting steps past it
    path = Path(path)
    text = path.read_text()
    deck_path = path
    for setting in (None, *trim.INTEGRATION_FALLBACKS):
        if setting:
            say(f"{path.name} stalled{stall_time(failure)}; run again with {setting}")
            deck_path = path.with_name(f"{path.stem}_{setting.replace('=', '')}.sp")
            deck_path.write_text(text.replace("\n.control\n", f"\n.options {setting}\n.control\n", 1))
        try:
            return ngspice.run_batch(deck_path, folder, timeout)
        except ngspice.NgspiceError as error:
            if not ngspice.stalled(error) or setting == trim.INTEGRATION_FALLBACKS[-1]:
                raise
            failure = error


def say(line):
    print(line, flush=True)


def trim_die(folder):
    text = deck.compose(deck.at_trim_condition(deck.signoff_header()), deck.signoff_netlist(), deck.top_file(),
                        body("trim", **pin_levels(trim.MIDDLE, 0, 0, high=deck.TRIM_VDDL)),
                        title="* cplf trim at 27 C, 3.3 V")
    path = write_deck(folder, "trim", text)
    with ngspice.Session(path, folder, TRIM_TIMEOUT) as session:
        tester = trim.SimTester(session, vddl=deck.TRIM_VDDL)
        result = trim.run_trim(tester)

    for mode, code, reading in result.readings:
        say(f"reading {mode} at trim {code}: {reading.current * 1e6:.3f} uA, drift {reading.drift * 100:.4f} %")
    say(f"trim code {result.code}: IUP {result.iup * 1e6:.3f} uA, IDN {result.idn * 1e6:.3f} uA")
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


def run_lock(folder, start=LOCK_START, fb_first=LOCK_FB_FIRST, stop=LOCK_STOP):
    code = trim_die(folder).code
    edges = Path(folder, "lock_edges.txt")
    path = corner_deck(folder, "lock", EDGES=edges, VSTART=start, FB_FIRST=f"{fb_first:.6e}", TSTOP=f"{stop:.6e}",
                       **pin_levels(code, 0, 0))
    # a longer run, as in the acquisition record, gets a time-out in proportion
    run_deck(path, folder, TRAN_TIMEOUT * max(1.0, stop / LOCK_STOP))

    trace = measure.read_columns(edges, ["v(ref)", "v(fb)", "v(vctrl)"])
    threshold = float(deck.signoff_variable("VDDL")) / 2
    ref = measure.rising_edges(trace["time"], trace["v(ref)"], threshold)
    fb = measure.rising_edges(trace["time"], trace["v(fb)"], threshold)
    settled = measure.lock_time(ref, fb, LOCK_TOLERANCE, trace["time"][-1])
    times, offsets = measure.edge_offsets(ref, fb)

    say(f"settle_us = {settled * 1e6:.3f}")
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
