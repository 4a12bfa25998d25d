"""Trim benches: one ngspice session a mismatch sample, code 0 first."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import netlist, trim, waveform

FIRST_SETTLE = 4e-3
NEXT_SETTLE = 2e-3
WINDOW = 1e-3
SAMPLES = 10
BIT_DELAY = 25e-6  # bits change in the middle of phase 2, away from every clock edge
BIT_RISE = 20e-9
MAX_STEP = "5u"
STEP_CODES = (1, 2, 4, 8, 15, -15)
DONE = "TRIM_RUN_DONE"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
BITS = len(trim.code_bits(0))
VECTORS = " ".join(["v(out)", "v(agnd)"] + [f"v(code{bit})" for bit in range(BITS)])
DRIFT_TEMPERATURES = (-40, 0, 27, 55, 85)
# Below 0 C KLU's solution of the whole filter carries about 50 pA through each
# bias filter, which moved the trimmed offset by up to 3 mV at -40 C, so those
# reruns take the default solver (doc/notes/drift-cold-step.md).
SPARSE_BELOW_C = 0
DRIFT_VECTORS = f"{VECTORS} i(vdd)"

DECK = """offset trim of the lowpass
.include {header}
.include {cells}
.include benches/include/filter_bench.inc
{solver}
{sources}
xdut vdd 0 vdd_core agnd clk rst_n 0 in out code0 code1 code2 code3 code4 lowpass
.model clkdiv_logic d_cosim simulation="{logic}"

* Input held at agnd, ramped with the supply
rin base in 1k
.end
"""


class TrimRunError(RuntimeError):
    pass


# WINDOWS
def window_start(index):
    if index == 0:
        return 0.0
    return FIRST_SETTLE + WINDOW + (index - 1) * (NEXT_SETTLE + WINDOW)


def settling(index):
    return FIRST_SETTLE if index == 0 else NEXT_SETTLE


def window_end(index):
    return window_start(index) + settling(index) + WINDOW


def window_instants(index):
    return waveform.phase2_instants(window_start(index) + settling(index), SAMPLES)


def bit_waves(codes, vdd):
    """PWL points (time, volts) of each trim bit, with code k from the bit change of window k on."""
    levels = [[bit * vdd for bit in trim.code_bits(code)] for code in codes]
    waves = [[(0.0, level)] for level in levels[0]]
    for index in range(1, len(codes)):
        change = window_start(index) + BIT_DELAY
        for bit, wave in enumerate(waves):
            wave.append((change, levels[index - 1][bit]))
            wave.append((change + BIT_RISE, levels[index][bit]))
    return waves


def pwl_text(wave):
    return " ".join(f"{time:.9g} {volts:.6g}" for time, volts in wave)


def source_text(waves):
    return "\n".join(f"vtrim{bit} code{bit} 0 pwl({pwl_text(wave)})" for bit, wave in enumerate(waves))


def bit_sources(codes, vdd):
    return source_text(bit_waves(codes, vdd))


def powerup_waves(code, vdd):
    """Code 0 through the supply ramp, and the code from the bit change of window 0 on."""
    change = window_start(0) + BIT_DELAY
    return [[(0.0, 0.0), (change, 0.0), (change + BIT_RISE, bit * vdd)] for bit in trim.code_bits(code)]


def bit_alters(codes, vdd):
    """Replace the bit waves on the same time grid, so that each source still sets its breakpoints."""
    return "".join(
        f"alter @vtrim{bit}[pwl] = [ {pwl_text(wave)} ]\n" for bit, wave in enumerate(bit_waves(codes, vdd)))


# MEASUREMENT
def window_offset(table, index, code, vdd):
    """Mean of out - agnd over the window's phase-2 samples, with the record reaching the window's end."""
    time = table["time"]
    end = window_end(index)
    if time[-1] < end * (1 - 1e-9):
        raise waveform.WaveformError(f"the run ended at {time[-1]:.6g} s, before the window's end at {end:.6g} s")
    instants = window_instants(index)

    # An alter that ngspice refused leaves the old code in place, so the bits are read back.
    for bit, level in enumerate(trim.code_bits(code)):
        seen = waveform.sample(time, table[f"v(code{bit})"], instants)
        if np.any(np.abs(seen - level * vdd) > 0.01 * vdd):
            raise TrimRunError(f"trim{bit} is not at code {code} in window {index}")

    out = waveform.sample(time, table["v(out)"], instants)
    agnd = waveform.sample(time, table["v(agnd)"], instants)
    return float(np.mean(out - agnd))


def window_offsets(path, codes, vdd):
    table = waveform.read_table(path)
    return [window_offset(table, index, code, vdd) for index, code in enumerate(codes)]


# SESSION
def deck_text(waves, logic, sparse=False):
    return DECK.format(
        header=os.environ["SIGNOFF_HEADER"], cells=os.environ["SIGNOFF_NETLIST"],
        solver=".options sparse\n" if sparse else "", sources=source_text(waves), logic=logic)


def spice_init(root):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    # XSPICE devices lower trtol to 1 for the whole circuit; xtrtol keeps ngspice's 7
    lines = ["set num_threads=1", "set ng_nomodcheck", "set xtrtol=7"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    return "\n".join(lines) + "\n"


class Session:
    """One ngspice process in pipe mode, so that a transient can pause for a decision and resume."""

    def __init__(self, run_dir, root, codes, vdd, vectors=VECTORS):
        self.run_dir = run_dir
        self.vectors = vectors
        self.logic = netlist.compiled_logic(root)
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / ".spiceinit").write_text(spice_init(root))
        (run_dir / "trim.sp").write_text(deck_text(bit_waves(codes, vdd), self.logic))
        self.log = open(run_dir / "ngspice.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", "trim.sp"], cwd=run_dir, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        # Twelve digits, because the default eight resolve only 100 ps after 10 ms, near the shortest steps.
        self.send(f"set wr_singlescale\nset wr_vecnames\nset numdgt=12\nsave {vectors}\n")

    def send(self, commands):
        self.process.stdin.write(f"{commands}echo {DONE}\n")
        self.process.stdin.flush()
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == DONE:
                return
        raise TrimRunError("ngspice ended before the commands finished")

    def load(self, name, waves, sparse=False):
        """Replace the circuit by the same deck with these bit waves; the seeded mismatch is drawn again alike.

        The Verilated divider keeps its registers in the library's globals, which neither reset nor a
        new circuit clears while that file stays loaded, so each circuit loads its own copy.
        """
        logic = self.run_dir / f"{name}.so"
        shutil.copyfile(self.logic, logic)
        (self.run_dir / f"{name}.sp").write_text(deck_text(waves, logic, sparse))
        self.send(f"remcirc\nsource {name}.sp\n")

    def write(self, name):
        self.send(f"wrdata {name} {self.vectors}\n")
        return self.run_dir / name

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            for line in self.process.stdout:
                self.log.write(line)
        self.log.close()
        if self.process.wait() != 0:
            raise TrimRunError(f"ngspice exited with {self.process.returncode}")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"ngspice used {cpu.ru_utime + cpu.ru_stime:.0f} s of CPU", file=sys.stderr)

    def abort(self):
        self.process.kill()
        self.process.wait()
        self.log.close()


def step_offsets(session, codes, vdd):
    session.send(f"tran {MAX_STEP} {window_end(len(codes) - 1):.9g}\n")
    return dict(zip(codes, window_offsets(session.write("steps.txt"), codes, vdd)))


def production_trim(session, lsb, vdd):
    """Stop after the code-0 window, choose the code, and continue the same transient at that code."""
    session.send(f"stop when time > {window_end(0):.9g}\ntran {MAX_STEP} {window_end(1):.9g}\n")
    untrimmed = window_offsets(session.write("untrimmed.txt"), (0,), vdd)[0]
    code = trim.choose_code(untrimmed, lsb)
    session.send(f"{bit_alters((0, code), vdd)}delete all\nresume\n")
    trimmed = window_offsets(session.write("trimmed.txt"), (0, code), vdd)[1]
    return untrimmed, code, trimmed


# DRIFT
def temperature_label(temperature):
    return f"m{-temperature}" if temperature < 0 else f"{temperature}"


def supply_current(table, index):
    """Mean current drawn from vdd over the window's whole clock periods."""
    start = window_start(index) + settling(index)
    return -waveform.window_mean(table["time"], table["i(vdd)"], start, window_end(index))


def drift_runs(session, code, vdd):
    """Rerun from power-up at each temperature with the code kept: {temperature: (offset, supply current)}.

    The deck's .temp applies again with each circuit, so the temperature is set after the load.
    """
    runs = {}
    for temperature in DRIFT_TEMPERATURES:
        name = f"drift_{temperature_label(temperature)}"
        session.load(name, powerup_waves(code, vdd), sparse=temperature < SPARSE_BELOW_C)
        session.send(
            f"option temp={temperature}\ndelete all\nsave {session.vectors}\n"
            f"tran {MAX_STEP} {window_end(0):.9g}\n")
        table = waveform.read_table(session.write(f"{name}.txt"))
        runs[temperature] = (window_offset(table, 0, code, vdd), supply_current(table, 0))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--steps", action="store_true",
                       help="measure the output shift of single bits and of full scale")
    modes.add_argument("--drift", action="store_true",
                       help="trim at the corner's temperature, then rerun at each temperature with that code")
    args = parser.parse_args(argv)
    root = Path.cwd()
    vdd = float(os.environ["SIGNOFF_VDD"])
    counts, array_unit = netlist.read_counts(root / "design/caparray.spice")
    lsb = trim.nominal_lsb(counts, array_unit, netlist.read_trim_unit(root / "design/trim.spice"), vdd)

    codes = (0,) + STEP_CODES if args.steps else (0, 0)
    vectors = DRIFT_VECTORS if args.drift else VECTORS
    session = Session(Path(os.environ["SIGNOFF_DIR"]), root, codes, vdd, vectors)
    try:
        if args.steps:
            offsets = step_offsets(session, codes, vdd)
        else:
            untrimmed, code, trimmed = production_trim(session, lsb, vdd)
        if args.drift:
            runs = drift_runs(session, code, vdd)
    except Exception:
        session.abort()
        raise
    session.close()

    print(f"trim_lsb_mv = {lsb * 1e3:.4f}")
    if args.steps:
        for code in STEP_CODES:
            shift = offsets[code] - offsets[0]
            name = f"p{code}" if code > 0 else f"m{-code}"
            print(f"trim_shift_{name}_mv = {shift * 1e3:.3f}")
            print(f"trim_step_error_mv = {(shift - code * lsb) * 1e3:.3f}")
    else:
        print(f"offset_untrimmed_mv = {untrimmed * 1e3:.3f}")
        print(f"trim_code = {code}")
        print(f"offset_mv = {trimmed * 1e3:.3f}")
    if args.drift:
        for temperature, (offset, current) in runs.items():
            label = temperature_label(temperature)
            print(f"drift_supply_{label}_ua = {current * 1e6:.4f}")
            print(f"drift_offset_{label}_mv = {offset * 1e3:.3f}")
        offsets = [offset for offset, _ in runs.values()]
        print(f"drift_span_mv = {(max(offsets) - min(offsets)) * 1e3:.3f}")
        print(f"drift_max_abs_mv = {max(abs(offset) for offset in offsets) * 1e3:.3f}")


if __name__ == "__main__":
    sys.exit(main())
