import json
import math

import numpy as np
import pytest

from rapello import figures, records

CARRIER = 3e9


def uniform_time(stop, step=2e-12):
    return np.arange(0.0, stop + step / 2, step)


def two_port(touchstone, name, s21_db, s11=0.1, s12=0.001):
    frequency = np.linspace(0.1e9, 12e9, 239)
    ones = np.ones_like(frequency)
    return touchstone(name, frequency, s11 * ones, 10 ** (s21_db / 20) * ones, s12 * ones, 0.2 * ones)


def test_s_parameters_take_the_worse_test_state(touchstone, tmp_path):
    two_port(touchstone, "sp_low", -1.0)
    two_port(touchstone, "sp_off", 11.0, s11=0.1)
    two_port(touchstone, "sp_on", 10.7, s11=0.2)
    values = figures.s_parameters(tmp_path)
    assert values["s21_db"] == pytest.approx(11.0, abs=1e-6)
    assert values["test_shift_db"] == pytest.approx(0.3, abs=1e-6)
    assert values["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-6)


def test_s_parameters_in_the_other_order(touchstone, tmp_path):
    two_port(touchstone, "sp_low", -1.0)
    two_port(touchstone, "sp_off", 10.7, s11=0.2, s12=0.01)
    two_port(touchstone, "sp_on", 11.0, s11=0.1)
    values = figures.s_parameters(tmp_path)
    assert values["test_shift_db"] == pytest.approx(0.3, abs=1e-6)
    assert values["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-6)
    off_only = (1 - 0.2 ** 2 - 0.2 ** 2 + abs(0.2 * 0.2 - 0.01 * 10 ** (10.7 / 20)) ** 2) / (2 * 0.01 * 10 ** (10.7 / 20))
    assert values["k_min"] == pytest.approx(off_only, rel=1e-6)


def test_sizing_comparison_needs_its_estimate(touchstone, tmp_path):
    two_port(touchstone, "sp_low", -1.0)
    two_port(touchstone, "sp_off", 11.0)
    two_port(touchstone, "sp_on", 11.0)
    with pytest.raises(FileNotFoundError):
        figures.s_parameters(tmp_path, "tt", tmp_path / "missing.json")

    estimate = tmp_path / "estimate.json"
    estimate.write_text(json.dumps({"s21_db": 11.4, "zin_real": 50.0, "zin_imag": 0.0}))
    values = figures.s_parameters(tmp_path, "tt", estimate)
    assert values["sizing_error_db"] == pytest.approx(0.4, abs=1e-6)
    zin = 50 * (1 + 0.1) / (1 - 0.1)
    assert values["zin_error_ohm"] == pytest.approx(zin - 50, abs=1e-6)


def test_low_gain_step_match_and_stability(touchstone, tmp_path):
    two_port(touchstone, "sp_off", 11.0, s11=0.1)
    two_port(touchstone, "sp_on", 11.0, s11=0.1)
    two_port(touchstone, "sp_low", -1.5, s11=0.3, s12=0.01)
    values = figures.s_parameters(tmp_path)
    assert values["gain_step_db"] == pytest.approx(12.5, abs=1e-6)
    assert values["low_s21_db"] == pytest.approx(-1.5, abs=1e-6)
    assert values["low_s11_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    s21 = 10 ** (-1.5 / 20)
    delta = abs(0.3 * 0.2 - 0.01 * s21)
    assert values["low_delta_max"] == pytest.approx(delta, rel=1e-6)
    assert values["low_k_min"] == pytest.approx((1 - 0.3 ** 2 - 0.2 ** 2 + delta ** 2) / (2 * 0.01 * s21), rel=1e-6)


def test_s_parameters_need_the_low_gain_run(touchstone, tmp_path):
    two_port(touchstone, "sp_off", 11.0)
    two_port(touchstone, "sp_on", 11.0)
    with pytest.raises(FileNotFoundError):
        figures.s_parameters(tmp_path)


def mode_run(wrdata, tmp_path, m1_tail=0.0, gate_tau=70e-9, stop=4.5e-6, fall=2.5e-6):
    """gain_low up at 0.5 us and down at fall; M1 steps 1% in low gain and recovers with a 100 ns tail of
    m1_tail, cas_gate bumps by 2 mV, and the switched gates move with gate_tau to and from 0.88 V."""
    time = np.arange(0.0, stop + 0.5e-9, 1e-9)
    rise = 0.5e-6
    low = (time >= rise) & (time < fall)
    control = np.where(low, 1.2, 0.0)
    since = np.where(time >= fall, time - fall, np.where(time >= rise, time - rise, 0.0))
    m1 = np.where(low, 5.05e-3, 5.0e-3) + m1_tail * np.exp(-since / 100e-9) * (time >= rise)
    cas_gate = 0.88 - 2e-3 * np.exp(-since / 50e-9) * (time >= rise)
    rising = 0.88 * (1 - np.exp(-since / gate_tau))
    falling = 0.88 * np.exp(-since / gate_tau)
    gain_gate = np.where(time < rise, 0.88, np.where(low, falling, rising))
    dump_gate = np.where(time < rise, 0.0, np.where(low, rising, falling))
    columns = []
    for wave in (m1, cas_gate, gain_gate, dump_gate, control):
        columns += [time, wave]
    wrdata("mode_change.dat", *columns)


def test_mode_change_settling(wrdata, tmp_path):
    mode_run(wrdata, tmp_path)
    values = figures.mode_change(tmp_path)
    # the gates reach 1% of 0.88 V after ln(100) time constants
    assert values["to_low_settle_us"] == pytest.approx(math.log(100) * 0.07, abs=0.002)
    assert values["to_normal_settle_us"] == pytest.approx(math.log(100) * 0.07, abs=0.002)
    assert values["cas_gate_excursion_mv"] == pytest.approx(2.0, abs=0.01)
    assert values["m1_shift_pct"] == pytest.approx(1.0, abs=1e-6)


def test_mode_change_m1_tail(wrdata, tmp_path):
    # a 0.5 mA tail on 5 mA is inside 1% after 100 ns ln(10)
    mode_run(wrdata, tmp_path, m1_tail=0.5e-3)
    values = figures.mode_change(tmp_path)
    assert values["to_normal_m1_settle_us"] == pytest.approx(0.1 * math.log(10), abs=0.002)


def test_mode_change_unsettled_state_reads_its_length(wrdata, tmp_path):
    mode_run(wrdata, tmp_path, gate_tau=600e-9)
    values = figures.mode_change(tmp_path)
    assert values["to_low_settle_us"] > 1.0
    assert values["settle_us"] > 1.0


def test_mode_change_needs_both_toggles_and_long_states(wrdata, tmp_path):
    mode_run(wrdata, tmp_path, stop=2.4e-6)
    with pytest.raises(ValueError):
        figures.mode_change(tmp_path)
    mode_run(wrdata, tmp_path, fall=1.5e-6)
    with pytest.raises(ValueError):
        figures.mode_change(tmp_path)


def tone(time, amplitude, start, phase=0.0, frequency=CARRIER):
    """A sine from start, zero before it, as ngspice's sin source with a delay gives."""
    return np.where(time > start, amplitude * np.sin(2 * np.pi * frequency * (time - start) + phase), 0.0)


def test_transient_gain_is_transducer_gain(wrdata, tmp_path):
    time = uniform_time(15.4e-9, 4e-12)
    source = tone(time, 0.02, 2e-9)
    output = tone(time, 0.1, 2e-9, 1.0)
    wrdata("tran.dat", time, output, time, source)
    assert figures.transient_gain(tmp_path)["gain_db"] == pytest.approx(20.0, abs=0.01)

    # columns swapped: 0.02 V delivered from 0.05 V available
    wrdata("tran.dat", time, source, time, output)
    assert figures.transient_gain(tmp_path)["gain_db"] == pytest.approx(20 * math.log10(0.4), abs=0.01)


def test_transient_gain_skips_the_settling(wrdata, tmp_path):
    # twice the amplitude for the first 20 periods after the tone starts: not read
    time = uniform_time(15.4e-9, 4e-12)
    source = tone(time, 0.02, 2e-9)
    settling = np.where(time < 2e-9 + 20 / CARRIER, 2.0, 1.0)
    wrdata("tran.dat", time, settling * tone(time, 0.1, 2e-9), time, source)
    assert figures.transient_gain(tmp_path)["gain_db"] == pytest.approx(20.0, abs=0.01)


def test_transient_gain_needs_its_read_window(wrdata, garble, tmp_path):
    # the run stops before 40 periods after the tone starts
    time = uniform_time(14e-9, 4e-12)
    wrdata("tran.dat", time, tone(time, 0.1, 2e-9), time, tone(time, 0.02, 2e-9))
    with pytest.raises(ValueError):
        figures.transient_gain(tmp_path)

    time = uniform_time(15.4e-9, 4e-12)
    path = wrdata("tran.dat", time, tone(time, 0.1, 2e-9), time, tone(time, 0.02, 2e-9))
    garble(path, 2000, lambda line: line.replace("e", "x", 1))
    with pytest.raises(ValueError):
        figures.transient_gain(tmp_path)

    path.unlink()
    with pytest.raises(FileNotFoundError):
        figures.transient_gain(tmp_path)


def detector_file(wrdata, name, start, level, stop=54e-9):
    time = uniform_time(stop, 10e-12)
    det_out = np.where(time > start, level, 0.1)
    drain = tone(time, 0.2, start)
    wrdata(name, time, det_out, time, drain, time, 0.85 * drain, time, tone(time, 0.02, start))


def test_detector_rise_and_its_sign(wrdata, tmp_path):
    detector_file(wrdata, "detector_low.dat", 2e-9, 0.15)
    detector_file(wrdata, "detector_high.dat", 2e-9, 0.40)
    values = figures.detector_rise(tmp_path)
    assert values["rise_mv"] == pytest.approx(250.0, abs=0.5)
    assert values["det_low_50ns_mv"] == pytest.approx(150.0, abs=0.5)
    assert values["det_high_50ns_mv"] == pytest.approx(400.0, abs=0.5)
    assert values["gate_ratio"] == pytest.approx(0.85, abs=0.005)

    detector_file(wrdata, "detector_low.dat", 2e-9, 0.40)
    detector_file(wrdata, "detector_high.dat", 2e-9, 0.15)
    assert figures.detector_rise(tmp_path)["rise_mv"] == pytest.approx(-250.0, abs=0.5)


def test_detector_reads_50_ns_after_the_tone(wrdata, tmp_path):
    # det_out steps from 0.15 to 0.3 V 45 ns after the tone starts: the 50 ns reading sees the step
    for name, start in (("detector_low.dat", 2e-9), ("detector_high.dat", 2e-9)):
        time = uniform_time(54e-9, 10e-12)
        det_out = np.where(time > start + 45e-9, 0.3, 0.15) if name == "detector_high.dat" else 0.15 + 0 * time
        drain = tone(time, 0.2, start)
        wrdata(name, time, det_out, time, drain, time, 0.85 * drain, time, tone(time, 0.02, start))
    assert figures.detector_rise(tmp_path)["rise_mv"] == pytest.approx(150.0, abs=0.5)


def test_detector_run_must_cover_its_reading(wrdata, tmp_path):
    detector_file(wrdata, "detector_low.dat", 2e-9, 0.15, stop=51e-9)
    detector_file(wrdata, "detector_high.dat", 2e-9, 0.40, stop=51e-9)
    with pytest.raises(ValueError):
        figures.detector_rise(tmp_path)


def test_settled_reading_of_the_record(wrdata, tmp_path):
    detector_file(wrdata, "detector_low.dat", 2e-9, 0.15, stop=504e-9)
    detector_file(wrdata, "detector_high.dat", 2e-9, 0.40, stop=504e-9)
    values = records.settled(tmp_path)
    assert values["rise_500ns_mv"] == pytest.approx(250.0, abs=0.5)
    assert values["gate_ratio"] == pytest.approx(0.85, abs=0.005)
    detector_file(wrdata, "detector_high.dat", 2e-9, 0.40, stop=54e-9)
    with pytest.raises(ValueError):
        records.settled(tmp_path)


def test_detector_runs_must_start_together(wrdata, tmp_path):
    detector_file(wrdata, "detector_low.dat", 2e-9, 0.15)
    detector_file(wrdata, "detector_high.dat", 3e-9, 0.40)
    with pytest.raises(ValueError):
        figures.detector_rise(tmp_path)


def test_detector_needs_both_runs(wrdata, tmp_path):
    detector_file(wrdata, "detector_low.dat", 2e-9, 0.15)
    with pytest.raises(FileNotFoundError):
        figures.detector_rise(tmp_path)


def two_tones(wrdata, emf, gain, cubic, tones=(2.98e9, 3.02e9), stop=61e-9):
    """iip3.dat of a memoryless cubic, output = gain d + cubic d^3, driven by d = emf / 2 a tone."""
    time = uniform_time(stop, 4e-12)
    source = emf * sum(np.sin(2 * np.pi * frequency * time) for frequency in tones)
    drive = source / 2
    return wrdata("iip3.dat", time, gain * drive + cubic * drive ** 3, time, source)


def cubic_intercept_dbm(gain, cubic):
    """Available power of a tone at the input intercept of the cubic: 3/4 |cubic| d^3 = gain d."""
    drive = math.sqrt(4 * gain / (3 * abs(cubic)))
    return 10 * math.log10(drive ** 2 / (2 * 50) / 1e-3)


def test_intercept_of_a_cubic(wrdata, tmp_path):
    gain, cubic = 4.0, -40.0
    two_tones(wrdata, 0.02, gain, cubic)
    values = figures.intercept(tmp_path)
    assert values["iip3_dbm"] == pytest.approx(cubic_intercept_dbm(gain, cubic), abs=0.05)
    assert values["tone_dbm"] == pytest.approx(-30.0, abs=0.01)

    # a quarter of the cubic puts the intercept 6 dB higher, at any level in the cubic's range
    two_tones(wrdata, 0.035566, gain, cubic / 4)
    assert figures.intercept(tmp_path)["iip3_dbm"] == pytest.approx(cubic_intercept_dbm(gain, cubic) + 6.02, abs=0.05)


def test_intercept_skips_the_settling(wrdata, tmp_path):
    # ten times the cubic over the first 10 ns: not read
    path = two_tones(wrdata, 0.02, 4.0, -40.0)
    data = np.loadtxt(path)
    time, source = data[:, 0], data[:, 3]
    drive = source / 2
    cubic = np.where(time < 10e-9, -400.0, -40.0)
    wrdata("iip3.dat", time, 4.0 * drive + cubic * drive ** 3, time, source)
    assert figures.intercept(tmp_path)["iip3_dbm"] == pytest.approx(cubic_intercept_dbm(4.0, -40.0), abs=0.05)


def test_intercept_tones_must_fit_the_window(wrdata, tmp_path):
    two_tones(wrdata, 0.02, 4.0, -40.0)
    with pytest.raises(ValueError):
        figures.intercept(tmp_path, tones=(2.99e9, 3.015e9))


def test_intercept_needs_its_file_and_window(wrdata, garble, tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.intercept(tmp_path)

    # 50 ns are on file, but the window ends 60 ns after the tones start
    two_tones(wrdata, 0.02, 4.0, -40.0, stop=55e-9)
    with pytest.raises(ValueError):
        figures.intercept(tmp_path)

    path = two_tones(wrdata, 0.02, 4.0, -40.0)
    garble(path, 100, lambda line: line[:20])
    with pytest.raises(ValueError):
        figures.intercept(tmp_path)
