"""Figures of the response, distortion, stability and array benches, from what ngspice wrote."""

import argparse
import math
import os
from pathlib import Path

from . import netlist, spectrum, waveform, zdomain

SETTLE = 4e-3
SAMPLES = 100  # a 10 ms window, so bin k is k x 100 Hz
TONE_AMPLITUDE = 0.1
TONE_BINS = {"100": 1, "1k": 10, "2k5": 25, "3k5": 35, "4k5": 45}
THD_BIN = 2  # 200 Hz
PHASES = (1, 2)
FALLBACK_TEXT = ("transient op", "operating point could not", "operating point failed", "dc solution failed")

# Each branch capacitor against the integrating capacitor of its integrator
INTEGRATING = {
    "cin": "ck1", "c12": "ck1", "cd1": "ck1", "cx13": "ck1",
    "c21": "ck2", "c23": "ck2",
    "c32": "ck3", "cd3": "ck3", "cx31": "ck3",
}


class LogError(Exception):
    """A simulation log that cannot be judged."""


def output_samples(run_dir):
    table = waveform.read_table(Path(run_dir) / "out.txt")
    if "v(out)" not in table:
        raise waveform.WaveformError("out.txt has no v(out) column")
    instants = waveform.phase2_instants(SETTLE, SAMPLES)
    return waveform.sample(table["time"], table["v(out)"], instants)


def response_figures(samples, counts):
    gains = {name: 20 * math.log10(spectrum.tone_amplitude(samples, index) / TONE_AMPLITUDE)
             for name, index in TONE_BINS.items()}
    ideal_1k = float(zdomain.gain_db(counts, [1000])[0])
    return {
        "gain_100_db": gains["100"],
        "gain_1k_err_db": gains["1k"] - ideal_1k,
        "atten_2k5_db": gains["100"] - gains["2k5"],
        "atten_3k5_db": gains["100"] - gains["3k5"],
        "atten_4k5_db": gains["100"] - gains["4k5"],
    }


def thd_figures(samples):
    return {"thd_db": 20 * math.log10(spectrum.thd(samples, THD_BIN))}


def operating_point_flags(log_text, phases=PHASES):
    """1 for each phase whose operating points all converged without the transient fallback, else 0."""
    lines = [line.strip() for line in log_text.splitlines()]
    flags = {}
    for phase in phases:
        try:
            begin = lines.index(f"begin phase {phase}")
            end = lines.index(f"end phase {phase}", begin)
        except ValueError:
            raise LogError(f"the log holds no complete phase {phase}") from None
        block = " ".join(lines[begin + 1:end]).lower()
        flags[phase] = int(not any(text in block for text in FALLBACK_TEXT))
    return flags


def measured_capacitances(log_text):
    """{capacitor: farads} from the array bench's 'capacitance NAME VALUE' lines, each exactly once."""
    values = {}
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != "capacitance":
            continue
        if len(words) != 3 or words[1] not in netlist.CAPACITORS or words[1] in values:
            raise LogError(f"cannot read '{line.strip()}'")
        try:
            values[words[1]] = float(words[2])
        except ValueError:
            raise LogError(f"cannot read '{line.strip()}'") from None
    missing = [name for name in netlist.CAPACITORS if name not in values]
    if missing:
        raise LogError(f"the log holds no capacitance of {', '.join(missing)}")
    return values


def measured_couplings(log_text):
    """{(summing node, bottom plate): farads} from the 'coupling SUM PLATE VALUE' lines, each pair exactly once."""
    values = {}
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != "coupling":
            continue
        pair = tuple(words[1:3])
        if (len(words) != 4 or pair[0] not in netlist.SUMMING_NODES or pair[1] not in netlist.SWITCHED_PLATES
                or pair in values):
            raise LogError(f"cannot read '{line.strip()}'")
        try:
            values[pair] = float(words[3])
        except ValueError:
            raise LogError(f"cannot read '{line.strip()}'") from None
    missing = [f"{node} to {plate}" for node in netlist.SUMMING_NODES for plate in netlist.SWITCHED_PLATES
               if (node, plate) not in values]
    if missing:
        raise LogError(f"the log holds no coupling of {', '.join(missing)}")
    return values


def ratio_errors(capacitances, counts):
    """Percent error of each branch capacitor's ratio to its integrating capacitor against the counts."""
    return {name: 100 * ((capacitances[name] / capacitances[integrating]) / (counts[name] / counts[integrating]) - 1)
            for name, integrating in INTEGRATING.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["response", "thd", "stability", "caparray"])
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--caparray", default="design/caparray.spice")
    args = parser.parse_args(argv)
    if not args.run_dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --run-dir")
    if args.bench == "stability":
        log_text = (Path(args.run_dir) / "run.log").read_text()
        for flag in operating_point_flags(log_text).values():
            print(f"op_true = {flag}")
        return
    if args.bench == "caparray":
        log_text = (Path(args.run_dir) / "run.log").read_text()
        counts, _ = netlist.read_counts(args.caparray)
        errors = ratio_errors(measured_capacitances(log_text), counts)
        couplings = measured_couplings(log_text)
        for error in errors.values():
            print(f"ratio_error_pct = {error:.4f}")
        print(f"sum_coupling_ff = {max(couplings.values()) * 1e15:.4f}")
        return
    samples = output_samples(args.run_dir)
    if args.bench == "response":
        counts, _ = netlist.read_counts(args.caparray)
        figures = response_figures(samples, counts)
    else:
        figures = thd_figures(samples)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
