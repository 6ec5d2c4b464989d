#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  datasheet curves from one sign-off run
# ---------------------------------------------------------------------------
import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from compress_post import CODES  # noqa: E402
from settle_post import AFTER_S, EDGE_S, STATIC_START_S, WINDOW_PERIODS  # noqa: E402

from fenstep.compress import plans, read_tau  # noqa: E402
from fenstep.curves import chain_states, compression_curve, settling_curve  # noqa: E402
from fenstep.measure import MeasurementError, db, gain_error, phase_variation, rms_over_states  # noqa: E402
from fenstep.runs import bench_runs, configuration, core_source  # noqa: E402

SIZE_INCHES = (8, 5)
DPI = 100
COLOURS = {"tt": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:green"}
SETTLE_EDGE = (0, 63)
LIMITED = ["sparams.rms_gain_error_db", "sparams.rms_phase_deg", "sparams.rl_in_min_db", "sparams.rl_out_min_db",
           *(f"compress.{name}" for _, name in CODES), "settle.settle_error_db"]


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def nominal(run, bench, corners):
    """Nominal folders of a bench, tt among them, with what was found printed."""
    found, samples, others = bench_runs(run, bench, corners)
    if "tt" not in found:
        raise MeasurementError(f"{bench} has no run at tt")
    missing = [corner for corner in corners if corner not in found]
    line = f"{bench}: corners {', '.join(found)}"
    if missing:
        line += f"; not in the run: {', '.join(missing)}"
    if samples:
        line += f"; {len(samples)} mismatch samples, not plotted"
    if others:
        line += f"; other points, not plotted: {', '.join(others)}"
    print(line)
    return found


def limits(rows, figures):
    """The bound of the row on each figure that covers every corner."""
    found = {}
    for figure_name in figures:
        for row in rows:
            if row.get("figure") == figure_name and not row.get("corners") and not row.get("samples"):
                found[figure_name] = row.get("max", row.get("min"))
                break
        else:
            raise MeasurementError(f"the configuration has no all-corner row on {figure_name}")
    return found


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def figure(columns=1):
    fig, axes = plt.subplots(1, columns, figsize=SIZE_INCHES, dpi=DPI, squeeze=False)
    return fig, axes[0]


def finish(fig, path, note):
    fig.text(0.01, 0.01, note, fontsize=7, color="dimgray")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    # An adaptive palette keeps the 64-curve plot under about 100 kB.
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def limit_axis(axis, bound, label, **settings):
    """Dashed limit line, labels, grid and legend of a panel against frequency."""
    axis.axhline(bound, color="gray", linestyle="--", label="limit")
    axis.set(xlabel="frequency (GHz)", ylabel=label, **settings)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)


def plot_gain(frequency, differential, path, note):
    fig, (axis,) = figure()
    colours = plt.cm.viridis(np.linspace(0, 1, differential.shape[0]))
    for code, colour in enumerate(colours):
        axis.plot(frequency / 1e9, db(differential[code, :, 1, 0]), color=colour, linewidth=0.8)
    scale = plt.cm.ScalarMappable(cmap="viridis", norm=plt.Normalize(0, differential.shape[0] - 1))
    fig.colorbar(scale, ax=axis, label="code")
    axis.set(xlabel="frequency (GHz)", ylabel="Sdd21 (dB)", title="Gain of the 64 states, tt")
    axis.grid(alpha=0.3)
    finish(fig, path, note)


def plot_errors(chains, bounds, path, note):
    fig, (gain_axis, phase_axis) = figure(2)
    for corner, (frequency, differential) in chains.items():
        transmission = differential[:, :, 1, 0]
        gain_axis.plot(frequency / 1e9, rms_over_states(gain_error(transmission))[0], color=COLOURS.get(corner), label=corner)
        phase_axis.plot(frequency / 1e9, rms_over_states(phase_variation(transmission))[0], color=COLOURS.get(corner), label=corner)
    for axis, figure_name, label in ((gain_axis, "sparams.rms_gain_error_db", "RMS gain error (dB)"),
                                     (phase_axis, "sparams.rms_phase_deg", "RMS phase variation (deg)")):
        limit_axis(axis, bounds[figure_name], label, ylim=(0, None))
    fig.suptitle("RMS gain error and phase variation over the states")
    finish(fig, path, note)


def plot_return_loss(chains, bounds, path, note):
    fig, (input_axis, output_axis) = figure(2)
    for corner, (frequency, differential) in chains.items():
        for axis, port in ((input_axis, 0), (output_axis, 1)):
            worst = -db(np.max(np.abs(differential[:, :, port, port]), axis=0))
            axis.plot(frequency / 1e9, worst, color=COLOURS.get(corner), label=corner)
    for axis, figure_name, label in ((input_axis, "sparams.rl_in_min_db", "input return loss (dB)"),
                                     (output_axis, "sparams.rl_out_min_db", "output return loss (dB)")):
        limit_axis(axis, bounds[figure_name], label)
    fig.suptitle("Differential return loss, worst state")
    finish(fig, path, note)


def plot_compression(curves, bounds, path, note):
    fig, axes = figure(2)
    for axis, (code, figure_name) in zip(axes, CODES):
        for corner, by_code in curves.items():
            power, gains, value = by_code[code]
            axis.plot(power, gains - gains[0], marker=".", color=COLOURS.get(corner), label=f"{corner}, P1dB {value:.1f} dBm")
        axis.axhline(-1, color="gray", linestyle=":")
        axis.axhline(1, color="gray", linestyle=":")
        axis.axvline(bounds[f"compress.{figure_name}"], color="gray", linestyle="--", label="limit")
        axis.set(xlabel="available input power (dBm)", ylabel="gain change (dB)", title=f"code {code}")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    fig.suptitle("Attenuator gain at 27 GHz against input power, by transient")
    finish(fig, path, note)


def plot_settling(curves, bounds, path, note):
    fig, (whole_axis, zoom_axis) = figure(2)
    bound = bounds["settle.settle_error_db"]
    for corner, (after, gains, settled) in curves.items():
        whole_axis.plot(after * 1e9, gains, color=COLOURS.get(corner), label=corner)
        zoom_axis.plot(after * 1e9, gains - settled, color=COLOURS.get(corner), label=corner)
    zoom_axis.axhspan(-bound, bound, color="gray", alpha=0.2, label=f"±{bound:g} dB")
    for axis in (whole_axis, zoom_axis):
        axis.axvline(AFTER_S * 1e9, color="gray", linestyle="--")
        axis.set(xlabel="time after the edge (ns)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    whole_axis.set(ylabel="gain from source to output (dB)")
    zoom_axis.set(ylabel="gain less settled gain (dB)", xlim=(2, None), ylim=(-4 * bound, 4 * bound))
    fig.suptitle(f"Settling after the code {SETTLE_EDGE[0]} to {SETTLE_EDGE[1]} edge, 27 GHz")
    finish(fig, path, note)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run folder")
    parser.add_argument("run", nargs="?", default="build/signoff/fenstep")
    parser.add_argument("--config", default="signoff/fenstep.toml")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    print(f"plots: reading {args.run}")
    try:
        corners, rows = configuration(args.config)
        bounds = limits(rows, LIMITED)
        sparams = nominal(args.run, "sparams", corners)
        compress = nominal(args.run, "compress", corners)
        plan_of = plans(read_tau(ROOT / "benches" / "compress.sp"))
        settle = nominal(args.run, "settle", corners)
        sources = {core_source(folder) for bench in (sparams, compress, settle) for folder in bench.values()}
        chains = {corner: chain_states(folder) for corner, folder in sparams.items()}
        compression = {corner: {code: compression_curve(folder / f"compress_code{code}.txt", plan_of[code])
                                for code, _ in CODES}
                       for corner, folder in compress.items()}
        start, end = SETTLE_EDGE
        settling = {corner: settling_curve(folder / f"settle_edge_{start}_{end}.txt", folder / f"settle_static_{end}.txt",
                                           EDGE_S, AFTER_S, STATIC_START_S, WINDOW_PERIODS)
                    for corner, folder in settle.items()}
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    if len(sources) != 1:
        print("plots: the benches of the run disagree on the core's netlist", file=sys.stderr)
        return 1
    source = "schematic blocks with extracted core" if sources == {"extracted core"} else "schematic"
    note = f"{source}, run {args.run}"
    out.mkdir(parents=True, exist_ok=True)
    plot_gain(*chains["tt"], out / "gain_states.png", note)
    plot_errors(chains, bounds, out / "gain_phase_error.png", note)
    plot_return_loss(chains, bounds, out / "return_loss.png", note)
    plot_compression(compression, bounds, out / "compression.png", note)
    plot_settling(settling, bounds, out / "settling.png", note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
