# =============================================================================
# spicerun.py  ngspice runs and netlist reading for command benches
# =============================================================================
import os
import re
import subprocess
from pathlib import Path

ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                        r"interrupted due to error|unable to open|no such vector|could not find|"
                        r"is not a valid .* line|no such command|undefined parameter|too (few|many) parameters", re.I)
VALUE_LINE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I)
DEVICE_LETTERS = "rclvidmqejfgbhk"


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def root():
    return Path(__file__).resolve().parents[2]


def environment_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise SpiceError(f"${name} is not set to a file")
    return Path(value)


def run(deck, folder, name):
    """Write deck to folder/name.sp, run ngspice in batch mode, return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or bad:
        raise SpiceError(f"{name}: {bad[0] if bad else f'exit code {done.returncode}'} (see {folder / name}.log)")
    return log


def values(log):
    """The 'name = number' lines of a log, last value of each name."""
    found = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: {name: column}."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise SpiceError(f"{path}: no header")
    columns = {name.lower(): [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise SpiceError(f"{path}:{number}: {len(words)} columns, {len(names)} expected")
        for name, word in zip(names, words):
            columns[name.lower()].append(float(word))
    if not columns[names[0].lower()]:
        raise SpiceError(f"{path}: no data")
    return columns


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

def subcircuits(text):
    """{name: (ports, [element lines])} of a flat SPICE text, names in lower case."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = found.setdefault(words[1].lower(), (ports, []))
        elif first == ".ends":
            current = None
        elif current is not None and first[0] in DEVICE_LETTERS + "x":
            current[1].append(line)
    return found


def element_nodes(line):
    words = [word for word in line.split() if "=" not in word]
    letter = words[0][0].lower()
    if letter == "x":
        return [word.lower() for word in words[1:-1]]
    if letter in "mq":
        return [word.lower() for word in words[1:-1]]
    return [word.lower() for word in words[1:3]]


def internal_nodes(circuits, name):
    """Nodes of a subcircuit that are not its ports, in order of first use."""
    if name not in circuits:
        raise SpiceError(f"no .subckt {name} in the netlist")
    ports, lines = circuits[name]
    found = []
    for line in lines:
        for node in element_nodes(line):
            if node not in ports and node not in ("0", "gnd") and node not in found:
                found.append(node)
    return found
