# ------------------------------------------------------------------------
# test_tester_trim.py      known-answer tests of the tester trim figures
# ------------------------------------------------------------------------

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import tester_trim  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import trim_waveforms, write_wrdata  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SUPPLY = 1.8

# Transient offsets after the trim at 1.1 V, 1.0 V and 1.2 V
TRANSIENT = (0.2e-3, -0.4e-3, 0.3e-3)


# ------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------

def held_reads(cold, room, hot):
    """Reads at the held code, each temperature given at 1.0, 1.1 and 1.2 V."""
    reads = {}
    for temp, values in zip(tester_trim.TEMPERATURES, (cold, room, hot)):
        for level, value in zip(tester_trim.LEVELS, values):
            reads[temp, level] = value
    return reads


ROOM = (TRANSIENT[1], TRANSIENT[0], TRANSIENT[2])


def trimmed(code=21, after=-0.4):
    return {"code": code, "offset_before_mv": 3.9, "offset_before_signed_mv": -3.9, "offset_after_signed_mv": after,
            "offset_after_mv": abs(after)}


def write_run(folder, code=21, cold=(0.1e-3, -0.6e-3, 0.2e-3), hot=(0.9e-3, 0.5e-3, 0.7e-3),
              resets=(-3.7e-3, -3.9e-3, -3.6e-3)):
    """Files of one tester run: the transient, the hold levels and the reads."""
    time, vin, vout, trim_en, trim_done, bits, supply = trim_waveforms(code, before=-3.9e-3, offsets=TRANSIENT)
    write_wrdata(os.path.join(folder, "trim.txt"), time, [vin, vout, trim_en, trim_done] + bits)
    with open(os.path.join(folder, "held.txt"), "w") as handle:
        for index, pin in enumerate(tester_trim.BITS):
            handle.write(f"held_{pin} = {SUPPLY if code >> (4 - index) & 1 else 0.0:.6e}\n")
    for (temp, level), value in held_reads(cold, ROOM, hot).items():
        with open(os.path.join(folder, tester_trim.read_name(temp, level) + ".txt"), "w") as handle:
            handle.write(f"offset = {value:.9e}\n")
    for temp, value in zip(tester_trim.TEMPERATURES, resets):
        name = tester_trim.read_name(temp, tester_trim.RESET_LEVEL, reset=True)
        with open(os.path.join(folder, name + ".txt"), "w") as handle:
            handle.write(f"offset = {value:.9e}\n")


# ------------------------------------------------------------------------
# Held code
# ------------------------------------------------------------------------

@pytest.mark.parametrize("levels, code", [
    ((1.8, 0, 0, 0, 0), 16),
    ((0, 0, 0, 0, 1.8), 1),
    ((1.8, 0, 1.8, 0, 1.8), 21),
    ((0, 1.8, 1.8, 1.8, 1.8), 15),
])
def test_held_code_bit_order(levels, code):
    assert tester_trim.held_code(levels, SUPPLY) == code


def test_held_code_between_rails_fails():
    with pytest.raises(MeasureError):
        tester_trim.held_code((1.8, 0.9, 0, 0, 0), SUPPLY)


# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

def test_tester_figures_known_answer():
    reads = held_reads((0.1e-3, -0.6e-3, 0.2e-3), ROOM, (0.9e-3, 0.5e-3, 0.7e-3))
    resets = {-40: -3.7e-3, 27: -3.9e-3, 125: -3.6e-3}
    figures = tester_trim.tester_figures(reads, resets, trimmed(), 21)
    assert figures["code"] == 21
    assert figures["tester_cold_signed_mv"] == pytest.approx(-0.6)
    assert figures["tester_cold_mv"] == pytest.approx(0.6)
    assert figures["tester_room_signed_mv"] == pytest.approx(-0.4)
    assert figures["tester_hot_signed_mv"] == pytest.approx(0.9)
    assert figures["tester_offset_mv"] == pytest.approx(0.9)
    assert figures["hold_gap_mv"] == pytest.approx(0.0, abs=1e-9)
    # correction at 1.1 V: 0.2 - (-3.9) at 27 C, -0.6 - (-3.7) cold, 0.5 - (-3.6) hot
    assert figures["correction_mv"] == pytest.approx(4.1)
    assert figures["correction_drift_mv"] == pytest.approx(-1.0)
    assert figures["reset_drift_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("cold, hot, worst", [
    ((0.1e-3, -0.6e-3, 0.2e-3), (0.3e-3, 0.5e-3, 0.1e-3), 0.6),
    ((0.1e-3, 0.5e-3, 0.2e-3), (0.3e-3, -0.6e-3, 0.1e-3), 0.6),
    ((0.8e-3, 0.1e-3, 0.2e-3), (0.3e-3, 0.1e-3, -0.7e-3), 0.8),
    ((0.1e-3, 0.1e-3, -0.7e-3), (0.8e-3, 0.1e-3, 0.2e-3), 0.8),
])
def test_tester_offset_is_the_worst_temperature_and_level(cold, hot, worst):
    resets = {-40: 0.0, 27: 0.0, 125: 0.0}
    figures = tester_trim.tester_figures(held_reads(cold, ROOM, hot), resets, trimmed(), 21)
    assert figures["tester_offset_mv"] == pytest.approx(worst)


@pytest.mark.parametrize("resets, drift", [
    ({-40: 1.0e-3, 27: 0.0, 125: -0.5e-3}, 1.0),
    ({-40: 0.5e-3, 27: 0.0, 125: -1.0e-3}, -1.0),
])
def test_reset_drift_is_the_worst_temperature(resets, drift):
    reads = held_reads((0, 0, 0), ROOM, (0, 0, 0))
    figures = tester_trim.tester_figures(reads, resets, trimmed(), 21)
    assert figures["reset_drift_mv"] == pytest.approx(drift)


def test_tester_figures_missing_read_fails():
    reads = held_reads((0, 0, 0), ROOM, (0, 0, 0))
    del reads[125, 1.2]
    with pytest.raises(MeasureError):
        tester_trim.tester_figures(reads, {-40: 0.0, 27: 0.0, 125: 0.0}, trimmed(), 21)


def test_tester_figures_missing_reset_fails():
    with pytest.raises(MeasureError):
        tester_trim.tester_figures(held_reads((0, 0, 0), ROOM, (0, 0, 0)), {-40: 0.0, 27: 0.0}, trimmed(), 21)


def test_tester_figures_other_code_fails():
    with pytest.raises(MeasureError):
        tester_trim.tester_figures(held_reads((0, 0, 0), ROOM, (0, 0, 0)), {-40: 0.0, 27: 0.0, 125: 0.0},
                                   trimmed(), 20)


@pytest.mark.parametrize("room, gap", [
    ((TRANSIENT[1] - 0.05e-3, TRANSIENT[0], TRANSIENT[2]), 0.05),
    ((TRANSIENT[1] + 0.05e-3, TRANSIENT[0], TRANSIENT[2]), -0.05),
    ((0.4e-3, TRANSIENT[0], TRANSIENT[2]), 0.0),
])
def test_hold_gap(room, gap):
    # the last case trades the -0.4 mV worst for +0.4 mV, which is no gap
    figures = tester_trim.tester_figures(held_reads((0, 0, 0), room, (0, 0, 0)), {-40: 0.0, 27: 0.0, 125: 0.0},
                                         trimmed(), 21)
    assert figures["hold_gap_mv"] == pytest.approx(gap)


def test_tester_figures_hold_that_moves_the_offset_fails():
    # the held code reads 0.3 mV away from the transient at 27 C
    room = (TRANSIENT[1] - 0.3e-3, TRANSIENT[0], TRANSIENT[2])
    with pytest.raises(MeasureError):
        tester_trim.tester_figures(held_reads((0, 0, 0), room, (0, 0, 0)), {-40: 0.0, 27: 0.0, 125: 0.0},
                                   trimmed(), 21)


# ------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------

def test_read_run_known_answer(tmp_path):
    write_run(str(tmp_path))
    figures = tester_trim.read_run(str(tmp_path), SUPPLY)
    assert figures["code"] == 21
    assert figures["offset_before_mv"] == pytest.approx(3.9)
    assert figures["offset_before_signed_mv"] == pytest.approx(-3.9)
    assert figures["tester_room_signed_mv"] == pytest.approx(-0.4)
    assert figures["tester_hot_mv"] == pytest.approx(0.9)
    assert figures["tester_offset_mv"] == pytest.approx(0.9)


def test_read_run_missing_read_fails(tmp_path):
    write_run(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), tester_trim.read_name(-40, 1.0) + ".txt"))
    with pytest.raises(MeasureError):
        tester_trim.read_run(str(tmp_path), SUPPLY)


def test_read_run_garbled_read_fails(tmp_path):
    write_run(str(tmp_path))
    shutil.copy(os.path.join(CASES, "tester_read_garbled.txt"),
                os.path.join(str(tmp_path), tester_trim.read_name(125, 1.1) + ".txt"))
    with pytest.raises(MeasureError):
        tester_trim.read_run(str(tmp_path), SUPPLY)


def test_read_run_hold_of_other_code_fails(tmp_path):
    write_run(str(tmp_path))
    with open(os.path.join(str(tmp_path), "held.txt"), "w") as handle:
        for pin in tester_trim.BITS:
            handle.write(f"held_{pin} = {SUPPLY if pin == 'b4' else 0.0:.6e}\n")
    with pytest.raises(MeasureError):
        tester_trim.read_run(str(tmp_path), SUPPLY)


def test_read_names_are_distinct():
    names = {tester_trim.read_name(temp, level) for temp in tester_trim.TEMPERATURES for level in tester_trim.LEVELS}
    names |= {tester_trim.read_name(temp, 1.1, reset=True) for temp in tester_trim.TEMPERATURES}
    assert len(names) == 12
    assert tester_trim.read_name(-40, 1.0) == "read_m40_1p0"
