# ------------------------------------------------------------------------
# test_noise.py            known-answer tests of the noise measurement
# ------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------

WHITE = 100e-9
CORNER = 2e3


def noise_sweep(points_per_decade=20, start=0.1, stop=1e6):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * points_per_decade)) + 1)


def white_and_flicker(freq, white=WHITE, corner=CORNER):
    return white * np.sqrt(1 + corner / freq)


def exact_power(low, high, white=WHITE, corner=CORNER):
    return white ** 2 * ((high - low) + corner * math.log(high / low))


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    with open(path, "w") as handle:
        handle.write("Title: test\nDate: none\nPlotname: Noise Spectral Density Curves\nFlags: real\n")
        handle.write(f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n")
        for index, name in enumerate(names):
            handle.write(f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}\n")
        handle.write("Values:\n")
        for point in range(points):
            handle.write(f" {point}\t{vectors[names[0]][point]:.15e}\n")
            for name in names[1:]:
                handle.write(f"\t{vectors[name][point]:.15e}\n")
            handle.write("\n")


# ------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------

@pytest.mark.parametrize("band", [(0.1, 10.0), (10.0, 1e6), (0.37, 4.1e3)])
def test_band_power_of_white_and_flicker_is_exact(band):
    freq = noise_sweep()
    power = measure.band_power(freq, white_and_flicker(freq), *band)
    assert power == pytest.approx(exact_power(*band), rel=2e-3)


def test_band_power_of_pure_flicker_and_pure_white():
    freq = noise_sweep()
    assert measure.band_power(freq, WHITE * np.sqrt(1 / freq), 0.1, 10) == pytest.approx(WHITE ** 2 * math.log(100), rel=1e-9)
    assert measure.band_power(freq, WHITE * np.ones_like(freq), 10, 1e6) == pytest.approx(WHITE ** 2 * (1e6 - 10), rel=1e-9)


def test_band_power_outside_the_sweep_fails():
    freq = noise_sweep(start=1.0)
    with pytest.raises(MeasureError):
        measure.band_power(freq, white_and_flicker(freq), 0.1, 10)


def test_band_power_of_a_negative_density_fails():
    freq = noise_sweep()
    density = white_and_flicker(freq)
    density[5] = -density[5]
    with pytest.raises(MeasureError):
        measure.band_power(freq, density, 0.1, 10)


def test_spot_reads_between_points():
    freq = noise_sweep(points_per_decade=3)
    assert measure.spot(freq, white_and_flicker(freq), 1e3) == pytest.approx(WHITE * math.sqrt(3), rel=0.02)
    assert measure.spot(freq, WHITE * np.sqrt(1 / freq), 7e3) == pytest.approx(WHITE / math.sqrt(7e3), rel=1e-9)


# ------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------

def test_raw_file_round_trip(tmp_path):
    freq = noise_sweep(points_per_decade=2)
    path = tmp_path / "noise.raw"
    write_raw(path, {"frequency": freq, "inoise_spectrum": white_and_flicker(freq), "onoise_spectrum": 2 * freq})
    vectors = measure.read_raw(str(path))
    assert np.allclose(vectors["frequency"], freq)
    assert np.allclose(vectors["onoise_spectrum"], 2 * freq)


def test_binary_raw_file(tmp_path):
    freq = noise_sweep(points_per_decade=2)
    density = white_and_flicker(freq)
    header = ("Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\n"
              f"No. Points: {len(freq)}\nVariables:\n\t0\tfrequency\tfrequency grid=3\n"
              "\t1\tinoise_spectrum\tvoltage-density\nBinary:\n")
    body = np.column_stack([freq, density]).astype("<f8").tobytes()
    path = tmp_path / "noise.raw"
    path.write_bytes(header.encode() + body)
    assert np.allclose(measure.read_raw(str(path))["inoise_spectrum"], density)
    path.write_bytes(header.encode() + body[:-8])
    with pytest.raises(MeasureError):
        measure.read_raw(str(path))


def test_raw_file_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(str(tmp_path / "none.raw"))


def test_raw_file_truncated_fails(tmp_path):
    freq = noise_sweep(points_per_decade=2)
    path = tmp_path / "noise.raw"
    write_raw(path, {"frequency": freq, "inoise_spectrum": white_and_flicker(freq)})
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(MeasureError):
        measure.read_raw(str(path))


def test_raw_file_garbled_fails(tmp_path):
    freq = noise_sweep(points_per_decade=2)
    path = tmp_path / "noise.raw"
    write_raw(path, {"frequency": freq, "inoise_spectrum": white_and_flicker(freq)})
    path.write_text(path.read_text().replace("e-07", "e-0x", 1))
    with pytest.raises(MeasureError):
        measure.read_raw(str(path))


# ------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------

INSTANCES = {
    "": {"xdut": "amp", "xrtest": "sky130_fd_pr__res_generic_po"},
    "amp": {"xcore": "core", "xrl": "sky130_fd_pr__res_high_po_0p35"},
    "core": {"xm1": "sky130_fd_pr__nfet_01v8", "x7": "sky130_fd_pr__pfet_01v8"},
}


@pytest.mark.parametrize("vector, device, flicker", [
    ("onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8", "xdut.xcore.xm1", False),
    ("onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf", "xdut.xcore.xm1", True),
    ("onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id", "xdut.xcore.xm1", False),
    ("onoise_r.xdut.xrl.x0.rbody_thermal", "xdut.xrl", False),
    ("onoise_r.xdut.xrl.x0.rbody_1overf", "xdut.xrl", True),
    ("onoise_r.xrtest.rsky130_fd_pr__res_generic_po", "xrtest", False),
])
def test_device_of_vector_names(vector, device, flicker):
    assert measure.device_of(vector, INSTANCES) == (device, flicker)


def test_device_of_renames_an_extracted_finger():
    renames = {("core", "x7"): "xmpf1"}
    assert measure.device_of("onoise.m.xdut.xcore.x7.msky130_fd_pr__pfet_01v8", INSTANCES, renames)[0] == "xdut.xcore.xmpf1"


@pytest.mark.parametrize("vector", ["onoise.m.xdut.xother.xm1.msky130_fd_pr__nfet_01v8", "inoise_total", "onoise.m"])
def test_device_of_unknown_names_fail(vector):
    with pytest.raises(MeasureError):
        measure.device_of(vector, INSTANCES)


def test_device_spectra_counts_each_part_once():
    one = np.ones(3)
    vectors = {
        "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8": 5 * one,
        "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf": 4 * one,
        "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id": 3 * one,
        "onoise_r.xdut.xrl.x0.rbody": 2 * one,
        "onoise_r.xdut.xrl.x0.rbody_thermal": 2 * one,
        "onoise_r.xdut.xrl.x0.rhead": 1 * one,
        "onoise_spectrum": math.sqrt(30) * one,
    }
    totals, flickers = measure.device_spectra(vectors, INSTANCES)
    assert totals["xdut.xcore.xm1"] == pytest.approx(25 * one)
    assert totals["xdut.xrl"] == pytest.approx(5 * one)
    assert flickers["xdut.xcore.xm1"] == pytest.approx(16 * one)


@pytest.mark.parametrize("first, second", [(4.0, 1.0), (1.0, 4.0)])
def test_top_contributors_in_either_order(first, second):
    freq = noise_sweep()
    gain = np.ones_like(freq)
    totals = {"a": first * np.ones_like(freq), "b": second * np.ones_like(freq)}
    ranked = measure.top_contributors(freq, gain, totals, (10, 1e6))
    big, small = ("a", "b") if first > second else ("b", "a")
    assert [name for name, _ in ranked] == [big, small]
    assert ranked[0][1] == pytest.approx(0.8)


def test_top_contributors_refer_to_the_input():
    # device b is louder at the output but the gain is high where it is
    freq = noise_sweep()
    gain = np.where(freq > 1e3, 1000.0, 1.0)
    totals = {"a": np.where(freq > 1e3, 0.0, 1.0), "b": np.where(freq > 1e3, 400.0, 0.0)}
    ranked = dict(measure.top_contributors(freq, gain, totals, (0.1, 1e6)))
    assert ranked["a"] > ranked["b"]


def netlist(text):
    return measure.read_netlist(text)


def test_schematic_names_of_extracted_fingers():
    schematic = netlist(""".subckt core vdd vss a b
XM1 a g1 s vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=4 $ pair
XMa b g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XMb b g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends core
""")
    extracted = netlist(""".subckt core vdd vss a b
X0 a g1 s vss sky130_fd_pr__nfet_01v8 ad=1 w=5 l=2
X1 s g1 a vss sky130_fd_pr__nfet_01v8 ad=1 w=5 l=2
X2 vss g2 b vss sky130_fd_pr__nfet_01v8 w=2 l=1
X3 a g1 s vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
.ends core
""")
    names = measure.schematic_names(extracted, schematic)
    assert names[("core", "x0")] == "xm1"
    assert names[("core", "x1")] == "xm1"
    assert names[("core", "x2")] == "xma/xmb"
    assert names[("core", "x3")] == "x3(unmatched)"


# ------------------------------------------------------------------------
# Chop-mode estimate and resistors
# ------------------------------------------------------------------------

def test_chopped_density_holds_the_flicker_at_the_chopper_frequency():
    freq = noise_sweep()
    gain = 2 * np.ones_like(freq)
    chopped_flicker = WHITE ** 2 * CORNER / freq
    other = WHITE ** 2 * np.ones_like(freq)
    density = np.sqrt(other + chopped_flicker + WHITE ** 2)
    flickers = {"xa": 4 * chopped_flicker / 2, "xb": 4 * chopped_flicker / 2}
    result = measure.chopped_density(freq, density, gain, flickers, chopped=("xa", "xb"), chop_hz=1e5)
    held = WHITE ** 2 * CORNER / 1e5
    low = freq < 1e5
    assert np.allclose(result[low] ** 2, 2 * WHITE ** 2 + held, rtol=1e-6)
    assert np.allclose(result[~low], density[~low])


def test_chopped_density_without_a_chopped_device_fails():
    freq = noise_sweep()
    with pytest.raises(MeasureError):
        measure.chopped_density(freq, np.ones_like(freq), np.ones_like(freq), {"xa": np.ones_like(freq)},
                                chopped=("xa", "xb"))


def test_resistor_ratio_against_4ktr():
    resistance, temp_c = 60e3, 27.0
    density = math.sqrt(4 * 1.380649e-23 * (temp_c + 273.15) * resistance)
    assert measure.resistor_ratio(density, resistance, temp_c) == pytest.approx(1.0)
    assert measure.resistor_ratio(2 * density, resistance, temp_c) == pytest.approx(4.0)
    assert measure.resistor_ratio(density, resistance, 125.0) == pytest.approx(300.15 / 398.15)


# ------------------------------------------------------------------------
# Whole measurement
# ------------------------------------------------------------------------

DECK = """test deck
xdut a b amp
XRtest r 0 sky130_fd_pr__res_generic_po w=0.5 l=50
"""

CELLS = """.subckt amp a b
XM1 a g s 0 sky130_fd_pr__nfet_01v8 w=5 l=2
XM2 b g s 0 sky130_fd_pr__nfet_01v8 w=5 l=2
.ends amp
"""


def noise_case(folder, missing=None):
    freq = noise_sweep()
    gain = np.ones_like(freq)
    m1 = WHITE * np.sqrt(CORNER / freq)
    m2 = WHITE * np.ones_like(freq)
    vectors = {
        "frequency": freq,
        "inoise_spectrum": np.sqrt(m1 ** 2 + m2 ** 2) / gain,
        "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8": m1,
        "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf": m1,
        "onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8": m2,
        "onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.id": m2,
        "onoise_spectrum": np.sqrt(m1 ** 2 + m2 ** 2),
    }
    write_raw(folder / "follower_noise.raw", vectors)
    resistance = 5e3
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 * resistance)
    for name in ("high_po", "generic_po"):
        write_raw(folder / f"{name}_noise.raw", {"frequency": np.array([1e3, 1e4]), "onoise_spectrum": thermal * np.ones(2)})
    (folder / "resistors.txt").write_text(f"r_high = {resistance}\nr_generic = {resistance}\ntemp_c = 27\n")
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)
    if missing:
        os.remove(folder / missing)


def test_measure_noise_known_answer(tmp_path, monkeypatch, capsys):
    noise_case(tmp_path)
    monkeypatch.setattr(measure, "CHOPPED", ("xdut.xm1",))
    figures = measure.measure_noise(str(tmp_path))
    assert figures["noise_1k_nv"] == pytest.approx(WHITE * math.sqrt(1 + CORNER / 1e3) * 1e9, rel=1e-3)
    assert figures["noise_lf_uv"] == pytest.approx(math.sqrt(exact_power(0.1, 10)) * 1e6, rel=2e-3)
    assert figures["noise_hf_uv"] == pytest.approx(math.sqrt(exact_power(10, 1e6)) * 1e6, rel=2e-3)
    held = WHITE ** 2 * (1 + CORNER / measure.CHOP_HZ)
    assert figures["chop_noise_lf_uv_estimate"] == pytest.approx(math.sqrt(held * (10 - 0.1)) * 1e6, rel=2e-3)
    assert figures["high_po_noise_ratio"] == pytest.approx(1.0)
    log = capsys.readouterr().err
    assert "noise_lf contributor 1: xdut.xm1" in log
    assert "noise_hf contributor 1: xdut.xm2" in log


@pytest.mark.parametrize("missing", ["follower_noise.raw", "resistors.txt", "high_po_noise.raw", "cells.spice"])
def test_measure_noise_missing_file_fails(tmp_path, monkeypatch, missing):
    noise_case(tmp_path, missing)
    monkeypatch.setattr(measure, "CHOPPED", ("xdut.xm1",))
    with pytest.raises(MeasureError):
        measure.measure_noise(str(tmp_path))


def test_measure_noise_that_does_not_add_up_fails(tmp_path, monkeypatch):
    noise_case(tmp_path)
    monkeypatch.setattr(measure, "CHOPPED", ("xdut.xm1",))
    text = (tmp_path / "follower_noise.raw").read_text()
    (tmp_path / "follower_noise.raw").write_text(text.replace("onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8\t", "onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.rg\t"))
    with pytest.raises(MeasureError):
        measure.measure_noise(str(tmp_path))
