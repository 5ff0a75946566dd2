import contextlib
import io
import os
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from pump import bench, deck, ngspice

RECORDS = deck.PROJECT / "doc" / "records"
BLOCKS = ["cp_pfd", "cp_bias", "cp_core", "cp_gatefilter", "cp_ota", "cp_lf"]
SAMPLES = int(os.environ.get("RECORD_SAMPLES", "20"))
ACQUISITION_STOP = 40e-6
JOBS = int(os.environ.get("RECORD_JOBS", "4"))

# process, resistor and capacitor corner, temperature, VDD, VDDL, as signoff/cplf.limits.toml states them
CORNERS = {
    "typ": ("tt", "typ", 27, 3.3, 1.2),
    "slow": ("ss", "wcs", -40, 3.0, 1.08),
    "fast": ("ff", "bcs", 105, 3.6, 1.32),
}


# eight crossings of the specification's ranges that no locked corner holds; the other
# crossings (ss at 105 C with 3.0 V and 1.08 V among them) are not run
CROSSINGS = {
    "ff_hot_low": ("ff", "bcs", 105, 3.0, 1.08),
    "ss_hot_high": ("ss", "wcs", 105, 3.6, 1.32),
    "sf_cold": ("sf", "typ", -40, 3.0, 1.08),
    "sf_hot": ("sf", "typ", 105, 3.0, 1.08),
    "fs_cold": ("fs", "typ", -40, 3.0, 1.08),
    "fs_hot": ("fs", "typ", 105, 3.0, 1.08),
    "ff_wcs": ("ff", "wcs", 105, 3.6, 1.32),
    "ss_bcs": ("ss", "bcs", -40, 3.0, 1.08),
}
CROSSING_DECKS = ("range", "ota", "noise")
CROSSING_COMMANDS = ("trim", "sweep", "startup", "netcharge")


def corner_header(name, seed=None):
    process, passive, temp, vdd, vddl = {**CORNERS, **CROSSINGS}[name]
    models = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice/models")
    if not models.is_dir():
        raise deck.DeckError(f"{models} is missing; set PDK_ROOT")
    drawn = "_mismatch" if seed else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{drawn}",
        f".lib {models}/cornerMOShv.lib mos_{process}{drawn}",
        f".lib {models}/cornerRES.lib res_{passive}{drawn}",
        f".lib {models}/cornerCAP.lib cap_{passive}{drawn}",
        f".option seed={seed or 1} method=gear reltol=1e-4",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vddl={vddl}",
    ]
    return "\n".join(lines) + "\n", vddl


def blocks_file(folder):
    path = Path(folder, "blocks.spice")
    path.write_text("".join((deck.PROJECT / "spice" / f"{block}.spice").read_text() for block in BLOCKS))
    return path


def run(folder, corner, name, options="", **fields):
    header, vddl = corner_header(corner)
    text = deck.compose(header, blocks_file(folder), deck.top_file(), bench.body(name, VDDL=vddl, **fields),
                        title=f"* cplf {name} record at {corner}")
    if options:
        if "\n.control\n" not in text:
            raise deck.DeckError(f"{name}.cir has no .control line to put {options!r} ahead of")
        text = text.replace("\n.control\n", f"\n{options}\n.control\n", 1)
    path = Path(folder, f"{name}.sp")
    path.write_text(text)
    ngspice.write_spiceinit(folder)
    return ngspice.run_batch(path, folder, 1800), vddl


def code_steps(vddl):
    lines = []
    for code in range(16):
        for bit in range(4):
            level = vddl if code >> bit & 1 else 0
            lines.append(f"alter @VTRIM{bit}[pulse] = [ {level} {level} 0 2n 2n 1 2 ]")
        lines += ["op", "let up = i(vsmu)", f'echo "up_ua_code_{code} = $&up"']
    return "\n".join(lines)


def trim_codes(folder):
    output, vddl = run(folder, "typ", "codes", CODES=code_steps(1.2), **bench.pin_levels(8, 0, 1, high=1.2))
    figures = ngspice.parse_figures(output, required=["dn_ua"] + [f"up_ua_code_{code}" for code in range(16)])
    up = np.array([figures[f"up_ua_code_{code}"] for code in range(16)]) * 1e6
    dn = figures["dn_ua"] * 1e6
    steps = np.diff(up)
    lsb = (up[15] - up[0]) / 15
    lines = [
        "UP current against TRIM at typical, RANGE 4, VCTRL 1.5 V, DN-only and UP-only modes, schematic",
        "written by python3 -m pump.records trimcodes (operating points of benches/command/codes.cir)",
        "",
        f"DN current: {dn:.3f} uA",
        f"mean step: {lsb:.3f} uA ({lsb / 4:.4f} % of 400 uA)",
        f"code 8 against DN: {(up[8] - dn) / 4:+.3f} % of 400 uA",
        "",
        "code  IUP (uA)  step (uA)  DNL (LSB)",
    ]
    for code in range(16):
        step = f"{steps[code - 1]:9.3f}  {steps[code - 1] / lsb - 1:+9.3f}" if code else f"{'':9}  {'':9}"
        lines.append(f"{code:4d}  {up[code]:8.3f}  {step}")
    return "\n".join(lines) + "\n"


def usable_range(sweep, current, tolerance=0.01):
    reference = np.interp(1.5, sweep, current)
    inside = np.abs(current - reference) <= tolerance * abs(reference)
    centre = int(np.argmin(np.abs(sweep - 1.5)))
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < sweep.size - 1 and inside[high + 1]:
        high += 1
    return sweep[low], sweep[high], reference


CURRENT_POINTS = np.round(np.arange(0.6, 2.45, 0.1), 2)
SPAN_CODES = range(1, 8)
SPAN_CORNER = "slow"


def range_tables(trace):
    """VCTRL and current of the UP and the DN sweep that benches/command/range.cir writes."""
    tables = {}
    for mode in ("up", "dn"):
        table = np.loadtxt(f"{trace}_{mode}.txt", skiprows=1, ndmin=2)
        if table.shape[0] < 2 or table.shape[1] < 2:
            raise bench.measure.MeasureError(f"{trace}_{mode}.txt holds no sweep")
        tables[mode] = table[:, 0], table[:, 1]
    return tables


def point_name(mode, vctrl):
    return f"{mode}_ua_at_{vctrl:.1f}".replace(".", "v")


def trimmed_currents(folder):
    """The die trimmed as in the trim bench, then the UP and the DN source alone swept over VCTRL at the
    code found, the DC sweeps of benches/command/range.cir."""
    result = bench.trim_die(folder)
    trace = Path(folder, "range")
    path = bench.corner_deck(folder, "range", TRACE=trace, VDDL=deck.signoff_variable("VDDL"),
                             **bench.pin_levels(result.code, 1, 0))
    bench.run_deck(path, folder)
    for mode, (sweep, current) in range_tables(trace).items():
        for vctrl in CURRENT_POINTS:
            found = np.nonzero(np.isclose(sweep, vctrl, atol=1e-6))[0]
            if found.size != 1:
                raise bench.measure.MeasureError(f"the {mode} sweep has {found.size} points at {vctrl:.1f} V")
            bench.say(f"{point_name(mode, vctrl)} = {current[found[0]] * 1e6:.4f}")
    bench.say(f"code = {result.code}")
    bench.say(f"trim_iup_ua = {result.iup * 1e6:.4f}")
    bench.say(f"trim_idn_ua = {result.idn * 1e6:.4f}")


RECORD_BENCHES = {"currents": trimmed_currents}


# the 1 tohm node shunt of the sweep bench: without it the sweeps at RANGE 5 and 7 and slow found
# no operating point (at 1.03 and 0.94 V), and the UP sweep at RANGE 2 stepped 1 % low below 0.97 V,
# which it does not with the shunt; it moves each reading by picoamperes
SPAN_OPTIONS = ".options rshunt=1e12"


def range_sweep(job):
    """The DC sweeps of benches/command/range.cir at one corner, TRIM 8 and one RANGE code, in a folder of
    their own; returns the tables and the minutes taken."""
    corner, code = job
    start = time.monotonic()
    vddl = {**CORNERS, **CROSSINGS}[corner][4]
    with tempfile.TemporaryDirectory(prefix="records-range-") as folder:
        trace = Path(folder, "range")
        try:
            run(folder, corner, "range", options=SPAN_OPTIONS, TRACE=trace,
                **bench.pin_levels(8, 1, 0, high=vddl, range_code=code))
            tables, failure = range_tables(trace), ""
        except (ngspice.NgspiceError, deck.DeckError, bench.measure.MeasureError, OSError, ValueError) as error:
            tables, failure = None, str(error).splitlines()[0]
    return job, tables, failure, (time.monotonic() - start) / 60


def command_bench(job):
    """One run of a command bench of pump.bench in a folder of its own, as signoff would start it."""
    corner, seed, name, options = job
    with tempfile.TemporaryDirectory(prefix=f"records-{name}-") as folder:
        header, vddl = corner_header(corner, seed)
        Path(folder, "header.spice").write_text(header)
        os.environ.update(SIGNOFF_HEADER=str(Path(folder, "header.spice")), SIGNOFF_NETLIST=str(blocks_file(folder)),
                          SIGNOFF_DIR=folder, SIGNOFF_VDDL=str(vddl), SIGNOFF_CORNER=corner)
        ngspice.write_spiceinit(folder)
        printed = io.StringIO()
        try:
            with contextlib.redirect_stdout(printed):
                {**bench.BENCHES_BY_NAME, **RECORD_BENCHES}[name](Path(folder), **options)
        except (bench.trim.TrimError, ngspice.NgspiceError, deck.DeckError, bench.measure.MeasureError) as error:
            return job, None, f"{type(error).__name__}: {error}"
        return job, ngspice.parse_figures(printed.getvalue()), ""


def timed_command_bench(job):
    start = time.monotonic()
    return (*command_bench(job), (time.monotonic() - start) / 60)


def run_all(jobs, run=command_bench, show=None):
    """run(job) for every job, RECORD_JOBS at once, in the order of the jobs; with show, each line is
    printed to stderr as its run ends."""
    with ProcessPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run, job) for job in jobs]
        if show:
            for future in as_completed(futures):
                print(show(*future.result()), file=sys.stderr, flush=True)
        return [future.result() for future in futures]


def sample_line(job, figures, failure):
    corner, seed, _, _ = job
    if figures is None:
        return f"{corner:6}  {seed:4d}  failed: {failure}"
    return (f"{corner:6}  {seed:4d}  {figures['code']:4.0f}  {figures['signed_charge_fc']:+11.2f}"
            f"  {figures['vx_minus_vctrl_mv']:+15.3f}  {figures['up_minus_dn_ua']:+12.3f}")


def pump_currents(folder):
    jobs = [(corner, None, "currents", {}) for corner in CORNERS]
    results = run_all(jobs, timed_command_bench,
                      show=lambda job, figures, failure, minutes: f"{job[0]} {minutes:.1f} min {failure}")
    lines = [
        "UP and DN current against VCTRL at typ, slow and fast, RANGE 4, at the trim code found, schematic of every block",
        "written by python3 -m pump.records currents (make currents): the trim of pump.bench at 27 C and 3.3 V on the",
        "corner's process, then the UP-only and DN-only DC sweeps of benches/command/range.cir at the corner",
        "corners: " + ", ".join(f"{name} ({process}, {vdd} V, {temp} C, res and cap {passive})"
                                for name, (process, passive, temp, vdd, _) in CORNERS.items()),
        "",
        "corner  code  trim IUP (uA)  trim IDN (uA)  run (min)",
    ]
    found = {}
    for (corner, *_), figures, failure, minutes in results:
        if figures is None:
            lines.append(f"{corner:6}  failed: {failure}")
            continue
        found[corner] = figures
        lines.append(f"{corner:6}  {figures['code']:4.0f}  {figures['trim_iup_ua']:13.3f}  {figures['trim_idn_ua']:13.3f}"
                     f"  {minutes:9.1f}")

    lines += ["", "VCTRL (V)" + "".join(f"  {corner} IUP (uA)  {corner} IDN (uA)" for corner in found)]
    for vctrl in CURRENT_POINTS:
        row = "".join(f"  {figures[point_name('up', vctrl)]:{len(corner) + 9}.3f}"
                      f"  {figures[point_name('dn', vctrl)]:{len(corner) + 9}.3f}" for corner, figures in found.items())
        lines.append(f"{vctrl:9.1f}{row}")
    return "\n".join(lines) + "\n"


def range_span(folder):
    results = run_all([(SPAN_CORNER, code) for code in SPAN_CODES], range_sweep,
                      show=lambda job, tables, failure, minutes: f"RANGE {job[1]} {minutes:.1f} min {failure}")
    process, passive, temp, vdd, _ = CORNERS[SPAN_CORNER]
    lines = [
        f"Usable VCTRL range at RANGE 1 to 7, trim code 8, {SPAN_CORNER} corner ({process}, {vdd} V, {temp} C, "
        f"res and cap {passive}), schematic of every block",
        "written by python3 -m pump.records rangespan (make rangespan), the UP-only and DN-only DC sweeps of "
        "benches/command/range.cir",
        "usable range: VCTRL over which the current stays within 1 % of its value at 1.5 V; the sweep runs from 0.3 "
        "to 2.7 V, so 0.30 and 2.70 are the ends of the sweep",
        "both: the part of the range that the UP and the DN source share; every node has the sweep bench's 1 Tohm shunt",
        "",
        "code  IUP at 1.5 V (uA)  UP from (V)  UP to (V)  IDN at 1.5 V (uA)  DN from (V)  DN to (V)"
        "  both from (V)  both to (V)  run (min)",
    ]
    for (_, code), tables, failure, minutes in results:
        if tables is None:
            lines.append(f"{code:4d}  failed: {failure}")
            continue
        spans = {mode: usable_range(*tables[mode]) for mode in ("up", "dn")}
        (up_low, up_high, up_reference), (dn_low, dn_high, dn_reference) = spans["up"], spans["dn"]
        lines.append(f"{code:4d}  {up_reference * 1e6:17.1f}  {up_low:11.2f}  {up_high:9.2f}  {dn_reference * 1e6:17.1f}"
                     f"  {dn_low:11.2f}  {dn_high:9.2f}  {max(up_low, dn_low):13.2f}  {min(up_high, dn_high):11.2f}"
                     f"  {minutes:9.1f}")
    return "\n".join(lines) + "\n"


def net_charge_samples(folder):
    jobs = [(corner, seed, "netcharge", {}) for corner in ("typ", "slow") for seed in range(1, SAMPLES + 1)]
    lines = [
        f"Net charge per cycle at zero phase error, {SAMPLES} mismatch samples (seeds 1 to {SAMPLES}) at typ and slow, schematic",
        "written by python3 -m pump.records netcharge (the netcharge command bench of pump.bench, each sample trimmed first)",
        "",
        "corner  seed  code  charge (fC)  VX - VCTRL (mV)  UP - DN (uA)",
    ]
    worst = {}
    for job, figures, failure in run_all(jobs, show=sample_line):
        corner = job[0]
        lines.append(sample_line(job, figures, failure))
        worst[corner] = max(worst.get(corner, 0.0), float("inf") if figures is None else abs(figures["signed_charge_fc"]))
    lines.append("")
    lines += [f"worst |charge| at {corner}: {value:.2f} fC (specification limit 30 fC, design aim 15 fC)"
              for corner, value in worst.items()]
    return "\n".join(lines) + "\n"


def acquisition(folder):
    late = bench.LOCK_FB_FIRST + 0.75 * bench.PERIOD
    jobs = [(corner, None, "lock", {"start": start, "fb_first": late, "stop": ACQUISITION_STOP})
            for corner in ("typ", "slow") for start in (0.6, 2.4)]
    lines = [
        "Acquisition from the ends of the VCTRL range, first FB edge 0.75 of a reference period late, schematic",
        "written by python3 -m pump.records acquisition (the lock command bench of pump.bench, "
        f"run to {ACQUISITION_STOP * 1e6:.0f} us or until every offset has stayed within "
        f"{bench.LOCK_HOLD_BAND * 1e12:g} ps for {bench.LOCK_HOLD * 1e6:g} us)",
        "settle: time after which every REF to FB edge offset stays within 100 ps, to the end of the run",
        "",
        "corner  start (V)  settle (us)  run end (us)  final VCTRL (V)  final offset (ps)",
    ]
    for (corner, _, _, options), figures, failure in run_all(jobs):
        if figures is None:
            lines.append(f"{corner:6}  {options['start']:9.2f}  failed: {failure}")
            continue
        lines.append(f"{corner:6}  {options['start']:9.2f}  {figures['settle_us']:11.2f}  {figures['run_end_us']:12.2f}"
                     f"  {figures['final_vctrl_v']:15.4f}  {figures['final_offset_ps']:17.1f}")
    return "\n".join(lines) + "\n"


def batch_result(job, path, folder):
    ngspice.write_spiceinit(folder)
    try:
        return job, ngspice.parse_figures(ngspice.run_batch(path, folder, 3600)), ""
    except ngspice.NgspiceError as error:
        return job, None, str(error).splitlines()[0]


def plain_deck(job):
    """One run of a plain deck of benches/ at a corner of its own, the blocks as schematics, with the
    deck's own .param values where the job gives others."""
    corner, name, *params = job
    with tempfile.TemporaryDirectory(prefix=f"records-{name}-") as folder:
        header, _ = corner_header(corner)
        title, *rest = (deck.PROJECT / "benches" / f"{name}.sp").read_text().splitlines()
        body = "\n".join(rest)
        if params:
            body = deck.set_params(body, params[0], what=f"benches/{name}.sp")
        body = body.replace(".include spice/", f".include {deck.PROJECT}/spice/")
        body = body.replace(".include benches/", f".include {deck.PROJECT}/benches/")
        path = Path(folder, f"{name}.sp")
        path.write_text(f"{title} at {corner}\n{header}.include {blocks_file(folder)}\n{body}\n")
        return batch_result(job, path, folder)


PFD_BENCH = deck.PROJECT / "benches" / "blocks" / "pfd.sp"
PFD_SEEDS = 10
PFD_FIGURES = ("width_up_ps", "width_dn_ps", "overlap_ps", "delay_up_ps", "delay_dn_ps", "delay_mismatch_ps", "skew_ps",
               "skew_dn_ps", "offset_error_ps", "narrow_error_ps", "ivddl_ua", "ivdd_ua", "table_errors", "static_margin_mv",
               "static_ivdd_na", "powerup_up", "powerup_dn", "powerup_upb", "powerup_dnb")


def pfd_deck(job):
    """One run of the cp_pfd block bench, the whole bench at a locked corner, its zero-offset part for a
    mismatch sample or a crossing."""
    corner, seed = job
    with tempfile.TemporaryDirectory(prefix="records-pfd-") as folder:
        header, _ = corner_header(corner, seed)
        title, *rest = PFD_BENCH.read_text().splitlines()
        body = "\n".join(line for line in rest
                         if not line.startswith((".lib ", ".temp ", ".param vdd=", ".include ")))
        if seed or corner in CROSSINGS:
            body = body[:body.index("* phase offsets")] + body[body.index(".endc"):]
        path = Path(folder, "pfd.sp")
        path.write_text(f"{title} at {corner}\n{header}.include {deck.PROJECT / 'spice' / 'cp_pfd.spice'}\n{body}\n")
        return batch_result(job, path, folder)


def pfd_corners(folder):
    jobs = [(corner, None) for corner in CORNERS] + [("typ", seed) for seed in range(1, PFD_SEEDS + 1)]
    jobs += [(corner, None) for corner in CROSSINGS]
    results = run_all(jobs, pfd_deck)

    lines = [
        "cp_pfd block bench (benches/blocks/pfd.sp) at the three corners, UP minus DN width over mismatch at typ,",
        "and output skew at the crossings, schematic",
        "written by python3 -m pump.records pfd (make pfd); the mismatch samples and the crossings run the zero-offset part of the bench only",
        "",
        "figure              " + "  ".join(f"{corner:>10}" for corner in CORNERS),
    ]
    corners = {corner: (figures, failure) for (corner, seed), figures, failure in results
               if seed is None and corner in CORNERS}
    for corner, (figures, failure) in corners.items():
        if figures is None:
            lines.insert(3, f"{corner} failed: {failure}")
    for name in PFD_FIGURES:
        row = [f"{figures[name]:10.4g}" if figures and name in figures else f"{'-':>10}" for figures, _ in corners.values()]
        lines.append(f"{name:20}" + "  ".join(row))

    lines += ["", "seed  width_up_ps  width_dn_ps  up - dn (ps)  overlap_ps  delay_mismatch_ps"]
    differences = []
    for (corner, seed), figures, failure in results:
        if seed is None or corner in CROSSINGS:
            continue
        if figures is None:
            lines.append(f"{seed:4d}  failed: {failure}")
            continue
        difference = figures["width_up_ps"] - figures["width_dn_ps"]
        differences.append(difference)
        lines.append(f"{seed:4d}  {figures['width_up_ps']:11.1f}  {figures['width_dn_ps']:11.1f}  {difference:+12.2f}"
                     f"  {figures['overlap_ps']:10.1f}  {figures['delay_mismatch_ps']:17.2f}")
    if len(differences) > 1:
        lines += ["", f"UP minus DN width over {len(differences)} samples: mean {np.mean(differences):+.2f} ps, "
                      f"sigma {np.std(differences, ddof=1):.2f} ps"]

    lines += ["", "zero-offset part at the crossings of pump.records (CROSSINGS), true against complement output skew",
              "crossing      skew_ps  skew_dn_ps  overlap_ps  width_up_ps  width_dn_ps"]
    for (corner, seed), figures, failure in results:
        if corner not in CROSSINGS:
            continue
        if figures is None:
            lines.append(f"{corner:12}  failed: {failure}")
            continue
        lines.append(f"{corner:12}  {figures['skew_ps']:7.2f}  {figures['skew_dn_ps']:10.2f}  {figures['overlap_ps']:10.1f}"
                     f"  {figures['width_up_ps']:11.1f}  {figures['width_dn_ps']:11.1f}")
    return "\n".join(lines) + "\n"


def range_codes(folder):
    results = run_all([(corner, "range") for corner in CORNERS], plain_deck)
    lines = [
        "UP and DN current against RANGE at TRIM 8 and VCTRL 1.5 V, UP-only and DN-only modes, schematic",
        "written by python3 -m pump.records rangecodes (benches/range.sp, one operating point a reading, at each corner)",
        "corners: " + ", ".join(f"{name} ({process}, {vdd} V, {temp} C, res and cap {passive})"
                                for name, (process, passive, temp, vdd, _) in CORNERS.items()),
        "error: (I - 100 uA x code) / (100 uA x code)",
        "",
        "corner  code  IUP (uA)  IDN (uA)  IUP error (%)  IDN error (%)",
    ]
    worst = []
    for (corner, _), figures, failure in results:
        if figures is None:
            lines.append(f"{corner:6}  failed: {failure}")
            continue
        for code in (1, 4, 7):
            up, dn = figures[f"iup_{code}_ua"], figures[f"idn_{code}_ua"]
            lines.append(f"{corner:6}  {code:4d}  {up:8.2f}  {dn:8.2f}  {up / code - 100:+13.2f}  {dn / code - 100:+13.2f}")
        worst.append(f"{corner} {figures['error_pct']:.2f}")
    lines += ["", f"error_pct: {', '.join(worst)} (row range_current, at most 3)"]
    return "\n".join(lines) + "\n"


def crossings(folder):
    decks = [(corner, name) for corner in CROSSINGS for name in CROSSING_DECKS
             if (deck.PROJECT / "benches" / f"{name}.sp").is_file()]
    commands = [(corner, None, name, {}) for corner in CROSSINGS for name in CROSSING_COMMANDS]
    results = [(corner, name, figures, failure) for (corner, name), figures, failure in run_all(decks, plain_deck)]
    results += [(corner, name, figures, failure) for (corner, _, name, _), figures, failure in run_all(commands)]

    lines = [
        "Each block's shortest bench at the crossings of the specification's ranges, schematic, TRIM 8 for the plain decks",
        "written by python3 -m pump.records crossings (plain decks of benches/ and command benches of pump.bench)",
        "",
        "crossing     process  res/cap  temp (C)  VDD (V)  VDDL (V)",
    ]
    lines += [f"{corner:12} {process:7}  {passive:7}  {temp:8}  {vdd:7}  {vddl:8}"
              for corner, (process, passive, temp, vdd, vddl) in CROSSINGS.items()]
    for name in (*CROSSING_DECKS, *CROSSING_COMMANDS):
        lines += ["", f"{name}:"]
        for corner, found, figures, failure in results:
            if found != name:
                continue
            shown = "failed: " + failure if figures is None else ", ".join(f"{key} {value:.4g}" for key, value in figures.items())
            lines.append(f"  {corner:12} {shown}")
    return "\n".join(lines) + "\n"


OTA_POINTS = (0.6, 1.5, 2.4)


def ota_crossings(folder):
    jobs = [(corner, "ota", {"vctrl": vctrl}) for corner in (*CORNERS, *CROSSINGS) for vctrl in OTA_POINTS]
    lines = [
        "OTA in unity gain with the core as its load, at the locked corners and the crossings of pump.records,",
        "VCTRL 0.6, 1.5 and 2.4 V, TRIM 8, schematic",
        "written by python3 -m pump.records otacrossings (benches/ota.sp with its .param vctrl set for each run)",
        "offset: VX - VCTRL; the row ota_offset of signoff/cplf.toml holds its magnitude within 2 mV at the locked corners",
        "",
        "corner        VCTRL (V)  offset (mV)  DC loop gain (dB)  phase margin (deg)",
    ]
    worst = {}
    for (corner, _, params), figures, failure in run_all(jobs, plain_deck):
        if figures is None:
            lines.append(f"{corner:12}  {params['vctrl']:9.1f}  failed: {failure}")
            worst[corner] = float("inf")
            continue
        lines.append(f"{corner:12}  {params['vctrl']:9.1f}  {figures['offset_mv']:+11.3f}  {figures['dc_loop_gain_db']:17.1f}"
                     f"  {figures['phase_margin_deg']:18.1f}")
        worst[corner] = max(worst.get(corner, 0.0), abs(figures["offset_mv"]))
    lines.append("")
    lines += [f"worst |offset| at {corner}: {value:.3f} mV" for corner, value in worst.items()]
    return "\n".join(lines) + "\n"


POWERUP_BENCH = deck.PROJECT / "benches" / "powerup.sp"
POWERUP_STOP = 80e-6
POWERUP_STEP = 1e-6
POWERUP_CURRENT_BAND = 0.02
POWERUP_LATE = 10e-6


def powerup_window_run(job):
    """The powerup deck's step, run on to POWERUP_STOP with the clocks running, its trace written out."""
    corner, _ = job
    with tempfile.TemporaryDirectory(prefix="records-powerup-") as folder:
        header, _ = corner_header(corner)
        title, *rest = POWERUP_BENCH.read_text().splitlines()
        body = "\n".join(rest).replace(".include spice/", f".include {deck.PROJECT}/spice/")
        run_line = "tran 1n 4.5u 0 1n"
        if run_line not in body:
            raise deck.DeckError(f"{POWERUP_BENCH.name} has no line {run_line!r} to lengthen")
        trace = Path(folder, "powerup_trace.txt")
        body = body.replace(run_line, f"tran 1n {POWERUP_STOP:.6e} 0 1n\n"
                                      "set wr_singlescale\nset wr_vecnames\n"
                                      f"wrdata {trace} i(vdd) v(vctrl) v(xdut.vx)")
        path = Path(folder, "powerup.sp")
        path.write_text(f"{title} to {POWERUP_STOP * 1e6:g} us at {corner}\n{header}.include {blocks_file(folder)}\n{body}\n")
        ngspice.write_spiceinit(folder)
        try:
            bench.run_deck(path, folder, timeout=4 * 3600)
            columns = bench.measure.read_columns(trace, ["i(vdd)", "v(vctrl)", "v(xdut.vx)"])
            return job, powerup_window_figures(columns), ""
        except (ngspice.NgspiceError, bench.measure.MeasureError) as error:
            return job, None, str(error).splitlines()[0]


def powerup_window_figures(columns):
    """Worst |VX - VCTRL| after the step and from POWERUP_LATE on, and the settle time of the VDD current
    averaged over each reference period, against the average of the last period."""
    time = columns["time"]
    if time[-1] <= POWERUP_STEP + POWERUP_LATE:
        raise bench.measure.MeasureError(f"the trace ends at {time[-1] * 1e6:.2f} us, before the late window")
    dump = np.abs(columns["v(xdut.vx)"] - columns["v(vctrl)"])
    after = time > POWERUP_STEP
    late = time > POWERUP_STEP + POWERUP_LATE
    starts, means = bench.measure.period_means(time, -columns["i(vdd)"], bench.PERIOD, POWERUP_STEP)
    final = means[-1]
    outside = np.nonzero(np.abs(means - final) > POWERUP_CURRENT_BAND * abs(final))[0]
    settled = starts[outside[-1] + 1] if outside.size else starts[0]
    return {
        "worst_dump_mv": float(dump[after].max() * 1e3),
        "worst_dump_late_mv": float(dump[late].max() * 1e3),
        "ivdd_settle_us": float((settled - POWERUP_STEP) * 1e6),
        "final_ivdd_ua": float(final * 1e6),
        "vctrl_end_v": float(columns["v(vctrl)"][-1]),
    }


def powerup_window(folder):
    lines = [
        f"Step of RANGE from 0 to 4 at {POWERUP_STEP * 1e6:g} us with the clocks running, run to {POWERUP_STOP * 1e6:g} us, "
        "TRIM 8, schematic",
        "written by python3 -m pump.records powerup (benches/powerup.sp with a longer transient)",
        f"VDD current: mean over each reference period; settled once every later period lies within "
        f"{POWERUP_CURRENT_BAND * 100:g} % of the last one",
        "",
        f"corner  worst |VX - VCTRL| (mV)  from {POWERUP_LATE * 1e6:g} us on (mV)  VDD settle (us)  final VDD (uA)  final VCTRL (V)",
    ]
    for (corner, _), figures, failure in run_all([(corner, None) for corner in ("typ", "slow")], powerup_window_run):
        if figures is None:
            lines.append(f"{corner:6}  failed: {failure}")
            continue
        lines.append(f"{corner:6}  {figures['worst_dump_mv']:23.2f}  {figures['worst_dump_late_mv']:21.2f}"
                     f"  {figures['ivdd_settle_us']:15.2f}  {figures['final_ivdd_ua']:14.1f}  {figures['vctrl_end_v']:15.4f}")
    return "\n".join(lines) + "\n"


RECORDS_BY_NAME = {
    "trimcodes": ("trim_codes.txt", trim_codes),
    "rangespan": ("range_span_slow.txt", range_span),
    "currents": ("pump_currents.txt", pump_currents),
    "rangecodes": ("range_codes.txt", range_codes),
    "netcharge": ("netcharge_samples.txt", net_charge_samples),
    "acquisition": ("acquisition.txt", acquisition),
    "crossings": ("crossings.txt", crossings),
    "pfd": ("pfd_corners.txt", pfd_corners),
    "powerup": ("powerup_window.txt", powerup_window),
    "otacrossings": ("ota_crossings.txt", ota_crossings),
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in RECORDS_BY_NAME:
        print(f"usage: python3 -m pump.records {{{'|'.join(RECORDS_BY_NAME)}}}", file=sys.stderr)
        return 2
    file_name, make = RECORDS_BY_NAME[arguments[0]]
    with tempfile.TemporaryDirectory(prefix="records-") as folder:
        text = make(folder)
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / file_name).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
