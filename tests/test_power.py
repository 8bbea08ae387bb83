# ------------------------------------------------------------------
# test_power.py    macro supply current and the bench bleed
# ------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from draintimer import deck  # noqa: E402

spec = importlib.util.spec_from_file_location("macro_bench", ROOT / "benches" / "macro.py")
macro = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro)


def test_bleed_sits_at_the_macro_pin():
    bleeds = [line.split() for line in deck.supply() if line.startswith("rbleed")]
    assert bleeds == [["rbleed", "vdd", "0", f"{deck.BLEED:g}"]]


def test_bleed_is_taken_off_the_supply_current():
    supply = -(372e-6 + 1.8 / deck.BLEED)
    assert macro.macro_current(supply, 1.8) == pytest.approx(372e-6, rel=1e-9)


def test_bleed_follows_the_supply_voltage():
    # the same reading at 1.98 V leaves 1.8 uA less for the macro
    supply = -(372e-6 + 1.8 / deck.BLEED)
    assert macro.macro_current(supply, 1.98) == pytest.approx(
        372e-6 - 0.18 / deck.BLEED, rel=1e-9)


def test_sourcing_current_reads_positive():
    assert macro.macro_current(-1e-3, 1.8) > 0
    assert macro.macro_current(1e-3, 1.8) < 0
