import math
import os
import queue
import re
import subprocess
import threading
import time
from pathlib import Path

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
COMPLEX_ZERO = re.compile(r",[-+]?0\.?0*(?:[eE][-+]?\d+)?")
FATAL = re.compile(r"Error|error:|Fatal|FATAL|(?i:simulation interrupted|simulation\(s\) aborted|timestep too small"
                   r"|no such command|unable to open|no such file or directory|could not find include file"
                   r"|undefined parameter|too (?:few|many) parameters)")
PROMPT = re.compile(r"^ngspice \d+ -> ")
# the one line of those that ngspice prints when a 'stop when' condition pauses a transient that
# FATAL would take as a failure; 'resume' continues the transient
PAUSED = re.compile(r"simulation interrupted", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


def parse_figures(text, required=()):
    figures = {}
    for index, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        value = match[2]
        if value.count(",") == 1 and COMPLEX_ZERO.fullmatch(value[value.index(","):]):
            value = value[:value.index(",")]
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise NgspiceError(f"line {index} gives {match[1]} no number: {line.strip()!r}")
        figures[match[1].lower()] = float(value)

    missing = [name for name in required if name.lower() not in figures]
    if missing:
        raise NgspiceError(f"ngspice printed no {', '.join(missing)}")
    return figures


def stalled(error):
    """True when ngspice gave up on a time point, which another integration setting can step past."""
    return "timestep too small" in str(error).lower()


def fatal_lines(lines):
    return [line.strip() for line in lines if FATAL.search(line)]


def tail(text, count=12):
    return "\n".join(text.strip().splitlines()[-count:])


def ngspice_command(*arguments):
    # stdbuf keeps stdout line-buffered, so a message on stderr can't land inside a printed number
    return ["stdbuf", "-oL", "ngspice", *arguments]


def existing_deck(deck_path):
    deck = Path(deck_path).resolve()
    if not deck.is_file():
        raise NgspiceError(f"deck {deck} does not exist")
    return deck


def run_batch(deck_path, workdir, timeout_s):
    deck = existing_deck(deck_path)
    try:
        done = subprocess.run(ngspice_command("-b", str(deck)), cwd=workdir, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice -b {deck.name} ran past {timeout_s} s") from None
    except FileNotFoundError as error:
        raise NgspiceError(f"cannot start ngspice: {error}") from None

    fatal = fatal_lines(done.stdout.splitlines())
    if fatal:
        raise NgspiceError(f"ngspice -b {deck.name} failed: {'; '.join(fatal[:3])}")
    if done.returncode != 0:
        raise NgspiceError(f"ngspice -b {deck.name} exited with code {done.returncode}:\n{tail(done.stdout)}")
    return done.stdout


class Session:
    def __init__(self, deck_path, workdir, timeout_s):
        self.deck = existing_deck(deck_path)
        self.timeout_s = timeout_s
        self.count = 0
        self.lines = queue.Queue()
        try:
            self.process = subprocess.Popen(ngspice_command("-p", str(self.deck)), cwd=workdir, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError as error:
            raise NgspiceError(f"cannot start ngspice: {error}") from None
        threading.Thread(target=self._collect, daemon=True).start()

        try:
            self.load_log = self.command("echo loaded")
        except BaseException:
            self.close()
            raise

    def _collect(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def command(self, text, pause=False):
        """Output of one command; with pause, a transient stopped by a 'stop when' condition is no failure."""
        if "\n" in text:
            raise ValueError("one command at a time")
        if self.process.poll() is not None:
            raise NgspiceError(f"ngspice has exited (code {self.process.returncode})")

        self.count += 1
        marker = f"@@done-{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise NgspiceError(f"ngspice closed its input before {text!r}") from None

        output = []
        deadline = time.monotonic() + self.timeout_s
        try:
            while True:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0))
                if line is None:
                    self.process.wait()
                    raise NgspiceError(f"ngspice exited (code {self.process.returncode}) during {text!r}:\n"
                                       + tail("\n".join(output)))
                if line.strip() == marker:
                    break
                output.append(line)
        except queue.Empty:
            self.process.kill()
            self.process.wait()
            raise NgspiceError(f"{text!r} ran past {self.timeout_s} s") from None

        # ngspice repeats each command behind its prompt; those lines are not output
        echoes = {text.strip(), f"echo {marker}"}
        output = [line for line in output if PROMPT.sub("", line).strip() not in echoes]
        fatal = fatal_lines(line for line in output if not (pause and PAUSED.search(line)))
        if fatal:
            raise NgspiceError(f"{text!r} failed in {self.deck.name}: {'; '.join(fatal[:3])}")
        return "\n".join(output)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            try:
                self.process.wait(timeout=10)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def write_spiceinit(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the OSDI models cannot be found")
    osdi = Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi")
    missing = [name for name in OSDI_FILES if not (osdi / name).is_file()]
    if missing:
        raise NgspiceError(f"{osdi} lacks {', '.join(missing)}")

    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI_FILES]
    path = Path(folder, ".spiceinit")
    path.write_text("\n".join(lines) + "\n")
    return path
