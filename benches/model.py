#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  cascade model against the transistor chain
# ---------------------------------------------------------------------------
import dataclasses
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fenstep import distortion, model  # noqa: E402
from fenstep.measure import MeasurementError, db, differential_figures, mixed_mode, state_figures  # noqa: E402
from fenstep.records import read_complex, read_real  # noqa: E402
from fenstep.sparams import read_states  # noqa: E402

SPEC = importlib.util.spec_from_file_location("cells_bench", ROOT / "benches" / "cells.py")
cells_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cells_bench)

CHAIN_NETLIST = ROOT / "spice" / "fenstep.spice"
SPARAMS_DECK = ROOT / "benches" / "sparams.sp"
CELLS = 7
CELL_PORTS = 4 * CELLS
POINTS = 25
AT_27 = 12
CELL_STEP = "1.5p"
DA_BACKOFF_DB = 20.0


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Chain facts from the project's netlists
# ---------------------------------------------------------------------------

def driver_bits(text):
    """Control bit of each cell position, from the drivers of the chain netlist (xdrvK bJ ctlK ...)."""
    bits = {}
    for match in re.finditer(r"^xdrv(\d)\s+b(\d)\s+ctl(\d)\s", text, re.M | re.I):
        if match.group(1) != match.group(3):
            raise BenchError(f"driver xdrv{match.group(1)} drives ctl{match.group(3)}")
        bits[int(match.group(1))] = int(match.group(2))
    if sorted(bits) != list(range(CELLS)):
        raise BenchError(f"drivers {sorted(bits)} found, xdrv0 to xdrv6 expected")
    return [bits[position] for position in range(CELLS)]


def grounded_capacitors(text, prefix):
    """Values in farad of the capacitors to vss whose names start with prefix, by the node they load."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    found = {}
    for match in re.finditer(rf"^({prefix}\w*)\s+(\S+)\s+vss\s+([\d.]+)([fpn])\s*$", text, re.M | re.I):
        found[match.group(2)] = float(match.group(3)) * scale[match.group(4).lower()]
    return found


def wire_capacitance(text):
    """Core-to-amplifier wire estimate, one value for both sides."""
    wires = grounded_capacitors(text, "cwire")
    if sorted(wires) != ["aoutn", "aoutp"] or wires["aoutp"] != wires["aoutn"]:
        raise BenchError(f"core output wires {wires}, one equal capacitor on aoutp and aoutn expected")
    return wires["aoutp"]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def cell_nodes(position):
    return [f"c{position}{end}" for end in ("ap", "an", "bp", "bn")]


def blocks_deck(control_caps):
    """Each cell alone in place between 50 ohm ports, all in one state, and da between 50 ohm ports.

    Ports 1 to 28 are the coil terminals of atten_cells, cell k on 4k+1 to 4k+4; ports 29 to 32 are da's.
    Each port is a source behind 50 ohm. Driving port j with 2 V makes its incident wave 1 V, so column j of
    S is the port voltages less the incident wave. ngspice's sp analysis is not used, because its run time
    grows steeply past about nine ports."""
    lines = ["fenstep model: cells in place and the amplifier",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             "",
             "vsup  vdd   0     {vdd}",
             "iref  vdd   iref  0.5m",
             "xbias iref  vb    ib    vdd  0  da_bias",
             "xrail ib    vdrv  vdrv  vdd  0  ronbias",
             "vbit  bsrc  0     dc 0",
             "rbit  bsrc  b     50",
             ""]
    for position in range(CELLS):
        lines.append(f"xdrv{position} b ctl{position} ctlb{position} vdrv 0 swdrv")
        for node in (f"ctl{position}", f"ctlb{position}"):
            lines.append(f"c{node} {node} 0 {control_caps[node]:.4g}")
    lines.append("")
    nodes = port_nodes()
    for port, node in enumerate(nodes, start=1):
        lines.append(f"vsrc{port} src{port} 0 dc 0 ac 0")
        lines.append(f"rsrc{port} src{port} {node} 50")
    cell_ports = nodes[:CELL_PORTS]
    lines.append("xcells " + " ".join(cell_ports) + " "
                 + " ".join(f"ctl{position}" for position in range(CELLS)) + " "
                 + " ".join(f"ctlb{position}" for position in range(CELLS)) + " 0 atten_cells")
    lines.append("xamp " + " ".join(nodes[CELL_PORTS:]) + " vb vdd 0 da")

    vectors = " ".join(f"v({node})" for node in nodes)
    lines += ["", ".control", "set num_threads=1", "op", "let vhigh = v(vdd)", "set high = \"$&vhigh\""]
    for state, level in (("ref", "0"), ("att", "$high")):
        lines.append(f"alter vbit dc = {level}")
        for port in range(1, len(nodes) + 1):
            lines.append(f"alter @vsrc{port}[acmag] = 2")
            lines += [f"ac lin {POINTS} 24g 30g", f"wrdata blocks_{state}_{port} {vectors}", "destroy"]
            lines.append(f"alter @vsrc{port}[acmag] = 0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def port_nodes():
    return [node for position in range(CELLS) for node in cell_nodes(position)] + ["dinp", "dinn", "doutp", "doutn"]


def chain_deck():
    """The sparams bench's deck with its includes made absolute, so the same 64 states run here."""
    text = SPARAMS_DECK.read_text().splitlines()
    lines = ["fenstep model: chain on transistors, 64 states",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in text[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        lines.append(f".include {ROOT / match.group(1)}" if match else line)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs and records
# ---------------------------------------------------------------------------

def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        raise BenchError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")
    return result.stdout


def read_blocks(folder, state):
    """Frequency and the 32-port S of one state, (F, 32, 32), from one run a driven port."""
    ports = CELL_PORTS + 4
    columns = []
    frequency = None
    for port in range(1, ports + 1):
        sweep, voltages = read_complex(folder / f"blocks_{state}_{port}", ports)
        if frequency is None:
            frequency = sweep
        elif not np.array_equal(sweep, frequency):
            raise MeasurementError(f"blocks_{state}_{port} was swept on another grid")
        voltages[:, port - 1] -= 1
        columns.append(voltages)
    return frequency, np.stack(columns, axis=2)


def chain_of(folder, bits, coils, wire):
    """Chain description and the core's 28-port in each state, from the block runs."""
    frequency, ref = read_blocks(folder, "ref")
    other, att = read_blocks(folder, "att")
    if not np.array_equal(frequency, other):
        raise MeasurementError("the two block runs were swept on different grids")
    core = {"ref": ref[:, :CELL_PORTS, :CELL_PORTS], "att": att[:, :CELL_PORTS, :CELL_PORTS]}
    cells = [{state: model.block_of(core[state], position) for state in ("ref", "att")} for position in range(CELLS)]
    amplifier = ref[:, CELL_PORTS:, CELL_PORTS:]
    return model.Chain(frequency, cells, bits, coils, wire, amplifier), core


# ---------------------------------------------------------------------------
# Compression of the cells
# ---------------------------------------------------------------------------

def compress_cells_deck(control_caps, plan=distortion.CELL_PLAN):
    """Every cell driven at once between its own a ports by one stepped 27 GHz EMF behind 50 ohm a side,
    its b ports in 50 ohm, and da from the same EMF into 50 ohm, one transient in each state."""
    period = 1 / plan.frequency
    lines = ["fenstep model: stepped-power tone through every cell in place",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             "",
             f".param freq={plan.frequency:.6g} tp={plan.periods_each * period:.6g} tr={plan.ramp_periods * period:.6g}",
             f".param pmin={plan.first_dbm:g} pstep={plan.step_db:g} nstep={plan.steps}",
             ".param vunit={sqrt(800*1e-3)/2}",
             "",
             "* plateau index, smoothstep ramp at its start, envelope per side",
             ".func plateau(t) {min(nstep-1, floor(t/tp))}",
             ".func rise(t) {min(1, (t - tp*plateau(t))/tr)}",
             ".func ease(t) {rise(t)*rise(t)*(3 - 2*rise(t))}",
             ".func envelope(t) {vunit*pow(10, (pmin + pstep*max(0, plateau(t) - 1 + ease(t)))/20)"
             "*min(1, plateau(t) + ease(t))}",
             "",
             "vsup  vdd   0     {vdd}",
             "iref  vdd   iref  0.5m",
             "xbias iref  vb    ib    vdd  0  da_bias",
             "xrail ib    vdrv  vdrv  vdd  0  ronbias",
             "vbit  bsrc  0     dc 0",
             "rbit  bsrc  b     50",
             ""]
    for position in range(CELLS):
        lines.append(f"xdrv{position} b ctl{position} ctlb{position} vdrv 0 swdrv")
        for node in (f"ctl{position}", f"ctlb{position}"):
            lines.append(f"c{node} {node} 0 {control_caps[node]:.4g}")
    lines += ["",
              "bemfp emfp 0 v = envelope(time)*sin(6.283185307179586*freq*time)",
              "bemfn emfn 0 v = -envelope(time)*sin(6.283185307179586*freq*time)"]
    # da's input turns nonlinear well below the cells, so its own EMF runs lower
    scale = 10 ** (-DA_BACKOFF_DB / 20)
    lines += [f"bemfdp emfdp 0 v = {scale:.6g}*envelope(time)*sin(6.283185307179586*freq*time)",
              f"bemfdn emfdn 0 v = -{scale:.6g}*envelope(time)*sin(6.283185307179586*freq*time)",
              "rsrcdp emfdp dinp 50", "rsrcdn emfdn dinn 50", "rloaddp doutp 0 50", "rloaddn doutn 0 50",
              "xamp dinp dinn doutp doutn vb vdd 0 da"]
    ports = []
    for position in range(CELLS):
        a_p, a_n, b_p, b_n = cell_nodes(position)
        lines += [f"rsrc{position}p emfp {a_p} 50", f"rsrc{position}n emfn {a_n} 50",
                  f"rload{position}p {b_p} 0 50", f"rload{position}n {b_n} 0 50"]
        ports += cell_nodes(position)
    lines.append("xcells " + " ".join(ports) + " "
                 + " ".join(f"ctl{position}" for position in range(CELLS)) + " "
                 + " ".join(f"ctlb{position}" for position in range(CELLS)) + " 0 atten_cells")

    vectors = "v(emfp) v(emfn) " + " ".join(f"v({node})" for position in range(CELLS)
                                            for node in cell_nodes(position)[2:]) + " v(emfdp) v(emfdn) v(dinp) v(dinn)"
    stop = plan.stop() + 0.5 * period
    lines += ["", ".control", "set num_threads=1", "op",
              "let vhigh = v(vdd)", "set high = \"$&vhigh\"", f"save {vectors}"]
    for state, level in (("ref", "0"), ("att", "$high")):
        lines.append(f"alter vbit dc = {level}")
        lines += [f"tran 1p {stop:.6g} 0 {CELL_STEP}", f"wrdata compress_cells_{state} {vectors}", "destroy"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cell_compression(folder, plan=distortion.CELL_PLAN):
    """Each cell's measured compression curve by state, {state: [Curve]}, and the curve of da's input
    node voltage, whose small-signal value is 1 + S11."""
    found = {}
    for state in ("ref", "att"):
        time, signals = read_real(folder / f"compress_cells_{state}", 6 + 2 * CELLS)
        emf_p, emf_n = signals[:2]
        found[state] = []
        for position in range(CELLS):
            out_p, out_n = signals[2 + 2 * position:4 + 2 * position]
            gains = distortion.plateau_gains(time, emf_p, emf_n, out_p, out_n, plan)
            cubic = distortion.fit_cubic(plan.powers(), gains, plan.powers())
            found[state].append(distortion.Curve(plan.powers(), gains, cubic))

    # da's input node is the same in both runs
    lower = dataclasses.replace(plan, first_dbm=plan.first_dbm - DA_BACKOFF_DB)
    gains = distortion.plateau_gains(time, *signals[2 + 2 * CELLS:], lower)
    amplifier = distortion.Curve(lower.powers(), gains, distortion.fit_cubic(lower.powers(), gains, lower.powers()))

    # a failed alter of the drive bit would leave both runs in one state
    for position in range(CELLS):
        step = db(found["ref"][position].cubic.g0) - db(found["att"][position].cubic.g0)
        if step < 0.25:
            raise BenchError(f"cell {position} loses {step:.3f} dB in its attenuating state, "
                             "at least 0.25 dB expected")
    return found, amplifier


def distortion_figures(chain, curves, amplifier):
    """IIP3 of the reference state, input P1dB of every state, and the own IIP3 of each cell and of da's
    input node."""
    reflection = mixed_mode(chain.amplifier[AT_27])[0][0, 0]
    if abs(amplifier.cubic.g0 - (1 + reflection)) > 0.05:
        raise BenchError(f"da's input node gives 1 + S11 = {amplifier.cubic.g0:.3f} by transient "
                         f"and {1 + reflection:.3f} by AC")
    figures = {}
    p1db = []
    for code in range(model.STATES):
        waves, wave, factor = distortion.chain_waves(chain, AT_27, code)
        cells = [curves[chain.state_of(position, code)][position] for position in range(CELLS)]
        p1db.append(distortion.chain_p1db(cells, waves, (amplifier, wave, factor)))
        if code == 0:
            cubic = distortion.chain_cubic([cell.cubic for cell in cells], waves, (amplifier.cubic, wave, factor))
            figures["iip3_dbm"] = distortion.iip3_dbm(cubic)
            figures["p1db_ref_cubic_dbm"] = distortion.cubic_p1db(cubic)
            figures["iip3_cells_only_dbm"] = distortion.iip3_dbm(distortion.chain_cubic([cell.cubic for cell in cells], waves))
    figures["p1db_ref_dbm"] = p1db[0]
    figures["p1db_max_dbm"] = p1db[model.STATES - 1]
    figures["p1db_min_dbm"] = min(p1db)
    figures["p1db_min_code"] = int(np.argmin(p1db))
    for state in ("ref", "att"):
        for position, curve in enumerate(curves[state]):
            figures[f"cell{position}_iip3_{state}_dbm"] = curve.cubic.iip3_dbm()
    figures["da_input_iip3_dbm"] = amplifier.cubic.iip3_dbm()
    return figures


def fit_report(curves, amplifier):
    """One log line a fit: small-signal gain, cubic term, plateaus fitted, worst miss."""
    fits = [(f"cell {position} {state}", curve.cubic) for state in ("ref", "att")
            for position, curve in enumerate(curves[state])]
    for name, fit in fits + [("da input node", amplifier.cubic)]:
        print(f"{name}: gain {db(fit.g0):.3f} dB, cubic term {fit.c.real:+.3g}{fit.c.imag:+.3g}j /W "
              f"from {fit.points} plateaus, worst miss {fit.residual:.2g}")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def agreement(chain, core, frequency, transistors):
    """Model figures, their distance from the transistors, and what each omission costs."""
    modelled = model.differential_chain(chain)
    figures = {f"model_{name}": value for name, value in differential_figures(chain.frequency, modelled).items()}
    measured = state_figures(frequency, transistors)
    figures["ref_gain_delta_db"] = abs(figures["model_ref_gain_db"] - measured["ref_gain_db"])
    figures["rms_gain_error_delta_db"] = abs(figures["model_rms_gain_error_db"] - measured["rms_gain_error_db"])
    figures["rms_phase_delta_deg"] = abs(figures["model_rms_phase_deg"] - measured["rms_phase_deg"])

    # mode conversion: the same cascade on single-ended blocks
    single = model.single_ended_chain(chain)
    kept = differential_figures(chain.frequency, mixed_mode(single)[0])
    figures["mode_conversion_ref_gain_db"] = kept["ref_gain_db"] - figures["model_ref_gain_db"]
    figures["mode_conversion_rms_gain_error_db"] = kept["rms_gain_error_db"] - figures["model_rms_gain_error_db"]

    # coupling between cells: the whole core's 28-port in the two states where every cell shares one state
    for code, state in ((0, "ref"), (model.STATES - 1, "att")):
        coupled = mixed_mode(model.coupled_chain(chain, core[state], code))[0][AT_27, 1, 0]
        alone = mixed_mode(single[code])[0][AT_27, 1, 0]
        figures[f"coupling_code{code}_db"] = float(db(coupled) - db(alone))
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        chain_text = CHAIN_NETLIST.read_text()
        bits = driver_bits(chain_text)
        coils = cells_bench.line_coils(cells_bench.CORE_NETLIST.read_text())
        wire = wire_capacitance(chain_text)
        control_caps = grounded_capacitors(chain_text, "cctl")
        if sorted(control_caps) != sorted(f"ctl{k}" for k in range(CELLS)) + sorted(f"ctlb{k}" for k in range(CELLS)):
            raise BenchError(f"control wire estimates {sorted(control_caps)} do not cover ctl0 to ctlb6")

        simulate(folder, "blocks", blocks_deck(control_caps))
        chain, core = chain_of(folder, bits, coils, wire)
        simulate(folder, "chain", chain_deck())
        frequency, transistors = read_states(folder)
        figures = agreement(chain, core, frequency, transistors)

        simulate(folder, "compress_cells", compress_cells_deck(control_caps))
        curves, amplifier = cell_compression(folder)
        fit_report(curves, amplifier)
        figures.update(distortion_figures(chain, curves, amplifier))
    except (BenchError, MeasurementError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
