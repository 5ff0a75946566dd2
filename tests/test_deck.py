from pathlib import Path

import pytest

from pump import deck
from pump.deck import DeckError, at_trim_condition, compose, set_params

SLOW_HEADER = """.lib /pdk/models/cornerMOShv.lib mos_ss_mismatch
.lib /pdk/models/cornerRES.lib res_wcs_mismatch
.option seed=42 reltol=1e-4
.temp -40
.param vdd=3.0
.param vddl=1.08
.include "/work/extra.spice"
"""


def test_trim_condition_replaces_temperature_and_supplies():
    lines = at_trim_condition(SLOW_HEADER).splitlines()
    assert lines == [
        ".lib /pdk/models/cornerMOShv.lib mos_ss_mismatch",
        ".lib /pdk/models/cornerRES.lib res_wcs_mismatch",
        ".option seed=42 reltol=1e-4",
        ".temp 27",
        ".param vdd=3.3",
        ".param vddl=1.2",
        '.include "/work/extra.spice"',
    ]


def test_trim_condition_tells_vdd_from_vddl():
    header = ".temp 105\n.param vddl=1.32\n.param vdd=3.6\n"
    assert at_trim_condition(header) == ".temp 27\n.param vddl=1.2\n.param vdd=3.3\n"


def test_trim_condition_reads_any_case_and_spacing():
    header = ".TEMP 105\n.PARAM VDD = 3.6\n.param  vddl =1.32\n"
    assert at_trim_condition(header) == ".temp 27\n.param vdd=3.3\n.param vddl=1.2\n"


@pytest.mark.parametrize("dropped, message", [
    (".temp -40", "no .temp"),
    (".param vdd=3.0", "no .param vdd line"),
    (".param vddl=1.08", "no .param vddl line"),
])
def test_trim_condition_fails_on_missing_line(dropped, message):
    header = SLOW_HEADER.replace(dropped + "\n", "")
    with pytest.raises(DeckError, match=message):
        at_trim_condition(header)


@pytest.mark.parametrize("repeated, message", [
    (".temp 27", "2 .temp lines"),
    (".param vdd=3.3", "2 .param vdd lines"),
    (".param vddl=1.2", "2 .param vddl lines"),
])
def test_trim_condition_fails_on_repeated_line(repeated, message):
    with pytest.raises(DeckError, match=message):
        at_trim_condition(SLOW_HEADER + repeated + "\n")


def test_trim_condition_fails_on_shared_param_line():
    header = ".temp 27\n.param vdd=3.0 vddl=1.08\n"
    with pytest.raises(DeckError, match="beside other parameters"):
        at_trim_condition(header)


def test_compose_orders_title_header_includes_body(tmp_path):
    netlist = tmp_path / "netlist.spice"
    top = tmp_path / "cplf.spice"
    text = compose(".temp 27\n.param vdd=3.3\n", netlist, top, "VSMU smu 0 1.5\n.tran 100n 95u\n")
    assert text.splitlines() == [
        "* cplf command bench",
        ".temp 27",
        ".param vdd=3.3",
        f'.include "{netlist}"',
        f'.include "{top}"',
        "VSMU smu 0 1.5",
        ".tran 100n 95u",
        ".end",
    ]


def test_compose_keeps_one_end_and_resolves_paths(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    text = compose(".temp 27\n", "netlist.spice", Path("spice/cplf.spice"), "R1 a 0 1k\n.END\n", title="* trim")
    lines = text.splitlines()
    assert lines[0] == "* trim"
    assert lines[2] == f'.include "{tmp_path / "netlist.spice"}"'
    assert lines[3] == f'.include "{tmp_path / "spice/cplf.spice"}"'
    assert lines[-1] == ".END"
    assert sum(line.lower() == ".end" for line in lines) == 1


# signoff environment

def test_signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(SLOW_HEADER)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* blocks\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert deck.signoff_header() == SLOW_HEADER
    assert deck.signoff_netlist() == netlist
    assert deck.signoff_folder() == tmp_path


@pytest.mark.parametrize("function, variable", [
    (deck.signoff_header, "SIGNOFF_HEADER"),
    (deck.signoff_netlist, "SIGNOFF_NETLIST"),
    (deck.signoff_folder, "SIGNOFF_DIR"),
])
def test_signoff_variable_missing(monkeypatch, function, variable):
    monkeypatch.delenv(variable, raising=False)
    with pytest.raises(DeckError, match=f"{variable} is not set"):
        function()


def test_signoff_file_absent(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(DeckError, match="does not exist"):
        deck.signoff_header()


def test_set_params_sets_the_named_line_only():
    body = "title line\n.PARAM  vctrl = 1.5\n.param other=2\nVsmu SMU 0 {vctrl}"
    assert set_params(body, {"vctrl": 2.4}, what="deck").splitlines() == [
        "title line", ".param vctrl=2.4", ".param other=2", "Vsmu SMU 0 {vctrl}"]


@pytest.mark.parametrize("body, message", [
    ("no such line", "deck has no .param vctrl line"),
    (".param vctrl=1.5\n.param vctrl=0.6", "deck has 2 .param vctrl lines"),
    (".param vctrl=1.5 other=2", "beside other parameters"),
])
def test_set_params_refuses_a_missing_repeated_or_shared_line(body, message):
    with pytest.raises(DeckError, match=message):
        set_params(body, {"vctrl": 2.4}, what="deck")
