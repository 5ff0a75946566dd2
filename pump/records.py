import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from pump import bench, deck, ngspice

RECORDS = deck.PROJECT / "doc" / "records"
BLOCKS = ["cp_pfd", "cp_bias", "cp_core", "cp_gatefilter", "cp_ota", "cp_lf"]

# process, resistor and capacitor corner, temperature, VDD, VDDL, as signoff/cplf.limits.toml states them
CORNERS = {
    "typ": ("tt", "typ", 27, 3.3, 1.2),
    "slow": ("ss", "wcs", -40, 3.0, 1.08),
    "fast": ("ff", "bcs", 105, 3.6, 1.32),
}


def corner_header(name):
    process, passive, temp, vdd, vddl = CORNERS[name]
    models = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice/models")
    if not models.is_dir():
        raise deck.DeckError(f"{models} is missing; set PDK_ROOT")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        ".option method=gear reltol=1e-4",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vddl={vddl}",
    ]
    return "\n".join(lines) + "\n", vddl


def blocks_file(folder):
    path = Path(folder, "blocks.spice")
    path.write_text("".join((deck.PROJECT / "spice" / f"{block}.spice").read_text() for block in BLOCKS))
    return path


def run(folder, corner, name, **fields):
    header, vddl = corner_header(corner)
    text = deck.compose(header, blocks_file(folder), deck.top_file(), bench.body(name, VDDL=vddl, **fields),
                        title=f"* cplf {name} record at {corner}")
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


def range_seven(folder):
    lines = [
        "UP and DN current against VCTRL at RANGE 7, trim code 8, slow corner (ss, 3.0 V, -40 C), schematic",
        "written by python3 -m pump.records range7 (DC sweeps of benches/command/range.cir)",
        "usable range: VCTRL over which the current stays within 1 % of its value at 1.5 V",
        "",
    ]
    trace = Path(folder, "range")
    run(folder, "slow", "range", TRACE=trace, **bench.pin_levels(8, 1, 0, high=1.08, range_code=7))
    for mode in ("up", "dn"):
        table = np.loadtxt(f"{trace}_{mode}.txt", skiprows=1)
        low, high, reference = usable_range(table[:, 0], table[:, 1])
        lines.append(f"{mode.upper()}: {reference * 1e6:.1f} uA at 1.5 V, usable from {low:.2f} V to {high:.2f} V")
    return "\n".join(lines) + "\n"


RECORDS_BY_NAME = {"trimcodes": ("trim_codes.txt", trim_codes), "range7": ("range7_slow.txt", range_seven)}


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
