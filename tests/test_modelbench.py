import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from haiku_ladder import model, modelbench, netlist, waveform

LOG = """Circuit: OTA gain, offset and noise in each integrator's feedback
unit_farads = 1.32066e-13
phase 1 offsets = -4.1e-06 -4.2e-06 -4.3e-06
phase 1 ota1 error = 2.9e-07
phase 1 ota2 error = -7.2e-08
phase 1 ota3 error = 3.1e-07
phase 2 offsets = -4.9e-06 -4.8e-06 -5.0e-06
phase 2 ota1 error = 3.4e-07
phase 2 ota2 error = 1.1e-07
phase 2 ota3 error = 3.3e-07
"""
LOWPASS = """* Third-order elliptic SC lowpass
.subckt lowpass vdd vss agnd clk in out trim0
xota1 vdd vss agnd sum1 v1 ib1 ota
xota2 vdd vss agnd sum2 v2 ib2 ota
xota3 vdd vss agnd sum3 out ib3 ota
xladder vdd vss agnd in v1 v2 out sum1 sum2 sum3 ladder
.ends lowpass
"""


def test_echoed_lines():
    assert modelbench.echoed(LOG, "unit_farads") == [1.32066e-13]
    assert modelbench.echoed(LOG, "phase 2 offsets") == [-4.9e-06, -4.8e-06, -5.0e-06]


@pytest.mark.parametrize("text", ["", LOG + "unit_farads = 2e-13\n", "unit_farads = 1.3e-13x\n"])
def test_missing_repeated_or_garbled_lines_fail(text):
    with pytest.raises(modelbench.BenchError):
        modelbench.echoed(text, "unit_farads")


def test_gain_from_the_feedback_error():
    assert modelbench.dc_gain(LOG, 2, 1) == pytest.approx((1 - 3.4e-7) / 3.4e-7)
    assert modelbench.dc_gain(LOG, 1, 2) == pytest.approx(1 / modelbench.GAIN_RESOLUTION)


@pytest.mark.parametrize("error", ["0.5", "-2e-06"])
def test_feedback_error_out_of_range_fails(error):
    with pytest.raises(modelbench.BenchError):
        modelbench.dc_gain(f"phase 1 ota3 error = {error}\n", 1, 3)


def test_offsets_of_both_phases():
    offsets = modelbench.phase_offsets(LOG)
    assert offsets[2, 1] == -4.2e-06 and offsets[3, 2] == -5.0e-06


@pytest.mark.parametrize("line", ["phase 1 offsets = 0.2 0 0", "phase 1 offsets = 0 0 -0.06",
                                  "phase 1 offsets = 0 0"])
def test_fixture_off_agnd_fails(line):
    text = LOG.replace("phase 1 offsets = -4.1e-06 -4.2e-06 -4.3e-06", line)
    with pytest.raises(modelbench.BenchError):
        modelbench.phase_offsets(text)


def test_transient_operating_point_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.check_operating_points(LOG + "Note: Transient op started\n")
    modelbench.check_operating_points(LOG)


def test_transfer_phase_error_is_checked(tmp_path):
    # OTA 1 transfers in phase 1, where this log has it far from unity feedback
    with pytest.raises(modelbench.BenchError):
        modelbench.block_parameters(tmp_path, LOG.replace("phase 1 ota1 error = 2.9e-07", "phase 1 ota1 error = 0.5"))


def test_probed_lowpass_moves_each_ota_input():
    text = modelbench.probed_lowpass(LOWPASS)
    assert ".subckt lowpass_probed vdd vss agnd clk in out trim0 probe1 probe2 probe3" in text
    assert "xota2 vdd vss probe2 sum2 v2 ib2 ota" in text
    assert ".ends lowpass_probed" in text
    assert "xladder vdd vss agnd" in text


def test_probed_lowpass_without_its_otas_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.probed_lowpass(LOWPASS.replace("xota3 vdd vss agnd", "xota3 vdd vss inp"))


def write_output(path, gain, count=None, probes=None, offset=0.0):
    # a 1 kHz tone of 0.1 V through the gain and probe tones, as ngspice writes them, from 0 to 5 ms
    time = np.linspace(0, 5e-3, 50001)
    values = gain * modelbench.TONE_AMPLITUDE * np.sin(2 * np.pi * 1e3 * time + 0.4) + offset
    for number, probe_gain in (probes or {}).items():
        frequency = modelbench.PROBE_HZ[number]
        values += probe_gain * modelbench.PROBE_AMPLITUDE * np.sin(2 * np.pi * frequency * time - number)
    lines = ["time v(out) v(agnd)"] + [f"{t:.12e} {v + 1.65:.12e} 1.65" for t, v in zip(time, values)]
    path.write_text("\n".join(lines[:count]) + "\n")


@pytest.mark.parametrize("gain", [1.0, 0.5])
def test_transistor_gain_of_a_known_tone(tmp_path, gain):
    write_output(tmp_path / "out.txt", gain)
    samples = modelbench.output_samples(tmp_path)
    assert modelbench.transistor_gain_db(samples) == pytest.approx(20 * np.log10(gain), abs=1e-4)


def test_probe_gains_and_offset_of_known_tones(tmp_path):
    probes = {1: 2.0, 2: 0.5, 3: 1.0}
    write_output(tmp_path / "out.txt", 1.0, probes=probes, offset=-3e-3)
    samples = modelbench.output_samples(tmp_path)
    gains = modelbench.transistor_probe_gains_db(samples)
    for number, gain in probes.items():
        assert gains[number] == pytest.approx(20 * np.log10(gain), abs=1e-4)
    assert modelbench.transistor_gain_db(samples) == pytest.approx(0.0, abs=1e-4)
    assert np.mean(samples) == pytest.approx(-3e-3, abs=1e-9)


def test_truncated_output_fails(tmp_path):
    write_output(tmp_path / "out.txt", 1.0, count=40000)
    with pytest.raises(waveform.WaveformError):
        modelbench.output_samples(tmp_path)


def test_output_without_agnd_fails(tmp_path):
    write_output(tmp_path / "out.txt", 1.0)
    text = (tmp_path / "out.txt").read_text().replace(" v(agnd)", " v(x)")
    (tmp_path / "out.txt").write_text(text)
    with pytest.raises(waveform.WaveformError):
        modelbench.output_samples(tmp_path)


@pytest.mark.parametrize("values, expected", [([0.1, -0.3, 0.2], -0.3), ([-0.1, 0.3, -0.2], 0.3)])
def test_worst_magnitude_keeps_the_sign(values, expected):
    assert modelbench.worst_magnitude(values) == expected
    assert modelbench.worst_magnitude(values[::-1]) == expected


def test_model_offset_of_one_ota():
    counts, _ = netlist.read_counts(Path(__file__).resolve().parents[1] / "design/caparray.spice")
    ladder = model.Ladder(model.capacitances(counts, 132e-15))
    # the same offset in both phases reaches the output with the OTA's DC gain
    offsets = {(number, phase): 0.0 for number in (1, 2, 3) for phase in (1, 2)}
    offsets[1, 1] = offsets[1, 2] = 1e-3
    single = modelbench.model_offset(ladder, offsets)
    offsets[1, 1] = offsets[1, 2] = -2e-3
    assert modelbench.model_offset(ladder, offsets) == pytest.approx(-2 * single)
    assert abs(single) > 1e-3


def test_error_transfer_at_dc_is_the_offset_gain():
    counts, _ = netlist.read_counts(Path(__file__).resolve().parents[1] / "design/caparray.spice")
    ladder = model.Ladder(model.capacitances(counts, 132e-15))
    for number in (1, 2, 3):
        offsets = {(n, p): 0.0 for n in (1, 2, 3) for p in (1, 2)}
        offsets[number, 1] = offsets[number, 2] = 1.0
        assert abs(modelbench.error_transfer(ladder, number, 1e-9)) == pytest.approx(
            abs(modelbench.model_offset(ladder, offsets)), rel=1e-6)


def test_garbled_noise_table_fails(tmp_path):
    (tmp_path / "noise1.txt").write_text("frequency inoise_spectrum\n0.1 1e-6\n0.2 garbage\n0.3 1e-6\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(tmp_path / "noise1.txt", "frequency")


def test_missing_block_results_fail(tmp_path):
    with pytest.raises(waveform.WaveformError):
        modelbench.block_parameters(tmp_path, LOG)


def test_shunt_of_the_bench_include():
    assert modelbench.bench_shunt(".options method=gear reltol=1e-3 cshunt=1e-14\n") == "1e-14"


@pytest.mark.parametrize("text", [".options method=gear reltol=1e-3\n",
                                  ".options cshunt=1e-14\n.options cshunt=2e-14\n"])
def test_missing_or_repeated_shunt_fails(text):
    with pytest.raises(modelbench.BenchError):
        modelbench.bench_shunt(text)


def test_shunt_deck_holds_the_closed_loops_alone(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    plain = modelbench.blocks_deck((9.33, 9.33))
    shunted = modelbench.blocks_deck((9.33, 9.33), "1e-14")
    assert "cshunt" not in plain and ".options cshunt=1e-14" in shunted
    assert "wrdata shunt1.txt" in shunted and "wrdata shunt2.txt" in shunted
    assert "noise v(" in plain and "noise v(" not in shunted and "tf v(" not in shunted


@pytest.mark.parametrize("celsius, kelvin", [("27", 300.15), ("-40", 233.15), ("85.0", 358.15)])
def test_temperature_in_kelvin(celsius, kelvin):
    assert modelbench.temperature_kelvin({"SIGNOFF_TEMP": celsius}) == pytest.approx(kelvin, abs=1e-9)


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_TEMP": ""}, {"SIGNOFF_TEMP": "hot"}, {"SIGNOFF_TEMP": "27C"},
                                     {"SIGNOFF_TEMP": "nan"}, {"SIGNOFF_TEMP": "-300"}])
def test_missing_or_unread_temperature_fails(environ):
    with pytest.raises(modelbench.BenchError):
        modelbench.temperature_kelvin(environ)


def test_bench_reads_the_temperature_before_simulating(tmp_path, monkeypatch):
    def no_ngspice(*args):
        raise AssertionError("ngspice started without a temperature")

    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    monkeypatch.setattr(modelbench, "run_ngspice", no_ngspice)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(modelbench.BenchError, match="SIGNOFF_TEMP"):
        modelbench.main([])


def test_bench_error_is_one_plain_line(tmp_path):
    environ = {name: value for name, value in os.environ.items() if name != "SIGNOFF_TEMP"}
    environ["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "haiku_ladder.modelbench"], cwd=Path(__file__).resolve().parents[1],
                            env=environ, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr == "model bench: SIGNOFF_TEMP is not set\n"


def test_shunt_allowance_of_each_island():
    counts, _ = netlist.read_counts(Path(__file__).resolve().parents[1] / "design/caparray.spice")
    allowance = modelbench.shunt_allowance(counts, "1e-14")
    assert allowance[2, 2] == pytest.approx((45 + 23 + 15) * 1e-14, abs=0)
    assert allowance[1, 2] == pytest.approx((24 + 2) * 1e-14, abs=0)


def test_unread_shunt_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.shunt_allowance({}, "10f")


def write_loops(path, plateaus):
    # each fixture's closed loop falls off from a single pole at 1 MHz
    frequencies = np.logspace(-1, 9, 201)
    names = " ".join(f"vm({output})" for output in modelbench.OUTPUTS.values())
    for phase in (1, 2):
        columns = [plateaus[number, phase] / np.sqrt(1 + (frequencies / 1e6) ** 2) for number in (1, 2, 3)]
        lines = [f"frequency {names}"] + [" ".join(f"{value:.12e}" for value in row)
                                          for row in zip(frequencies, *columns)]
        (path / f"closed{phase}.txt").write_text("\n".join(lines) + "\n")


@pytest.fixture
def loops_with_stray(tmp_path):
    """(capacitors, plateaus read back from the fixtures' tables) with a given stray on integrator 3 in phase 1."""
    counts, _ = netlist.read_counts(Path(__file__).resolve().parents[1] / "design/caparray.spice")
    capacitors = model.capacitances(counts, 132e-15)

    def read(stray):
        strays = dict.fromkeys(model.ISLANDS, 250e-15) | {(3, 1): stray}
        write_loops(tmp_path, {key: (sum(capacitors[name] for name in island) + strays[key])
                               / sum(capacitors[name] for name in feedback)
                               for key, (island, feedback) in model.ISLANDS.items()})
        return capacitors, modelbench.plateaus(modelbench.loop_tables(tmp_path, "closed"))

    return read


def test_fixture_stray_of_the_present_design_passes(loops_with_stray):
    capacitors, plateaus = loops_with_stray(281e-15)
    assert model.island_strays(capacitors, plateaus)[3, 1] == pytest.approx(281e-15, rel=1e-4, abs=0)


def test_fixture_stray_of_6_pf_stops_the_bounded_read(loops_with_stray):
    # integrator 3's damping capacitor switched in the wrong phase reads about 6 pF here
    capacitors, plateaus = loops_with_stray(6e-12)
    with pytest.raises(model.ModelError, match="integrator 3 in phase 1"):
        model.island_strays(capacitors, plateaus)


def test_fixture_stray_of_6_pf_fails_the_stray_row(loops_with_stray):
    capacitors, plateaus = loops_with_stray(6e-12)
    strays = model.island_strays(capacitors, plateaus, bounded=False)
    assert strays[3, 1] == pytest.approx(6e-12, rel=1e-4, abs=0)
    assert model.stray_excess(strays) == pytest.approx(5e-12, rel=1e-3, abs=0)
