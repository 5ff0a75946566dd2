"""Magic's extraction of cp_core with its parallel array units merged into one device line each.

Magic writes one device a finger, so the 151 array units and the cascode fingers cost one PSP
instance each in every whole-path transient. Units that share nets, size and junction areas are
one device of m units, which simulates the same and keeps one mismatch draw per schematic device.
Dummies whose drain, gate and source sit on one net carry no current and are left out, as LVS leaves them
out, whatever their bulk. Magic hands such a dummy the leftover junction area of a shared strip (0.86 mm of
perimeter on one OTA tail), which stalled the whole-path operating point.
Wire capacitors, the kit's other devices (a MIM capacitor, a resistor, a bipolar) and every other line are
kept as Magic wrote them. A device line of any other model is refused.
"""
import re
import sys
from collections import Counter
from pathlib import Path

MOS = re.compile(r"(?i)^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_[lh]v_[np]mos)\s+(.*)$")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
# kit devices other than MOS, which are not merged: each stays one line, as Magic wrote it
KIT_OTHER = {"cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil", "npn13g2", "npn13g2l", "npn13g2v", "pnpmpa"}


class MergeError(ValueError):
    pass


def parameters(text):
    pairs = re.findall(r"(\w+)=(\S+)", text)
    if " ".join(f"{key}={value}" for key, value in pairs) != " ".join(text.split()):
        raise MergeError(f"unreadable parameters: {text!r}")
    return dict(pairs)


def device_key(line):
    match = MOS.match(line)
    if not match:
        return None
    drain, gate, source, bulk, model, rest = match.groups()
    values = parameters(rest)
    count = float(values.pop("m", "1"))
    if drain > source:
        drain, source = source, drain
        values = {SWAPPED.get(key, key): value for key, value in values.items()}
    return (model, drain, gate, source, bulk, tuple(sorted(values.items()))), count


def kit_other(line):
    """A kit device that is no MOS: nets, its model, then readable parameters."""
    words = line.split()
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 3 or names[-1].lower() not in KIT_OTHER or words[len(names)] != names[-1]:
        return False
    parameters(" ".join(words[len(names) + 1:]))
    return True


def merge(text):
    devices, others = Counter(), []
    for line in text.splitlines():
        found = device_key(line)
        if found is None:
            if re.match(r"(?i)^[XM]", line) and not kit_other(line):
                raise MergeError(f"a device line that is no kit device: {line!r}")
            others.append(line)
            continue
        key, count = found
        devices[key] += count

    lines = []
    for index, ((model, drain, gate, source, bulk, values), count) in enumerate(sorted(devices.items())):
        if len({drain, gate, source}) == 1:
            continue
        shown = " ".join(f"{key}={value}" for key, value in values)
        lines.append(f"X{index} {drain} {gate} {source} {bulk} {model} {shown} m={count:g}")

    ends = [index for index, line in enumerate(others) if line.lower().startswith(".ends")]
    if len(ends) != 1 or not others[0].startswith("*"):
        raise MergeError("the netlist is not one subcircuit with a title line")
    header = [f"{others[0]}, parallel units merged by layout/merge_units.py"]
    return "\n".join(header + others[1:ends[0]] + lines + others[ends[0]:]) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 layout/merge_units.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    if not source.is_file():
        print(f"{source} is missing; run signoff extract first", file=sys.stderr)
        return 1
    try:
        text = merge(source.read_text())
    except MergeError as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
