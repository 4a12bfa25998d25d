"""Model bench: OTA gain, offset, stray and noise in each integrator, the lowpass with a tone at its input and at each OTA's input, and the model's figures."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, netlist, post, spectrum, trimbench, waveform

SETTLE = 4e-3
SAMPLES = 10  # one period of the tone
TONE_HZ = 1e3
TONE_AMPLITUDE = 0.1
HOLD_PHASE = {1: 2, 2: 1, 3: 2}
OFFSET_LIMIT = 0.05  # volts from agnd at a fixture's output, as in the stability bench
REFERENCE_HZ = 1e3  # where each fixture's closed loop is flat

# Tones in series with each OTA's non-inverting input, one coherent bin each, take
# the same path to the output as the OTA's noise and offset.
PROBE_HZ = {1: 2e3, 2: 3e3, 3: 4e3}
PROBE_AMPLITUDE = 0.01

# The DC solve resolves A/(1 + A) to about 1e-7, so a larger gain is taken as 1e7,
# where its error in the model is 1e-7 of the signal.
GAIN_RESOLUTION = 1e-7
OUTPUTS = {1: "xint1.v1", 2: "xint2.v2", 3: "xint3.out"}

BLOCKS_DECK = """OTA gain, offset and noise in each integrator's feedback
.include {header}
.include {cells}
.include design/trim.spice
.include design/ladder.spice

* Each fixture is one OTA closed by the ladder cell with its switches held in
* one phase, the other OTAs' outputs and summing nodes at agnd. The source in
* series with the non-inverting input carries the AC drive and refers the noise.
* 1e15 H across the integrating capacitor closes the summing node at DC only. It
* resonates with that capacitor near 3 mHz, far below the sweeps, where 1e9 H
* put a resonance near 3 Hz into the referred flicker noise.

* INTEGRATOR 1
.subckt fixture1 vdd agnd ph1 ph1b ph2 ph2b ib drive
xota vdd 0 drive sum1 v1 ib ota
ldc sum1 v1 1e15
xladder vdd 0 agnd agnd v1 agnd agnd sum1 agnd agnd ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b ladder
.ends fixture1

* INTEGRATOR 2
.subckt fixture2 vdd agnd ph1 ph1b ph2 ph2b ib drive
xota vdd 0 drive sum2 v2 ib ota
ldc sum2 v2 1e15
xladder vdd 0 agnd agnd agnd v2 agnd agnd sum2 agnd ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b ladder
.ends fixture2

* INTEGRATOR 3, WITH THE TRIM AND THE ADC LOAD
.subckt fixture3 vdd agnd ph1 ph1b ph2 ph2b ib drive
xota vdd 0 drive sum3 out ib ota
ldc sum3 out 1e15
xladder vdd 0 agnd agnd agnd agnd out agnd agnd sum3 ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b ladder
xtrim vdd 0 agnd sum3 ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b 0 0 0 0 0 trim
xadc out 0 cap_cmim w=57.7u l=57.7u
.ends fixture3

* SUPPLIES AND PHASES
vdd vdd 0 {{vdd}}
iagnd 0 agnd {{vdd/2/100}}
ragnd agnd 0 100
.param phase=1
vphase1 ph1 0 {{phase == 1 ? vdd : 0}}
vphase1b ph1b 0 {{phase == 1 ? 0 : vdd}}
vphase2 ph2 0 {{phase == 2 ? vdd : 0}}
vphase2b ph2b 0 {{phase == 2 ? 0 : vdd}}

xbias vdd 0 ib1 ib2 ib3 bias
vdrive1 drive1 agnd dc 0 ac 1
vdrive2 drive2 agnd dc 0 ac 1
vdrive3 drive3 agnd dc 0 ac 1
xint1 vdd agnd ph1 ph1b ph2 ph2b ib1 drive1 fixture1
xint2 vdd agnd ph1 ph1b ph2 ph2b ib2 drive2 fixture2
xint3 vdd agnd ph1 ph1b ph2 ph2b ib3 drive3 fixture3

* ONE ARRAY UNIT
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w={unit_w}u l={unit_l}u

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
ac lin 1 10k 10k
let unit_farads = abs(i(vunit)) / (2 * pi * 10k)
echo "unit_farads = $&unit_farads"
{phases}
.endc
.end
"""

# Noise is run in each OTA's hold phase, where its summing node has no switch,
# so the referred density is the OTA's own. KLU breaks .noise, so the default
# solver stays.
PHASE_BLOCK = """alterparam phase={phase}
reset
op
let offset1 = v(xint1.v1) - v(agnd)
let offset2 = v(xint2.v2) - v(agnd)
let offset3 = v(xint3.out) - v(agnd)
echo "phase {phase} offsets = $&offset1 $&offset2 $&offset3"
{gains}ac dec 20 0.1 1g
wrdata {table}{phase}.txt vm({out1}) vm({out2}) vm({out3})
{noise}"""

# The DC transfer with unity feedback is A/(1 + A), so the open-loop gain follows from its error
GAIN_BLOCK = """tf v({output}) vdrive{number}
let error = 1 - transfer_function
echo "phase {phase} ota{number} error = $&error"
"""

NOISE_BLOCK = """noise v({output}) vdrive{number} dec 20 0.1 1g
setplot previous
wrdata noise{number}.txt inoise_spectrum
"""

FILTER_DECK = """the lowpass at 1 kHz, with a probe tone at each OTA's input, for the model's agreement
.include {header}
.include {cells}
.include benches/include/filter_bench.inc

* The lowpass with each OTA's non-inverting input on a port of its own
{probed}
xdut vdd 0 vdd_core agnd clk rst_n 0 in out 0 0 0 0 0 probe1 probe2 probe3 lowpass_probed
.model clkdiv_logic d_cosim simulation="{logic}"

vtone tone base sin(0 {amplitude} {frequency} 0 0 0)
rin tone in 1k
{probes}

* XSPICE devices lower trtol to 1 for the whole circuit; xtrtol keeps ngspice's 7
.control
set xtrtol=7
save v(out) v(agnd)
tran 5u {stop}
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata out.txt v(out) v(agnd)
.endc
.end
"""


class BenchError(RuntimeError):
    pass


# SIMULATION
def run_ngspice(run_dir, name, deck):
    (run_dir / f"{name}.sp").write_text(deck)
    with open(run_dir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, text=True)
    text = (run_dir / f"{name}.log").read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{name}.log: {errors[0].strip()}")
    return text


def blocks_deck(unit, shunt=None):
    """The fixtures' deck, or with a shunt capacitance the closed loops alone, in shunt{phase}.txt."""
    phases = []
    for phase in (1, 2):
        noise = gains = ""
        if shunt is None:
            noise = "".join(NOISE_BLOCK.format(output=OUTPUTS[number], number=number)
                            for number, hold in HOLD_PHASE.items() if hold == phase)
            gains = "".join(GAIN_BLOCK.format(output=output, number=number, phase=phase)
                            for number, output in OUTPUTS.items())
        phases.append(PHASE_BLOCK.format(phase=phase, noise=noise, gains=gains,
                                         table="closed" if shunt is None else "shunt",
                                         out1=OUTPUTS[1], out2=OUTPUTS[2], out3=OUTPUTS[3]))
    deck = BLOCKS_DECK.format(header=os.environ["SIGNOFF_HEADER"], cells=os.environ["SIGNOFF_NETLIST"],
                              unit_w=unit[0], unit_l=unit[1], phases="".join(phases))
    # The fixtures with the extracted OTAs need more Newton iterations a gmin step,
    # as the stability bench's do.
    deck = deck.replace("\n.control\n", "\n.options itl1=1000\n\n.control\n", 1)
    if shunt is not None:
        deck = deck.replace("\n.control\n", f"\n.options cshunt={shunt}\n\n.control\n", 1)
    return deck


def probed_lowpass(text):
    """The lowpass subcircuit with ports probe1 to probe3 at its OTAs' non-inverting inputs."""
    text, headers = re.subn(r"^\.subckt lowpass (.*)$", r".subckt lowpass_probed \1 probe1 probe2 probe3",
                            text, flags=re.MULTILINE)
    text, otas = re.subn(r"^(xota([123]) vdd vss )agnd ", r"\1probe\2 ", text, flags=re.MULTILINE)
    text, ends = re.subn(r"^\.ends lowpass\b", ".ends lowpass_probed", text, flags=re.MULTILINE)
    if (headers, otas, ends) != (1, 3, 1):
        raise BenchError("the lowpass netlist does not hold one subcircuit with OTAs xota1 to xota3 on agnd")
    return text


def bench_shunt(text):
    """The cshunt option of the whole-filter bench's include."""
    values = re.findall(r"\bcshunt=(\S+)", text)
    if len(values) != 1:
        raise BenchError(f"expected one cshunt option in the bench's include, found {len(values)}")
    return values[0]


def shunt_allowance(counts, shunt):
    """{(integrator, phase): farads} that cshunt adds to each island, one shunt on each unit's inner node."""
    try:
        farads = float(shunt)
    except ValueError:
        raise BenchError(f"cannot read cshunt={shunt} as farads") from None
    return {key: farads * sum(counts[name] for name in island) for key, (island, _) in model.ISLANDS.items()}


def temperature_kelvin(environ):
    """The corner's temperature, given in degrees Celsius by SIGNOFF_TEMP."""
    text = environ.get("SIGNOFF_TEMP")
    if text is None:
        raise BenchError("SIGNOFF_TEMP is not set")
    try:
        celsius = float(text)
    except ValueError:
        raise BenchError(f"cannot read SIGNOFF_TEMP={text!r} as degrees Celsius") from None
    if not -273.15 < celsius < 1000.0:
        raise BenchError(f"SIGNOFF_TEMP={text!r} is not a temperature in degrees Celsius")
    return celsius + 273.15


def filter_deck(root):
    stop = SETTLE + SAMPLES / model.CLOCK_HZ
    probes = "".join(f"vprobe{number} probe{number} agnd sin(0 {PROBE_AMPLITUDE} {frequency:.6g} 0 0 0)\n"
                     for number, frequency in PROBE_HZ.items())
    return FILTER_DECK.format(header=os.environ["SIGNOFF_HEADER"], cells=os.environ["SIGNOFF_NETLIST"],
                              probed=probed_lowpass((root / "design/lowpass.spice").read_text()),
                              probes=probes, amplitude=TONE_AMPLITUDE, frequency=TONE_HZ, stop=f"{stop:.6g}",
                              logic=netlist.compiled_logic(root))


# BLOCK FIGURES
def echoed(log_text, name):
    """The numbers of the one log line 'name = ...'."""
    lines = [line for line in log_text.splitlines() if line.strip().startswith(f"{name} = ")]
    if len(lines) != 1:
        raise BenchError(f"expected one line '{name} = ...' in the log, found {len(lines)}")
    try:
        return [float(word) for word in lines[0].split("=", 1)[1].split()]
    except ValueError:
        raise BenchError(f"cannot read '{lines[0].strip()}'") from None


def dc_gain(log_text, phase, number):
    """Open-loop DC gain, at most 1/GAIN_RESOLUTION."""
    error = echoed(log_text, f"phase {phase} ota{number} error")[0]
    if not -10 * GAIN_RESOLUTION < error < 0.1:
        raise BenchError(f"OTA {number} misses unity feedback at DC by {error} in phase {phase}")
    if error < GAIN_RESOLUTION:
        return 1 / GAIN_RESOLUTION
    return (1 - error) / error


def phase_offsets(log_text):
    """{(OTA, phase): output offset of its fixture}, each within OFFSET_LIMIT of agnd."""
    offsets = {}
    for phase in (1, 2):
        values = echoed(log_text, f"phase {phase} offsets")
        if len(values) != len(OUTPUTS):
            raise BenchError(f"phase {phase} offsets: {len(values)} values, expected {len(OUTPUTS)}")
        for number, value in enumerate(values, start=1):
            if not abs(value) <= OFFSET_LIMIT:
                raise BenchError(f"OTA {number} rests {value} V from agnd in phase {phase}")
            offsets[number, phase] = value
    return offsets


def check_operating_points(log_text):
    lowered = log_text.lower()
    for text in post.FALLBACK_TEXT:
        if text in lowered:
            raise BenchError(f"an operating point of the fixtures failed or fell back ('{text}' in the log)")


def loop_tables(run_dir, prefix):
    """{phase: table} of {prefix}1.txt and {prefix}2.txt, each holding every fixture's output."""
    tables = {}
    for phase in (1, 2):
        table = waveform.read_table(run_dir / f"{prefix}{phase}.txt", "frequency")
        for output in OUTPUTS.values():
            if f"vm({output})" not in table:
                raise waveform.WaveformError(f"{prefix}{phase}.txt has no vm({output}) column")
        tables[phase] = table
    return tables


def plateaus(tables):
    """{(integrator, phase): flat closed-loop gain} of each phase's table."""
    return {(number, phase): float(np.interp(np.log(REFERENCE_HZ), np.log(table["frequency"]),
                                             table[f"vm({output})"]))
            for phase, table in tables.items() for number, output in OUTPUTS.items()}


def block_parameters(run_dir, log_text):
    """(OTA noises, DC gains, offsets, unit farads, closed-loop plateaus) of the fixtures' run."""
    check_operating_points(log_text)
    offsets = phase_offsets(log_text)
    for number in OUTPUTS:
        dc_gain(log_text, 3 - HOLD_PHASE[number], number)
    closed = loop_tables(run_dir, "closed")
    otas, gains = [], []
    for number, output in OUTPUTS.items():
        hold = HOLD_PHASE[number]
        noise = waveform.read_table(run_dir / f"noise{number}.txt", "frequency")
        frequencies = noise["frequency"]
        loops = {}
        for phase in (1, 2):
            table = closed[phase]
            if not np.allclose(table["frequency"][[0, -1]], frequencies[[0, -1]], rtol=1e-6):
                raise BenchError(f"closed{phase}.txt and noise{number}.txt span different frequencies")
            loops[phase] = np.interp(np.log(frequencies), np.log(table["frequency"]), table[f"vm({output})"])
        otas.append(model.OtaNoise(frequencies, noise["inoise_spectrum"], loops))
        gains.append(dc_gain(log_text, hold, number))
    unit_farads = echoed(log_text, "unit_farads")[0]
    return otas, tuple(gains), offsets, unit_farads, plateaus(closed)


# TRANSISTOR FIGURES
def output_samples(run_dir):
    """Output samples from agnd at the end of phase 2."""
    table = waveform.read_table(run_dir / "out.txt")
    for column in ("v(out)", "v(agnd)"):
        if column not in table:
            raise waveform.WaveformError(f"out.txt has no {column} column")
    return waveform.sample(table["time"], table["v(out)"] - table["v(agnd)"],
                           waveform.phase2_instants(SETTLE, SAMPLES))


def tone_bin(frequency):
    return round(frequency * SAMPLES / model.CLOCK_HZ)


def transistor_gain_db(samples):
    return 20 * math.log10(spectrum.tone_amplitude(samples, tone_bin(TONE_HZ)) / TONE_AMPLITUDE)


def transistor_probe_gains_db(samples):
    return {number: 20 * math.log10(spectrum.tone_amplitude(samples, tone_bin(frequency)) / PROBE_AMPLITUDE)
            for number, frequency in PROBE_HZ.items()}


# MODEL FIGURES
def error_transfer(ladder, number, frequency):
    """Transfer from a tone at OTA number's input to the output samples.

    The phase-1 error is taken half a period before the output sample."""
    row = ladder.transfer([frequency])[0]
    delay = np.exp(-1j * np.pi * frequency / model.CLOCK_HZ)
    return row[model.INPUTS.index(f"e{number}_p1")] * delay + row[model.INPUTS.index(f"e{number}_p2")]


def model_offset(ladder, offsets):
    """Output offset of the lowpass from each OTA's offset in each phase."""
    row = ladder.transfer([0.0])[0].real
    return sum(row[model.INPUTS.index(f"e{number}_p{phase}")] * value
               for (number, phase), value in offsets.items())


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    index, _ = model.worst([abs(value) for value in values])
    return values[index]


def write_csv(path, header, columns):
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=header, comments="", fmt="%.8g")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    temperature = temperature_kelvin(os.environ)
    root = Path.cwd()
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(trimbench.spice_init(root))
    counts, unit = netlist.read_counts(root / "design/caparray.spice")

    # SIMULATIONS, ONE AFTER ANOTHER
    shunt = bench_shunt((root / "benches/include/filter_bench.inc").read_text())
    blocks_log = run_ngspice(run_dir, "blocks", blocks_deck(unit))
    check_operating_points(run_ngspice(run_dir, "shunt", blocks_deck(unit, shunt)))
    run_ngspice(run_dir, "filter", filter_deck(root))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice used {cpu.ru_utime + cpu.ru_stime:.0f} s of CPU", file=sys.stderr)

    # MODEL AT THIS CORNER
    otas, gains, offsets, unit_farads, closed_plateaus = block_parameters(run_dir, blocks_log)
    capacitors = model.capacitances(counts, unit_farads)
    # A stray outside its bounds fails the row model_strays, and the bench goes on, so
    # that a fixture gone wrong still shows in the agreement rows too.
    strays = model.island_strays(capacitors, closed_plateaus, bounded=False)
    ladder = model.Ladder(capacitors, gains, strays)

    # The whole-filter transient puts its shunt on every node, the inner node of each
    # cap_cmim too, so the probes are compared with the model of that circuit.
    allowance = shunt_allowance(counts, shunt)
    shunt_strays = model.island_strays(capacitors, plateaus(loop_tables(run_dir, "shunt")), allowance,
                                       bounded=False)
    excess = max(model.stray_excess(strays), model.stray_excess(shunt_strays, allowance))
    probed = model.Ladder(capacitors, gains, shunt_strays)
    model_gain = float(ladder.gain_db([TONE_HZ])[0])
    samples = output_samples(run_dir)
    transistor_gain = transistor_gain_db(samples)
    probe_gains = transistor_probe_gains_db(samples)
    model_probe_gains = {number: 20 * math.log10(abs(error_transfer(probed, number, frequency)))
                         for number, frequency in PROBE_HZ.items()}
    probe_deltas = [model_probe_gains[number] - probe_gains[number] for number in PROBE_HZ]

    sources = model.NoiseSources.of(ladder, otas, temperature)
    welch, analytic, frequencies, density, analytic_density = model.noise_estimates(ladder, sources)
    shares = sources.output_density(ladder, frequencies)
    low, high = model.NOISE_BAND_HZ
    ktc = sum(value for name, value in shares.items() if name.startswith("q"))
    ota = sum(value for name, value in shares.items() if not name.startswith("q"))

    ripples = model.mismatch_ripples(counts, unit_farads, unit[0] * unit[1], gains, strays=strays)
    draw, ripple = model.worst(ripples)

    response_grid = np.arange(0.0, 5001.0, 10.0)
    ideal = model.Ladder(model.capacitances(counts, unit_farads))
    write_csv(run_dir / "model_response.csv", "frequency_hz,model_db,ideal_db",
              [response_grid, ladder.gain_db(response_grid), ideal.gain_db(response_grid)])
    write_csv(run_dir / "model_noise.csv", "frequency_hz,welch_v2_per_hz,analytic_v2_per_hz",
              [frequencies, density, analytic_density])

    for number, gain in enumerate(gains, start=1):
        print(f"ota{number}_gain_db = {20 * math.log10(gain):.2f}")
        for phase in (1, 2):
            print(f"ota{number}_phase{phase}_stray_ff = {strays[number, phase] * 1e15:.1f}")
            print(f"ota{number}_phase{phase}_shunt_stray_ff = {shunt_strays[number, phase] * 1e15:.1f}")
            print(f"ota{number}_phase{phase}_offset_mv = {offsets[number, phase] * 1e3:.4f}")
            print(f"ota{number}_phase{phase}_error_uvrms = {math.sqrt(otas[number - 1].folded_variance(phase)) * 1e6:.2f}")
        print(f"ota{number}_probe_model_db = {model_probe_gains[number]:.4f}")
        print(f"ota{number}_probe_transistor_db = {probe_gains[number]:.4f}")
    print(f"unit_ff = {unit_farads * 1e15:.3f}")
    print(f"stray_excess_ff = {excess * 1e15:.1f}")
    print(f"model_gain_1k_db = {model_gain:.4f}")
    print(f"transistor_gain_1k_db = {transistor_gain:.4f}")
    print(f"gain_1k_delta_db = {model_gain - transistor_gain:.4f}")
    print(f"probe_delta_db = {worst_magnitude(probe_deltas):.4f}")
    print(f"model_offset_mv = {model_offset(ladder, offsets) * 1e3:.4f}")
    print(f"transistor_offset_mv = {float(np.mean(samples)) * 1e3:.4f}")
    print(f"noise_ktc_uvrms = {math.sqrt(spectrum.band_power(frequencies, ktc, low, high)) * 1e6:.2f}")
    print(f"noise_ota_uvrms = {math.sqrt(spectrum.band_power(frequencies, ota, low, high)) * 1e6:.2f}")
    print(f"noise_analytic_uvrms = {analytic * 1e6:.2f}")
    print(f"noise_agreement_pct = {100 * (welch / analytic - 1):.2f}")
    print("# noise_uvrms is an estimate from .noise: ngspice has no periodic noise analysis")
    print(f"noise_uvrms = {welch * 1e6:.2f}")
    print(f"ripple_worst_draw = {draw}")
    print(f"ripple_db = {ripple:.4f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, BenchError, waveform.WaveformError) as error:
        sys.exit(f"model bench: {error}")
