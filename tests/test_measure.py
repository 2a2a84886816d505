import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402


# settling

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 20001)
    signal = 1e-3 * (1 - np.exp(-time / 1e-6))
    # within 2% after ln(50) time constants
    assert measure.settle_time(time, signal, 0, final=1e-3) == pytest.approx(1e-6 * math.log(50), rel=1e-3)


def test_settle_time_counts_from_start():
    time = np.linspace(0, 10e-6, 20001)
    signal = np.where(time < 3e-6, 0.0, 1.0)
    assert measure.settle_time(time, signal, 1e-6) == pytest.approx(2e-6, abs=1e-9)


def test_settle_time_sees_a_late_excursion_of_either_sign():
    time = np.linspace(0, 10e-6, 10001)
    for sign in (1, -1):
        signal = np.ones_like(time)
        signal[(time > 6e-6) & (time < 6.5e-6)] = 1 + sign * 0.1
        assert measure.settle_time(time, signal, 0) == pytest.approx(6.5e-6, abs=2e-9)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 0, final=5)


def test_settle_time_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([], [], 0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0, 1, 2], [1, float("nan"), 1], 0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0, 1, 2], [1, 1], 0)


def test_code_final_time_and_code():
    time = np.arange(0, 10, 1.0)
    bit0 = np.array([0, 1.8, 1.8, 0, 0, 0, 1.8, 1.8, 1.8, 1.8])
    bit1 = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8])
    assert measure.code_final_time(time, [bit0, bit1], 0.5, 0.9) == pytest.approx(5.5)
    assert measure.code_at_end([bit0, bit1], 0.9) == 3
    assert measure.code_at_end([bit1, bit0], 0.9) == 3
    assert measure.code_at_end([bit0, 0 * bit0], 0.9) == 1


def test_code_at_end_fails_on_a_middle_level():
    with pytest.raises(measure.MeasureError):
        measure.code_at_end([np.array([0.0, 0.85])], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.code_at_end([], 0.9)


# band figures

def test_band_extreme_picks_the_worst_inside_the_band_in_either_order():
    frequency = np.linspace(1e9, 5e9, 41)
    rising = np.linspace(0, 40, 41)
    assert measure.band_extreme(frequency, rising, 3.2e9, 4.2e9, "min") == pytest.approx(22)
    assert measure.band_extreme(frequency, rising, 3.2e9, 4.2e9, "max") == pytest.approx(32)
    falling = rising[::-1]
    assert measure.band_extreme(frequency, falling, 3.2e9, 4.2e9, "min") == pytest.approx(8)
    assert measure.band_extreme(frequency, falling, 3.2e9, 4.2e9, "max") == pytest.approx(18)


def test_band_extreme_fails_outside_the_sweep():
    frequency = np.linspace(1e9, 4e9, 31)
    with pytest.raises(measure.MeasureError):
        measure.band_extreme(frequency, frequency, 3.2e9, 4.2e9, "min")
    with pytest.raises(measure.MeasureError):
        measure.band_extreme(frequency, frequency[:-1], 1e9, 2e9, "min")
    with pytest.raises(measure.MeasureError):
        measure.band_extreme(frequency, frequency, 1e9, 2e9, "least")


def test_mu_of_a_matched_attenuator_and_of_an_active_two_port():
    # a matched 6 dB pad: S11 = S22 = 0, S21 = S12 = 0.5, mu = 1 / 0.25
    assert measure.mu_edwards_sinsky([0], [0.5], [0.5], [0])[0] == pytest.approx(4.0)
    # a unilateral amplifier: mu = 1 / |S22|, whatever S11 and S21
    assert measure.mu_edwards_sinsky([0.3], [0], [4], [0.5])[0] == pytest.approx(2.0)
    # an output reflection above 1 is unstable
    assert measure.mu_edwards_sinsky([0.3], [0], [4], [1.2])[0] < 1


def test_mu_rejects_unequal_lengths_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.mu_edwards_sinsky([0, 0], [0.5], [0.5], [0])
    with pytest.raises(measure.MeasureError):
        measure.mu_edwards_sinsky([float("nan")], [0.5], [0.5], [0])


def test_worst_in_both_orders():
    assert measure.worst([3.0, 1.0, 2.0], "min") == 1.0
    assert measure.worst([1.0, 3.0, 2.0], "min") == 1.0
    assert measure.worst([3.0, 1.0], "max") == 3.0
    assert measure.worst([1.0, 3.0], "max") == 3.0
    with pytest.raises(measure.MeasureError):
        measure.worst([], "min")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "max")


# tones and gain

def test_tone_amplitude_on_an_uneven_grid_with_an_offset():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0, 5e-9], rng.uniform(0, 5e-9, 4000)]))
    signal = 0.9 + 0.012 * np.sin(2 * np.pi * 3.7e9 * time + 0.4) + 0.003 * np.sin(2 * np.pi * 7.4e9 * time)
    assert measure.tone_amplitude(time, signal, 3.7e9, 0, 5e-9) == pytest.approx(0.012, rel=2e-3)


def test_tone_amplitude_needs_periods_and_a_window_inside():
    time = np.linspace(0, 1e-9, 1000)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, np.sin(time), 3.7e9, 0, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, np.sin(time), 3.7e9, 0, 2e-9)


def test_transducer_gain():
    # a matched through: the load sees half the source's voltage, 0 dB
    assert measure.transducer_gain_db(1.0, 0.5) == pytest.approx(0.0, abs=1e-12)
    # twice the voltage is +6 dB, not +3 dB, and a loss is negative
    assert measure.transducer_gain_db(1.0, 1.0) == pytest.approx(6.0206, abs=1e-3)
    assert measure.transducer_gain_db(1.0, 0.25) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.transducer_gain_db(0.0, 1.0)


# noise and gm

def test_noise_figure_when_the_circuit_adds_as_much_as_the_source():
    source = math.sqrt(4 * measure.BOLTZMANN * measure.T0 * 50)
    assert measure.noise_figure_db(source) == pytest.approx(3.0103, abs=1e-3)
    assert measure.noise_figure_db(0.0) == 0.0
    # three times the source's power is 6 dB, and the source resistance counts
    assert measure.noise_figure_db(source * math.sqrt(3)) == pytest.approx(6.0206, abs=1e-3)
    assert measure.noise_figure_db(source, 100.0) == pytest.approx(10 * math.log10(1.5), abs=1e-6)


def test_noise_figure_rejects_missing_parts():
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(float("nan"))
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(-1e-9)
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(1e-9, 0.0)


def test_gm_error_sign_and_size():
    assert measure.gm_error_pct(22e-3) == pytest.approx(10.0)
    assert measure.gm_error_pct(18e-3) == pytest.approx(-10.0)
    with pytest.raises(measure.MeasureError):
        measure.gm_error_pct(-1e-3)


def test_average_of_a_ramp_over_a_window():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert measure.average(time, time, 1.0, 3.0) == pytest.approx(2.0)
    assert measure.average(time, 2 * time + 1, 0.5, 3.5) == pytest.approx(5.0)
    with pytest.raises(measure.MeasureError):
        measure.average(time, time, 3.0, 1.0)


def test_read_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 5\n1 2 1 6\n2 3 2 7\n")
    columns = measure.read_columns(path, ["a", "b"])
    assert list(columns["b"]) == [5, 6, 7]
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["a"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "missing.txt", ["a"])
    (tmp_path / "bad.txt").write_text("0 1\nx y\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "bad.txt", ["a"])


def test_read_complex_columns(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text("1e9 0.5 -0.5 1e9 2 0\n2e9 0.1 0.2 2e9 3 1\n")
    columns = measure.read_complex_columns(path, ["s11", "s21"])
    assert columns["s11"][0] == 0.5 - 0.5j
    assert columns["s21"][1] == 3 + 1j
    with pytest.raises(measure.MeasureError):
        measure.read_complex_columns(path, ["s11"])


SUMMARY = """onoise.m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8 = 3e-09
onoise.m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8.id = 2.9e-09
onoise.m.xdut.xcore.xgain.xm3.msky130_fd_pr__nfet_01v8 = 1e-09
onoise_r.xdut.xl2.r1 = 2e-09
onoise_r.xdut.xl2.r1_thermal = 2e-09
onoise_r.xdut.xl2.r1_1overf = 0.0
onoise_rref = 1e-09
onoise_spectrum = {spectrum}
"""


def test_noise_shares_count_each_device_once():
    groups = {"pair": r"xpair\.xm[12]\.", "tanks": r"\.xl[24]\.r1$", "later": r"xgain\."}
    shares = measure.noise_shares(SUMMARY.format(spectrum=math.sqrt(15) * 1e-9), groups)
    assert shares == pytest.approx({"pair": 60.0, "tanks": 800 / 30, "later": 100 / 15, "rest": 100 / 15})


def test_noise_shares_fail_when_parts_do_not_add_up_or_are_missing():
    with pytest.raises(measure.MeasureError):
        measure.noise_shares(SUMMARY.format(spectrum=2e-9), {"pair": "xpair"})
    with pytest.raises(measure.MeasureError):
        measure.noise_shares("onoise_spectrum = 1e-9\n", {"pair": "xpair"})
    with pytest.raises(measure.MeasureError):
        measure.noise_shares(SUMMARY.replace("onoise_spectrum", "total"), {"pair": "xpair"})


def test_noise_shares_fail_on_a_group_that_matches_no_device():
    # the extracted core is flat and renumbered, so the schematic's group names find nothing there
    flat = SUMMARY.replace("xcore.xpair.xm1.", "xcore.m7.").replace("xcore.xgain.xm3.", "xcore.m31.")
    groups = {"pair": r"xcore\.xpair\.xm[12]\.", "tanks": r"\.xl[24]\.r1$", "later": r"xcore\.x(gain|buffer)\."}
    with pytest.raises(measure.MeasureError, match="pair, later"):
        measure.noise_shares(flat.format(spectrum=math.sqrt(15) * 1e-9), groups)
    with pytest.raises(measure.MeasureError, match="later"):
        measure.noise_shares(SUMMARY.format(spectrum=math.sqrt(15) * 1e-9), {"pair": "xpair", "later": "xbuffer"})


def test_step_per_percent_of_either_sign():
    gm = np.array([9.0e-3, 10.0e-3, 11.0e-3])
    # 2 mV per 0.1 mS, i.e. 2 mV per 1% of 10 mS
    assert measure.step_per_percent(gm, -20.0 * (gm - 10e-3)) == pytest.approx(2e-3)
    assert measure.step_per_percent(gm[::-1], 20.0 * (gm[::-1] - 10e-3)) == pytest.approx(2e-3)
    with pytest.raises(measure.MeasureError):
        measure.step_per_percent([10e-3, 10e-3], [1e-3, 2e-3])
    with pytest.raises(measure.MeasureError):
        measure.step_per_percent([10e-3], [1e-3])


def test_nearest_ratio_in_both_orders():
    assert measure.nearest_ratio(1.0, -2.0, 4.0) == pytest.approx(0.5)
    assert measure.nearest_ratio(1.0, 4.0, -2.0) == pytest.approx(0.5)
    # half a step low rounds the wrong way: the upper neighbour is nearer
    assert measure.nearest_ratio(-1.5, -4.5, 1.0) == pytest.approx(1.5)
    assert measure.nearest_ratio(-1.5, 1.0, -4.5) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.nearest_ratio(1.0, 0.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.nearest_ratio(float("nan"), 1.0, 2.0)


# compression

def test_compression_point_between_levels_in_either_order():
    levels = np.array([-40.0, -30.0, -20.0, -16.0, -12.0])
    gains = np.array([17.0, 16.9, 16.5, 15.5, 12.0])
    # 0.5 dB down at -20 dBm and 1.5 dB down at -16 dBm: 1 dB down at -18 dBm
    assert measure.compression_point(levels, gains) == pytest.approx(-18.0)
    assert measure.compression_point(levels[::-1], gains[::-1]) == pytest.approx(-18.0)
    assert measure.compression_point(levels, gains, drop=3.0) == pytest.approx(-16.0 + 4 * 1.5 / 3.5)


def test_compression_point_takes_the_first_crossing():
    # the gain recovers above the first 1 dB drop, which still counts
    levels = [-40.0, -20.0, -10.0, -5.0]
    gains = [10.0, 8.0, 9.5, 7.0]
    assert measure.compression_point(levels, gains) == pytest.approx(-30.0)
    assert measure.compression_point(levels[::-1], gains[::-1]) == pytest.approx(-30.0)


def test_compression_point_fails_on_a_sweep_that_never_compresses():
    with pytest.raises(measure.MeasureError):
        measure.compression_point([-40.0, -20.0, -10.0], [17.0, 16.5, 16.2])
    with pytest.raises(measure.MeasureError):
        measure.compression_point([-40.0, -20.0, -10.0], [17.0, 17.5, 18.0])


def test_compression_point_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.compression_point([], [])
    with pytest.raises(measure.MeasureError):
        measure.compression_point([-40.0], [17.0])
    with pytest.raises(measure.MeasureError):
        measure.compression_point([-40.0, -20.0], [17.0])
    with pytest.raises(measure.MeasureError):
        measure.compression_point([-40.0, float("nan")], [17.0, 10.0])
    with pytest.raises(measure.MeasureError):
        measure.compression_point([-40.0, -20.0, -20.0], [17.0, 16.0, 10.0])
    with pytest.raises(measure.MeasureError):
        measure.compression_point([-40.0, -20.0], [17.0, 10.0], drop=0.0)


def test_balance_point_in_both_orders():
    codes = np.array([16.0, 8.0, 4.0, 6.0, 5.0])
    steps = -2e-3 * (codes - 5.25)
    assert measure.balance_point(codes, steps) == pytest.approx(5.25)
    assert measure.balance_point(codes[::-1], steps[::-1]) == pytest.approx(5.25)
    # a rising line crosses at the same place
    assert measure.balance_point(codes, -steps) == pytest.approx(5.25)


def test_balance_point_interpolates_between_the_trials_around_the_crossing():
    # not a fit: the far trial at 16 does not pull the crossing
    assert measure.balance_point([2.0, 3.0, 16.0], [1e-3, -3e-3, -100e-3]) == pytest.approx(2.25)


def test_balance_point_just_beyond_the_trials_at_either_end():
    # the trial at 8 was kept on -1 mV, so every step is negative
    assert measure.balance_point([16.0, 8.0, 12.0, 10.0, 9.0], [-45e-3, -1e-3, -24e-3, -12.6e-3, -7e-3]) == pytest.approx(7.833, abs=1e-3)
    # the same case mirrored, with every step positive and the crossing above the trials
    assert measure.balance_point([0.0, 8.0, 4.0, 6.0, 7.0], [45e-3, 1e-3, 24e-3, 12e-3, 7e-3]) == pytest.approx(8.1667, abs=1e-3)


def test_balance_point_fails_far_from_the_trials_or_on_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.balance_point([3.0, 4.0, 5.0], [1e-3, 1.5e-3, 2e-3])
    with pytest.raises(measure.MeasureError):
        measure.balance_point([3.0, 4.0, 5.0], [1e-3, -1e-3, 1e-3])
    with pytest.raises(measure.MeasureError):
        measure.balance_point([4.0, 4.0], [1e-3, -1e-3])
    with pytest.raises(measure.MeasureError):
        measure.balance_point([3.0, float("nan")], [1e-3, -1e-3])
    with pytest.raises(measure.MeasureError):
        measure.balance_point([3.0, 4.0], [1e-3])


def test_interpolate_code_inside_and_just_beyond():
    codes, values = [4, 5, 6], [19.0e-3, 20.0e-3, 22.0e-3]
    assert measure.interpolate_code(codes, values, 4.5) == pytest.approx(19.5e-3)
    assert measure.interpolate_code(codes[::-1], values[::-1], 5.25) == pytest.approx(20.5e-3)
    assert measure.interpolate_code(codes, values, 3.5) == pytest.approx(18.5e-3)
    assert measure.interpolate_code(codes, values, 7.0) == pytest.approx(24.0e-3)


def test_interpolate_code_fails_far_outside_or_on_garbled_codes():
    with pytest.raises(measure.MeasureError):
        measure.interpolate_code([4, 5, 6], [19e-3, 20e-3, 22e-3], 7.5)
    with pytest.raises(measure.MeasureError):
        measure.interpolate_code([4, 4, 6], [19e-3, 20e-3, 22e-3], 5.0)
    with pytest.raises(measure.MeasureError):
        measure.interpolate_code([4, 5, 6], [19e-3, 20e-3], 5.0)
    with pytest.raises(measure.MeasureError):
        measure.interpolate_code([4, 5, 6], [19e-3, 20e-3, 22e-3], float("nan"))
