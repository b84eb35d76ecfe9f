import math
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import tones

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "datasheet"))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import sweeps  # noqa: E402
from mixer_post import conversion_gain_db  # noqa: E402

EMF = 6.324555e-3  # -40 dBm available
STEP = 2e-12


def tran(stop, **waves):
    time = np.arange(0.0, stop + STEP / 2, STEP)
    return {"time": time, **{name: wave(time) for name, wave in waves.items()}}


def tone(amplitude, frequency):
    return lambda time: amplitude * np.cos(2 * np.pi * frequency * time)


# deck variants

def test_substitute_makes_every_change():
    text = "xlo lo_p lo_n lo_drive dbm=0\nwrite mixer.raw\n"
    changed = sweeps.substitute(text, [("lo_drive dbm=0", "lo_drive dbm=-9"), ("mixer.raw", "mixer_lo_m9.raw")])
    assert changed == "xlo lo_p lo_n lo_drive dbm=-9\nwrite mixer_lo_m9.raw\n"
    assert [sweeps.tag(level) for level in (-9, 0, 3)] == ["m9", "p0", "p3"]


@pytest.mark.parametrize("old", ["lo_drive dbm=3", "dbm"])
def test_substitute_refuses_a_missing_or_repeated_line(old):
    with pytest.raises(sweeps.SweepError, match="not once"):
        sweeps.substitute("xrf rf rf_drive dbm=-40\nxlo lo_p lo_n lo_drive dbm=0\n", [(old, "x")])


# conversion gain at any RF

def test_transducer_gain_of_a_known_tone_pair():
    plot = tran(120e-9, **{"v(if_p)": tone(0.025, 20e6), "v(if_n)": tone(-0.025, 20e6),
                           "v(xrf.emf)": tone(EMF, 5.3e9)})
    gain, _ = conversion_gain_db(plot, 5.3e9, 20e6)
    assert gain == pytest.approx(20 * math.log10(0.05 / EMF) - 10, abs=0.01)


def test_transducer_gain_agrees_with_the_mixer_post_at_5p22_ghz():
    plot = tran(120e-9, **{"v(if_p)": tone(0.04, 20e6), "v(if_n)": tone(-0.04, 20e6),
                           "v(xrf.emf)": tone(EMF, 5.22e9)})
    assert conversion_gain_db(plot, 5.22e9, 20e6)[0] == pytest.approx(conversion_gain_db(plot)[0], abs=1e-9)


def test_transducer_gain_refuses_a_tone_off_the_window():
    plot = tran(120e-9, **{"v(if_p)": tone(0.025, 20e6), "v(if_n)": tone(-0.025, 20e6),
                           "v(xrf.emf)": tone(EMF, 5.225e9)})
    with pytest.raises(tones.ToneError, match="not a whole number"):
        conversion_gain_db(plot, 5.225e9, 20e6)


# two-tone point

def two_tone_plot(output, low, high):
    def emf(time):
        return EMF * (np.cos(2 * np.pi * 5.23e9 * time) + np.cos(2 * np.pi * 5.24e9 * time))

    def differential(time):
        return (output * (np.cos(2 * np.pi * 30e6 * time) + np.cos(2 * np.pi * 40e6 * time))
                + low * np.cos(2 * np.pi * 20e6 * time) + high * np.cos(2 * np.pi * 50e6 * time))

    return tran(140e-9, **{"v(xrf.emf)": emf, "v(if_p)": lambda time: 0.5 * differential(time),
                           "v(if_n)": lambda time: -0.5 * differential(time)})


def test_two_tone_point_takes_the_larger_im3():
    plot = two_tone_plot(0.02, 2e-5, 4e-5)
    level, output_dbm, im3_dbm, iip3 = model.two_tone_point(plot, 5.23e9, (30e6, 40e6), (20e6, 50e6),
                                                             40e-9, 140e-9)
    assert level == pytest.approx(-40.0, abs=0.01)
    assert output_dbm == pytest.approx(10 * math.log10(0.02 ** 2 / 4000 / 1e-3), abs=0.01)
    assert im3_dbm == pytest.approx(10 * math.log10(4e-5 ** 2 / 4000 / 1e-3), abs=0.01)
    assert iip3 == pytest.approx(-40 + 10 * math.log10(0.02 / 4e-5), abs=0.01)
    assert iip3 == pytest.approx(level + (output_dbm - im3_dbm) / 2, abs=1e-9)


def test_two_tone_point_refuses_a_window_of_broken_cycles():
    plot = two_tone_plot(0.02, 2e-5, 4e-5)
    with pytest.raises(tones.ToneError, match="not a whole number"):
        model.two_tone_point(plot, 5.23e9, (30e6, 40e6), (20e6, 50e6), 40e-9, 135e-9)


# IF corner

def one_pole_db(frequencies, corner):
    response = 1.0 / np.abs(1 + 1j * frequencies / corner)
    reference = 1.0 / abs(1 + 1j * 20e6 / corner)
    return 20 * np.log10(response / reference)


def test_upper_corner_of_a_single_pole():
    frequencies = np.logspace(6, 8, 41)
    found = sweeps.upper_corner(frequencies, one_pole_db(frequencies, 60e6), 20e6)

    # |H(f)| / |H(20 MHz)| = 1/sqrt(2) at f = 60 MHz * sqrt(2 (1 + 1/9) - 1)
    assert found == pytest.approx(60e6 * math.sqrt(11 / 9), rel=5e-3)


def test_upper_corner_is_none_for_a_flat_response():
    frequencies = np.logspace(6, 8, 41)
    assert sweeps.upper_corner(frequencies, one_pole_db(frequencies, 1e9), 20e6) is None


@pytest.mark.parametrize("garble", ["falling", "nan", "reference", "short"])
def test_upper_corner_refuses_a_garbled_sweep(garble):
    frequencies = np.logspace(6, 8, 41)
    response = one_pole_db(frequencies, 60e6)
    reference = 20e6
    if garble == "falling":
        frequencies = frequencies[::-1]
    elif garble == "nan":
        response[10] = math.nan
    elif garble == "reference":
        reference = 200e6
    else:
        response = response[:-1]
    with pytest.raises(sweeps.SweepError):
        sweeps.upper_corner(frequencies, response, reference)


# compression point

def test_compression_point_of_a_known_curve():
    # flat at 11 dB, then 0.5 dB down at -20 dBm and 1.5 dB down at -15 dBm: 1 dB down at -17.5 dBm
    levels = [-40, -30, -20, -15, -10]
    gains = [11.0, 11.0, 10.5, 9.5, 7.0]
    assert sweeps.compression_point(levels, gains) == pytest.approx(-17.5, abs=1e-9)
    assert sweeps.compression_point(levels, gains, drop=3.0) == pytest.approx(-12.0, abs=1e-9)


def test_compression_point_follows_the_first_crossing():
    # a gain that recovers after the crossing must not move the point
    assert sweeps.compression_point([-40, -20, -10, 0], [10.0, 8.0, 10.0, 5.0]) == pytest.approx(-30.0, abs=1e-9)


@pytest.mark.parametrize("levels, gains, message", [
    ([-40, -30, -20], [10.0, 9.8, 9.5], "does not fall"),
    ([-40, -20, -30], [10.0, 8.0, 9.0], "not rising"),
    ([-40, -30], [10.0, float("nan")], "nan"),
    ([-40], [10.0], "fewer than two"),
])
def test_compression_point_refuses_a_bad_sweep(levels, gains, message):
    with pytest.raises(sweeps.SweepError, match=message):
        sweeps.compression_point(levels, gains)
