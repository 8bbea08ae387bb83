# ------------------------------------------------------------------
# test_margins.py    margins deck on a behavioural bitcell
# ------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
DECK  = ROOT / "benches" / "margins.sp"
CELL  = ROOT / "tests" / "cases" / "ideal_bitcell.sp"
VDD   = 1.8

FIGURE = re.compile(r"^(\w+_mv)\s*=\s*(\S+)\s*$", re.MULTILINE)


def run_margins(folder, cell=CELL, **params):
    # signoff serves vdd and the cell ahead of the deck's own lines
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    values = {"vdd": VDD, "gain": 1000, "left_threshold": 0.9, "right_threshold": 0.9,
              "left_high": VDD, "access": 1e-4, "glitch": 0, "leak": 1e12}
    values.update(params)
    title, body = DECK.read_text().split("\n", 1)
    lines = [title] + [f".param {name}={value:g}" for name, value in values.items()]
    lines += [cell.read_text(), body]
    path = folder / "margins.sp"
    path.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    return figures, log


# ------------------------------------------------------------------
# Read margin
# ------------------------------------------------------------------
# Near-step inverters make each lobe a rectangle. With thresholds of
# 0.6 and 0.9 V the lobes are min(0.6, 1.8 - 0.9) and min(1.2, 0.9).

@pytest.mark.parametrize("left, right, lobe_a, lobe_b", [
    (0.9, 0.6, 600, 900),
    (0.6, 0.9, 900, 600),
])
def test_read_margin_is_smaller_lobe(tmp_path, left, right, lobe_a, lobe_b):
    figures, log = run_margins(tmp_path, left_threshold=left, right_threshold=right)
    assert figures["read_lobe_a_mv"] == pytest.approx(lobe_a, abs=3), log
    assert figures["read_lobe_b_mv"] == pytest.approx(lobe_b, abs=3), log
    assert figures["read_margin_mv"] == pytest.approx(600, abs=3), log


# With gain 3 the squares touch the sloped parts of both curves, so
# the deck's diagonals are checked against squares found here by
# bisection on the same clamped lines.

def reference_lobes(gain, left_threshold, right_threshold, left_high=VDD):
    def right(q):
        return np.clip(VDD / 2 - gain * (q - right_threshold), 0, VDD)

    def left(qb):
        return np.clip(VDD / 2 - gain * (qb - left_threshold), 0, left_high)

    skew = np.linspace(-0.9 * VDD, 0.9 * VDD, 20001)

    # q of the right curve at each q - qb
    low, high = np.full_like(skew, -VDD), np.full_like(skew, 2 * VDD)
    for _ in range(80):
        middle = (low + high) / 2
        above = middle - right(middle) > skew
        low, high = np.where(above, low, middle), np.where(above, middle, high)
    right_q = (low + high) / 2

    # q of the left curve at each q - qb
    low, high = np.full_like(skew, -VDD), np.full_like(skew, 2 * VDD)
    for _ in range(80):
        middle = (low + high) / 2
        above = left(middle) - middle > skew
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    left_q = left((low + high) / 2)

    side = right_q - left_q
    positive, negative = np.argmax(side), np.argmax(-side)
    lobes = sorted([(skew[positive], side[positive]), (skew[negative], -side[negative])])
    return 1000 * lobes[0][1], 1000 * lobes[1][1]


@pytest.mark.parametrize("left, right", [(0.8, 1.0), (1.0, 0.8)])
def test_read_margin_matches_reference_squares(tmp_path, left, right):
    lobe_a, lobe_b = reference_lobes(3, left, right)
    assert abs(lobe_a - lobe_b) > 100
    figures, log = run_margins(tmp_path, gain=3, left_threshold=left, right_threshold=right)
    assert figures["read_lobe_a_mv"] == pytest.approx(lobe_a, abs=3), log
    assert figures["read_lobe_b_mv"] == pytest.approx(lobe_b, abs=3), log
    assert figures["read_margin_mv"] == pytest.approx(min(lobe_a, lobe_b), abs=3), log


def test_read_margin_fails_with_one_stable_state(tmp_path):
    # q never rises past the right inverter's threshold
    figures, log = run_margins(tmp_path, left_high=0.5)
    assert "read_margin_mv" not in figures
    assert "cross 1 times" in log


def test_read_margin_fails_on_folded_curve(tmp_path):
    figures, log = run_margins(tmp_path, glitch=0.5)
    assert "read_margin_mv" not in figures
    assert "does not rise monotonically" in log


def test_read_margin_fails_when_force_does_not_hold(tmp_path):
    # 10 mohm to VSS pulls q about 9 % below its force
    figures, log = run_margins(tmp_path, leak=1e-2)
    assert "read_margin_mv" not in figures
    assert "strayed" in log


# ------------------------------------------------------------------
# Write margin
# ------------------------------------------------------------------
# With gain 2 and the access as strong as the inverter, q follows
# (vdd + BL) / 2 until the far inverter leaves its rail, so the trip is
# BL = 2 (t_r + (vdd/2 - t_l) / 2 + vdd / 8) - vdd, with t_l and t_r
# the thresholds of the inverters driving q and qb.

@pytest.mark.parametrize("left, right, low, high", [
    (0.9, 1.0, 650, 350),
    (1.0, 0.9, 350, 650),
])
def test_write_margin_is_lower_trip(tmp_path, left, right, low, high):
    figures, log = run_margins(tmp_path, gain=2, left_threshold=left, right_threshold=right)
    assert figures["write_low_mv"] == pytest.approx(low, abs=5), log
    assert figures["write_high_mv"] == pytest.approx(high, abs=5), log
    assert figures["write_margin_mv"] == pytest.approx(350, abs=5), log


def test_write_margin_fails_without_flip(tmp_path):
    # access 100 times weaker than the inverter holds q above 1.78 V
    figures, log = run_margins(tmp_path, gain=2, access=1e-6)
    assert "write_margin_mv" not in figures
    assert "did not flip" in log


def test_write_margin_fails_when_cell_cannot_be_written(tmp_path):
    figures, log = run_margins(tmp_path, left_high=0.5)
    assert "write_margin_mv" not in figures
    assert "cannot be written" in log


# ------------------------------------------------------------------
# Missing cell
# ------------------------------------------------------------------

def test_cell_without_storage_nodes_fails(tmp_path):
    cell = tmp_path / "empty_cell.sp"
    cell.write_text(".subckt bitcell BL BLB WL VDD VSS\nr1 BL BLB 1k\n.ends\n")
    figures, log = run_margins(tmp_path, cell=cell)
    assert not figures, log
