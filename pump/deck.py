import os
import re
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[1]
TOP = PROJECT / "spice" / "cplf.spice"

TRIM_TEMP = 27
TRIM_VDD = 3.3
TRIM_VDDL = 1.2

TEMP_LINE = re.compile(r"\s*\.temp\b", re.I)
PARAM_LINE = re.compile(r"\s*\.param\b(.*)", re.I)
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=")


class DeckError(ValueError):
    pass


def set_params(text, values, what="header"):
    """text with the one .param line that sets each named parameter set to its new value; a name set on
    no line, on two lines, or beside other parameters on its line is refused."""
    lines = text.splitlines()
    found = {name.lower(): [] for name in values}
    for index, line in enumerate(lines):
        param = PARAM_LINE.match(line)
        if not param:
            continue
        names = [name.lower() for name in ASSIGNMENT.findall(param[1])]
        for name in found:
            if name in names:
                if len(names) > 1:
                    raise DeckError(f"{what} line {index + 1} sets {name} beside other parameters: {line.strip()!r}")
                found[name].append(index)

    for name, value in values.items():
        where = found[name.lower()]
        if not where:
            raise DeckError(f"{what} has no .param {name} line")
        if len(where) > 1:
            raise DeckError(f"{what} has {len(where)} .param {name} lines (lines {', '.join(str(i + 1) for i in where)})")
        lines[where[0]] = f".param {name}={value}"
    return "\n".join(lines) + "\n"


def at_trim_condition(header_text):
    lines = header_text.splitlines()
    temps = [index for index, line in enumerate(lines) if TEMP_LINE.match(line)]
    if not temps:
        raise DeckError("header has no .temp line")
    if len(temps) > 1:
        raise DeckError(f"header has {len(temps)} .temp lines (lines {', '.join(str(i + 1) for i in temps)})")
    lines[temps[0]] = f".temp {TRIM_TEMP}"
    return set_params("\n".join(lines), {"vdd": TRIM_VDD, "vddl": TRIM_VDDL})


def compose(header_text, netlist_path, top_path, body_text, title="* cplf command bench"):
    body = body_text.rstrip("\n")
    if not re.search(r"(?im)^\s*\.end\s*\Z", body):
        body += "\n.end"
    parts = [title, header_text.rstrip("\n"),
             f'.include "{Path(netlist_path).resolve()}"',
             f'.include "{Path(top_path).resolve()}"',
             body]
    return "\n".join(parts) + "\n"


def signoff_variable(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise DeckError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def signoff_file(name):
    path = Path(signoff_variable(name))
    if not path.is_file():
        raise DeckError(f"SIGNOFF_{name} names {path}, which does not exist")
    return path


def signoff_header():
    return signoff_file("HEADER").read_text()


def signoff_netlist():
    return signoff_file("NETLIST")


def signoff_folder():
    path = Path(signoff_variable("DIR"))
    if not path.is_dir():
        raise DeckError(f"SIGNOFF_DIR names {path}, which is no folder")
    return path


def top_file():
    if not TOP.is_file():
        raise DeckError(f"{TOP} is missing, and the blocks cannot be wired without it")
    return TOP


def trim_deck(body_text, title="* cplf trim bench"):
    header = at_trim_condition(signoff_header())
    return compose(header, signoff_netlist(), top_file(), body_text, title)
