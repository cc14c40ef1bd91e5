# ----------------------------------------------------------------------------
# test_noise.py: band integrals, spectra and device breakdown of noise runs
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from ductrim import noise
from ductrim.runner import BenchError

CASES = Path(__file__).parent / "cases"


def grid(low, high, points=20):
    decades = np.log10(high / low)
    return low * 10 ** (np.arange(round(decades * points) + 1) / points)


# ----------------------------------------------------------------------------
# band integrals
# ----------------------------------------------------------------------------
def test_white_noise():
    frequency = grid(10, 1e4)
    density = np.full(frequency.shape, 2e-6)
    assert noise.band_rms(frequency, density, 10, 1e4) == pytest.approx(2e-6 * np.sqrt(1e4 - 10), rel=1e-9)


def test_flicker_noise():
    frequency = grid(0.1, 10)
    density = np.sqrt(1e-10 / frequency)
    expected = np.sqrt(1e-10 * np.log(100))
    assert noise.band_rms(frequency, density, 0.1, 10) == pytest.approx(expected, rel=1e-9)


def test_band_edges_between_points():
    frequency = grid(0.1, 10)
    density = np.sqrt(1e-10 / frequency)
    expected = np.sqrt(1e-10 * np.log(7 / 0.15))
    assert noise.band_rms(frequency, density, 0.15, 7) == pytest.approx(expected, rel=1e-9)


def test_single_pole_against_its_integral():
    frequency = grid(10, 1e4)
    pole = 300.0
    density = 1e-6 / np.sqrt(1 + (frequency / pole) ** 2)
    expected = 1e-6 * np.sqrt(pole * (np.arctan(1e4 / pole) - np.arctan(10 / pole)))
    assert noise.band_rms(frequency, density, 10, 1e4) == pytest.approx(expected, rel=2e-3)


def test_two_bands_add_in_power():
    frequency = grid(0.1, 1e4)
    density = np.sqrt(1e-10 / frequency + 4e-13)
    low = noise.band_rms(frequency, density, 0.1, 10)
    wide = noise.band_rms(frequency, density, 10, 1e4)
    assert np.hypot(low, wide) == pytest.approx(noise.band_rms(frequency, density, 0.1, 1e4), rel=1e-12)


def test_zero_density_is_linear_in_power():
    frequency = np.array([1.0, 2.0, 3.0, 4.0])
    density = np.array([0.0, 0.0, 1.0, 1.0])
    assert noise.band_rms(frequency, density, 1, 4) == pytest.approx(np.sqrt(1.5), rel=1e-12)


@pytest.mark.parametrize("frequency, density, low, high", [
    ([1.0, 10.0, 100.0], [1.0, 1.0, 1.0], 0.5, 10),
    ([1.0, 10.0, 100.0], [1.0, 1.0, 1.0], 1, 200),
    ([1.0, 10.0, 100.0], [1.0, 1.0, 1.0], 10, 10),
    ([1.0, 100.0, 10.0], [1.0, 1.0, 1.0], 1, 10),
    ([1.0, 10.0, 100.0], [1.0, -1.0, 1.0], 1, 10),
    ([1.0, 10.0, 100.0], [1.0, np.nan, 1.0], 1, 10),
    ([1.0, 10.0], [1.0, 1.0, 1.0], 1, 10),
])
def test_band_refuses_garbled_input(frequency, density, low, high):
    with pytest.raises(BenchError):
        noise.band_rms(frequency, density, low, high)


# ----------------------------------------------------------------------------
# spot densities and totals
# ----------------------------------------------------------------------------
def test_density_between_points_on_log_axes():
    frequency = grid(10, 1e4)
    density = 1e-5 / np.sqrt(frequency)
    assert noise.density_at(frequency, density, 1e3) == pytest.approx(1e-5 / np.sqrt(1e3), rel=1e-9)
    assert noise.density_at(frequency, density, 37.0) == pytest.approx(1e-5 / np.sqrt(37.0), rel=1e-9)
    with pytest.raises(BenchError):
        noise.density_at(frequency, density, 2e4)


def test_total_must_match_its_spectrum():
    noise.check_total(30.55e-6, 30.60e-6, "low band")
    with pytest.raises(BenchError, match="against"):
        noise.check_total(30.55e-6, 32e-6, "low band")
    with pytest.raises(BenchError, match="total of 0"):
        noise.check_total(0.0, 0.0, "low band")


# ----------------------------------------------------------------------------
# solver and files
# ----------------------------------------------------------------------------
def test_sparse_log_passes():
    noise.check_solver((CASES / "noise_sparse.log").read_text(), "noise_16")


def test_klu_log_fails():
    with pytest.raises(BenchError, match="KLU"):
        noise.check_solver((CASES / "noise_klu.log").read_text(), "noise_16")


def test_log_without_a_solver_fails():
    with pytest.raises(BenchError, match="no linear solver"):
        noise.check_solver("low_total = 3.05e-05\n", "noise_16")


def test_spectrum_file():
    spectrum = noise.read_spectrum(CASES / "noise_spectrum.txt", "low band")
    assert spectrum.frequency.tolist() == [0.1, 1.0, 10.0]
    assert spectrum.density[-1] == pytest.approx(4.02e-6)


@pytest.mark.parametrize("name", ["noise_spectrum_nan.txt", "empty.csv", "missing.txt"])
def test_spectrum_file_refused(name):
    with pytest.raises(BenchError):
        noise.read_spectrum(CASES / name, "low band")


# ----------------------------------------------------------------------------
# device breakdown
# ----------------------------------------------------------------------------
def test_raw_keeps_repeated_names():
    names, table = noise.read_noise_raw(CASES / "noise_devices.raw")
    assert table.shape == (2, 10)
    assert names.count("onoise_n.x1.xamp.xp1.nsg13_hv_pmos_flicker") == 2
    assert table[1, names.index("frequency")] == 10.0


def test_raw_cut_short_fails():
    with pytest.raises(BenchError, match="values"):
        noise.read_noise_raw(CASES / "noise_cut.raw")


def test_device_vectors_add_up_to_the_spectrum():
    names, table = noise.read_noise_raw(CASES / "noise_devices.raw")
    vectors = noise.device_vectors(names)
    assert [device for _, device in vectors] == ["n.x1.xamp.xp1.nsg13_hv_pmos", "n.x1.xcore.x0.nr1", "rsupply"]
    power = sum(table[:, index] ** 2 for index, _ in vectors)
    assert np.sqrt(power) == pytest.approx(table[:, names.index("onoise_spectrum")], rel=1e-9)


def leaves():
    return noise.kit_devices(noise.subcircuits((CASES / "noise_hierarchy.spice").read_text()), "x1", "ductrim")


def test_kit_devices_by_path():
    found = leaves()
    assert found["x1.xamp.xp1"] == ("sg13_hv_pmos", ["left", "inn", "tail", "tail"])
    assert found["x1.xamp.xn6"] == ("sg13_hv_nmos", ["out", "right", "vss", "vss"])
    assert found["x1.xcore.x57"] == ("npn13g2", ["va", "va", "e", "vss"])
    assert len(found) == 6


@pytest.mark.parametrize("device, path, kind", [
    ("n.x1.xamp.xp1.nsg13_hv_pmos", "x1.xamp.xp1", "sg13_hv_pmos"),
    ("n.x1.xamp.xn6.nsg13_hv_nmos", "x1.xamp.xn6", "sg13_hv_nmos"),
    ("n.x1.xamp.xrb1.nr1", "x1.xamp.xrb1", "rppd"),
    ("n.x1.xcore.x0.nr1", "x1.xcore.x0", "rppd"),
    ("q.x1.xcore.x57.qnpn13g2", "x1.xcore.x57", "npn13G2"),
    ("r.x1.xcore.x57.rsub", "x1.xcore.x57", "npn13G2"),
    ("r.x1.xamp.xcc.r1", "x1.xamp.xcc", "others"),
    ("rsupply", None, "others"),
])
def test_device_kinds(device, path, kind):
    found = leaves()
    assert noise.owner(device, found) == path
    assert noise.kind_of(path, found) == kind


def test_includes_are_expanded():
    text = noise.expanded(f"* deck\n.include {CASES / 'noise_hierarchy.spice'}\n")
    assert "XP1" in text and ".include" not in text
