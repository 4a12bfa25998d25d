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
