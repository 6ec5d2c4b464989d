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

from fenstep import distortion, model, noise  # noqa: E402
from fenstep.measure import MeasurementError, db, differential_figures, mixed_mode, state_figures  # noqa: E402
from fenstep.post import run  # noqa: E402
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

def drive_lines(control_caps):
    """Supply, bias, drive rail and one driver a cell, as in the chain, every bit from vbit."""
    lines = ["vsup  vdd   0     {vdd}",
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
    return lines


def cells_line(ports):
    """atten_fed, the cells with their feed lines, on its 28 coil-terminal nodes, cell k driven by xdrvK."""
    return ("xcells " + " ".join(ports) + " "
            + " ".join(f"ctl{position}" for position in range(CELLS)) + " "
            + " ".join(f"ctlb{position}" for position in range(CELLS)) + " 0 atten_fed")


def cell_nodes(position):
    return [f"c{position}{end}" for end in ("ap", "an", "bp", "bn")]


def blocks_deck(control_caps):
    """Each cell alone in place between 50 ohm ports, all in one state, and da between 50 ohm ports.

    Ports 1 to 28 are the coil terminals of atten_fed, cell k on 4k+1 to 4k+4; ports 29 to 32 are da's.
    Each port is a source behind 50 ohm. Driving port j with 2 V makes its incident wave 1 V, so column j of
    S is the port voltages less the incident wave. ngspice's sp analysis is not used, because its run time
    grows steeply past about nine ports."""
    lines = ["fenstep model: cells in place and the amplifier",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {cells_bench.CORE_NETLIST}",
             ""] + drive_lines(control_caps)
    lines += [""] + port_lines()
    nodes = port_nodes()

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


def port_lines(resistor_options=""):
    """A source behind 50 ohm on every coil terminal of atten_fed and every port of da."""
    nodes = port_nodes()
    lines = []
    for port, node in enumerate(nodes, start=1):
        lines.append(f"vsrc{port} src{port} 0 dc 0 ac 0")
        lines.append(f"rsrc{port} src{port} {node} 50{resistor_options}")
    lines.append(cells_line(nodes[:CELL_PORTS]))
    lines.append("xamp " + " ".join(nodes[CELL_PORTS:]) + " vb vdd 0 da")
    return lines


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
             f".include {cells_bench.CORE_NETLIST}",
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
             ""] + drive_lines(control_caps)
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
    lines.append(cells_line(ports))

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


def chain_facts():
    """Line order, coils and wire estimates of the chain's netlists."""
    chain_text = CHAIN_NETLIST.read_text()
    control_caps = grounded_capacitors(chain_text, "cctl")
    if sorted(control_caps) != sorted(f"ctl{k}" for k in range(CELLS)) + sorted(f"ctlb{k}" for k in range(CELLS)):
        raise BenchError(f"control wire estimates {sorted(control_caps)} do not cover ctl0 to ctlb6")
    return {"bits": driver_bits(chain_text),
            "coils": cells_bench.line_coils(cells_bench.CORE_NETLIST.read_text()),
            "wire": wire_capacitance(chain_text),
            "control_caps": control_caps}


def characterized(folder):
    """Chain facts, and the chain and core from the blocks run at this corner."""
    facts = chain_facts()
    simulate(folder, "blocks", blocks_deck(facts["control_caps"]))
    chain, core = chain_of(folder, facts["bits"], facts["coils"], facts["wire"])
    return facts, chain, core


FAILURES = (BenchError, cells_bench.BenchError, MeasurementError, OSError, KeyError)


# ---------------------------------------------------------------------------
# Noise of the chain in the reference state
# ---------------------------------------------------------------------------

NOISE_AT = 27e9
NOISE_OUTPUTS = ("first", "second", "total", "quadrature")
RPPD_TOLERANCE = 0.10
METHOD_TOLERANCE = 0.01


def noise_probes(tag, first, second):
    """Noiseless sums of a two-port's port voltages: total = v1 + v2 and quadrature = v1 + j v2.

    The j comes from a unit transconductance into an inductor of 1 ohm reactance at the noise frequency,
    so the quadrature is exact at that one frequency only."""
    turn = 1 / (2 * np.pi * NOISE_AT)
    return [f"e{tag}ta total{tag} totalmid{tag} {first[0]} {first[1]} 1",
            f"e{tag}tb totalmid{tag} 0 {second[0]} {second[1]} 1",
            f"g{tag}turn 0 turn{tag} {second[0]} {second[1]} 1",
            f"l{tag}turn turn{tag} 0 {turn:.6e}",
            f"e{tag}qa quadrature{tag} quadmid{tag} {first[0]} {first[1]} 1",
            f"e{tag}qb quadmid{tag} 0 turn{tag} 0 1"]


def noise_runs(tag, first, second, source):
    """One .noise run a output, each written to its own record and then destroyed."""
    outputs = {"first": f"v({first[0]},{first[1]})", "second": f"v({second[0]},{second[1]})",
               "total": f"v(total{tag})", "quadrature": f"v(quadrature{tag})"}
    lines = []
    for name in NOISE_OUTPUTS:
        lines += [f"noise {outputs[name]} {source} lin 1 {NOISE_AT:.6g} {NOISE_AT:.6g}",
                  f"wrdata noise_{tag}_{name} onoise_spectrum", "destroy all"]
    return lines


def noise_blocks():
    """(tag, port 1 nodes, port 2 nodes, input source) of the cells and the amplifier in the noise deck."""
    nodes = port_nodes()
    blocks = []
    for position in range(CELLS):
        ap, an, bp, bn = cell_nodes(position)
        blocks.append((f"cell{position}", (ap, an), (bp, bn), f"vsrc{4 * position + 1}"))
    blocks.append(("amp", tuple(nodes[CELL_PORTS:CELL_PORTS + 2]), tuple(nodes[CELL_PORTS + 2:]),
                   f"vsrc{CELL_PORTS + 1}"))
    return blocks


def noise_deck(control_caps):
    """The blocks deck's fixture in the reference state with noiseless 50 ohm ports, .noise at 27 GHz.

    KLU gives wrong .noise results, so the sparse solver is named here and checked in the log."""
    lines = ["fenstep model: noise of the cells in place and the amplifier, reference state",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {cells_bench.CORE_NETLIST}",
             ".options sparse",
             ""] + drive_lines(control_caps)
    lines += [""] + port_lines(" noisy=0")
    lines.append("")
    for tag, first, second, _ in noise_blocks():
        lines += noise_probes(tag, first, second)

    lines += ["", ".control", "set num_threads=1"]
    for tag, first, second, source in noise_blocks():
        lines += noise_runs(tag, first, second, source)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pad_deck():
    """An rppd and an ideal RC section, each between noiseless 50 ohm ports: .noise and S at 27 GHz.

    The rppd shows that the kit's poly resistors make noise. The RC section has a complex cross term, so
    it checks the sign of the quadrature probe."""
    lines = ["fenstep model: rppd noise and the noise-wave probes",
             f".include {os.environ['SIGNOFF_HEADER']}",
             ".options sparse",
             ""]
    for tag in ("rppd", "rc"):
        for port in (1, 2):
            lines.append(f"v{tag}{port} s{tag}{port} 0 dc 0 ac 0")
            lines.append(f"r{tag}{port} s{tag}{port} {tag}{port} 50 noisy=0")
    lines += ["xrppd  rppd1 rppd2 0 rppd w=10u l=2u m=1 b=0",
              "rideal rc1   rc2   100",
              "cideal rc2   0     50f",
              ""]
    for tag in ("rppd", "rc"):
        lines += noise_probes(tag, (f"{tag}1", "0"), (f"{tag}2", "0"))

    lines += ["", ".control", "set num_threads=1"]
    for tag in ("rppd", "rc"):
        lines += noise_runs(tag, (f"{tag}1", "0"), (f"{tag}2", "0"), f"v{tag}1")
    for port in (1, 2):
        lines += [f"alter @vrppd{port}[acmag] = 2", f"alter @vrc{port}[acmag] = 2",
                  f"ac lin 1 {NOISE_AT:.6g} {NOISE_AT:.6g}",
                  f"wrdata pad_ac_{port} v(rppd1) v(rppd2) v(rc1) v(rc2)", "destroy all",
                  f"alter @vrppd{port}[acmag] = 0", f"alter @vrc{port}[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def analysis_temperature(log):
    """Temperature in kelvin of every analysis in a log, which must be one, and a sparse solver throughout."""
    temperatures = set(re.findall(r"^Doing analysis at TEMP = (\S+)", log, re.M))
    solvers = set(re.findall(r"^Using (.+?) as Direct Linear Solver", log, re.M))
    if len(temperatures) != 1:
        raise BenchError(f"analysis temperatures {sorted(temperatures)}, one expected")
    if not solvers or any(not solver.startswith("SPARSE") for solver in solvers):
        raise BenchError(f"linear solvers {sorted(solvers)}, .noise needs SPARSE")
    return float(temperatures.pop()) + noise.KELVIN


def two_port_noise(folder, tag, impedance):
    """Correlation matrix of one probed two-port from its four noise records."""
    densities = [noise.read_density(folder / f"noise_{tag}_{name}", NOISE_AT) for name in NOISE_OUTPUTS]
    return noise.from_outputs(*densities, impedance)


def pad_checks(folder, temperature):
    """rppd output noise against Bosma's at the analysis temperature, and the probes against an ideal RC."""
    columns = [noise.read_voltages(folder / f"pad_ac_{port}", NOISE_AT, 4) for port in (1, 2)]
    figures = {}
    for tag, rows in (("rppd", slice(0, 2)), ("rc", slice(2, 4))):
        s = np.stack([column[rows] for column in columns], axis=1)
        s[0, 0] -= 1
        s[1, 1] -= 1
        expected = noise.bosma(s, temperature)
        measured = two_port_noise(folder, tag, model.Z0)
        if tag == "rppd":
            figures["rppd_noise_ratio"] = float(np.real(measured[1, 1] / expected[1, 1]))
        else:
            figures["noise_probe_error"] = float(np.max(np.abs(measured - expected)) / np.max(np.abs(expected)))
    if abs(figures["rppd_noise_ratio"] - 1) > RPPD_TOLERANCE:
        raise BenchError(f"rppd output noise is {figures['rppd_noise_ratio']:.3g} times its thermal noise")
    if figures["noise_probe_error"] > METHOD_TOLERANCE:
        raise BenchError(f"noise-wave probes miss the ideal RC section by {figures['noise_probe_error']:.3g}")
    return figures


def noise_figures(folder, chain, control_caps):
    """Noise figures of the chain in the reference state at 27 GHz, and the pad checks."""
    if abs(chain.frequency[AT_27] - NOISE_AT) > 1.0:
        raise BenchError(f"point {AT_27} of the block runs is {chain.frequency[AT_27]:.6g} Hz, not 27 GHz")
    simulate(folder, "pad", pad_deck())
    figures = pad_checks(folder, analysis_temperature((folder / "pad.log").read_text()))

    simulate(folder, "noise", noise_deck(control_caps))
    temperature = analysis_temperature((folder / "noise.log").read_text())
    cells = [two_port_noise(folder, f"cell{position}", model.Z_DIFF) for position in range(CELLS)]
    amplifier = two_port_noise(folder, "amp", model.Z_DIFF)

    # A passive cell at one temperature makes at least its thermal noise, and more only from its drivers.
    ratios = []
    for position, measured in enumerate(cells):
        thermal = noise.bosma(mixed_mode(chain.cells[position]["ref"][AT_27])[0], temperature)
        ratios.append(float(np.real(measured[1, 1] / thermal[1, 1])))
    figures["cell_noise_ratio_min"] = min(ratios)
    figures["cell_noise_ratio_max"] = max(ratios)
    if min(ratios) < 1 - RPPD_TOLERANCE:
        raise BenchError(f"cell output noise is {min(ratios):.3g} times its thermal noise at the lowest")

    figures.update(noise.chain_figures(chain, cells, amplifier, temperature, AT_27))
    return figures


def model_figures(folder):
    """Blocks, noise, the 64-state chain on transistors and the cells' compression, at one corner."""
    facts, chain, core = characterized(folder)
    noise_results = noise_figures(folder, chain, facts["control_caps"])
    simulate(folder, "chain", chain_deck())
    frequency, transistors = read_states(folder)
    found = agreement(chain, core, frequency, transistors)
    found.update(noise_results)

    simulate(folder, "compress_cells", compress_cells_deck(facts["control_caps"]))
    curves, amplifier = cell_compression(folder)
    fit_report(curves, amplifier)
    found.update(distortion_figures(chain, curves, amplifier))
    return found


if __name__ == "__main__":
    sys.exit(run("model", model_figures, FAILURES))
