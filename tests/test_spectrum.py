# ---------------------------------------------------------------
# test_spectrum.py   known answers for the coherent FFT figures
# ---------------------------------------------------------------
import math

import numpy as np
import pytest

from thurs.residue import LSB_V, MeasurementError
from thurs.spectrum import coherent_spectrum, folded_bin, power_spectrum_dbfs

FS = 40e6
POINTS = 4096
CARRIER = 401
AMPLITUDE = 0.4 * 10 ** (-0.5 / 20)


def fin(carrier=CARRIER, points=POINTS):
    return carrier * FS / points


def sine(amplitude=AMPLITUDE, carrier=CARRIER, points=POINTS, phase=0.37):
    index = np.arange(points)
    return amplitude * np.sin(2 * np.pi * carrier * index / points + phase)


def words(volts):
    return (np.floor(volts / LSB_V) + 512).astype(int)


def nyquist_tone(rms, points=POINTS):
    return rms * (-1.0) ** np.arange(points)


def dbc(amplitude, carrier_amplitude=AMPLITUDE):
    return 20 * math.log10(amplitude / carrier_amplitude)


# Ideal converter
def test_ideal_ten_bit_sndr():
    # 6.02 N + 1.76 dB at full scale, less 0.5 dB of back-off
    result = coherent_spectrum(words(sine()), FS, fin())
    assert result.sndr_db == pytest.approx(61.46, abs=0.05)
    assert result.signal_dbfs == pytest.approx(-0.5, abs=0.002)
    assert result.signal_bin == CARRIER
    assert result.points == POINTS
    assert result.sfdr_dbc > 75


@pytest.mark.parametrize("phase", [0.0, 1.1, 2.5])
def test_ideal_sndr_holds_at_any_phase(phase):
    assert coherent_spectrum(words(sine(phase=phase)), FS, fin()).sndr_db == pytest.approx(61.46, abs=0.05)


def test_amplitude_factor_of_two_is_seen():
    full = coherent_spectrum(words(sine()), FS, fin())
    half = coherent_spectrum(words(sine(AMPLITUDE / 2)), FS, fin())
    assert full.signal_dbfs - half.signal_dbfs == pytest.approx(6.02, abs=0.01)
    assert half.signal_dbfs == pytest.approx(-6.52, abs=0.01)
    assert full.signal_amplitude == pytest.approx(AMPLITUDE, rel=2e-4)
    assert half.signal_amplitude == pytest.approx(AMPLITUDE / 2, rel=4e-4)


def test_volts_record_reads_exact_amplitude():
    result = coherent_spectrum(sine(), FS, fin(), volts=True)
    assert result.signal_amplitude == pytest.approx(AMPLITUDE, rel=1e-12)
    assert result.signal_rms == pytest.approx(AMPLITUDE / math.sqrt(2), rel=1e-12)
    assert result.sndr_db > 200


def test_full_scale_sine_reads_zero_dbfs_at_its_bin():
    frequencies, dbfs = power_spectrum_dbfs(sine(amplitude=0.4), FS, volts=True)
    assert len(frequencies) == len(dbfs) == POINTS // 2 + 1
    assert frequencies[CARRIER] == pytest.approx(fin())
    assert dbfs[CARRIER] == pytest.approx(0.0, abs=0.05)
    assert np.argmax(dbfs) == CARRIER


# Tones at the band edges
def test_nyquist_tone_reads_its_rms_in_volts():
    result = coherent_spectrum(sine() + nyquist_tone(0.25e-3), FS, fin(), volts=True)
    assert result.nyquist.bin == POINTS // 2
    assert result.nyquist.rms == pytest.approx(250e-6, rel=1e-9)
    assert result.nyquist.level_dbc == pytest.approx(dbc(0.25e-3 * math.sqrt(2)), abs=1e-6)
    assert result.spur_bin == POINTS // 2
    assert result.sfdr_dbc == pytest.approx(-result.nyquist.level_dbc, abs=1e-9)


def test_nyquist_tone_reads_its_rms_in_words():
    points, carrier = 65536, 4001
    record = words(sine(carrier=carrier, points=points) + nyquist_tone(0.25e-3, points))
    result = coherent_spectrum(record, FS, fin(carrier, points))
    assert result.nyquist.rms == pytest.approx(250e-6, rel=0.01)


def test_image_tone_is_kept_at_its_level():
    image = POINTS // 2 - CARRIER
    record = sine() + sine(1e-3, carrier=image, phase=0.8)
    result = coherent_spectrum(record, FS, fin(), volts=True)
    assert result.image.bin == image
    assert result.image.rms == pytest.approx(1e-3 / math.sqrt(2), rel=1e-9)
    assert result.image.level_dbc == pytest.approx(dbc(1e-3), abs=1e-6)
    assert result.sfdr_dbc == pytest.approx(-dbc(1e-3), abs=1e-6)
    assert result.sndr_db == pytest.approx(-dbc(1e-3), abs=1e-6)


def test_tone_one_bin_from_dc_is_kept():
    record = sine() + sine(0.5e-3, carrier=1, phase=0.2) + 0.01
    result = coherent_spectrum(record, FS, fin(), volts=True)
    assert result.spur_bin == 1
    assert result.sfdr_dbc == pytest.approx(-dbc(0.5e-3), abs=1e-6)
    assert result.noise_rms == pytest.approx(0.5e-3 / math.sqrt(2), rel=1e-9)
    assert result.sndr_db == pytest.approx(-dbc(0.5e-3), abs=1e-6)


def test_dc_alone_is_left_out():
    result = coherent_spectrum(sine() + 0.05, FS, fin(), volts=True)
    assert result.sndr_db > 200


# Interleaved paths
def test_path_gain_mismatch_lands_at_the_image():
    # paths at 1 and 0.99 leave (1 - 0.99) / (1 + 0.99) of the tone at fs/2 - fin
    record = sine() * np.where(np.arange(POINTS) % 2, 0.99, 1.0)
    result = coherent_spectrum(record, FS, fin(), volts=True)
    assert result.image.level_dbc == pytest.approx(20 * math.log10(0.01 / 1.99), abs=1e-6)
    assert result.spur_bin == POINTS // 2 - CARRIER


def test_path_sign_swap_fails():
    record = sine() * np.where(np.arange(POINTS) % 2, -1.0, 1.0)
    with pytest.raises(MeasurementError, match="largest line"):
        coherent_spectrum(record, FS, fin(), volts=True)
    with pytest.raises(MeasurementError, match="largest line"):
        coherent_spectrum(words(record), FS, fin())


# Harmonics and noise
def test_harmonics_fold_into_the_first_zone():
    carrier = 1001
    levels = {2: -70.0, 3: -64.0, 4: -80.0, 5: -75.0}
    record = sine(carrier=carrier)
    for order, level in levels.items():
        amplitude = AMPLITUDE * 10 ** (level / 20)
        record = record + sine(amplitude, carrier=order * carrier % POINTS, phase=0.1 * order)
    result = coherent_spectrum(record, FS, fin(carrier), volts=True)
    assert [result.harmonics[order].bin for order in levels] == [2002, 1093, 92, 909]
    for order, level in levels.items():
        assert result.harmonics[order].level_dbc == pytest.approx(level, abs=1e-6)
    assert result.sfdr_dbc == pytest.approx(64.0, abs=1e-6)
    assert result.noise_rms == pytest.approx(0, abs=1e-12)
    total = sum(10 ** (level / 10) for level in levels.values())
    assert result.sndr_db == pytest.approx(-10 * math.log10(total), abs=1e-6)


def test_noise_leaves_out_the_named_tones():
    record = (sine() + nyquist_tone(0.2e-3) + sine(0.3e-3, carrier=2 * CARRIER)
              + sine(2e-3, carrier=300, phase=1.3))
    result = coherent_spectrum(record, FS, fin(), volts=True)
    assert result.noise_rms == pytest.approx(2e-3 / math.sqrt(2), rel=1e-9)
    assert result.noise_dbc == pytest.approx(dbc(2e-3), abs=1e-6)
    assert result.harmonics[2].rms == pytest.approx(0.3e-3 / math.sqrt(2), rel=1e-9)
    expected = (2e-3 ** 2 + 0.3e-3 ** 2) / 2 + 0.2e-3 ** 2
    assert result.sndr_db == pytest.approx(10 * math.log10(AMPLITUDE ** 2 / 2 / expected), abs=1e-6)


def test_folded_bin():
    assert folded_bin(3003, 4096) == 1093
    assert folded_bin(2048, 4096) == 2048
    assert folded_bin(4097, 4096) == 1


# Coherence
def test_tone_off_its_bin_fails():
    with pytest.raises(MeasurementError, match="largest line"):
        coherent_spectrum(sine(carrier=403), FS, fin(), volts=True)


@pytest.mark.parametrize("offset", [0.3, 0.01, -0.003])
def test_leaking_tone_fails(offset):
    record = words(sine(carrier=CARRIER + offset))
    with pytest.raises(MeasurementError, match="not coherent"):
        coherent_spectrum(record, FS, fin())


@pytest.mark.parametrize("amplitude_db", [-0.5, -6.0, -20.0, -40.0, -55.0])
def test_quantised_coherent_tone_passes_the_leakage_check(amplitude_db):
    for phase in np.linspace(0.0, 3.0, 7):
        record = words(sine(0.4 * 10 ** (amplitude_db / 20), carrier=27, points=64, phase=phase))
        assert coherent_spectrum(record, FS, fin(27, 64)).signal_bin == 27


def test_fin_off_an_integer_bin_fails():
    with pytest.raises(MeasurementError, match="integer bin"):
        coherent_spectrum(words(sine()), FS, fin() + 0.3 * FS / POINTS)


def test_bin_sharing_a_factor_with_the_record_fails():
    with pytest.raises(MeasurementError, match="coprime"):
        coherent_spectrum(words(sine(carrier=400)), FS, fin(400))


@pytest.mark.parametrize("frequency", [0.0, FS / 2, 0.6 * FS, math.nan, "1e6", None])
def test_bad_fin_fails(frequency):
    with pytest.raises(MeasurementError):
        coherent_spectrum(words(sine()), FS, frequency)


# Missing or garbled records
@pytest.mark.parametrize("record", [[], None, "512", [[512] * 64] * 2, np.zeros(32, dtype=int),
                                    np.full(3000, 512), ["512"] * 64, [512] * 63 + [None],
                                    np.full(64, True)])
def test_garbled_record_fails(record):
    with pytest.raises(MeasurementError):
        coherent_spectrum(record, FS, fin(1, 64))


def test_bad_words_fail():
    for value in (512.5, 1024, -1):
        record = words(sine()).astype(float)
        record[100] = value
        with pytest.raises(MeasurementError, match="codes"):
            coherent_spectrum(record, FS, fin())


def test_non_finite_values_fail():
    for value in (math.nan, math.inf):
        record = sine()
        record[7] = value
        with pytest.raises(MeasurementError, match="non-finite"):
            coherent_spectrum(record, FS, fin(), volts=True)


def test_bad_lsb_fails():
    for lsb in (0.0, -LSB_V, math.nan):
        with pytest.raises(MeasurementError):
            coherent_spectrum(words(sine()), FS, fin(), lsb_v=lsb)
