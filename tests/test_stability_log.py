import pytest

from haiku_ladder import post

CLEAN = """\
Circuit: * run at tt, 3.3 v, 27 c
begin phase 1
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
op_offset_mv = -0.00494017
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
pm1_deg = 86.4438
end phase 1
begin phase 2
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
op_offset_mv = -0.00494018
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
pm1_deg = 94.5325
end phase 2
"""

FALLBACK = CLEAN.replace("begin phase 2\n", """\
begin phase 2
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
""")


def test_clean_log_gives_a_true_operating_point_in_both_phases():
    assert post.operating_point_flags(CLEAN) == {1: 1, 2: 1}


def test_transient_fallback_gives_zero_for_its_phase():
    assert post.operating_point_flags(FALLBACK) == {1: 1, 2: 0}


def test_failed_operating_point_gives_zero():
    log = CLEAN.replace("begin phase 1\n", "begin phase 1\nError: The operating point could not be simulated successfully.\n")
    assert post.operating_point_flags(log) == {1: 0, 2: 1}


def test_truncated_log_fails():
    with pytest.raises(post.LogError, match="phase 2"):
        post.operating_point_flags(CLEAN[:CLEAN.index("end phase 2")])


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.main(["stability", "--run-dir", str(tmp_path)])


def test_one_flag_printed_a_phase(tmp_path, capsys):
    (tmp_path / "run.log").write_text(FALLBACK)
    post.main(["stability", "--run-dir", str(tmp_path)])
    assert capsys.readouterr().out == "op_true = 1\nop_true = 0\n"
