#!/usr/bin/env python3
import argparse
import csv
import math
import re
import shlex
import statistics
import sys
import tomllib
from pathlib import Path

import numpy as np

DOC = Path(__file__).resolve().parent
RECORDS = DOC / "records"
PLOTS = DOC / "plots"
CURRENTS_RECORD = RECORDS / "pump_currents.txt"
SPAN_RECORD = RECORDS / "range_span_slow.txt"

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
PROCESS = {"typ": "tt", "slow": "ss", "fast": "ff"}
NOMINAL_UA = 400.0
MISMATCH_LIMIT_PCT = 1.0
VCTRL_LOW, VCTRL_HIGH = 0.6, 2.4
TABLE_POINTS = (0.6, 1.5, 2.4)
SMALL_OFFSETS = ("50p", "-50p", "100p", "-100p", "200p", "-200p", "500p", "-500p", "1n", "-1n", "2n", "-2n")
CAPTURE_OFFSETS = ("20n", "-20n", "40n", "-40n", "55n", "-55n")
LOCK_GRID = 0.5e-9
PERIOD = 1 / 16.368e6
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
READING = re.compile(rf"^reading (up|dn) at trim (\d+): ({NUMBER}) uA\b", re.MULTILINE)
SMALL_LINE = re.compile(rf"^offset (\S+): charge ({NUMBER}) fC, error ({NUMBER}) %", re.MULTILINE)
CAPTURE_LINE = re.compile(rf"^offset (\S+): charge ({NUMBER}) pC, error ({NUMBER}) %", re.MULTILINE)
MODEL_FIGURES = ("spur_dbc", "pll_phase_noise_dbc_hz", "pll_phase_noise_locked_dbc_hz", "conduction_fraction",
                 "signed_net_charge_fc", "transient_charge_fc", "noise_100k_pa", "current_error_pct")
SAMPLE_FOLDER = re.compile(r"^(typ|slow|fast)_.*_sample_(\d+)$")
EXTRACTED = re.compile(r"^\* (\w+), extracted\b", re.MULTILINE)


class PlotError(RuntimeError):
    pass


# reading files

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path.read_text()


def logged(text, name, where):
    found = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", text, flags=re.MULTILINE)
    if not found:
        raise PlotError(f"{where} has no line '{name} = ...'")
    return float(found[-1])


def seconds(offset):
    found = re.fullmatch(rf"({NUMBER})([fpnum]?)", offset)
    if not found:
        raise PlotError(f"offset {offset!r} is no SPICE number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def trim_log(text, where="trim log"):
    """Mismatch before trim (TRIM 8) and after, and the code, from one command.log of the trim bench."""
    readings = {(mode, int(code)): float(value) for mode, code, value in READING.findall(text)}
    for key in (("dn", 8), ("up", 8)):
        if key not in readings:
            raise PlotError(f"{where} has no line 'reading {key[0]} at trim {key[1]}: ... uA'")
    idn, iup = readings[("dn", 8)], readings[("up", 8)]
    return {
        "idn_ua": idn,
        "iup8_ua": iup,
        "before_pct": abs(iup - idn) / NOMINAL_UA * 100,
        "after_pct": logged(text, "mismatch_pct", where),
        "code": int(logged(text, "code", where)),
    }


def linearity_log(text, where="linearity log"):
    """Pump currents, zero-offset charge and the charge at every offset of benches/linearity.sp."""
    result = {name: logged(text, name, where) for name in ("i_up_ua", "i_dn_ua", "zero_offset_charge_fc",
                                                            "error_pct", "capture_error_pct")}
    for key, pattern, offsets, unit in (("small", SMALL_LINE, SMALL_OFFSETS, "fC"),
                                        ("capture", CAPTURE_LINE, CAPTURE_OFFSETS, "pC")):
        lines = {offset: (float(charge), float(error)) for offset, charge, error in pattern.findall(text)}
        missing = [offset for offset in offsets if offset not in lines]
        if missing:
            raise PlotError(f"{where} has no line 'offset {missing[0]}: charge ... {unit}, error ... %'")
        result[key] = {seconds(offset): lines[offset] for offset in offsets}

    # signed error against Icp x offset, as the bench forms its magnitude
    result["deviation"] = {}
    for key, scale in (("small", 1e-15), ("capture", 1e-12)):
        for offset, (charge, error) in result[key].items():
            current = (result["i_up_ua"] if offset > 0 else result["i_dn_ua"]) * 1e-6
            expect = current * offset
            signed = 100 * (charge * scale - result["zero_offset_charge_fc"] * 1e-15 - expect) / expect
            if abs(abs(signed) - error) > 0.02:
                raise PlotError(f"{where} gives an error of {error} % at {offset * 1e9:g} ns, where its charge "
                                f"and currents give {abs(signed):.3f} %")
            result["deviation"][offset] = signed
    return result


def lock_trace(path):
    """Time and VCTRL from lock_edges.txt (time, v(ref), v(fb), v(vctrl))."""
    text = read_text(path)
    header, _, body = text.partition("\n")
    names = header.split()
    if names[:1] != ["time"] or "v(vctrl)" not in names:
        raise PlotError(f"{path} does not start with the columns time ... v(vctrl)")
    try:
        table = np.loadtxt(body.splitlines(), ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise PlotError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns under {len(names)} names")
    if np.any(np.diff(table[:, 0]) < 0):
        raise PlotError(f"{path} has a time column that runs backwards")
    return table[:, 0], table[:, names.index("v(vctrl)")]


def record_table(text, heading, where):
    """Rows of numbers below the line that starts with heading, up to the next blank line."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(heading)]
    if len(starts) != 1:
        raise PlotError(f"{where} has {len(starts)} table headings '{heading} ...'")
    rows = []
    for line in lines[starts[0] + 1:]:
        if not line.strip():
            break
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise PlotError(f"{where} has a row that is not all numbers: {line.strip()!r}") from None
    if not rows:
        raise PlotError(f"{where} has no rows under '{heading}'")
    return lines[starts[0]], rows


def currents_record(text, where="current record"):
    """The trim code and the UP and DN current against VCTRL at each corner, from pump_currents.txt."""
    if re.search(r"^\w+\s+failed:", text, flags=re.MULTILINE):
        raise PlotError(f"{where} holds a failed run")
    codes = {}
    for corner in CORNERS:
        found = re.search(rf"^{corner}\s+(\d+)\s+({NUMBER})\s+({NUMBER})\b", text, flags=re.MULTILINE)
        if not found:
            raise PlotError(f"{where} has no trim line for {corner}")
        codes[corner] = int(found[1])
    heading, rows = record_table(text, "VCTRL (V)", where)
    columns = re.findall(r"(\w+) (IUP|IDN) \(uA\)", heading)
    table = np.array(rows)
    if table.shape[1] != 1 + len(columns):
        raise PlotError(f"{where} has rows of {table.shape[1]} numbers under {1 + len(columns)} headings")
    result = {}
    for corner in CORNERS:
        try:
            up = columns.index((corner, "IUP")) + 1
            dn = columns.index((corner, "IDN")) + 1
        except ValueError:
            raise PlotError(f"{where} has no IUP and IDN columns for {corner}") from None
        result[corner] = {"code": codes[corner], "vctrl": table[:, 0], "up": table[:, up], "dn": table[:, dn]}
    vctrl = table[:, 0]
    if vctrl.min() > VCTRL_LOW + 1e-6 or vctrl.max() < VCTRL_HIGH - 1e-6:
        raise PlotError(f"{where} covers VCTRL {vctrl.min():.2f} to {vctrl.max():.2f} V, not {VCTRL_LOW} to {VCTRL_HIGH} V")
    return result


def span_record(text, where="range record"):
    """Per RANGE code the current at 1.5 V and the usable VCTRL span of UP, DN and both, from range_span_slow.txt."""
    if re.search(r"^\s*\d+\s+failed:", text, flags=re.MULTILINE):
        raise PlotError(f"{where} holds a failed run")
    _, rows = record_table(text, "code", where)
    result = {}
    for row in rows:
        if len(row) < 9:
            raise PlotError(f"{where} has a row of {len(row)} numbers, fewer than 9")
        code, up_ua, up_low, up_high, dn_ua, dn_low, dn_high, low, high = row[:9]
        result[int(code)] = {"up_ua": up_ua, "up": (up_low, up_high), "dn_ua": dn_ua, "dn": (dn_low, dn_high),
                             "both": (low, high)}
    missing = [code for code in range(1, 8) if code not in result]
    if missing:
        raise PlotError(f"{where} has no row for RANGE {', '.join(map(str, missing))}")
    return result


def record_source(text, where):
    """The netlist the record states in its first line."""
    first = text.partition("\n")[0]
    if "extracted" in first:
        return "extracted core"
    if "schematic" in first:
        return "schematic of every block"
    raise PlotError(f"{where} does not say in its first line whether it was run on the schematic or extracted")


# reading a run folder

def netlist_of(folder):
    extracted = EXTRACTED.findall(read_text(Path(folder, "cells.spice")))
    if extracted:
        return f"extracted {', '.join(extracted)}, schematic of the other blocks"
    return "schematic of every block"


def value_rows(run, row):
    path = Path(run, "spec", "values.csv")
    found = [line for line in csv.DictReader(read_text(path).splitlines()) if line["row"] == row]
    if not found:
        raise PlotError(f"{path} has no row {row}")
    return found


def trim_samples(run):
    folder = Path(run, "spec", "trim")
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    samples = {corner: {} for corner in CORNERS}
    folders = [path for path in sorted(folder.iterdir()) if SAMPLE_FOLDER.match(path.name)]
    for path in folders:
        found = SAMPLE_FOLDER.match(path.name)
        samples[found[1]][int(found[2])] = trim_log(read_text(path / "command.log"), f"{path.name}/command.log")

    # every sample that the run judged must be here, and read the same
    for line in value_rows(run, "trim_mismatch"):
        found = re.match(r"(\w+) .*sample (\d+)$", line["where"])
        if not found or found[1] not in samples:
            raise PlotError(f"values.csv names an unknown trim sample {line['where']!r}")
        sample = samples[found[1]].get(int(found[2]))
        if sample is None:
            raise PlotError(f"trim sample {line['where']!r} of values.csv has no command.log")
        if abs(sample["after_pct"] - float(line["value"])) > 1e-3:
            raise PlotError(f"trim sample {line['where']!r} reads {sample['after_pct']} % in its log "
                            f"and {line['value']} % in values.csv")
    for corner in CORNERS:
        if not samples[corner]:
            raise PlotError(f"{folder} holds no trim sample at {corner}")
        if sorted(samples[corner]) != list(range(1, len(samples[corner]) + 1)):
            raise PlotError(f"the trim samples at {corner} are not numbered 1 to {len(samples[corner])}")
    return samples, netlist_of(folders[0])


def read_run(run):
    run = Path(run)
    if not run.is_dir():
        raise PlotError(f"run folder {run} does not exist")
    samples, trim_netlist = trim_samples(run)
    linearity, lock = {}, {}
    for corner in CORNERS:
        folder = run / "spec" / "linearity" / corner
        linearity[corner] = linearity_log(read_text(folder / "run.log"), f"linearity/{corner}/run.log")
        folder = run / "spec" / "lock" / corner
        time, vctrl = lock_trace(folder / "lock_edges.txt")
        log = read_text(folder / "command.log")
        lock[corner] = {"time": time, "vctrl": vctrl, "settle_us": logged(log, "settle_us", f"lock/{corner}/command.log")}
    model = {}
    for corner in CORNERS:
        log = read_text(run / "spec" / "model" / corner / "command.log")
        model[corner] = {name: logged(log, name, f"model/{corner}/command.log") for name in MODEL_FIGURES}
    return {
        "samples": samples,
        "linearity": linearity,
        "lock": lock,
        "model": model,
        "netlist": {
            "trim": trim_netlist,
            "linearity": netlist_of(run / "spec" / "linearity" / "typ"),
            "lock": netlist_of(run / "spec" / "lock" / "typ"),
        },
    }


def read_records():
    currents_text = read_text(CURRENTS_RECORD)
    span_text = read_text(SPAN_RECORD)
    return {
        "currents": currents_record(currents_text, CURRENTS_RECORD.name),
        "currents_netlist": record_source(currents_text, CURRENTS_RECORD.name),
        "span": span_record(span_text, SPAN_RECORD.name),
        "span_netlist": record_source(span_text, SPAN_RECORD.name),
    }


# numbers for the datasheet

def spread(values):
    return max(values), statistics.mean(values), statistics.stdev(values) if len(values) > 1 else math.nan


def at_point(curve, vctrl, point):
    found = np.nonzero(np.isclose(vctrl, point, atol=1e-6))[0]
    if found.size != 1:
        raise PlotError(f"the current record has {found.size} rows at VCTRL = {point} V")
    return curve[found[0]]


def summary(run_data, records, command, label):
    lines = [
        f"generated by {command}; edit doc/plots.py, not this file",
        f"run: {label}",
        f"mismatch and trim: trim bench, {run_data['netlist']['trim']}",
        f"charge against offset: linearity bench, {run_data['netlist']['linearity']}",
        f"lock: lock bench, {run_data['netlist']['lock']}",
        f"currents against VCTRL: doc/records/{CURRENTS_RECORD.name}, {records['currents_netlist']}",
        f"usable range: doc/records/{SPAN_RECORD.name}, {records['span_netlist']}",
        "",
        "UP/DN mismatch, |IUP - IDN| / 400 uA, before trim (TRIM 8) and after trim (%), trimmed and read at 27 C",
        "and 3.3 V on the corner's process; codes: the trim codes found, with the number of samples at each",
        "corner  samples  before worst  mean   sigma  after worst  mean   sigma  codes",
    ]
    for corner in CORNERS:
        samples = list(run_data["samples"][corner].values())
        before = spread([sample["before_pct"] for sample in samples])
        after = spread([sample["after_pct"] for sample in samples])
        codes = [sample["code"] for sample in samples]
        counts = ", ".join(f"{code}: {codes.count(code)}" for code in sorted(set(codes)))
        lines.append(f"{corner:6}  {len(samples):7d}  {before[0]:12.3f}  {before[1]:5.3f}  {before[2]:5.3f}"
                     f"  {after[0]:11.3f}  {after[1]:5.3f}  {after[2]:5.3f}  {min(codes)} to {max(codes)} ({counts})")

    lines += ["", "pump current at RANGE 4 and the trim code found (uA)",
              "corner  code  " + "  ".join(f"IUP {point} V  IDN {point} V" for point in TABLE_POINTS)]
    for corner in CORNERS:
        curves = records["currents"][corner]
        values = "  ".join(f"{at_point(curves['up'], curves['vctrl'], point):9.2f}  "
                           f"{at_point(curves['dn'], curves['vctrl'], point):9.2f}" for point in TABLE_POINTS)
        lines.append(f"{corner:6}  {curves['code']:4d}  {values}")

    lines += ["", "usable VCTRL range at the slow corner, current within 1 % of its value at 1.5 V (V)",
              "code  IUP 1.5 V (uA)  IDN 1.5 V (uA)  UP from  UP to  DN from  DN to  both from  both to"]
    for code, span in sorted(records["span"].items()):
        lines.append(f"{code:4d}  {span['up_ua']:14.1f}  {span['dn_ua']:14.1f}  {span['up'][0]:7.2f}  {span['up'][1]:5.2f}"
                     f"  {span['dn'][0]:7.2f}  {span['dn'][1]:5.2f}  {span['both'][0]:9.2f}  {span['both'][1]:7.2f}")

    lines += ["", "charge against phase offset, worst error against Icp x offset (%) and lock",
              "corner  +-50 ps to +-2 ns  +-20 to +-55 ns  zero offset (fC)  settle (us)"]
    for corner in CORNERS:
        linearity = run_data["linearity"][corner]
        lines.append(f"{corner:6}  {linearity['error_pct']:17.2f}  {linearity['capture_error_pct']:15.2f}"
                     f"  {linearity['zero_offset_charge_fc']:16.2f}  {run_data['lock'][corner]['settle_us']:11.2f}")

    lines += ["", "model predictions: reference spur, in-band phase noise at the PLL output, net charge per cycle,",
              "output current noise at 100 kHz and error against the whole path on pump current",
              "corner  spur (dBc)  phase noise (dBc/Hz)  net charge (fC)  noise (pA/rtHz)  error (%)"]
    for corner in CORNERS:
        model = run_data["model"][corner]
        lines.append(f"{corner:6}  {model['spur_dbc']:10.1f}  {model['pll_phase_noise_dbc_hz']:20.1f}"
                     f"  {model['signed_net_charge_fc']:15.2f}  {model['noise_100k_pa']:15.1f}"
                     f"  {model['current_error_pct']:9.3f}")
    return "\n".join(lines) + "\n"


# plots

def footnote(fig, text):
    fig.supxlabel(text, x=0.99, ha="right", fontsize=7, color="0.35")


def save(fig, name):
    import io
    from PIL import Image

    # a palette of 128 colours keeps each PNG to about half its size, with no visible change
    path = PLOTS / name
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=110)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    return path


def plot_currents(plt, records, label):
    fig, axis = plt.subplots(figsize=(6.4, 3.6), layout="constrained")
    for corner in CORNERS:
        curves = records["currents"][corner]
        axis.plot(curves["vctrl"], curves["up"], "-o", ms=3, color=COLOURS[corner],
                  label=f"{corner} IUP (TRIM {curves['code']})")
        axis.plot(curves["vctrl"], curves["dn"], "--s", ms=3, color=COLOURS[corner], mfc="none",
                  label=f"{corner} IDN")
    axis.set_xlim(VCTRL_LOW - 0.05, VCTRL_HIGH + 0.05)
    axis.set_xticks(np.arange(VCTRL_LOW, VCTRL_HIGH + 0.01, 0.3))
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("pump current (uA)")
    axis.grid(alpha=0.3)
    axis.legend(ncol=3, fontsize=7, loc="lower center")
    axis.set_title("UP and DN current at RANGE 4, trimmed", fontsize=10)
    footnote(fig, f"doc/records/{CURRENTS_RECORD.name}, {records['currents_netlist']}")
    return save(fig, "pump_current.png")


def plot_linearity(plt, run_data, label):
    fig, axes = plt.subplots(2, 2, figsize=(7.0, 5.0), layout="constrained", height_ratios=(3, 2))
    scales = {"small": (1e12, "ps", 1e15, "fC"), "capture": (1e9, "ns", 1e12, "pC")}
    for corner, marker in zip(CORNERS, "o^s"):
        linearity = run_data["linearity"][corner]
        for column, key in enumerate(scales):
            time_scale, _, _, _ = scales[key]
            offsets = sorted(linearity[key])
            shown = [offset * time_scale for offset in offsets]
            axes[0, column].plot(shown, [linearity[key][offset][0] for offset in offsets], marker, ms=4, mfc="none",
                                 color=COLOURS[corner], label=corner)
            for side, style in ((1, "-"), (-1, "--")):
                part = [offset for offset in offsets if offset * side > 0]
                axes[1, column].plot([abs(offset) * time_scale for offset in part],
                                     [linearity["deviation"][offset] for offset in part], marker + style, ms=4,
                                     mfc="none", lw=0.8, color=COLOURS[corner])
    for column, key in enumerate(scales):
        time_scale, time_unit, charge_scale, charge_unit = scales[key]
        largest = max(abs(offset) for offset in run_data["linearity"]["typ"][key])
        line = np.array([-largest, largest])
        axes[0, column].plot(line * time_scale, NOMINAL_UA * 1e-6 * line * charge_scale, "k-", lw=0.8,
                             label="400 uA x offset")
        axes[0, column].set_ylabel(f"charge per cycle ({charge_unit})")
        axes[1, column].set_xlabel(f"|phase offset| ({time_unit})")
        axes[1, column].set_ylabel("error against Icp x offset (%)")
        axes[1, column].axhline(0, color="0.6", lw=0.5)
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
    axes[1, 0].set_xscale("log")
    axes[1, 0].set_xticks([50, 100, 200, 500, 1000, 2000], ["50", "100", "200", "500", "1000", "2000"])
    axes[1, 0].minorticks_off()
    axes[1, 1].set_xticks([20, 40, 55])
    axes[1, 1].plot([], [], "k-", lw=0.8, label="REF leads (UP)")
    axes[1, 1].plot([], [], "k--", lw=0.8, label="FB leads (DN)")
    axes[1, 1].legend(fontsize=7, loc="lower right")
    axes[0, 0].set_title("+-50 ps to +-2 ns", fontsize=9)
    axes[0, 1].set_title("capture, VCTRL held at 1.5 V", fontsize=9)
    axes[0, 0].legend(fontsize=7, loc="upper left")
    fig.suptitle("Charge per cycle against phase offset, RANGE 4, TRIM 8", fontsize=10)
    footnote(fig, f"{label}, linearity bench, {run_data['netlist']['linearity']}")
    return save(fig, "charge_offset.png")


def plot_mismatch(plt, run_data, label):
    fig, axes = plt.subplots(1, 3, figsize=(7.0, 3.2), sharey=True, layout="constrained")
    for axis, corner in zip(axes, CORNERS):
        samples = run_data["samples"][corner]
        numbers = sorted(samples)
        before = [samples[number]["before_pct"] for number in numbers]
        after = [samples[number]["after_pct"] for number in numbers]
        axis.vlines(numbers, after, before, color="0.75", lw=0.8)
        axis.plot(numbers, before, "o", ms=4, mfc="none", color="0.4", label="TRIM 8")
        axis.plot(numbers, after, "o", ms=4, color=COLOURS[corner], label="trimmed")
        axis.axhline(MISMATCH_LIMIT_PCT, color="tab:red", ls="--", lw=1, label="1 % limit")
        axis.set_title(f"{corner} process ({PROCESS[corner]})", fontsize=9)
        axis.set_xlabel("mismatch sample")
        axis.set_xticks([1, 5, 10, 15, 20] if numbers[-1] >= 20 else numbers)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("|IUP - IDN| / 400 uA (%)")
    axes[0].set_ylim(bottom=0)
    axes[-1].legend(fontsize=7, loc="upper right")
    fig.suptitle("UP/DN mismatch before and after trim, trimmed and read at 27 C and 3.3 V", fontsize=10)
    footnote(fig, f"{label}, trim bench, {run_data['netlist']['trim']}")
    return save(fig, "trim_mismatch.png")


def period_envelope(time, value):
    """Mean, lowest and highest value over each reference period, on a 0.5 ns grid."""
    grid = np.arange(time[0], time[-1], LOCK_GRID)
    sampled = np.interp(grid, time, value)
    index = ((grid - time[0]) // PERIOD).astype(int)
    whole = index < index[-1]
    index, sampled = index[whole], sampled[whole]
    starts = np.flatnonzero(np.r_[True, np.diff(index) > 0])
    mean = np.add.reduceat(sampled, starts) / np.diff(np.r_[starts, sampled.size])
    centre = time[0] + (np.arange(starts.size) + 0.5) * PERIOD
    return centre, mean, np.minimum.reduceat(sampled, starts), np.maximum.reduceat(sampled, starts)


def plot_lock(plt, run_data, label):
    fig, axis = plt.subplots(figsize=(6.4, 3.4), layout="constrained")
    for corner in CORNERS:
        lock = run_data["lock"][corner]
        centre, mean, low, high = period_envelope(lock["time"], lock["vctrl"])
        axis.fill_between(centre * 1e6, low, high, color=COLOURS[corner], alpha=0.2, lw=0)
        axis.plot(centre * 1e6, mean, lw=1.2, color=COLOURS[corner], label=f"{corner}, offsets within 100 ps from {lock['settle_us']:.1f} us")
        axis.axvline(lock["settle_us"], color=COLOURS[corner], ls=":", lw=1)
    start = run_data["lock"]["typ"]["vctrl"][0]
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VCTRL (V)")
    axis.set_xlim(left=0)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title(f"Lock from VCTRL = {start:.2f} V, mean and span of VCTRL over each REF period", fontsize=9)
    footnote(fig, f"{label}, lock bench, {run_data['netlist']['lock']}")
    return save(fig, "lock_transient.png")


def plot_span(plt, records, label):
    fig, axis = plt.subplots(figsize=(7.0, 3.4), layout="constrained")
    axis.axvspan(VCTRL_LOW, VCTRL_HIGH, color="0.92", zorder=0, label="0.6 to 2.4 V")
    for code, span in sorted(records["span"].items()):
        for mode, shift, colour in (("up", 0.17, "tab:red"), ("dn", -0.17, "tab:blue")):
            low, high = span[mode]
            axis.barh(code + shift, high - low, left=low, height=0.3, color=colour,
                      label=f"{mode.upper()} within 1 %" if code == 1 else None)
    axis.set_yticks(sorted(records["span"]))
    axis.set_ylabel("RANGE code")
    axis.set_xlabel("VCTRL (V), swept from 0.3 to 2.7 V")
    axis.set_xlim(0.3, 2.7)
    axis.invert_yaxis()
    axis.grid(axis="x", alpha=0.3)
    fig.legend(fontsize=7, loc="outside right upper")
    axis.set_title("VCTRL where the current is within 1 % of its value at 1.5 V, slow corner, TRIM 8", fontsize=9)
    footnote(fig, f"doc/records/{SPAN_RECORD.name}, {records['span_netlist']}")
    return save(fig, "range_span.png")


# electrical table of every sign-off row

CONFIGURATION = DOC.parent / "signoff" / "cplf.toml"
DATASHEET = DOC / "datasheet.md"
README = DOC.parent / "README.md"
BLOCK_START = "<!-- generated {name}:"
BLOCK_END = "<!-- end of {name} -->"
OWN_SOURCES = {
    "model": "Python model, fitted to block runs of the same corner",
    "logic": "RTL in Icarus",
    "flow": "routed cp_ctrl, OpenROAD, slow and fast cells with 5 % derate",
    "pfd_hold": "pfd_hold bench, cp_pfd schematic alone",
}


def sign_off_rows(configuration=None):
    # the included limits come first, as signoff lists them
    configuration = configuration or CONFIGURATION
    rows = []
    files = [configuration]
    while files:
        data = tomllib.loads(read_text(files.pop(0)))
        if "include" in data:
            files.append(DOC.parent / data["include"])
        rows = data.get("spec", []) + rows
    if not rows:
        raise PlotError(f"{configuration} and its includes hold no [[spec]] row")
    return rows


def row_source(run, bench, corner):
    if bench in OWN_SOURCES:
        return OWN_SOURCES[bench]
    folder = Path(run, "spec", bench)
    candidates = sorted(folder.glob(f"{corner}*")) if folder.is_dir() else []
    if not candidates:
        raise PlotError(f"{folder} holds no run at {corner}")
    return f"{bench} bench, {netlist_of(candidates[0])}"


def number(value):
    return f"{value:.4g}"


def electrical_table(run):
    values = list(csv.DictReader(read_text(Path(run, "spec", "values.csv")).splitlines()))
    lines = ["| Row | What it judges | Limit | typ | slow | fast | Source |", "|---|---|---|---|---|---|---|"]
    for row in sign_off_rows():
        name, figure = row["name"], row["figure"]
        bench = figure.partition(".")[0]
        found = [line for line in values if line["row"] == name]
        if not found:
            raise PlotError(f"values.csv has no figure for the row {name}")
        unit = row.get("unit", "")
        if "max" in row:
            limit, worst = f"at most {number(row['max'])} {unit}", max
        else:
            limit, worst = f"at least {number(row['min'])} {unit}", min
        if row.get("stretch"):
            limit += " (stretch)"

        cells = {}
        for corner in CORNERS:
            at_corner = [float(line["value"]) for line in found if line["where"].split()[0] == corner]
            cells[corner] = number(worst(at_corner)) if at_corner else ""
        corners_run = [corner for corner in CORNERS if cells[corner]]
        source = row_source(run, bench, corners_run[0])
        if bench in ("logic", "flow"):
            cells = {"typ": cells["typ"], "slow": "", "fast": ""}
        about = row["about"].replace("|", "\\|")
        lines.append(f"| {name} | {about} | {limit.strip()} | {cells['typ']} | {cells['slow']} | {cells['fast']} "
                     f"| {source} |")
    return "\n".join(lines) + "\n"


# results of every configuration, for the README

RESULT_KINDS = {"model": "model", "logic": "RTL in Icarus", "flow": "routed cp_ctrl"}


def limit_text(row):
    unit = row.get("unit", "")
    text = f"at most {number(row['max'])} {unit}" if "max" in row else f"at least {number(row['min'])} {unit}"
    return text.strip() + (" (stretch)" if row.get("stretch") else "")


def result_netlist(run, bench, line):
    if bench in RESULT_KINDS:
        return RESULT_KINDS[bench]
    if line["netlist"] == "layout":
        return "extracted"
    folder = Path(run, "spec", bench)
    corner = line["where"].split()[0]
    candidates = sorted(folder.glob(f"{corner}*")) if folder.is_dir() else []
    if not candidates:
        raise PlotError(f"{folder} holds no run at {corner}")
    return netlist_of(candidates[0])


def results_table(runs):
    """Each row of each (configuration, run folder) pair with its limit, its worst figure and where that lies."""
    lines = ["| Row | Limit | Worst | At | Netlist |", "|---|---|---|---|---|"]
    for configuration, run in runs:
        values = list(csv.DictReader(read_text(Path(run, "spec", "values.csv")).splitlines()))
        for row in sign_off_rows(configuration):
            name, bench = row["name"], row["figure"].partition(".")[0]
            found = [line for line in values if line["row"] == name]
            if not found:
                raise PlotError(f"{run}/spec/values.csv has no figure for the row {name}")
            pick = max if "max" in row else min
            worst = pick(found, key=lambda line: float(line["value"]))
            lines.append(f"| {name} | {limit_text(row)} | {number(float(worst['value']))} | {worst['where']} "
                         f"| {result_netlist(run, bench, worst)} |")
    return "\n".join(lines) + "\n"


def mismatch_table(run_data):
    lines = ["| Corner | Samples | Before trim, worst | mean | sigma | After trim, worst | mean | sigma | Codes found |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        samples = list(run_data["samples"][corner].values())
        before = spread([sample["before_pct"] for sample in samples])
        after = spread([sample["after_pct"] for sample in samples])
        codes = sorted(sample["code"] for sample in samples)
        lines.append(f"| {corner} | {len(samples)} | {before[0]:.2f} % | {before[1]:.2f} % | {before[2]:.2f} % "
                     f"| {after[0]:.2f} % | {after[1]:.2f} % | {after[2]:.2f} % | {codes[0]} to {codes[-1]} |")
    return "\n".join(lines) + "\n"


def span_table(records):
    lines = ["| RANGE | DN current at 1.5 V | Usable VCTRL range |", "|---|---|---|"]
    for code, span in sorted(records["span"].items()):
        top = span["both"][1]
        lines.append(f"| {code} | {span['dn_ua']:.0f} uA | {span['both'][0]:.2f} to {top:.2f} V |")
    return "\n".join(lines) + "\n"


def model_table(run_data):
    lines = ["| Corner | Reference spur | In-band phase noise, both sources on | In lock, conduction fraction | "
             "Net charge per cycle | Whole-path transient | Output noise at 100 kHz |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        model = run_data["model"][corner]
        lines.append(f"| {corner} | {model['spur_dbc']:.1f} dBc | {model['pll_phase_noise_dbc_hz']:.1f} dBc/Hz "
                     f"| {model['pll_phase_noise_locked_dbc_hz']:.1f} dBc/Hz, {model['conduction_fraction']:.4f} "
                     f"| {model['signed_net_charge_fc']:.2f} fC | {model['transient_charge_fc']:.2f} fC "
                     f"| {model['noise_100k_pa']:.1f} pA/rtHz |")
    return "\n".join(lines) + "\n"


def configuration_runs(run):
    """The whole macro's run first, then each drawn block's configuration with its run folder beside it."""
    runs = [(CONFIGURATION, Path(run))]
    for configuration in sorted(CONFIGURATION.parent.glob("*.toml")):
        if configuration == CONFIGURATION or configuration.name.endswith(".limits.toml"):
            continue
        runs.append((configuration, Path(run).parent / configuration.stem))
    return runs


def write_tables(datasheet, tables, command):
    """The datasheet with each generated block replaced, its source above it; every block must stand exactly once."""
    text = read_text(datasheet)
    for name, (source, table) in tables.items():
        start, end = BLOCK_START.format(name=name), BLOCK_END.format(name=name)
        if text.count(start) != 1 or text.count(end) != 1:
            raise PlotError(f"{datasheet} must hold one '{start} ...' line and one '{end}' line")
        head, _, rest = text.partition(start)
        _, _, tail = rest.partition(end)
        text = (f"{head}{start} {command}; edit the script, not the table -->\n\n"
                f"From the {source}:\n\n{table}\n{end}{tail}")
    return text


def draw(run_data, records, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    PLOTS.mkdir(parents=True, exist_ok=True)
    paths = []
    for make, data in ((plot_currents, records), (plot_linearity, run_data), (plot_mismatch, run_data),
                       (plot_lock, run_data), (plot_span, records)):
        paths.append(make(plt, data, label))
        plt.close("all")
    return paths


def main(arguments):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("run", help="output folder of a signoff run of signoff/cplf.toml (build/signoff/cplf)")
    parser.add_argument("--label", required=True, help="the run, as the summary and the plots name it")
    options = parser.parse_args(arguments)
    if not options.label.strip():
        parser.error("--label must name the run")
    command = "python3 doc/plots.py " + " ".join(shlex.quote(argument) for argument in arguments)

    # everything is read before any file is written, so a missing line leaves the old set in place
    try:
        run_data = read_run(options.run)
        records = read_records()
        text = summary(run_data, records, command, options.label)
        span_source = f"record {SPAN_RECORD.relative_to(DOC.parent)}, {records['span_netlist']}"
        tables = {"electrical table": (options.label, electrical_table(options.run)),
                  "trim table": (options.label, mismatch_table(run_data)),
                  "range table": (span_source, span_table(records)),
                  "model table": (options.label, model_table(run_data))}
        datasheet = write_tables(DATASHEET, tables, command)
        readme = write_tables(README, {"results table": (options.label, results_table(configuration_runs(options.run)))},
                              command)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    paths = draw(run_data, records, options.label)
    (PLOTS / "summary.txt").write_text(text)
    DATASHEET.write_text(datasheet)
    README.write_text(readme)
    print(text, end="")
    for path in paths:
        print(f"wrote {path.relative_to(DOC.parent)} ({path.stat().st_size / 1024:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
