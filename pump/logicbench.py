import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from pump import trim

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "cp_ctrl.sv"
BENCH = ROOT / "tb" / "cp_ctrl_tb.sv"
RESET_BENCH = ROOT / "tb" / "cp_ctrl_reset_tb.sv"
DEFAULT_FOLDER = ROOT / "build" / "logic"
WRITES = "trim_writes.hex"

FIGURE_LINE = re.compile(r"^(\w+) = (\S*)$")


class BenchError(RuntimeError):
    pass


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def write_sequence(path, words):
    words = list(words)
    if not words:
        raise BenchError("the trim procedure gave no CONTROL words")
    for word in words:
        if not isinstance(word, int) or not 0 <= word <= 0xFFFF:
            raise BenchError(f"{word!r} is no 16-bit CONTROL word")
    path.write_text("".join(f"{word:04x}\n" for word in words))
    return path


def figure(text, name, source):
    """The whole number printed once as 'name = N' in text."""
    values = [match[2] for match in map(FIGURE_LINE.match, text.splitlines()) if match and match[1] == name]
    if not values:
        raise BenchError(f"{source} printed no '{name} = ' line")
    if len(values) > 1:
        raise BenchError(f"{source} printed '{name} = ' {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{source} printed {name} = {values[0]!r}, which is no count")
    return int(values[0])


def compile_bench(iverilog, folder, bench):
    image = folder / f"{bench.stem}.vvp"
    result = subprocess.run([iverilog, "-g2012", "-o", str(image), str(RTL), str(bench)],
                            capture_output=True, text=True)
    (folder / f"{bench.stem}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog could not compile {bench.name} (exit {result.returncode}):\n"
                         f"{result.stderr.strip()[-2000:]}")
    return image


def run_bench(vvp, folder, image, plusargs=()):
    result = subprocess.run([vvp, "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)
    (folder / f"{image.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{image.stem} stopped with exit {result.returncode}:\n{result.stderr.strip()[-2000:]}")
    return result.stdout


def run(folder):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    writes = write_sequence(folder / WRITES, trim.procedure_writes())

    bench = compile_bench(iverilog, folder, BENCH)
    reset_bench = compile_bench(iverilog, folder, RESET_BENCH)
    output = run_bench(vvp, folder, bench, [f"+writes={writes.resolve()}", f"+polls={trim.STATUS_POLLS}"])
    reset_output = run_bench(vvp, folder, reset_bench)

    failures = figure(output, "failures", BENCH.stem)
    checks = figure(output, "checks", BENCH.stem)
    unknowns = figure(reset_output, "reset_unknowns", RESET_BENCH.stem)
    reset_checks = figure(reset_output, "reset_checks", RESET_BENCH.stem)
    if checks == 0 or reset_checks == 0:
        raise BenchError("a bench made no checks")
    return {"failures": failures, "checks": checks, "reset_unknowns": unknowns, "reset_checks": reset_checks}


def main(arguments):
    if arguments:
        print("usage: python3 -m pump.logicbench", file=sys.stderr)
        return 2
    try:
        figures = run(run_folder())
    except (BenchError, OSError, trim.TrimError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
