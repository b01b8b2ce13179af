"""Synchronisers against kit flip-flops in series"""

import dataclasses
import multiprocessing
import os
import pathlib
import re

import numpy as np

from lullgate import cli, kit, spice

from . import run, seq, sync, timed

KIT_FLOPS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_1")
SLEW_INDEX, LOAD_INDEX = 2, 1      # the point of the datasheet: 0.174 ns, 0.0234 pF
PERIOD = {"tt": 4e-9, "ss": 6e-9}


@dataclasses.dataclass(frozen=True)
class Chain:
    """Kit flip-flops in series, each taking the one before's Q, wrapped as one cell."""
    name: str
    flop: str
    count: int
    tied: bool = False

    @property
    def heading(self):
        return f"{self.count} x {self.flop}" + (", D at VDD" if self.tied else "")

    def subcircuit(self):
        """The wrapper's subcircuit, with the chain's inner nets named y1, y2 and so on."""
        output, data = ("RESET_B_SYNC", "VDD") if self.tied else ("Q", "D")
        ports = f"{output} CLK RESET_B VDD VSS" if self.tied else f"{output} CLK D RESET_B VDD VSS"
        inputs, lines = [data] + [f"y{n}" for n in range(1, self.count)], [f".subckt {self.name} {ports}"]
        for n, source in enumerate(inputs, start=1):
            target = output if n == self.count else f"y{n}"
            complement = f" q_n{n}" if self.flop == "sg13g2_dfrbp_1" else ""
            lines.append(f"x{n} {target}{complement} CLK {source} RESET_B VDD VSS {self.flop}")
        return lines + [f".ends {self.name}"]


# Kit chains of the same depth against which each synchroniser is compared
CHAINS = {
    "SYNC2R_1": (Chain("DFRBP_1_PAIR", "sg13g2_dfrbp_1", 2),),
    "SYNC3R_1": (Chain("DFRBP_1_TRIPLE", "sg13g2_dfrbp_1", 3), Chain("DFRBPQ_1_TRIPLE", "sg13g2_dfrbpq_1", 3)),
    "RSTSYNC_1": (Chain("DFRBP_1_PAIR_TIED", "sg13g2_dfrbp_1", 2, tied=True),),
}


def wrapper(netlists):
    """Text of the wrapper file, {flop: netlist} included first."""
    lines = ["* Kit flip-flops in series, wrapped as cells for the comparison with the synchronisers"]
    lines += [f".include {netlist}" for netlist in netlists.values()]
    for chains in CHAINS.values():
        for chain in chains:
            lines += chain.subcircuit()
    return "\n".join(lines) + "\n"


class CompareError(cli.CannotRun):
    pass


def area(path, macro):
    """Width times height of a macro in a LEF file, in um2."""
    if not path.is_file():
        raise CompareError(f"{path}: no LEF")
    match = re.search(rf"^MACRO {re.escape(macro)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text(), re.M | re.S)
    if not match:
        raise CompareError(f"{path}: no SIZE of {macro}")
    return float(match[1]) * float(match[2])


def cycles(cell, corner, active):
    """Events of two clock cycles from (their start, their stages), with the data moving in each where active.

    Moving data starts from alternating stages, so that every stage switches at each rising edge and the
    stages are back where they started after the two cycles.
    """
    period, slew = PERIOD[corner.name], sync.SLEWS[SLEW_INDEX]
    events = [timed.Event(seq.CLOCK, level, at * period / 2, slew) for at, level in enumerate((1, 0, 1, 0))]
    if active:
        if not cell.data:
            raise CompareError(f"{cell.name} has no data pin to move")
        events += [timed.Event(cell.data, 1, 0.75 * period, slew), timed.Event(cell.data, 0, 1.75 * period, slew)]
        levels, state = {seq.CLOCK: 0, cell.data: 0, seq.RESET: 1}, tuple(1 - n % 2 for n in range(cell.stages))
    else:
        levels = {seq.CLOCK: 0, seq.RESET: 1} | ({cell.data: 0} if cell.data else {})
        state = (0,) * cell.stages if cell.data else (1,) * cell.stages
    return timed.Copy(tuple(levels[pin] for pin in cell.pins), state, tuple(events), sync.LOADS[LOAD_INDEX])


def energy(job, active):
    """Joules from VDD for each pair of clock edges, over two cycles, less the standing current."""
    cell, corner = seq.synchroniser(job.cell), job.corner
    copy = cycles(cell, corner, active)
    waves, timing = sync.simulate(job, [copy], job.folder.parent / ("active" if active else "idle"), PERIOD[corner.name] / 2)
    time_axis, drawn = waves["time"], -waves["i(vvdd0)"]
    start = timing.event - run.ramp(copy.events[0].slew) / 2
    end = start + 2 * PERIOD[corner.name]
    before = (time_axis >= start - timed.LEAD / 2) & (time_axis <= start)
    standing = float(np.mean(drawn[before]))
    if timed.level_at(time_axis, waves["v(z0)"], end, corner.vdd) != copy.state[-1]:
        raise timed.Trouble(f"{job.cell}: the output did not come back to {copy.state[-1]} after two cycles")
    return corner.vdd * (spice.charge(time_axis, drawn, start, end) - standing * (end - start)) / 2


def delays(job):
    """{rise, fall: seconds} of the clock to the output, the slowest side of each."""
    cell, found = seq.synchroniser(job.cell), {}
    for arc in seq.arcs(cell):
        if arc.pin != seq.CLOCK:
            continue
        slowest = []
        for side_index, _ in enumerate(arc.sides):
            copies = sync.arc_copies(cell, arc, side_index, sync.SLEWS[SLEW_INDEX], [sync.LOADS[LOAD_INDEX]])
            folder = job.folder.parent / f"delay-{arc.output_edge}-{side_index}"
            waves, timing = sync.simulate(job, copies, folder, sync.after_edge(job.corner, copies[0].load))
            measured = timed.figures(waves, 0, copies[0], job.corner, timing, arc.output_edge)
            if not measured["switched"]:
                raise timed.Trouble(f"{job.cell}: the clock left the output unmoved from {arc.sides[side_index].before}")
            slowest.append(measured["delay"])
        found["rise" if arc.output_edge else "fall"] = max(slowest)
    return found


def measure(job):
    """Worker: every figure of one cell but its area; (name, figures) or (name, error text)."""
    try:
        walked = dataclasses.replace(job, nodes=sync.walk(job))
        cell = seq.synchroniser(job.cell)
        figures = {"delay": delays(walked), "idle": energy(walked, False), "active": energy(walked, True) if cell.data else None}
        leakage = dataclasses.replace(walked, folder=job.folder.parent / "leakage")
        by_vector = {}
        for (vector, _, _), watts in zip(seq.states(cell), sync.leakage(leakage)):
            by_vector.setdefault(vector, []).append(watts)
        figures["leakage"] = float(np.mean([np.mean(values) for values in by_vector.values()]))
        return job.cell, figures
    except (cli.CannotRun, ValueError) as error:
        return job.cell, f"error: {error}"


def columns():
    """(name, heading) of each printed column: every synchroniser, then its chains."""
    return [(column, column) for column in CHAINS] + [(chain.name, chain.heading) for chains in CHAINS.values() for chain in chains]


def rows(found, areas):
    """Lines of the printed table."""
    names, heads = zip(*columns())
    lines = ["figure".ljust(28) + "".join(head.rjust(30) for head in heads)]

    def line(label, values):
        return label.ljust(28) + "".join(value.rjust(30) for value in values)

    lines.append(line("area (um2)", [f"{areas[name]:.2f}" for name in names]))
    for edge in ("rise", "fall"):
        lines.append(line(f"CLK to output {edge} (ps)", [f"{found[name]['delay'][edge] * 1e12:.1f}" if edge in found[name]["delay"] else "-" for name in names]))
    lines.append(line("energy, idle clock (fJ)", [f"{found[name]['idle'] * 1e15:.2f}" for name in names]))
    lines.append(line("energy, data moving (fJ)", [f"{found[name]['active'] * 1e15:.2f}" if found[name]["active"] is not None else "-" for name in names]))
    lines.append(line("leakage (pW)", [f"{found[name]['leakage'] * 1e12:.1f}" for name in names]))
    return lines


def main(argv=None):
    parser = cli.parser("lullgate.char.compare", f"Compare the synchronisers with kit flip-flops ({', '.join(KIT_FLOPS)}) "
                        "in series, in the same bench.")
    parser.add_argument("--corner", required=True, choices=sorted(run.CORNERS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--build", default="build/compare")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    kit.require("compare")
    corner, build, netlists = run.CORNERS[arguments.corner], pathlib.Path(arguments.build), pathlib.Path(arguments.netlists)

    # Check the netlists, and wrap the kit flip-flops in chains
    for name in (*CHAINS, *KIT_FLOPS):
        if not (netlists / f"{name}.spice").is_file():
            raise CompareError(f"{netlists / name}.spice: missing; run signoff extract signoff/lullgate.toml {name}")
    wrapped = build / corner.name / "chains.spice"
    wrapped.parent.mkdir(parents=True, exist_ok=True)
    wrapped.write_text(wrapper({flop: timed.usable_netlist(netlists / f"{flop}.spice", build / corner.name) for flop in KIT_FLOPS}))
    areas = {name: area(pathlib.Path(arguments.lef) / f"{name}.lef", name) for name in CHAINS}
    areas |= {chain.name: chain.count * area(kit.path("lef"), chain.flop) for chains in CHAINS.values() for chain in chains}

    # Measure each cell and chain on the pool
    jobs = []
    for name, chains in CHAINS.items():
        jobs.append(sync.walk_job(name, timed.usable_netlist(netlists / f"{name}.spice", build / corner.name / name), corner, build))
        jobs += [sync.walk_job(chain.name, wrapped.resolve(), corner, build) for chain in chains]
    print(f"compare {corner.name}: {', '.join(job.cell for job in jobs)} at slew {sync.SLEWS[SLEW_INDEX] * 1e9:g} ns, "
          f"load {sync.LOADS[LOAD_INDEX] * 1e12:g} pF, clock period {PERIOD[corner.name] * 1e9:g} ns", flush=True)
    found = {}
    with multiprocessing.get_context("fork").Pool(max(1, min(arguments.workers, len(jobs)))) as pool:
        for name, figures in pool.imap_unordered(measure, jobs):
            if isinstance(figures, str):
                raise CompareError(f"{name}: {figures}")
            print(f"compare {corner.name}: measured {name}", flush=True)
            found[name] = figures
    for text in rows(found, areas):
        print(f"compare {corner.name}: {text}", flush=True)
    return 0


if __name__ == "__main__":
    cli.main_guard(main)
