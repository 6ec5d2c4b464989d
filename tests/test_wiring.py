# ---------------------------------------------------------------------------
# test_wiring.py  the kit's wiring values in the netlists
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest

from fenstep import terminals

ROOT = Path(__file__).resolve().parents[1]
WIRING = ROOT / "spice" / "wiring.spice"
MERGED = ROOT / "build" / "merged" / "atten_cells.spice"
RONBIAS = ROOT / "build" / "xschem" / "ronbias.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "resistors_mod.lib"


def picked(tmp_path, setting):
    """Voltage across a 10 ohm resistor of scale drawn(1, 0.6, 0.3) at 1 A, wiring set after the include."""
    deck = tmp_path / "pick.sp"
    lines = ["wiring pick", f".include {WIRING}", "r1 a 0 10 scale={drawn(1, 0.6, 0.3)}", "i1 0 a 1"]
    if setting is not None:
        lines.append(f".param wiring = {setting}")
    lines += [".control", "op", "print v(a)", ".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    match = re.search(r"v\(a\)\s*=\s*([-+0-9.eE]+)", result.stdout)
    if result.returncode != 0 or not match:
        raise AssertionError(f"ngspice gave no v(a): {result.stdout[-400:]} {result.stderr[-400:]}")
    return float(match.group(1))


@pytest.mark.parametrize("setting, volts", [(None, 10.0), (1, 10.0), (0, 6.0), (-1, 3.0)])
def test_wiring_picks_one_of_the_three_values(tmp_path, setting, volts):
    assert picked(tmp_path, setting) == pytest.approx(volts)


def test_every_drawn_resistor_of_the_core_follows_the_wiring():
    added = [line.split() for line in MERGED.read_text().splitlines() if line[:2] in ("Rt", "Rw")]
    assert len(added) > 100
    for words in added:
        assert re.fullmatch(r"scale=\{drawn\(1,", words[5]), words
        typical, low = float(words[6].rstrip(",")), float(words[7].rstrip(")}"))
        assert 0 < low <= typical <= 1, words


def test_replica_wiring_follows_the_kit_wiring_model():
    line = next(text.split() for text in RONBIAS.read_text().splitlines() if text.startswith("RWREP "))
    tc1 = float(next(word for word in line if word.startswith("tc1="))[4:])
    assert tc1 == pytest.approx(terminals.wiring_coefficient(KIT.read_text()))
    scale = next(word for word in line if word.startswith("scale="))
    assert scale.startswith("scale={drawn(1,")
