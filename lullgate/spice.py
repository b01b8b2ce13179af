"""SPICE netlists, ngspice runs and waveform measurements"""

import dataclasses
import pathlib
import re
import subprocess

import numpy as np

from lullgate import cli, kit

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
INLINE_COMMENT = re.compile(r"\s[$;]|//")

# Bound every run by its count of time steps. The time-out only stops a run that hangs, and it is an error.
STEP_LIMIT = 100_000
TIMEOUT_S = 600
FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open", re.I)


class SpiceError(cli.CannotRun):
    """A netlist that cannot be read."""


class RunError(cli.CannotRun):
    """An ngspice run that did not complete, or waves that cannot be read."""


# Read netlists

def number(text):
    """The value of a SPICE number with its scale suffix; ValueError if it is none."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


@dataclasses.dataclass(frozen=True)
class Device:
    """A MOSFET of the kit. Nets are in lower case, as SPICE does not tell case apart."""

    name: str
    kind: str              # "n" or "p"
    drain: str
    gate: str
    source: str
    width_um: float        # w times m
    length_um: float
    line: int              # index in Subckt.lines
    body: str = ""
    model: str = ""

    @property
    def ends(self):
        return {self.drain, self.source}

    @property
    def ratio(self):
        return self.width_um / self.length_um


@dataclasses.dataclass(frozen=True)
class Element:
    """Any other element line or subcircuit instance: its nets and its last word before the parameters."""

    name: str
    nets: tuple
    model: str
    line: int


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list            # as written on the .subckt line
    devices: list
    elements: list
    lines: list            # logical lines from .subckt to .ends
    path: pathlib.Path

    @property
    def nets(self):
        found = {port.lower() for port in self.ports}
        for device in self.devices:
            found |= {device.drain, device.gate, device.source, device.body}
        for element in self.elements:
            found |= set(element.nets)
        return found

    def port(self, name):
        """A port in lower case, as the devices name their nets."""
        for port in self.ports:
            if port.lower() == name.lower():
                return port.lower()
        raise SpiceError(f"{self.path}: {self.name} has no port {name}")


def logical_lines(text):
    """Lines with continuations joined onto the last line of code and inline comments cut off."""
    lines, last = [], None
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            lines.append(raw.rstrip())
            continue
        code = INLINE_COMMENT.split(raw, maxsplit=1)[0].rstrip()
        if stripped.startswith("+") and last is not None:
            lines[last] += " " + code.strip()[1:].strip()
        else:
            lines.append(code)
            last = len(lines) - 1
    return lines


def parse_element(fields, path, at, index):
    """A MOSFET as 'X|M name d g s b model key=value ...', or any other element."""
    positional = [field for field in fields if "=" not in field]
    parameters = {}
    for field in fields:
        if "=" in field:
            key, _, value = field.partition("=")
            parameters[key.lower()] = value
    where = f"{path}: line {at + 1}: {fields[0]}"
    model = positional[-1] if len(positional) > 1 else ""
    kind = "n" if "nmos" in model.lower() else "p" if "pmos" in model.lower() else None

    # Keep instances of other subcircuits and other elements by their nets
    if fields[0][0].lower() not in "mx" or kind is None:
        if fields[0][0].lower() == "m":
            raise SpiceError(f"{where} is a {model}, not an NMOS or PMOS")
        nets = positional[1:-1] if fields[0][0].lower() == "x" else positional[1:3]
        return Element(fields[0], tuple(net.lower() for net in nets), model, index)

    if len(positional) != 6:
        raise SpiceError(f"{where} is not a four-terminal MOSFET")
    try:
        width = number(parameters["w"]) * number(parameters.get("m", "1")) * 1e6
        length = number(parameters["l"]) * 1e6
    except (KeyError, ValueError):
        raise SpiceError(f"{where} has no readable w and l") from None
    if width <= 0 or length <= 0:
        raise SpiceError(f"{where} has w or l not above zero")
    drain, gate, source, body = (net.lower() for net in positional[1:5])
    return Device(fields[0], kind, drain, gate, source, width, length, index, body, model)


def read_subckt(path, cell, hint=""):
    """The subcircuit named cell: its ports, MOSFETs and other elements. hint follows "missing" when there is no file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpiceError(f"{path}: missing" + (f"; {hint}" if hint else "")) from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"{path}: cannot be read ({error})") from None
    lines = logical_lines(text)

    # Find the one .subckt line
    starts = [at for at, line in enumerate(lines)
              if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell.lower()]
    if not starts:
        raise SpiceError(f"{path}: no .subckt {cell}")
    if len(starts) > 1:
        raise SpiceError(f"{path}: .subckt {cell} is defined {len(starts)} times")
    start = starts[0]

    # Read the ports up to the parameters
    ports = []
    for word in lines[start].split()[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    if not ports:
        raise SpiceError(f"{path}: .subckt {cell} has no ports")
    repeated = sorted({port for port in ports if [other.lower() for other in ports].count(port.lower()) > 1})
    if repeated:
        raise SpiceError(f"{path}: .subckt {cell} lists port {', '.join(repeated)} more than once")

    # Read the elements up to .ends
    end = next((at for at in range(start + 1, len(lines)) if lines[at].split()[:1] and lines[at].split()[0].lower() == ".ends"), None)
    if end is None:
        raise SpiceError(f"{path}: .subckt {cell} is not closed by .ends")
    devices, elements = [], []
    for at in range(start + 1, end):
        fields = lines[at].split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        found = parse_element(fields, path, at, at - start)
        (devices if isinstance(found, Device) else elements).append(found)
    return Subckt(lines[start].split()[1], ports, devices, elements, lines[start:end + 1], path)


# Run ngspice

def run(folder, text, steps=0, timeout=TIMEOUT_S, ngspice="ngspice"):
    """Run one deck in batch in its own folder, single-threaded; return what ngspice printed.

    steps is the count of time steps that the deck asks for at most (stop time over largest step).
    """
    folder = pathlib.Path(folder)
    if steps > STEP_LIMIT:
        raise RunError(f"{folder}: the deck asks for {steps:.0f} time steps, more than the {STEP_LIMIT} allowed")
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=kit.environment())
    except FileNotFoundError:
        raise RunError(f"{ngspice}: not found") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{folder}: ngspice ran past {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / "run.out").write_text(output)
    bad = [line.strip() for line in output.splitlines() if FAILED.search(line)]
    if done.returncode or bad:
        raise RunError(f"{folder}: ngspice failed: {bad[0] if bad else f'exit code {done.returncode}'}")
    return output


def read_waves(path, names, stop=None, tolerance=0.0):
    """{column: array} of a wrdata file written with wr_singlescale and wr_vecnames, time first.

    With stop, the waves must reach it, to within tolerance.
    """
    path = pathlib.Path(path)
    try:
        rows = path.read_text().split("\n")
    except FileNotFoundError:
        raise RunError(f"{path}: ngspice wrote no waves") from None
    header, body = rows[0].split(), " ".join(rows[1:]).split()
    if header[:1] != ["time"]:
        raise RunError(f"{path}: does not start with the time column")
    try:
        data = np.array(body, float).reshape(-1, len(header)).T
    except ValueError:
        raise RunError(f"{path}: cannot read {len(body)} numbers in {len(header)} columns") from None
    if not np.isfinite(data).all() or data.shape[1] < 10:
        raise RunError(f"{path}: the waves are cut short or not finite")
    if np.any(np.diff(data[0]) < 0):
        raise RunError(f"{path}: time runs backwards")
    if stop is not None and data[0, -1] < stop * (1 - 1e-6) - tolerance:
        raise RunError(f"{path}: the waves end at {data[0, -1]:.4e} s, short of the stop time {stop:.4e} s")
    found = dict(zip(header, data))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path}: no column {missing[0]}")
    return found


# Measure waves

def crossing(time, wave, level, rising, after):
    """Time of the first crossing of level in the direction, ending after a time, linearly interpolated; None if none."""
    sign = 1 if rising else -1
    above = sign * (np.asarray(wave) - level) >= 0
    for at in np.nonzero(~above[:-1] & above[1:])[0]:
        if time[at + 1] >= after:
            t0, t1, v0, v1 = time[at], time[at + 1], wave[at], wave[at + 1]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def value_at(time, wave, at):
    return float(np.interp(at, time, wave))


def charge(time, current, start, end):
    """Integral of the current between two times."""
    inside = (time >= start) & (time <= end)
    grid = np.concatenate([[start], time[inside], [end]])
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)
