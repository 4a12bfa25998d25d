import re

import numpy as np
import pytest

from haiku_ladder import trim, trimbench, waveform

VDD = 3.3


def write_record(path, codes, levels, end, step=5e-6):
    """out - agnd holds levels[k] from the start of window k, and the bits follow codes."""
    waves = trimbench.bit_waves(codes, VDD)
    rows = []
    for index in range(int(round(end / step)) + 1):
        time = index * step
        window = sum(1 for number in range(1, len(levels)) if time >= trimbench.window_start(number))
        bits = [np.interp(time, *zip(*wave)) for wave in waves]
        rows.append(" ".join(f"{value:.9e}" for value in [time, 1.65 + levels[window], 1.65] + bits))
    path.write_text(f"time {trimbench.VECTORS}\n" + "\n".join(rows) + "\n")
    return path


# BIT WAVES
def test_each_window_holds_its_code_at_its_samples():
    codes = (0, -10, 5, 15, -15)
    waves = trimbench.bit_waves(codes, VDD)
    for index, code in enumerate(codes):
        instants = trimbench.window_instants(index)
        assert instants[0] > trimbench.window_start(index) + trimbench.BIT_DELAY + 1.9e-3
        assert instants[-1] < trimbench.window_end(index)
        for bit, wave in zip(trim.code_bits(code), waves):
            times, volts = zip(*wave)
            assert np.interp(instants, times, volts) == pytest.approx([bit * VDD] * len(instants))


def test_bits_are_low_through_the_supply_ramp():
    for wave in trimbench.bit_waves((0,) + trimbench.STEP_CODES, VDD):
        assert wave[0] == (0.0, 0.0)
        assert wave[1][0] > 1e-3


def pwl_times(text):
    lists = re.findall(r"pwl\(([^)]*)\)", text) + re.findall(r"= \[([^]]*)\]", text)
    return [[float(value) for value in points.split()[::2]] for points in lists]


@pytest.mark.parametrize("code", [-10, 5])
def test_alter_keeps_the_time_grid_of_the_deck(code):
    deck = trimbench.bit_sources((0, 0), VDD)
    alters = trimbench.bit_alters((0, code), VDD)
    assert pwl_times(deck) == pwl_times(alters)
    assert len(alters.splitlines()) == trimbench.BITS
    levels = [float(line.split()[-2]) for line in alters.splitlines()]
    assert levels == [bit * VDD for bit in trim.code_bits(code)]


# OFFSETS
@pytest.mark.parametrize("codes, levels", [((0, -4), (0.004, -0.0025)), ((0, 7), (-0.012, 0.0015))])
def test_offset_of_each_window_keeps_its_sign(tmp_path, codes, levels):
    path = write_record(tmp_path / "trimmed.txt", codes, levels, trimbench.window_end(1))
    assert trimbench.window_offsets(path, codes, VDD) == pytest.approx(levels, abs=1e-9)


def test_paused_record_gives_the_first_window(tmp_path):
    path = write_record(tmp_path / "untrimmed.txt", (0,), (0.003,), trimbench.window_end(0) + 1e-7)
    assert trimbench.window_offsets(path, (0,), VDD) == pytest.approx([0.003], abs=1e-9)


def test_bits_left_at_the_old_code_fail(tmp_path):
    path = write_record(tmp_path / "trimmed.txt", (0, 0), (-0.006, -0.006), trimbench.window_end(1))
    with pytest.raises(trimbench.TrimRunError, match="not at code 4"):
        trimbench.window_offsets(path, (0, 4), VDD)


def test_record_that_stops_inside_the_last_window_fails(tmp_path):
    path = write_record(tmp_path / "steps.txt", (0, 1), (0.001, 0.002), trimbench.window_end(1) - 20e-6)
    with pytest.raises(waveform.WaveformError, match="before the window's end"):
        trimbench.window_offsets(path, (0, 1), VDD)


@pytest.mark.parametrize("garble, message", [(lambda line: line.rsplit(" ", 1)[0], "columns"),
                                             (lambda line: line.replace("e-", "x-", 1), "could not convert"),
                                             (lambda line: "nan " + line.split(" ", 1)[1], "not finite")])
def test_garbled_record_fails(tmp_path, garble, message):
    path = write_record(tmp_path / "steps.txt", (0, 1), (0.001, 0.002), trimbench.window_end(1))
    lines = path.read_text().splitlines()
    lines[700] = garble(lines[700])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.WaveformError, match=message):
        trimbench.window_offsets(path, (0, 1), VDD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such"):
        trimbench.window_offsets(tmp_path / "steps.txt", (0,), VDD)


# DRIFT
def test_powerup_waves_hold_the_code_through_window_0():
    for code in (-15, -3, 0, 9):
        waves = trimbench.powerup_waves(code, VDD)
        assert [len(wave) for wave in waves] == [3] * trimbench.BITS
        instants = trimbench.window_instants(0)
        for bit, wave in zip(trim.code_bits(code), waves):
            times, volts = zip(*wave)
            assert volts[:2] == (0.0, 0.0)
            assert times[1] > 10e-6
            assert np.interp(instants, times, volts) == pytest.approx([bit * VDD] * len(instants))


def test_powerup_sources_carry_the_code():
    sources = trimbench.source_text(trimbench.powerup_waves(-7, VDD))
    assert len(sources.splitlines()) == trimbench.BITS
    levels = [float(line.rstrip(")").split()[-1]) for line in sources.splitlines()]
    assert levels == [bit * VDD for bit in trim.code_bits(-7)]
    assert all(times == pwl_times(sources)[0] for times in pwl_times(sources))


def test_temperature_labels():
    labels = [trimbench.temperature_label(temperature) for temperature in trimbench.DRIFT_TEMPERATURES]
    assert labels == ["m40", "0", "27", "55", "85"]


class RecordingSession:
    """Stands in for ngspice: each run writes a record of the loaded bit waves with its own offset and current."""

    vectors = trimbench.DRIFT_VECTORS

    def __init__(self, folder, offsets, currents, code=None):
        self.folder = folder
        self.code = code
        self.levels = iter(zip(offsets, currents))
        self.commands = []
        self.loads = []
        self.sparse = []

    def load(self, name, waves, sparse=False):
        self.loads.append(name)
        self.sparse.append(sparse)
        self.waves = waves if self.code is None else trimbench.powerup_waves(self.code, VDD)

    def send(self, commands):
        self.commands.append(commands)

    def write(self, name, step=5e-6):
        offset, current = next(self.levels)
        waves = self.waves
        rows = []
        for index in range(int(round(trimbench.window_end(0) / step)) + 1):
            time = index * step
            bits = [np.interp(time, *zip(*wave)) for wave in waves]
            supply = -current * (1 + 0.5 * np.sin(2 * np.pi * time / 100e-6))
            rows.append(" ".join(f"{value:.9e}" for value in [time, 1.65 + offset, 1.65] + bits + [supply]))
        path = self.folder / name
        path.write_text(f"time {self.vectors}\n" + "\n".join(rows) + "\n")
        return path


def test_drift_runs_read_each_temperature(tmp_path):
    offsets = (0.0021, 0.0009, -0.0003, -0.0011, -0.0024)
    currents = (20e-6, 25e-6, 29e-6, 33e-6, 38e-6)
    session = RecordingSession(tmp_path, offsets, currents)
    runs = trimbench.drift_runs(session, -6, VDD)
    assert list(runs) == list(trimbench.DRIFT_TEMPERATURES)
    for (offset, current), expected_offset, expected_current in zip(runs.values(), offsets, currents):
        assert offset == pytest.approx(expected_offset, abs=1e-9)
        assert current == pytest.approx(expected_current, rel=1e-4)
    labels = ("m40", "0", "27", "55", "85")
    assert session.loads == [f"drift_{label}" for label in labels]
    assert session.sparse == [True, False, False, False, False]
    for temperature, commands in zip(trimbench.DRIFT_TEMPERATURES, session.commands):
        lines = commands.splitlines()
        assert lines.index(f"option temp={temperature}") < lines.index(f"save {trimbench.DRIFT_VECTORS}")
        assert commands.endswith(f"tran {trimbench.MAX_STEP} {trimbench.window_end(0):.9g}\n")
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"drift_{label}.txt" for label in labels)


def test_drift_run_with_the_bits_at_another_code_fails(tmp_path):
    session = RecordingSession(tmp_path, [0.0] * 5, [30e-6] * 5, code=0)
    with pytest.raises(trimbench.TrimRunError, match="not at code 4"):
        trimbench.drift_runs(session, 4, VDD)


def test_sparse_deck_selects_the_default_solver_after_the_include(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    waves = trimbench.powerup_waves(3, VDD)
    plain = trimbench.deck_text(waves, "divider.so").splitlines()
    sparse = trimbench.deck_text(waves, "divider.so", sparse=True).splitlines()
    assert ".options sparse" not in plain
    include = sparse.index(".include benches/include/filter_bench.inc")
    assert sparse.index(".options sparse") == include + 1
