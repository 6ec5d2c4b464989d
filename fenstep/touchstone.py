# ---------------------------------------------------------------------------
# touchstone.py  4-port Touchstone file of every state
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import skrf

from .measure import STATES, MeasurementError, check_port_map
from .runs import bench_runs, configuration, core_source, wiring_of
from .sparams import read_states

PORTS = ("inp", "inn", "outp", "outn")
Z0_OHM = 50.0


def file_name(corner, code):
    return f"fenstep_{corner}_code{code:02d}.s4p"


def read_corner(folder):
    """Frequency, S of every state and the core's netlist, with its wiring values, of one sparams run; a missing
    state or wiring line fails."""
    frequency, single = read_states(folder)
    check_port_map(single[0])
    if core_source(folder) == "extracted core":
        source = f"extracted core with its drawn wiring at {wiring_of(folder)}, schematic blocks"
    else:
        source = "schematic"
    return frequency, single, source


def write_corner(corner, frequency, single, source, run_name, out):
    grid = skrf.Frequency.from_f(frequency, unit="hz")
    ports = ", ".join(f"{index} {name}" for index, name in enumerate(PORTS, 1))
    for code in range(STATES):
        network = skrf.Network(frequency=grid, s=single[code], z0=Z0_OHM)
        network.comments = "\n".join([
            f"fenstep corner {corner} code {code} (b5 to b0 = {code:06b})",
            f"ports {ports}, single-ended, {Z0_OHM:g} ohm",
            f"sparams bench, {source}, run {run_name}",
        ])
        network.write_touchstone(filename=str(Path(out) / file_name(corner, code)), skrf_comment=False)
    return STATES


def write_run(run, out, corners, run_name):
    """Files of every state at each corner given. Every corner is read before any file is written."""
    found, _, _ = bench_runs(run, "sparams", corners)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise MeasurementError(f"{run} has no sparams run at {', '.join(missing)}")
    data = {corner: read_corner(found[corner]) for corner in corners}
    Path(out).mkdir(parents=True, exist_ok=True)
    return sum(write_corner(corner, *data[corner], run_name, out) for corner in corners)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Touchstone files of a sparams run")
    parser.add_argument("run", help="run folder, for example build/signoff/touchstone")
    parser.add_argument("out", help="folder for the .s4p files")
    parser.add_argument("--config", default="signoff/fenstep.toml")
    parser.add_argument("--corner", help="corners with commas between them (default: every corner of the configuration)")
    args = parser.parse_args(argv)
    try:
        corners = args.corner.split(",") if args.corner else configuration(args.config)[0]
        written = write_run(args.run, args.out, corners, args.run)
    except MeasurementError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1
    print(f"touchstone: {written} files for {', '.join(corners)} in {args.out}, from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
