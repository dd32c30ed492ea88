import math

import numpy as np
import pytest

from kumlet.spectrum import coherent_sine, sndr_db

N = 4096
SIGNAL = 2015
LSB = 0.05


def tone(bin_, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(N) / N + phase)


def ideal_quantizer(inputs):
    thresholds = (np.arange(1, 16) - 8) * LSB
    return (np.asarray(inputs)[:, None] > thresholds).sum(axis=1)


# KNOWN ANSWERS
def test_second_tone_sets_the_sndr():
    capture = tone(SIGNAL, 1.0) + tone(301, 0.01, 1.1) + 0.2
    assert sndr_db(capture, SIGNAL) == pytest.approx(40.0, abs=1e-9)


def test_half_amplitude_tone_is_six_db_up():
    capture = tone(SIGNAL, 1.0) + tone(301, 0.005)
    assert sndr_db(capture, SIGNAL) == pytest.approx(20 * math.log10(200), abs=1e-9)


def test_swapped_bin_gives_the_negative_sndr():
    capture = tone(SIGNAL, 1.0) + tone(301, 0.01)
    assert sndr_db(capture, 301) == pytest.approx(-40.0, abs=1e-9)


def test_inverted_capture_has_the_same_sndr():
    capture = tone(SIGNAL, 1.0) + tone(301, 0.01)
    assert sndr_db(-capture, SIGNAL) == pytest.approx(40.0, abs=1e-9)


def test_nyquist_bin_counts_once():
    nyquist = 0.01 * np.cos(np.pi * np.arange(N))
    capture = tone(SIGNAL, 1.0) + nyquist
    assert sndr_db(capture, SIGNAL) == pytest.approx(10 * math.log10(0.5 / 0.01**2), abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_every_spur_is_summed_in_either_order(first, second):
    capture = tone(SIGNAL, 1.0) + tone(301, first) + tone(1500, second)
    expected = 10 * math.log10(1.0 / (first**2 + second**2))
    assert sndr_db(capture, SIGNAL) == pytest.approx(expected, abs=1e-9)


def test_ideal_quantizer_of_full_scale_sine():
    codes = ideal_quantizer(coherent_sine())
    result = sndr_db(codes, SIGNAL)
    assert result == pytest.approx(25.6, abs=0.05)

    # least-squares fit of the coherent tone, independent of the FFT
    index = np.arange(N)
    basis = np.stack([np.sin(2 * np.pi * SIGNAL * index / N), np.cos(2 * np.pi * SIGNAL * index / N)], axis=1)
    centred = codes - codes.mean()
    fit = basis @ np.linalg.lstsq(basis, centred, rcond=None)[0]
    expected = 10 * math.log10(np.sum(fit**2) / np.sum((centred - fit) ** 2))
    assert result == pytest.approx(expected, abs=1e-9)


# COHERENT SINE
def test_coherent_sine_has_its_amplitude_in_its_bin():
    sine = coherent_sine()
    assert len(sine) == N
    assert np.max(np.abs(sine)) == pytest.approx(0.4, abs=1e-6)
    assert np.max(np.abs(sine)) < 0.4
    spectrum = np.abs(np.fft.rfft(sine))
    assert int(np.argmax(spectrum)) == SIGNAL
    assert spectrum[SIGNAL] == pytest.approx(0.4 * N / 2, rel=1e-9)


def test_coherent_sine_misses_the_zero_crossings():
    sine = coherent_sine(samples=64, cycles=7)
    assert np.min(np.abs(sine)) > 0.4 * math.sin(math.pi / 64) * 0.999


def test_coherent_sine_phase_and_amplitude():
    sine = coherent_sine(samples=64, cycles=7, amplitude=0.2, phase=0.0)
    assert sine[0] == 0.0
    assert sine[1] == pytest.approx(0.2 * math.sin(2 * math.pi * 7 / 64))


@pytest.mark.parametrize("arguments", [
    {"samples": 100}, {"samples": 32}, {"cycles": 2048}, {"cycles": 0}, {"cycles": 1024},
    {"amplitude": 0.0}, {"amplitude": float("nan")}, {"phase": float("inf")}, {"cycles": 2015.0},
])
def test_coherent_sine_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        coherent_sine(**arguments)


# GARBLED CAPTURES
@pytest.mark.parametrize("capture", [
    [], None, list(range(63)), list(range(100)), [[1, 2]] * 64, ["a"] * 64,
    [1.0] * 63 + [float("nan")], [1.0] * 63 + [float("inf")], [7] * 64,
])
def test_garbled_capture_is_refused(capture):
    with pytest.raises(ValueError):
        sndr_db(capture, 5)


@pytest.mark.parametrize("signal_bin", [0, N // 2, N // 2 + 1, -SIGNAL, 2015.0, True, None])
def test_signal_bin_out_of_range_is_refused(signal_bin):
    with pytest.raises(ValueError):
        sndr_db(tone(SIGNAL, 1.0) + tone(301, 0.01), signal_bin)
