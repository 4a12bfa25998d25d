import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches/clockpath.sp"
TESTBENCH = """`timescale 1ns / 1ps
module clockpath_sequence;
  logic clk = 1'b0, rst_n = 1'b0, div = 1'b0;
  wire clk_out;
  integer pulses = 0;
  realtime rise = -1.0;

  clkdiv dut (.clk, .rst_n, .div, .clk_out);

  initial begin
    #50000;
    forever begin
      clk = 1'b1;
      #50000;
      clk = 1'b0;
      #50000;
    end
  end

{changes}
  always @(posedge clk_out)
    if ($realtime >= {start}) rise = $realtime;

  always @(negedge clk_out)
    if (rise >= 0) begin
      pulses = pulses + 1;
      rise = -1.0;
    end

  initial begin
    #{stop};
    $display("pulses = %0d", pulses);
    $finish;
  end
endmodule
"""


def source_changes(deck_text, name):
    """[(ns, level)] where the PWL source NAME of the deck moves to a new level, at the middle of each ramp."""
    text = re.sub(r"\n\+", " ", deck_text)
    match = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)", text, flags=re.MULTILINE)
    assert match, f"no PWL source {name} in the deck"
    words = match.group(1).split()
    points = [(float(words[index].rstrip("u")) * 1e3, 0 if words[index + 1] == "0" else 1)
              for index in range(0, len(words), 2)]
    changes = []
    for (time, level), (next_time, next_level) in zip(points, points[1:]):
        if next_level != level:
            changes.append(((time + next_time) / 2, next_level))
    return changes


def row_bounds(name):
    config = tomllib.loads((ROOT / "longruns/longruns.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == name)
    return row["min"], row["max"]


def test_source_changes_of_a_two_line_source():
    text = "vdiv div 0 pwl(0 0 1u 0 1.002u {vdd_core}\n+ 3u {vdd_core} 3.002u 0)\n"
    assert source_changes(text, "vdiv") == [(1001.0, 1), (3001.0, 0)]


def test_pulse_count_row_is_the_rtl_count_for_the_deck_stimulus(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"missing tool: {tool}"
    deck = DECK.read_text()
    lines = []
    for name, signal in (("vreset", "rst_n"), ("vdiv", "div")):
        lines.append("  initial begin")
        now = 0.0
        for time, level in source_changes(deck, name):
            lines.append(f"    #{time - now:.3f} {signal} = 1'b{level};")
            now = time
        lines.append("  end\n")
    (tmp_path / "sequence.sv").write_text(TESTBENCH.format(changes="\n".join(lines), start=300000, stop=3750000))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "sequence.vvp"), str(ROOT / "rtl/clkdiv.sv"),
                    str(tmp_path / "sequence.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "sequence.vvp")], capture_output=True, text=True, check=True)
    counts = re.findall(r"^pulses = (\d+)$", result.stdout, flags=re.MULTILINE)
    assert len(counts) == 1, result.stdout
    assert row_bounds("clock_path_pulses") == (int(counts[0]), int(counts[0]))
