"""Trim benches: one ngspice session a mismatch sample, code 0 first, then the chosen code or the steps."""

import argparse
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

from . import netlist, trim, waveform

SETTLE = 4e-3
SAMPLES = 10
STOP = "5m"
DONE = "TRIM_RUN_DONE"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

DECK = """offset trim of the lowpass
.include {header}
.include {cells}
.include benches/include/filter_bench.inc
.param trim0=0 trim1=0 trim2=0 trim3=0 trim4=0

vtrim0 code0 0 {{trim0*vdd}}
vtrim1 code1 0 {{trim1*vdd}}
vtrim2 code2 0 {{trim2*vdd}}
vtrim3 code3 0 {{trim3*vdd}}
vtrim4 code4 0 {{trim4*vdd}}
xdut vdd 0 agnd clk in out code0 code1 code2 code3 code4 lowpass

* Input held at agnd
vin in_source 0 {{vdd/2}}
rin in_source in 1k
.end
"""


def spice_init(root):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    return "\n".join(lines) + "\n"


def run_commands(code):
    bits = trim.code_bits(code)
    setting = "".join(f"alterparam trim{index}={bit}\n" for index, bit in enumerate(bits))
    return (
        f"{setting}reset\n"
        f"tran 1u {STOP}\n"
        f"wrdata code{code:+d}.txt v(out) v(agnd)\n"
        f"echo {DONE}\n"
    )


def offset(path):
    table = waveform.read_table(path)
    instants = waveform.phase2_instants(SETTLE, SAMPLES)
    out = waveform.sample(table["time"], table["v(out)"], instants)
    agnd = waveform.sample(table["time"], table["v(agnd)"], instants)
    return float(np.mean(out - agnd))


STEP_CODES = (1, 2, 4, 8, 15, -15)


class Session:
    """One ngspice process, so that a mismatch sample is kept across its runs."""

    def __init__(self, run_dir, root):
        self.run_dir = run_dir
        (run_dir / ".spiceinit").write_text(spice_init(root))
        deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], cells=os.environ["SIGNOFF_NETLIST"])
        (run_dir / "trim.sp").write_text(deck)
        self.log = open(run_dir / "ngspice.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", "trim.sp"], cwd=run_dir, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.process.stdin.write("set wr_singlescale\nset wr_vecnames\nsave v(out) v(agnd)\n")

    def offset(self, code):
        self.process.stdin.write(run_commands(code))
        self.process.stdin.flush()
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == DONE:
                return offset(self.run_dir / f"code{code:+d}.txt")
        raise RuntimeError("ngspice ended before the run finished")

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        for line in self.process.stdout:
            self.log.write(line)
        self.log.close()
        if self.process.wait() != 0:
            raise RuntimeError(f"ngspice exited with {self.process.returncode}")


def single_offset(run_dir, root, code):
    run_dir.mkdir(exist_ok=True)
    session = Session(run_dir, root)
    try:
        return session.offset(code)
    finally:
        session.close()


def step_offsets(run_dir, root):
    """Each code in a session of its own, all at once: the steps run on nominal models, so no sample is shared."""
    codes = (0,) + STEP_CODES
    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        futures = {code: pool.submit(single_offset, run_dir / f"code{code:+d}", root, code) for code in codes}
        return {code: future.result() for code, future in futures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", action="store_true",
                        help="measure the output shift of single bits and of full scale")
    args = parser.parse_args(argv)
    root = Path.cwd()
    vdd = float(os.environ["SIGNOFF_VDD"])
    counts, array_unit = netlist.read_counts(root / "design/caparray.spice")
    lsb = trim.nominal_lsb(counts, array_unit, netlist.read_trim_unit(root / "design/trim.spice"), vdd)

    run_dir = Path(os.environ["SIGNOFF_DIR"])
    if args.steps:
        offsets = step_offsets(run_dir, root)
        untrimmed = offsets.pop(0)
        shifts = {code: offsets[code] - untrimmed for code in STEP_CODES}
    else:
        session = Session(run_dir, root)
        untrimmed = session.offset(0)
        code = trim.choose_code(untrimmed, lsb)
        trimmed = session.offset(code)
        session.close()

    print(f"trim_lsb_mv = {lsb * 1e3:.4f}")
    if args.steps:
        for code, shift in shifts.items():
            name = f"p{code}" if code > 0 else f"m{-code}"
            print(f"trim_shift_{name}_mv = {shift * 1e3:.3f}")
            print(f"trim_step_error_mv = {(shift - code * lsb) * 1e3:.3f}")
    else:
        print(f"offset_untrimmed_mv = {untrimmed * 1e3:.3f}")
        print(f"trim_code = {code}")
        print(f"offset_mv = {trimmed * 1e3:.3f}")


if __name__ == "__main__":
    sys.exit(main())
