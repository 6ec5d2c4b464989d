# ---------------------------------------------------------------------------
# runs.py  read the run folders that signoff leaves
# ---------------------------------------------------------------------------
import csv
import re
import tomllib
from pathlib import Path

from .measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = re.compile(r"(?P<corner>\w+?)_sample_(?P<seed>\d+)")
WHERE = re.compile(r"(?P<corner>\w+(?: \w+=[-+0-9.eE]+)*)(?: sample (?P<seed>\d+))?")
EXTRACTED_CORE = "* atten_cells, extracted by the project"


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def configuration(path="signoff/fenstep.toml"):
    """Corners and rows of a configuration and of every file that it includes, in file order."""
    corners, rows = [], []
    pending = [path]
    while pending:
        file = ROOT / pending.pop(0)
        try:
            entries = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasurementError(f"{file}: unreadable configuration ({error})") from None
        included = entries.get("include", [])
        pending = ([included] if isinstance(included, str) else list(included)) + pending
        corners += [corner["name"] for corner in entries.get("corner", [])]
        rows += entries.get("spec", [])
    if not corners:
        raise MeasurementError(f"{path} names no corner")
    return corners, rows


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def bench_runs(run, bench, corners):
    """Nominal run folder of each corner that the run holds, in the order given, and the names of the
    mismatch samples and other points beside them. A bench without a single nominal run fails."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is missing: the run has no {bench} bench")
    names = sorted(path.name for path in folder.iterdir() if path.is_dir())
    nominal = {corner: folder / corner for corner in corners if corner in names}
    samples = [name for name in names if SAMPLE.fullmatch(name)]
    others = [name for name in names if name not in nominal and name not in samples]
    if not nominal:
        raise MeasurementError(f"{folder} holds no nominal run of the corners {', '.join(corners)}")
    return nominal, samples, others


def point_text(point, name):
    """Text of one file of a run folder; a missing file fails."""
    path = Path(point) / name
    try:
        return path, path.read_text()
    except OSError:
        raise MeasurementError(f"{path} is missing") from None


def core_source(point):
    """How one run simulated the attenuator core, from the netlist that signoff wrote for it."""
    path, text = point_text(point, "cells.spice")
    if not text.startswith("* The cells of bench"):
        raise MeasurementError(f"{path} is not a netlist written by signoff")
    return "extracted core" if EXTRACTED_CORE in text.splitlines() else "schematic"


WIRING_VALUES = {1.0: "the kit's high-end (hrhc) values", 0.0: "the kit's typical values",
                 -1.0: "the kit's low-end (lrhc) values"}


def wiring_of(point):
    """Words for the drawn wiring values of one run, from the wiring_values line that states.sp prints."""
    path, text = point_text(point, "run.log")
    found = re.findall(r"^wiring_values = ([-+0-9.eE]+)\s*$", text, re.M)
    if len(found) != 1 or float(found[0]) not in WIRING_VALUES:
        raise MeasurementError(f"{path} gives no single wiring_values line of 1, 0 or -1")
    return WIRING_VALUES[float(found[0])]


# ---------------------------------------------------------------------------
# Tables that signoff writes
# ---------------------------------------------------------------------------

def split_where(where):
    """Corner and mismatch seed (None for a nominal run) of a Where entry such as 'fast_cold sample 3'. A point
    with changed conditions, such as 'fast_cold temp=85 vdd=1.08', keeps its conditions in the corner's name."""
    match = WHERE.fullmatch(where.strip())
    if not match:
        raise MeasurementError(f"'{where}' names no corner, nor a corner with changed conditions")
    return match["corner"], None if match["seed"] is None else int(match["seed"])


def read_values(run):
    """Every value of spec/values.csv as (row, corner, seed, value, unit)."""
    path = Path(run) / "spec" / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise MeasurementError(f"{path} is missing") from None
    table = list(csv.reader(lines))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MeasurementError(f"{path}: unexpected header {table[0] if table else 'none'}")
    values = []
    for number, cells in enumerate(table[1:], 2):
        if len(cells) != 5:
            raise MeasurementError(f"{path}, line {number}: {len(cells)} fields, 5 expected")
        try:
            value = float(cells[2])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: '{cells[2]}' is no number") from None
        values.append((cells[0], *split_where(cells[1]), value, cells[3]))
    return values


TABLE_COLUMNS = ("row", "limit", "worst", "unit", "where", "least", "greatest", "status")


def read_table(path):
    """Rows of a spec/table.md as dictionaries keyed by TABLE_COLUMNS, in the table's order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise MeasurementError(f"{path} is missing") from None
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise MeasurementError(f"{path} has no table of rows")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) != len(TABLE_COLUMNS):
            raise MeasurementError(f"{path}: unreadable row: {line}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows
