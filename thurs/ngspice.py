# ---------------------------------------------------------------
# ngspice.py   ngspice process and output parsing
# ---------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

from .residue import MeasurementError

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
FATAL = re.compile(r"(?i)(error|fatal|timestep too small|aborted|singular matrix)")


def read_values(text, names):
    """Values of `name = number` lines; every name must appear once with a finite value."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1) in names:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise MeasurementError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"missing values: {', '.join(missing[:8])}")
    return found


def check_log(text):
    # A figure such as `threshold_error_mv = 2.4` is a result, not a complaint
    for line in text.splitlines():
        if VALUE_LINE.match(line):
            continue
        if FATAL.search(line) and "warning" not in line.lower():
            raise MeasurementError(f"ngspice reported: {line.strip()}")


def block_deck(bench_path, header, netlist, root, folder, edits=()):
    """A plain block deck with the sign-off's header and netlist included after its title.

    Each edit replaces one exact line of the bench, which must be there once.
    """
    body = Path(bench_path).read_text().splitlines()
    for old, new in edits:
        if body.count(old) != 1:
            raise MeasurementError(f"{Path(bench_path).name}: line to edit not found once: {old}")
        body[body.index(old)] = new
    lines = [body[0], f".include {header}", f".include {netlist}"]
    lines += [line.replace("$ROOT", str(root)) for line in body[1:]]
    deck = Path(folder) / Path(bench_path).name
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_batch(deck, names):
    """Run a deck in batch mode beside it, keep its log, and read the named figures."""
    deck = Path(deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (deck.parent / "run.log").write_text(text)
    if result.returncode != 0:
        raise MeasurementError(f"{deck.name}: ngspice exited with {result.returncode}")
    check_log(text)
    return read_values(text, names)


class Session:
    """One ngspice process in pipe mode, so that alterparam and reset keep its mismatch draw."""

    def __init__(self, deck, log_path, executable="ngspice"):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(
            [executable, "-p", str(deck)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.marks = 0

    def command(self, lines):
        """Send commands and return everything printed up to the end marker."""
        self.marks += 1
        mark = f"THURS_MARK_{self.marks}"
        for line in list(lines) + [f"echo {mark}"]:
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                self.log.flush()
                return "".join(output)
            output.append(line)
        self.log.flush()
        raise MeasurementError("ngspice ended before the commands finished")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()
        return self.process.returncode
