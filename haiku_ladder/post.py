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
# The distortion window starts later. A decaying start-up residue in the first
# milliseconds reads as harmonics, and the reset at power-up starts the clock at 350 us.
THD_SETTLE = 6e-3

# DIVIDED CLOCK
# 100 samples at 5 kHz are a 20 ms window, so bin k is k x 50 Hz
DIVIDED_CLOCK_HZ = 5e3
DIVIDED_SETTLE = 8e-3
DIVIDED_TONE_BINS = {"50": 1, "500": 10, "1k25": 25, "1k75": 35, "2k25": 45}
PHASES = (1, 2)
# The clock path bench's run, as in its deck. The divider passes clk from the
# power-up reset's falling clock edge at 300 us, so every later phase is whole.
CLOCKPATH_START = 300e-6
CLOCKPATH_STOP = 3.75e-3
FALLBACK_TEXT = ("transient op", "operating point could not", "operating point failed", "dc solution failed")

# Each branch capacitor against the integrating capacitor of its integrator
INTEGRATING = {
    "cin": "ck1", "c12": "ck1", "cd1": "ck1", "cx13": "ck1",
    "c21": "ck2", "c23": "ck2",
    "c32": "ck3", "cd3": "ck3", "cx31": "ck3",
}


class LogError(Exception):
    """A simulation log that cannot be judged."""


def output_samples(run_dir, settle=SETTLE):
    table = waveform.read_table(Path(run_dir) / "out.txt")
    if "v(out)" not in table:
        raise waveform.WaveformError("out.txt has no v(out) column")
    instants = waveform.phase2_instants(settle, SAMPLES)
    return waveform.sample(table["time"], table["v(out)"], instants)


def clockpath_figures(table, start=CLOCKPATH_START, stop=CLOCKPATH_STOP):
    """Shortest high time of each phase in us, from the first pulse that rises after start."""
    for name in ("v(vdd)", "v(p1)", "v(p2)"):
        if name not in table:
            raise waveform.WaveformError(f"the table has no {name} column")
    time = table["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise waveform.WaveformError(f"the run ended at {time[-1] * 1e6:.3f} us, short of {stop * 1e6:.3f} us")
    figures = {}
    for phase in PHASES:
        # Against half of vdd by difference, since vdd starts at 0
        above = table[f"v(p{phase})"] - 0.5 * table["v(vdd)"]
        pulses = waveform.high_pulses(time, above, 0.0, start)
        if not pulses:
            raise waveform.WaveformError(f"phase {phase} has no whole high pulse after {start * 1e6:g} us")
        figures[f"p{phase}_shortest_us"] = min(fall - rise for rise, fall in pulses) * 1e6
        figures[f"p{phase}_pulses"] = len(pulses)
    return figures


def tone_gains_db(samples, bins):
    """{name: gain in dB} of each input tone, from the output samples' bin of that tone."""
    return {name: 20 * math.log10(spectrum.tone_amplitude(samples, index) / TONE_AMPLITUDE)
            for name, index in bins.items()}


def response_figures(samples, counts):
    gains = tone_gains_db(samples, TONE_BINS)
    ideal_1k = float(zdomain.gain_db(counts, [1000])[0])
    return {
        "gain_100_db": gains["100"],
        "gain_1k_err_db": gains["1k"] - ideal_1k,
        "atten_2k5_db": gains["100"] - gains["2k5"],
        "atten_3k5_db": gains["100"] - gains["3k5"],
        "atten_4k5_db": gains["100"] - gains["4k5"],
    }


def divided_samples(run_dir):
    """The output at the end of each phase 2 of the divided clock, found from the divider's output."""
    table = waveform.read_table(Path(run_dir) / "out.txt")
    for name in ("v(out)", "v(xdut.clk_core)"):
        if name not in table:
            raise waveform.WaveformError(f"out.txt has no {name} column")
    clock = table["v(xdut.clk_core)"]
    instants = waveform.clock_instants(table["time"], clock, (clock.max() + clock.min()) / 2,
                                       DIVIDED_SETTLE, SAMPLES, 1 / DIVIDED_CLOCK_HZ)
    return waveform.sample(table["time"], table["v(out)"], instants)


def divided_response_figures(samples, counts):
    gains = tone_gains_db(samples, DIVIDED_TONE_BINS)
    ideal_500 = float(zdomain.gain_db(counts, [500], DIVIDED_CLOCK_HZ)[0])
    return {
        "gain_50_db": gains["50"],
        "gain_500_err_db": gains["500"] - ideal_500,
        "atten_1k25_db": gains["50"] - gains["1k25"],
        "atten_1k75_db": gains["50"] - gains["1k75"],
        "atten_2k25_db": gains["50"] - gains["2k25"],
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


def tagged_values(log_text, tag, keys):
    """{key: value} from the log's 'TAG WORD... VALUE' lines, one for each key (a tuple of words), each exactly once."""
    width = len(keys[0])
    values = {}
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        key = tuple(words[1:1 + width])
        if len(words) != width + 2 or key not in keys or key in values:
            raise LogError(f"cannot read '{line.strip()}'")
        try:
            values[key] = float(words[-1])
        except ValueError:
            raise LogError(f"cannot read '{line.strip()}'") from None
    missing = [" to ".join(key) for key in keys if key not in values]
    if missing:
        raise LogError(f"the log holds no {tag} of {', '.join(missing)}")
    return values


def measured_capacitances(log_text):
    """{capacitor: farads} from the array bench's 'capacitance NAME VALUE' lines, each exactly once."""
    values = tagged_values(log_text, "capacitance", [(name,) for name in netlist.CAPACITORS])
    return {name: value for (name,), value in values.items()}


def measured_couplings(log_text):
    """{(summing node, bottom plate): farads} from the 'coupling SUM PLATE VALUE' lines, each pair exactly once."""
    return tagged_values(log_text, "coupling",
                         [(node, plate) for node in netlist.SUMMING_NODES for plate in netlist.SWITCHED_PLATES])


def ratio_errors(capacitances, counts):
    """Percent error of each branch capacitor's ratio to its integrating capacitor against the counts."""
    return {name: 100 * ((capacitances[name] / capacitances[integrating]) / (counts[name] / counts[integrating]) - 1)
            for name, integrating in INTEGRATING.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["response", "response_div2", "thd", "stability", "caparray", "clockpath"])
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
    if args.bench == "response_div2":
        counts, _ = netlist.read_counts(args.caparray)
        samples = divided_samples(args.run_dir)
        for name, value in divided_response_figures(samples, counts).items():
            print(f"{name} = {value:.4f}")
        return
    if args.bench == "clockpath":
        figures = clockpath_figures(waveform.read_table(Path(args.run_dir) / "clockpath.txt"))
        for name, value in figures.items():
            print(f"{name} = {value:.4f}" if name.endswith("_us") else f"{name} = {value}")
        return
    if args.bench == "response":
        counts, _ = netlist.read_counts(args.caparray)
        figures = response_figures(output_samples(args.run_dir), counts)
    else:
        figures = thd_figures(output_samples(args.run_dir, THD_SETTLE))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
