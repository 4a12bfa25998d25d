import numpy as np
import pytest

from haiku_ladder import waveform


def write_table(path, time, values, header=" time v(out)"):
    rows = "\n".join(f" {t:.9e} {v:.9e}" for t, v in zip(time, values))
    path.write_text(header + "\n" + rows + "\n")
    return path


def test_reads_and_samples_a_ramp(tmp_path):
    time = np.linspace(0, 1e-3, 101)
    path = write_table(tmp_path / "out.txt", time, 2 * time)
    table = waveform.read_table(path)
    assert waveform.sample(table["time"], table["v(out)"], [0.25e-3])[0] == pytest.approx(0.5e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such"):
        waveform.read_table(tmp_path / "out.txt")


def test_truncated_last_line_fails(tmp_path):
    path = write_table(tmp_path / "out.txt", np.linspace(0, 1, 10), np.zeros(10))
    text = path.read_text()
    path.write_text(text[: text.rstrip().rfind(" ")])
    with pytest.raises(waveform.WaveformError, match="columns"):
        waveform.read_table(path)


def test_garbled_value_fails(tmp_path):
    path = write_table(tmp_path / "out.txt", np.linspace(0, 1, 10), np.zeros(10))
    path.write_text(path.read_text().replace("0.000000000e+00", "0.0000x0000e+00", 1))
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(path)


def test_not_a_number_fails(tmp_path):
    values = np.zeros(10)
    values[4] = np.nan
    path = write_table(tmp_path / "out.txt", np.linspace(0, 1, 10), values)
    with pytest.raises(waveform.WaveformError, match="finite"):
        waveform.read_table(path)


def test_header_without_time_fails(tmp_path):
    path = write_table(tmp_path / "out.txt", np.linspace(0, 1, 10), np.zeros(10), header=" v(out) time")
    with pytest.raises(waveform.WaveformError, match="header"):
        waveform.read_table(path)


def test_record_that_ends_early_fails(tmp_path):
    time = np.linspace(0, 5e-3, 50)
    table = waveform.read_table(write_table(tmp_path / "out.txt", time, np.zeros(50)))
    with pytest.raises(waveform.WaveformError, match="outside"):
        waveform.sample(table["time"], table["v(out)"], waveform.phase2_instants(4e-3, 100))


def test_phase2_instants_precede_each_rising_edge():
    instants = waveform.phase2_instants(4e-3, 100)
    assert len(instants) == 100
    assert instants[0] >= 4e-3
    assert instants[0] == pytest.approx(4.049e-3)
    assert np.allclose(np.diff(instants), 100e-6)
    # each sample lies 1 us before a rising edge at 50 us + k 100 us, so late in phase 2
    assert np.allclose((instants + 1e-6 - 50e-6) / 100e-6, np.round((instants + 1e-6 - 50e-6) / 100e-6))


def divided_clock(time, first_rise, period, level=1.2):
    # Edges half a time step off the grid, so that no sample lies on one
    phase = np.mod(time - first_rise, period)
    return np.where((time >= first_rise) & (phase < period / 2), level, 0.0)


def test_clock_instants_follow_the_divided_clock():
    time = np.arange(0, 30e-3, 1e-6)
    clock = divided_clock(time, 650.5e-6, 200e-6)
    instants = waveform.clock_instants(time, clock, 0.6, 8e-3, 100, 200e-6)
    assert len(instants) == 100
    assert instants[0] == pytest.approx(8.0505e-3 - waveform.SAMPLE_LEAD, abs=1e-6)
    assert np.diff(instants) == pytest.approx(np.full(99, 200e-6), abs=2e-6)


def test_clock_instants_refuse_a_short_record():
    time = np.arange(0, 20e-3, 1e-6)
    clock = divided_clock(time, 650.5e-6, 200e-6)
    with pytest.raises(waveform.WaveformError, match="rising clock edges"):
        waveform.clock_instants(time, clock, 0.6, 8e-3, 100, 200e-6)


def test_clock_instants_refuse_the_undivided_clock():
    time = np.arange(0, 30e-3, 1e-6)
    clock = divided_clock(time, 50.5e-6, 100e-6)
    with pytest.raises(waveform.WaveformError, match="apart"):
        waveform.clock_instants(time, clock, 0.6, 8e-3, 100, 200e-6)


def test_high_pulses_of_a_square_wave():
    time = np.linspace(0, 10e-6, 10001)
    values = ((time % 4e-6) >= 1e-6).astype(float)
    pulses = waveform.high_pulses(time, values, 0.5, start=2e-6)
    assert len(pulses) == 1  # the one from 1 us starts early and the one from 9 us is cut by the end
    assert pulses[0][0] == pytest.approx(5e-6, abs=2e-9)
    assert pulses[0][1] - pulses[0][0] == pytest.approx(3e-6, abs=2e-9)


# WINDOW MEAN
def test_window_mean_of_a_ramp_on_an_uneven_grid():
    time = np.sort(np.concatenate(([0.0, 1.0], np.random.default_rng(3).uniform(0, 1, 200))))
    assert waveform.window_mean(time, 4 * time, 0.25, 0.75) == pytest.approx(2.0, rel=1e-12)


def test_window_mean_of_whole_periods_of_a_sine():
    time = np.linspace(0, 1e-3, 2001)
    values = 3e-6 + 1e-6 * np.sin(2 * np.pi * time / 100e-6)
    assert waveform.window_mean(time, values, 0.2e-3, 0.7e-3) == pytest.approx(3e-6, rel=1e-5)


def test_window_mean_outside_the_record_fails():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(waveform.WaveformError, match="outside the record"):
        waveform.window_mean(time, time, 0.5e-3, 1.5e-3)


def test_empty_window_fails():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(waveform.WaveformError, match="empty"):
        waveform.window_mean(time, time, 0.5e-3, 0.5e-3)
