import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "tools/characteristics.py"
HEADER = "row,where,value,unit,netlist\n"
EXTRACTED = "OTA, switches and array extracted"


def characteristics(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def write_values(folder, *lines):
    path = folder / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_two_sided_one_sided_and_reported_rows(tmp_path):
    path = write_values(tmp_path, "gain_1k,ss_cold,0.0047,dB,schematic", "atten_2k5,tt,32.0083,dB,schematic",
                        "atten_2k5,tt,31.5,dB,schematic", "offset_untrimmed,tt sample 4,8.072,mV,schematic")
    result = characteristics(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "| Parameter | Where | Limit | Value | Unit | View |"
    assert (f"| Gain at 1 kHz against the ideal z-domain response of the chosen ratios | ss_cold | -0.5 to 0.5 "
            f"| 0.0047 | dB | {EXTRACTED} |") in lines
    assert f"| Attenuation at 2.5 kHz relative to 100 Hz | tt | at least 25 | 31.5 | dB | {EXTRACTED} |" in lines
    assert (f"| Output offset before trim at 3.3 V and 27 C, reported only | tt sample 4 | reported only "
            f"| 8.072 | mV | {EXTRACTED} |") in lines
    assert "| Bias start-up time after the supply reaches 90% | tt | at most 100 | not measured | us | schematic |" in lines


@pytest.mark.parametrize("line", ["gain_1k,tt,0.0013,dB", "gain_1k,tt,0.0013,dB,schematic,extra",
                                  "gain_1k,tt,0.0O13,dB,schematic", "gain_1k,tt,nan,dB,schematic"])
def test_garbled_line_fails(tmp_path, line):
    result = characteristics(write_values(tmp_path, "passband_tt,tt,-0.0075,dB,schematic", line))
    assert result.returncode != 0
    assert "values.csv:3" in result.stderr


def test_missing_file_fails(tmp_path):
    result = characteristics(tmp_path / "values.csv")
    assert result.returncode != 0
    assert "values.csv" in result.stderr
