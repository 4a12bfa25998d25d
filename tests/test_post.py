import math

import numpy as np
import pytest

from haiku_ladder import netlist, post, zdomain

ROOT = __import__("pathlib").Path(__file__).parent.parent
INDEX = np.arange(100)


def samples_with_gains(gains_db):
    record = np.full(100, 1.65)
    for (name, index), gain in zip(post.TONE_BINS.items(), gains_db):
        record += post.TONE_AMPLITUDE * 10 ** (gain / 20) * np.sin(2 * np.pi * index * INDEX / 100 + index)
    return record


def test_response_figures_of_known_gains():
    counts = netlist.read_counts(ROOT / "design/caparray.spice")[0]
    figures = post.response_figures(samples_with_gains([-0.2, 0.1, -33.0, -40.0, -35.0]), counts)
    assert figures["gain_100_db"] == pytest.approx(-0.2, abs=1e-9)
    assert figures["gain_1k_err_db"] == pytest.approx(0.1 - zdomain.gain_db(counts, [1000])[0], abs=1e-9)
    assert figures["atten_2k5_db"] == pytest.approx(32.8, abs=1e-9)
    assert figures["atten_3k5_db"] == pytest.approx(39.8, abs=1e-9)
    assert figures["atten_4k5_db"] == pytest.approx(34.8, abs=1e-9)


def test_thd_figure_in_db():
    record = 0.5 * np.sin(2 * np.pi * 2 * INDEX / 100) + 0.0005 * np.sin(2 * np.pi * 6 * INDEX / 100)
    assert post.thd_figures(record)["thd_db"] == pytest.approx(20 * math.log10(0.001), abs=1e-9)


def test_run_without_a_waveform_fails(tmp_path):
    with pytest.raises(Exception, match="no such"):
        post.main(["response", "--run-dir", str(tmp_path)])


def array_log(counts, skew=None, worst=("sum3", "b32")):
    lines = ["Circuit: capacitor array ratios and summing-node coupling, wiring included"]
    for name, count in counts.items():
        farads = count * 132e-15 * (1.01 if name == skew else 1.0)
        lines.append(f"capacitance {name} {farads:.6e}")
    for node in netlist.SUMMING_NODES:
        for plate in netlist.SWITCHED_PLATES:
            farads = 1.25e-15 if (node, plate) == worst else 0.2e-15
            lines.append(f"coupling {node} {plate} {farads:.6e}")
    return "\n".join(lines) + "\n"


def test_ratio_errors_of_an_exact_array_are_zero():
    counts = netlist.read_counts(ROOT / "design/caparray.spice")[0]
    errors = post.ratio_errors(post.measured_capacitances(array_log(counts)), counts)
    assert set(errors) == set(post.INTEGRATING)
    assert max(abs(error) for error in errors.values()) < 1e-4


def test_ratio_errors_follow_a_branch_and_an_integrating_capacitor():
    counts = netlist.read_counts(ROOT / "design/caparray.spice")[0]
    errors = post.ratio_errors(post.measured_capacitances(array_log(counts, skew="c32")), counts)
    assert errors["c32"] == pytest.approx(1.0, abs=1e-3)
    assert errors["cd3"] == pytest.approx(0.0, abs=1e-3)
    errors = post.ratio_errors(post.measured_capacitances(array_log(counts, skew="ck2")), counts)
    assert errors["c21"] == pytest.approx(100 / 1.01 - 100, abs=1e-3)


def test_array_log_with_a_capacitor_missing_fails():
    counts = netlist.read_counts(ROOT / "design/caparray.spice")[0]
    text = "\n".join(line for line in array_log(counts).splitlines() if "cx31" not in line)
    with pytest.raises(post.LogError, match="cx31"):
        post.measured_capacitances(text)


def test_array_log_with_a_garbled_value_fails():
    counts = netlist.read_counts(ROOT / "design/caparray.spice")[0]
    with pytest.raises(post.LogError, match="cannot read"):
        post.measured_capacitances(array_log(counts).replace("capacitance cd1 ", "capacitance cd1 x"))


def test_couplings_of_every_summing_node_and_switched_plate():
    counts = netlist.read_counts(ROOT / "design/caparray.spice")[0]
    couplings = post.measured_couplings(array_log(counts))
    assert len(couplings) == len(netlist.SUMMING_NODES) * len(netlist.SWITCHED_PLATES)
    assert max(couplings, key=couplings.get) == ("sum3", "b32")


def test_array_post_prints_the_worst_coupling_in_ff(tmp_path, capsys):
    counts = netlist.read_counts(ROOT / "design/caparray.spice")[0]
    (tmp_path / "run.log").write_text(array_log(counts, worst=("sum1", "bd1")))
    post.main(["caparray", "--run-dir", str(tmp_path), "--caparray", str(ROOT / "design/caparray.spice")])
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("ratio_error_pct = ") for line in lines) == len(post.INTEGRATING)
    assert lines[-1] == "sum_coupling_ff = 1.2500"


def test_array_log_with_a_coupling_missing_fails():
    counts = netlist.read_counts(ROOT / "design/caparray.spice")[0]
    text = "\n".join(line for line in array_log(counts).splitlines() if line != "coupling sum2 bd3 2.000000e-16")
    with pytest.raises(post.LogError, match="sum2 to bd3"):
        post.measured_couplings(text)


@pytest.mark.parametrize("line", [
    "coupling sum1 bin",
    "coupling sum1 bin x1e-16",
    "coupling sum1 v1 2e-16",
    "coupling t1 bin 2e-16",
])
def test_array_log_with_an_unread_coupling_line_fails(line):
    counts = netlist.read_counts(ROOT / "design/caparray.spice")[0]
    text = array_log(counts).replace("coupling sum1 bin 2.000000e-16", line)
    with pytest.raises(post.LogError, match="cannot read"):
        post.measured_couplings(text)


def test_array_log_with_a_coupling_twice_fails():
    counts = netlist.read_counts(ROOT / "design/caparray.spice")[0]
    with pytest.raises(post.LogError, match="cannot read"):
        post.measured_couplings(array_log(counts) + "coupling sum1 bin 2e-16\n")


def test_divided_response_figures_of_known_gains():
    counts = netlist.read_counts(ROOT / "design/caparray.spice")[0]
    record = np.full(100, 1.65)
    for (name, index), gain in zip(post.DIVIDED_TONE_BINS.items(), [-0.1, 0.2, -31.0, -45.0, -38.0]):
        record += post.TONE_AMPLITUDE * 10 ** (gain / 20) * np.sin(2 * np.pi * index * INDEX / 100 + index)
    figures = post.divided_response_figures(record, counts)
    assert figures["gain_50_db"] == pytest.approx(-0.1, abs=1e-9)
    assert figures["gain_500_err_db"] == pytest.approx(0.2 - zdomain.gain_db(counts, [500], 5e3)[0], abs=1e-9)
    assert figures["atten_1k25_db"] == pytest.approx(30.9, abs=1e-9)
    assert figures["atten_1k75_db"] == pytest.approx(44.9, abs=1e-9)
    assert figures["atten_2k25_db"] == pytest.approx(37.9, abs=1e-9)


def test_ideal_divided_response_is_the_ideal_response_at_double_frequency():
    counts = netlist.read_counts(ROOT / "design/caparray.spice")[0]
    assert zdomain.gain_db(counts, [500], 5e3)[0] == pytest.approx(zdomain.gain_db(counts, [1000])[0], abs=1e-12)


def test_divided_run_without_the_clock_column_fails(tmp_path):
    (tmp_path / "out.txt").write_text("time v(out)\n0 1\n1e-3 1\n2e-3 1\n")
    with pytest.raises(Exception, match="clk_core"):
        post.main(["response_div2", "--run-dir", str(tmp_path)])


def clockpath_table(stop=post.CLOCKPATH_STOP, short=None):
    """Phases of a 10 kHz clock on 3.3 V, phase 1 high in the second half of each period, with one pulse cut short."""
    time = np.arange(0, stop + 1e-9, 0.1e-6)
    into = (time - 50e-6) % 100e-6
    p1 = (into < 49.8e-6) & (time >= 50e-6)
    p2 = (into >= 50e-6) & (into < 99.8e-6)
    if short:
        p2 &= ~((time > short) & (time < short + 40e-6))
    return {"time": time, "v(vdd)": np.full(time.size, 3.3),
            "v(p1)": 3.3 * p1.astype(float), "v(p2)": 3.3 * p2.astype(float)}


def test_clockpath_shortest_high_times():
    figures = post.clockpath_figures(clockpath_table(stop=4e-3), start=300e-6, stop=4e-3)
    assert figures["p1_shortest_us"] == pytest.approx(49.8, abs=0.2)
    assert figures["p2_shortest_us"] == pytest.approx(49.8, abs=0.2)
    assert figures["p1_pulses"] == 37
    assert figures["p2_pulses"] == 37


def test_clockpath_short_phase_is_found():
    figures = post.clockpath_figures(clockpath_table(short=2005e-6))
    assert figures["p2_shortest_us"] == pytest.approx(5.0, abs=0.2)
    assert figures["p1_shortest_us"] == pytest.approx(49.8, abs=0.2)


def test_clockpath_run_that_stopped_early_fails():
    with pytest.raises(Exception, match="short of"):
        post.clockpath_figures(clockpath_table(stop=3e-3))


def test_thd_window_starts_after_its_own_settling(tmp_path):
    time = np.arange(0, 14.1e-3, 1e-6)
    (tmp_path / "out.txt").write_text("time v(out)\n" + "".join(f"{t:.9e} {1.65 + 0.5 * math.sin(2 * math.pi * 200 * t):.9e}\n" for t in time))
    assert len(post.output_samples(tmp_path)) == post.SAMPLES
    with pytest.raises(Exception, match="outside the record"):
        post.output_samples(tmp_path, post.THD_SETTLE)
