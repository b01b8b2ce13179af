"""ngspice runs of the characteriser"""

import dataclasses
import os
import pathlib
import re
import subprocess

import numpy as np

PDK = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
QUICK_SLEW = 20e-12
SLEW_SPAN = 0.6          # 20 % to 80 % of a straight ramp
MINUTES = 10


class RunError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    settle_per_farad: float     # seconds of settling allowed for each farad of load


CORNERS = {
    "tt": Corner("tt", "tt", 1.20, 25.0, 20e3),
    "ss": Corner("ss", "ss", 1.08, 125.0, 35e3),
}


@dataclasses.dataclass(frozen=True)
class Copy:
    """One instance of the cell in a run: the way to its state, then one event."""

    path: tuple            # vectors of the cell's pins, power-up first
    pin: str               # the pin that makes the event, or "" for none
    edge: int
    slew: float            # seconds, 20 % to 80 %
    load: float            # farads on the output


def spiceinit(folder):
    osdi = sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ports_of(netlist, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist.read_text(), re.M | re.I)
    if not match:
        raise RunError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


def settle(corner, load):
    return 0.5e-9 + corner.settle_per_farad * load


def ramp(slew):
    return slew / SLEW_SPAN


def pwl(levels, times, slews, vdd):
    """PWL points for one pin: level changes at times, each a straight ramp centred there."""
    points = [(0.0, levels[0] * vdd)]
    for level, previous, time, slew in zip(levels[1:], levels, times, slews):
        if level != previous:
            half = ramp(slew) / 2
            points += [(time - half, previous * vdd), (time + half, level * vdd)]
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


def deck(cell, netlist, ports, pins, output, copies, corner, timing, gmin=None):
    """The text of one run; timing gives (step between vectors, time of the event, stop, largest step)."""
    step, event, stop, largest = timing
    lines = [f"* {cell} characterisation at {corner.name}",
             f".lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner.process}",
             f".include {netlist}", f".temp {corner.temp:g}",
             f".option {OPTIONS} abstol=1e-13" + (f" gmin={gmin:g}" if gmin else "")]
    saves = []
    for k, copy in enumerate(copies):
        nets = {"VDD": f"vdd{k}", "VSS": "0", output: f"z{k}"}
        lines.append(f"vvdd{k} vdd{k} 0 {corner.vdd:g}")
        for at, pin in enumerate(pins):
            nets[pin] = f"{pin.lower()}{k}"
            levels = [vector[at] for vector in copy.path]
            times = [step * n for n in range(1, len(copy.path))]
            slews = [QUICK_SLEW] * (len(copy.path) - 1)
            if pin == copy.pin:
                levels.append(copy.edge)
                times.append(event)
                slews.append(copy.slew)
            lines.append(f"v{pin.lower()}{k} {pin.lower()}{k} 0 pwl({pwl(levels, times, slews, corner.vdd)})")
        lines.append(f"x{k} {' '.join(nets[port] for port in ports)} {cell}")
        lines.append(f"cload{k} z{k} 0 {copy.load:.6e}")
        saves += [f"v(z{k})", f"i(vvdd{k})"] + ([f"i(v{copy.pin.lower()}{k})"] if copy.pin else [])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saves)}",
              f"tran {largest / 10:.4e} {stop:.6e} 0 {largest:.4e}", f"wrdata waves.txt {' '.join(saves)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def state_net(netlist, cell, output):
    """The net that drives the output stage: the gate of the devices between the output and a rail."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\.ends", netlist.read_text(), re.M | re.S | re.I)
    if not body:
        raise RunError(f"{netlist}: no .subckt {cell}")
    gates = set()
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "XxMm" and re.search(r"mos", words[5], re.I):
            drain, gate, source = words[1:4]
            if {drain, source} & {output} and {drain, source} & {"VDD", "VSS"}:
                gates.add(gate)
    if len(gates) != 1:
        raise RunError(f"{netlist}: cannot tell the state net of {cell} (gates of the output stage: {sorted(gates) or 'none'})")
    return gates.pop()


def leakage_deck(cell, netlist, ports, pins, output, states, corner):
    """One DC run: each copy held at a vector, with Z and the state net set to its stored value by nodesets."""
    inner = state_net(netlist, cell, output)
    lines = [f"* {cell} leakage at {corner.name}",
             f".lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner.process}",
             f".include {netlist}", f".temp {corner.temp:g}", f".option {OPTIONS} abstol=1e-15 gmin=1e-15"]
    for k, (vector, state) in enumerate(states):
        nets = {"VDD": f"vdd{k}", "VSS": "0", output: f"z{k}"}
        lines.append(f"vvdd{k} vdd{k} 0 {corner.vdd:g}")
        for pin, level in zip(pins, vector):
            nets[pin] = f"{pin.lower()}{k}"
            lines.append(f"v{pin.lower()}{k} {pin.lower()}{k} 0 {level * corner.vdd:g}")
        lines.append(f"x{k} {' '.join(nets[port] for port in ports)} {cell}")
        lines.append(f".nodeset v(z{k})={state * corner.vdd:g} v(x{k}.{inner})={(1 - state) * corner.vdd:g}")
    lines += [".control", "op"] + [f"print i(vvdd{k}) v(z{k})" for k in range(len(states))] + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_op(folder, text, count):
    """Run a DC deck; [(supply current, output volts)] for each copy."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60,
                              env=dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2"))
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    (folder / "run.out").write_text(done.stdout + done.stderr)
    values = dict(re.findall(r"^\s*(i\(vvdd\d+\)|v\(z\d+\))\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    found = []
    for k in range(count):
        if f"i(vvdd{k})" not in values or f"v(z{k})" not in values:
            raise RunError(f"{folder}: ngspice printed no operating point for copy {k}")
        found.append((float(values[f"i(vvdd{k})"]), float(values[f"v(z{k})"])))
    return found


def simulate(folder, text, saves):
    """Run a deck in its folder, single-threaded; {saved name: array}, with 'time'."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(text)
    waves = folder / "waves.txt"
    if waves.exists():
        waves.unlink()
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60,
                              env=dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2"))
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{folder}: ngspice ran past {MINUTES} minutes") from None
    (folder / "run.out").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", line)]
    if done.returncode or bad or not waves.exists():
        raise RunError(f"{folder}: ngspice failed: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    rows = waves.read_text().split("\n")
    header, body = rows[0].split(), " ".join(rows[1:]).split()
    try:
        data = np.array(body, float).reshape(-1, len(header)).T
    except ValueError:
        raise RunError(f"{waves}: cannot read {len(body)} numbers in {len(header)} columns") from None
    if not np.isfinite(data).all() or data.shape[1] < 10:
        raise RunError(f"{waves}: the waves are cut short or not finite")
    found = dict(zip(header, data))
    missing = [name for name in ["time", *saves] if name not in found]
    if missing:
        raise RunError(f"{waves}: no column {missing[0]}")
    return found


def crossing(time, volts, level, rising, after):
    """Time of the first crossing of level in the direction, after a time, linearly interpolated; None if none."""
    sign = 1 if rising else -1
    above = sign * (volts - level) >= 0
    for at in np.nonzero(~above[:-1] & above[1:])[0]:
        if time[at + 1] >= after:
            t0, t1, v0, v1 = time[at], time[at + 1], volts[at], volts[at + 1]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def charge(time, current, start, end):
    """Integral of the current between two times."""
    inside = (time >= start) & (time <= end)
    grid = np.concatenate([[start], time[inside], [end]])
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)
