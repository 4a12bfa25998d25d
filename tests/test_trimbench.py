import pytest

from haiku_ladder import trimbench


@pytest.mark.parametrize("code, bits", [(-10, "trim0=0 trim1=1 trim2=0 trim3=1 trim4=1"), (5, "trim0=1 trim1=0 trim2=1 trim3=0 trim4=0")])
def test_run_commands_set_every_bit_then_reset(code, bits):
    commands = trimbench.run_commands(code).splitlines()
    settings = [line.split()[1] for line in commands if line.startswith("alterparam")]
    assert " ".join(settings) == bits
    assert commands[len(settings)] == "reset"
    assert f"code{code:+d}.txt" in trimbench.run_commands(code)


def test_offset_is_the_mean_of_late_phase2_samples(tmp_path):
    path = tmp_path / "code+0.txt"
    rows = []
    step = 0.5e-6
    for index in range(int(5.2e-3 / step)):
        time = index * step
        rows.append(f" {time:.9e} {1.65 + 0.004:.9e} {1.65:.9e}")
    path.write_text(" time v(out) v(agnd)\n" + "\n".join(rows) + "\n")
    assert trimbench.offset(path) == pytest.approx(0.004, abs=1e-9)


def test_negative_offset_keeps_its_sign(tmp_path):
    path = tmp_path / "code+0.txt"
    step = 0.5e-6
    rows = [f" {index * step:.9e} {1.65 - 0.007:.9e} {1.65:.9e}" for index in range(int(5.2e-3 / step))]
    path.write_text(" time v(out) v(agnd)\n" + "\n".join(rows) + "\n")
    assert trimbench.offset(path) == pytest.approx(-0.007, abs=1e-9)
