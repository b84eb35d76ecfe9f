import math
from pathlib import Path

import pytest

from meas import noise, rawfile

CASES = Path(__file__).parent / "cases" / "noise"

# 4 k T Rs for 50 Ohm at 27 C
SOURCE_27C = 4 * 1.380649e-23 * 300.15 * 50


# known answers from ngspice: 50 Ohm source into a 50 Ohm stage, noiseless or not

def test_noiseless_stage_is_0_db(noise_raw):
    powers = noise.group(noise.read_noise_plots(noise_raw / "quiet.raw")[0])
    assert list(powers) == ["rsource"]

    # ngspice leaves a noisy=0 device out of the plot
    powers["rstage"] = 0.0
    assert noise.to_db(noise.rf_noise_factor(powers, "rsource", ["rstage"])) == pytest.approx(0.0, abs=1e-12)
    assert noise.to_db(noise.dsb_noise_factor(1.0, 0.0, 3.0, 27)) == pytest.approx(0.0, abs=1e-12)


def test_stage_not_found_fails(noise_raw):
    powers = noise.group(noise.read_noise_plots(noise_raw / "quiet.raw")[0])
    with pytest.raises(noise.NoiseError):
        noise.rf_noise_factor(powers, "rsource", ["rstage"])
    with pytest.raises(noise.NoiseError):
        noise.rf_noise_factor(powers, "rgenerator", ["rsource"])


def test_matched_resistor_stage_is_3_db(noise_raw):
    powers = noise.group(noise.read_noise_plots(noise_raw / "divider.raw")[0])
    factor = noise.rf_noise_factor(powers, "rsource", ["rstage"])
    assert factor == pytest.approx(2.0, rel=1e-9)
    assert noise.to_db(factor) == pytest.approx(3.0103, abs=1e-4)


def test_source_noise_is_4ktr_at_27c(noise_raw):
    # the divider halves the source's noise voltage at the output
    powers = noise.group(noise.read_noise_plots(noise_raw / "divider.raw")[0])
    assert powers["rsource"] == pytest.approx(SOURCE_27C / 4, rel=1e-4)
    assert noise.source_density(27) == pytest.approx(SOURCE_27C, rel=1e-12)


# both sidebands: IF noise equal to the source's DSB share doubles F

def test_if_noise_counts_both_sidebands():
    gain = 12.5
    n_if = 2 * gain ** 2 * SOURCE_27C
    assert noise.dsb_noise_factor(1.0, n_if, gain, 27) == pytest.approx(2.0, rel=1e-6)
    assert noise.dsb_noise_factor(2.0, n_if, gain, 27) == pytest.approx(3.0, rel=1e-6)
    assert noise.to_db(noise.dsb_noise_factor(1.0, n_if, gain, 27)) == pytest.approx(3.0103, abs=1e-3)


def test_gain_is_a_voltage_ratio():
    # twice the voltage gain gives a quarter of the IF share
    n_if = 2 * SOURCE_27C
    assert noise.dsb_noise_factor(1.0, n_if, 2.0, 27) - 1.0 == pytest.approx(0.25, rel=1e-6)


# kit device names, parts dropped, device and its substrate resistor grouped

def test_device_totals_and_grouping():
    phases = noise.read_noise_plots(CASES / "two_phases.txt")
    assert len(phases) == 2
    assert set(phases[0]) == {"xdut.xload.xrl.nr1", "xdut.xqi.xqa1.qnpn13g2", "xdut.xqi.xqa1.rsub"}
    assert phases[0]["xdut.xqi.xqa1.qnpn13g2"] == pytest.approx(5e-9)
    powers = noise.group(phases[0])
    assert powers["xdut.xqi.xqa1"] == pytest.approx(25e-18 + 0.09e-18)
    assert powers["xdut.xload.xrl"] == pytest.approx(1e-18)


def test_names_with_spaces_read_whole():
    plot = rawfile.read_one(CASES / "two_phases.txt")
    assert "onoise_n.xdut.xload.xrl.nr1_body thermal noise" in plot.names


@pytest.mark.parametrize("order", [1, -1])
def test_phase_average_either_order(order):
    phases = [noise.group(densities) for densities in noise.read_noise_plots(CASES / "two_phases.txt")]
    average = noise.phase_average(phases[::order])
    assert average["xdut.xqi.xqa1"] == pytest.approx((25e-18 + 0.09e-18 + 0.09e-18) / 2)
    assert average["xdut.xload.xrl"] == pytest.approx(1e-18)
    assert [name for name, _ in noise.largest(average)] == ["xdut.xqi.xqa1", "xdut.xload.xrl"]


@pytest.mark.parametrize("powers", [{"a": 1.0, "b": 3.0}, {"b": 3.0, "a": 1.0}])
def test_largest_and_select_either_order(powers):
    assert noise.largest(powers, 1) == [("b", 3.0)]
    total, matched = noise.select(powers | {"b.x": 0.5, "bb": 7.0}, ["b"])
    assert total == pytest.approx(3.5)
    assert sorted(matched) == ["b", "b.x"]


def test_phases_with_other_devices_fail():
    with pytest.raises(noise.NoiseError):
        noise.phase_average([{"a": 1.0}, {"a": 1.0, "b": 2.0}])
    with pytest.raises(noise.NoiseError):
        noise.phase_average([])


# bad inputs

@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt"])
def test_bad_file_fails(name):
    with pytest.raises((noise.NoiseError, rawfile.RawError)):
        noise.read_noise_plots(CASES / name)


def test_lost_device_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_noise_plots(CASES / "lost_device.txt")


def test_no_noise_plot_fails(tiny_raw):
    with pytest.raises(noise.NoiseError):
        noise.read_noise_plots(tiny_raw / "tran_ascii.ngspice")


@pytest.mark.parametrize("arguments", [(0.9, 0.0, 1.0, 27), (1.0, -1e-18, 1.0, 27),
                                       (1.0, 0.0, 0.0, 27), (1.0, 0.0, math.nan, 27)])
def test_impossible_values_fail(arguments):
    with pytest.raises(noise.NoiseError):
        noise.dsb_noise_factor(*arguments)
