from pathlib import Path

import numpy as np
import pytest

from pump import bench, deck, model, modelbench, ngspice
from pump.modelbench import BenchError

CASES = Path(__file__).parent / "cases"
P = 1e-12

FREQUENCIES = [25e3, 100e3, 400e3]
DEVICES = {
    "onoise_n.xbias.xa2.nsg13_hv_nmos": [6, 4, 1],
    "onoise_n.xbias.xref.nsg13_hv_nmos": [2, 1, 1],
    "onoise_n.xbias.xpo.nsg13_hv_pmos": [5, 3, 1],
    "onoise_n.xcore.x14.nsg13_hv_pmos": [9, 6, 5],
    "onoise_n.xcore.x4.nsg13_hv_nmos": [12, 8, 7],
    "onoise_n.xcore.x19.nsg13_hv_pmos": [3, 2, 1],
    "onoise_n.xfilter.xrn.nr1": [20, 10, 3],
    "onoise_r.xfilter.xcvx.r1": [0.5, 0.5, 0.5],
    "onoise_rforce": [0.1, 0.1, 0.1],
}
SOURCES = {
    "onoise_n.xbias.xa2.nsg13_hv_nmos_flicker": [5, 3, 0.5],
    "onoise_n.xbias.xa2.nsg13_hv_nmos_idid": [3, 2, 0.8],
    "onoise_r.xfilter.xcvx.r1_thermal": [0.5, 0.5, 0.5],
    "onoise_rforce_thermal": [0.1, 0.1, 0.1],
}


def write_raw(path, columns, flags="real"):
    """columns: (name, values) pairs, since ngspice repeats some names."""
    names = [name for name, _ in columns]
    values = [column for _, column in columns]
    points = len(values[0])
    lines = ["Title: * model noise fixture", "Date: today", "Plotname: Noise Spectral Density Curves",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            value = f"{values[index][point]:.12e}"
            lines.append(f" {point}\t{value}" if index == 0 else f"\t{value}")
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def noise_columns():
    columns = [("frequency", FREQUENCIES), ("inoise_spectrum", [1.0, 1.0, 1.0])]
    columns += [(name, [value * P for value in values]) for name, values in DEVICES.items()]
    flicker = "onoise_n.xbias.xa2.nsg13_hv_nmos_flicker"
    columns.append((flicker, [value * P for value in SOURCES[flicker]]))
    columns += [(name, [value * P for value in values]) for name, values in SOURCES.items()]
    total = np.sqrt(sum(np.array(values) ** 2 for values in DEVICES.values())) * P
    columns.append(("onoise_spectrum", list(total)))
    return columns


def blocks_netlist():
    return modelbench.subcircuit_devices((CASES / "model_blocks.spice").read_text(), modelbench.NOISE_INSTANCES.values())


# echoed vectors

@pytest.mark.parametrize("text, expected", [
    ("ratio = 8.001", [8.001]),
    ('"ratio = 7.9 8.0 8.1"', [7.9, 8.0, 8.1]),
    ("Ratio = -1e-06", [-1e-06]),
    ("other = 3\nratio = 2", [2.0]),
])
def test_vector_reads_echoed_values(text, expected):
    assert list(modelbench.vector(text, "ratio")) == pytest.approx(expected)


@pytest.mark.parametrize("text, message", [
    ("", "no ratio"),
    ("ratios = 8", "no ratio"),
    ("ratio =", "no value"),
    ('"ratio = "', "no value"),
    ("ratio = 8.0 x", "no number"),
    ("ratio = nan", "not finite"),
])
def test_vector_fails_on_a_missing_or_garbled_line(text, message):
    with pytest.raises(BenchError, match=message):
        modelbench.vector(text, "ratio")


class ScriptedSession:
    def __init__(self, replies):
        self.replies = replies
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        for start, reply in self.replies.items():
            if text.startswith(start):
                return reply
        return ""


def test_evaluate_takes_one_value_each():
    session = ScriptedSession({'echo "gm =': "gm = 0.0015", 'echo "offset =': "offset = -2e-4"})
    assert modelbench.evaluate(session, gm="1 / r", offset="v(a) - v(b)") == {"gm": 0.0015, "offset": -2e-4}
    assert session.commands[0] == "let gm = 1 / r"


@pytest.mark.parametrize("reply", ["", "gm = ", '"gm = 1 2"'])
def test_evaluate_fails_without_exactly_one_number(reply):
    with pytest.raises(BenchError):
        modelbench.evaluate(ScriptedSession({'echo "gm =': reply}), gm="1 / r")


def test_sweep_refuses_vectors_of_unequal_length():
    session = ScriptedSession({'echo "a =': '"a = 1 2 3"', 'echo "b =': '"b = 1 2"'})
    with pytest.raises(BenchError, match="unequal"):
        modelbench.sweep(session, a="v(a)", b="v(b)")


# raw noise output

def test_read_raw_returns_names_and_values(tmp_path):
    names, table = modelbench.read_raw(write_raw(tmp_path / "n.raw", noise_columns()))
    assert names[0] == "frequency"
    assert names.count("onoise_n.xbias.xa2.nsg13_hv_nmos_flicker") == 2
    assert table.shape == (3, len(names))
    assert table[:, 0] == pytest.approx(FREQUENCIES)
    assert table[1, names.index("onoise_n.xcore.x4.nsg13_hv_nmos")] == pytest.approx(8 * P)


@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "'Flags' lines"),
    (lambda text: text.replace("Values:\n", ""), "no ascii raw"),
    (lambda text: text.replace("No. Points: 3", "No. Points: 4"), "holds"),
    (lambda text: text.replace("\t2.000000000000e-12", "\tgarbled", 1), "no number"),
    (lambda text: text.replace("\t2.000000000000e-12", "\tnan", 1), "not finite"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "complex"),
])
def test_read_raw_fails_on_a_damaged_file(tmp_path, damage, message):
    path = write_raw(tmp_path / "n.raw", noise_columns())
    path.write_text(damage(path.read_text()))
    with pytest.raises(BenchError, match=message):
        modelbench.read_raw(path)


def test_read_raw_fails_on_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        modelbench.read_raw(tmp_path / "absent.raw")


def test_device_totals_leave_out_each_devices_sources():
    names = [name for name, _ in noise_columns()]
    assert sorted(modelbench.device_totals(names)) == sorted(DEVICES)


def test_subcircuit_devices_reads_nets_of_each_form():
    devices = blocks_netlist()
    assert devices["cp_core"]["x14"] == {"vdd", "gpo", "ps"}
    assert devices["cp_bias"]["xpo"] == {"poc", "pdg", "vdd"}
    assert devices["cp_gatefilter"]["xrn"] == {"imn", "gno", "vss"}
    assert "cw0" not in devices["cp_core"]


def test_subcircuit_devices_fails_on_a_missing_block():
    with pytest.raises(BenchError, match="cp_ota"):
        modelbench.subcircuit_devices((CASES / "model_blocks.spice").read_text(), ["cp_core", "cp_ota"])


def test_noise_parts_group_devices_by_their_nets(tmp_path):
    names, table = modelbench.read_raw(write_raw(tmp_path / "n.raw", noise_columns()))
    frequencies, parts, total = modelbench.noise_parts(names, table, blocks_netlist())
    power = {name: np.array(values) ** 2 * P ** 2 for name, values in DEVICES.items()}
    expected = {
        "up_source": power["onoise_n.xcore.x14.nsg13_hv_pmos"],
        "dn_source": power["onoise_n.xcore.x4.nsg13_hv_nmos"],
        "up_line": power["onoise_n.xbias.xa2.nsg13_hv_nmos"] + power["onoise_n.xcore.x19.nsg13_hv_pmos"],
        "dn_line": power["onoise_n.xbias.xpo.nsg13_hv_pmos"] + power["onoise_n.xfilter.xrn.nr1"],
        "bias": power["onoise_n.xbias.xref.nsg13_hv_nmos"],
        "other": power["onoise_r.xfilter.xcvx.r1"] + power["onoise_rforce"],
    }
    assert frequencies == pytest.approx(FREQUENCIES)
    assert set(parts) == set(expected)
    for part, values in expected.items():
        assert parts[part] == pytest.approx(values), part
    assert total == pytest.approx(sum(expected.values()))


def test_noise_parts_fail_when_they_do_not_add_up(tmp_path):
    columns = [(name, [value * 1.05 for value in values] if name == "onoise_spectrum" else values)
               for name, values in noise_columns()]
    names, table = modelbench.read_raw(write_raw(tmp_path / "n.raw", columns))
    with pytest.raises(BenchError, match="add up"):
        modelbench.noise_parts(names, table, blocks_netlist())


def test_noise_parts_fail_on_a_device_the_netlist_lacks(tmp_path):
    columns = noise_columns() + [("onoise_n.xcore.x99.nsg13_hv_nmos", [0.0, 0.0, 0.0])]
    names, table = modelbench.read_raw(write_raw(tmp_path / "n.raw", columns))
    with pytest.raises(BenchError, match="x99"):
        modelbench.noise_parts(names, table, blocks_netlist())


def test_noise_parts_fail_without_the_total(tmp_path):
    columns = [(name, values) for name, values in noise_columns() if name != "onoise_spectrum"]
    names, table = modelbench.read_raw(write_raw(tmp_path / "n.raw", columns))
    with pytest.raises(BenchError, match="onoise_spectrum"):
        modelbench.noise_parts(names, table, blocks_netlist())


# cp_pfd pulses

def pfd_times(up_shift=0.0, dn_shift=0.0, late_full=None, early_part=None):
    figures = {}
    for line, shift in (("up", up_shift), ("upb", up_shift), ("dn", dn_shift), ("dnb", dn_shift)):
        figures |= {f"{line}_on_ps": 700.0, f"{line}_off_ps": 1400.0 + shift,
                    f"{line}_full_ps": 800.0, f"{line}_part_ps": 1300.0}
    if late_full:
        figures[f"{late_full}_full_ps"] = 850.0
    if early_part:
        figures[f"{early_part}_part_ps"] = 1250.0
    return figures | {"up_rise_ps": 190.0, "up_fall_ps": 237.0, "dn_rise_ps": 189.0, "dn_fall_ps": 236.0}


@pytest.mark.parametrize("up_shift, dn_shift, skew", [(10.0, 0.0, 10e-12), (0.0, 10.0, -10e-12)])
def test_pulses_give_width_and_skew_with_their_sign(up_shift, dn_shift, skew):
    pulses = modelbench.pulses_from(pfd_times(up_shift, dn_shift))
    assert pulses.skew == pytest.approx(skew)
    assert pulses.width == pytest.approx(705e-12)
    assert pulses.edges["up_fall"] == pytest.approx(237e-12)


@pytest.mark.parametrize("late_full, early_part", [("up", "dnb"), ("dnb", "up"), ("dn", "upb"), ("upb", "dn")])
def test_overlap_takes_the_last_line_at_full_swing_and_the_first_to_leave(late_full, early_part):
    pulses = modelbench.pulses_from(pfd_times(late_full=late_full, early_part=early_part))
    assert pulses.overlap == pytest.approx(400e-12)


def test_pulses_fail_on_a_pulse_of_no_width():
    figures = pfd_times()
    figures["dn_off_ps"] = figures["dnb_off_ps"] = 700.0
    with pytest.raises(BenchError, match="no positive width"):
        modelbench.pulses_from(figures)


def test_pulses_fail_on_a_missing_time():
    figures = pfd_times()
    del figures["upb_on_ps"]
    with pytest.raises(KeyError):
        modelbench.pulses_from(figures)


# whole-path readings, on canned ngspice output

POINTS = (("up", 4, 8, 0.6), ("up", 4, 0, 1.525), ("up", 7, 8, 1.025), ("dn", 4, 8, 2.4), ("dn", 1, 8, 1.975))


def path_output(up=4.0e-4, dn=-4.0e-4, skip=None, garble=None, points=POINTS):
    lines = []
    for point in points:
        current, shift = (up, 0.004) if point[0] == "up" else (dn, -0.004)
        name = modelbench.path_name(*point)
        lines += [f"path_{name} = {current:.6e}", f"path_vctrl_{name} = {point[3] + shift:.4f}"]
    if skip:
        lines = [line for line in lines if not line.startswith(skip + " ")]
    if garble:
        lines = [f"{garble} = " if line.startswith(garble + " ") else line for line in lines]
    return "\n".join(lines)


def test_path_names_tell_every_field():
    assert modelbench.path_name("up", 4, 15, 0.625) == "up_r4_t15_0v625"
    assert modelbench.path_name("dn", 1, 8, 1.5) == "dn_r1_t8_1v500"
    names = {modelbench.path_name(*point) for point in modelbench.PATH_SET}
    assert len(names) == len(modelbench.PATH_SET)


def test_path_set_reaches_past_the_fit():
    codes = {point[2] for point in modelbench.PATH_SET}
    ranges = {point[1] for point in modelbench.PATH_SET}
    levels = {point[3] for point in modelbench.PATH_SET}
    assert {0, 8, 15} <= codes
    assert {1, 4, 7} <= ranges
    assert {0.6, 1.5, 2.4} <= levels
    start, stop, step = modelbench.SWEEP
    between = [level for level in levels if abs((level - start) / step - round((level - start) / step)) > 0.1]
    assert len(between) >= 3


@pytest.fixture
def canned_path(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n.param vddl=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    outputs = []
    monkeypatch.setattr(bench, "run_deck", lambda path, folder, timeout=0: outputs.pop(0))
    return outputs


def test_path_readings_take_magnitudes_and_vctrl(tmp_path, canned_path):
    canned_path.append(path_output())
    readings = modelbench.path_readings(tmp_path, POINTS)
    assert readings[("up", 4, 0, 1.525)] == pytest.approx((1.529, 4.0e-4))
    assert readings[("dn", 4, 8, 2.4)] == pytest.approx((2.396, 4.0e-4))
    assert len(readings) == 5
    text = (tmp_path / "model_path.sp").read_text()
    assert text.splitlines().count("op") == 5
    assert "alterparam trim0=0" in text and "alterparam range2=1" in text and "alterparam range0=1" in text
    assert "@" not in text.replace("@vsmu", "")


def test_path_readings_set_each_pin_of_the_point(tmp_path, canned_path):
    point = ("up", 7, 5, 1.025)
    canned_path.append(path_output(points=(point,)))
    modelbench.path_readings(tmp_path, (point,))
    lines = (tmp_path / "model_path.sp").read_text().splitlines()
    assert lines.count("op") == 1
    assert [line for line in lines if line.startswith("alterparam")] == [
        "alterparam tm_up=1", "alterparam tm_dn=0",
        "alterparam range0=1", "alterparam range1=1", "alterparam range2=1",
        "alterparam trim0=1", "alterparam trim1=0", "alterparam trim2=1", "alterparam trim3=0"]


@pytest.mark.parametrize("output, error", [
    (path_output(skip="path_dn_r4_t8_2v400"), ngspice.NgspiceError),
    (path_output(skip="path_vctrl_up_r4_t8_0v600"), ngspice.NgspiceError),
    (path_output(garble="path_up_r4_t0_1v525"), ngspice.NgspiceError),
    ("", ngspice.NgspiceError),
    (path_output(up=-4.0e-4), BenchError),
    (path_output(dn=4.0e-4), BenchError),
    (path_output(dn=0.0), BenchError),
])
def test_path_readings_fail_on_missing_garbled_or_wrong_output(tmp_path, canned_path, output, error):
    canned_path.append(output)
    with pytest.raises(error):
        modelbench.path_readings(tmp_path, POINTS)


def test_path_readings_start_afresh_only_after_a_pin_change(tmp_path, canned_path):
    points = (("up", 4, 8, 0.6), ("up", 4, 8, 1.5), ("dn", 4, 8, 1.5), ("dn", 1, 8, 1.5), ("dn", 1, 8, 2.0))
    canned_path.append(path_output(points=points))
    modelbench.path_readings(tmp_path, points)
    lines = (tmp_path / "model_path.sp").read_text().splitlines()
    assert lines.count("op") == 5
    assert lines.count("reset") == 3


def test_predicted_current_takes_the_points_trim_and_range():
    pump = model.Pump(model.MasterFit(12.5e-6, 0.0, 0.0), model.MasterFit(12.5e-6, 0.0, 0.0),
                      model.RatioCurve.fit([0.6, 2.4], [8.0, 8.0]), model.RatioCurve.fit([0.6, 2.4], [8.0, 8.0]))
    assert modelbench.predicted_current(pump, ("up", 4, 8, 1.5), 1.5) == pytest.approx(400e-6)
    assert modelbench.predicted_current(pump, ("up", 4, 0, 1.5), 1.5) == pytest.approx(350e-6)
    assert modelbench.predicted_current(pump, ("up", 7, 15, 1.5), 1.5) == pytest.approx(700e-6 * 71 / 64)
    assert modelbench.predicted_current(pump, ("dn", 1, 15, 1.5), 1.5) == pytest.approx(100e-6)


def test_transient_charge_is_per_cycle_and_signed(tmp_path, canned_path):
    canned_path.append(f"charge_total = {-60e-15:.6e}")
    assert modelbench.transient_charge(tmp_path, 9) == pytest.approx(-60e-15 / modelbench.TRANSIENT_CYCLES)
    text = (tmp_path / "netcharge.sp").read_text()
    assert "@" not in text.replace("@c.", "")


def test_transient_charge_fails_without_its_figure(tmp_path, canned_path):
    canned_path.append("vx_mean = 1e-3")
    with pytest.raises(ngspice.NgspiceError):
        modelbench.transient_charge(tmp_path, 8)


def test_conduction_fraction_is_width_over_period():
    pulses = modelbench.Pulses(1.0e-9, 0.8e-9, 0.5e-9, {})
    assert modelbench.conduction_fraction(pulses) == pytest.approx(0.9e-9 * 16.368e6)


def test_pfd_fixture_fails_on_a_missing_figure(tmp_path, canned_path):
    figures = pfd_times()
    del figures["dnb_part_ps"]
    canned_path.append("\n".join(f"{name} = {value}" for name, value in figures.items()))
    with pytest.raises(ngspice.NgspiceError, match="dnb_part_ps"):
        modelbench.fit_pfd(tmp_path)


def test_pfd_fixture_reads_its_figures(tmp_path, canned_path):
    canned_path.append("\n".join(f"{name} = {value}" for name, value in pfd_times(up_shift=2.0).items()))
    assert modelbench.fit_pfd(tmp_path).skew == pytest.approx(2e-12)


# the command

def test_bench_exits_nonzero_when_a_simulation_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ngspice, "write_spiceinit", lambda folder: None)

    def failing(folder):
        raise ngspice.NgspiceError("ngspice -b model_blocks.sp failed: Error: no such vector")

    monkeypatch.setattr(modelbench, "run_model", failing)
    assert modelbench.main([]) == 1
    assert "model failed" in capsys.readouterr().err


def test_bench_exits_nonzero_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main([]) == 1


def test_bench_refuses_arguments():
    assert modelbench.main(["typ"]) == 2


def test_model_error_also_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ngspice, "write_spiceinit", lambda folder: None)

    def failing(folder):
        raise model.ModelError("VCTRL 2.500 V lies outside the fitted 0.60 to 2.40 V")

    monkeypatch.setattr(modelbench, "run_model", failing)
    assert modelbench.main([]) == 1


def test_deck_bodies_fill_every_placeholder():
    for name, fields in (("model_blocks", {}), ("model_noise", {"FIRST": 1, "LAST": 2, "RAW": "n.raw"}),
                         ("model_path", {"READINGS": "op"}),
                         ("model_pfd", {"FIRST": 1, "STOP": 2, "PULSE": 3, "EDGE": 4})):
        assert "@" not in bench.body(name, **fields).replace("@c.", "")
    with pytest.raises(deck.DeckError, match="@IUP@"):
        bench.body("model_inject")


def test_drive_resistance_from_the_up_edges():
    pulses = modelbench.pulses_from(pfd_times())
    assert pulses.drive == pytest.approx((190e-12 + 237e-12) / 2 / (2.1972 * 40e-15), rel=1e-4)


def switching_blocks():
    return modelbench.Blocks(
        masters_up={4: 50e-6}, masters_dn={4: 50.1e-6}, ota_bias=20e-6, vbpc=1.97, vbnc=1.12,
        vctrl_up=np.array([]), ratio_up=np.array([]), vctrl_dn=np.array([]), ratio_dn=np.array([]),
        ota={}, c_up=0.1e-12, c_dn=0.08e-12, c_vx=10.6e-12, corners={}, impedance=194.0,
        cascode_lines={"vbpc": (13.2e3, 0.24e-12), "vbnc": (9.6e3, 24e-15)})


def test_switching_fixture_charge_is_the_hold_capacitors_change(tmp_path, canned_path):
    canned_path.append("vctrl_from = 1.500000e+00\nvctrl_to = 1.499960e+00")
    charge = modelbench.fit_injection(tmp_path, switching_blocks(), modelbench.pulses_from(pfd_times()), code=9)
    assert charge == pytest.approx(-40e-6 * modelbench.HOLD)
    text = (tmp_path / "model_inject.sp").read_text()
    assert "RTRMB3 0 TRMB3 1k" in text and "RTRMB0 0 TRMB0 1k" in text and "RTRMB1 HIGH TRMB1 1k" in text
    assert "RVBPC VBPCS VBPC 1.320000e+04" in text


@pytest.mark.parametrize("output", ["vctrl_from = 1.5", "vctrl_from = 1.5\nvctrl_to = failed", ""])
def test_switching_fixture_fails_on_missing_or_garbled_output(tmp_path, canned_path, output):
    canned_path.append(output)
    with pytest.raises(ngspice.NgspiceError):
        modelbench.fit_injection(tmp_path, switching_blocks(), modelbench.pulses_from(pfd_times()), code=8)
