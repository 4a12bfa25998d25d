"""Capacitor counts and unit sizes read from the project's SPICE netlists."""

import re
from pathlib import Path

CAP_AREA_F_PER_UM2 = 1.5e-15  # cap_cmim, typical
CAP_PERIMETER_F_PER_UM = 40e-18

# Each capacitor of the array and its nets, top plate (PLUS) first
NETS = {
    "ck1": ("sum1", "v1"),
    "cin": ("t1", "bin"),
    "c12": ("t1", "b12"),
    "cd1": ("t1", "bd1"),
    "cx13": ("sum1", "out"),
    "ck2": ("sum2", "v2"),
    "c21": ("t2", "b21"),
    "c23": ("t2", "b23"),
    "ck3": ("sum3", "out"),
    "c32": ("t3", "b32"),
    "cd3": ("t3", "bd3"),
    "cx31": ("sum3", "v1"),
}
CAPACITORS = tuple(NETS)

# Summing nodes, and the bottom plates that the switches move between the input and agnd
SUMMING_NODES = ("sum1", "sum2", "sum3")
SWITCHED_PLATES = ("bin", "b12", "bd1", "b21", "b23", "b32", "bd3")

# The array's ports, the filter's nets
PORTS = ("sum1", "t1", "v1", "out", "bin", "b12", "bd1", "sum2", "t2", "v2", "b21", "b23",
         "sum3", "t3", "b32", "bd3", "vss")

_SIZE = re.compile(r"^(w|l)=([0-9.]+)u$")


class NetlistError(ValueError):
    pass


def cmim_farads(width_um, length_um):
    return CAP_AREA_F_PER_UM2 * width_um * length_um + CAP_PERIMETER_F_PER_UM * 2 * (width_um + length_um)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _sizes(fields, where):
    sizes = {}
    for field in fields:
        match = _SIZE.match(field.lower())
        if not match:
            raise NetlistError(f"{where}: cannot read '{field}'")
        sizes[match.group(1)] = float(match.group(2))
    if set(sizes) != {"w", "l"}:
        raise NetlistError(f"{where}: cap_cmim needs w and l")
    return sizes["w"], sizes["l"]


def _subckt_body(text, name):
    body = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
        elif keyword == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(line)
    raise NetlistError(f"no complete subcircuit {name}")


def read_counts(path):
    """Return ({capacitor: units}, (w_um, l_um)) of the array's cap_cmim units."""
    body = _subckt_body(Path(path).read_text(), "caparray")
    counts = dict.fromkeys(CAPACITORS, 0)
    unit = None
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            continue  # plate and wire estimates
        if kind != "x" or len(words) != 6 or words[3].lower() != "cap_cmim":
            raise NetlistError(f"unexpected line in caparray: {line}")
        name = words[0].lower()[1:].rpartition("_")[0]
        if name not in counts:
            raise NetlistError(f"unit of no known capacitor: {line}")
        if (words[1].lower(), words[2].lower()) != NETS[name]:
            raise NetlistError(f"unit on unknown nets: {line}")
        size = _sizes(words[4:], words[0])
        if unit is None:
            unit = size
        elif size != unit:
            raise NetlistError(f"{words[0]} differs from the unit size {unit}")
        counts[name] += 1
    missing = [name for name, count in counts.items() if count == 0]
    if missing:
        raise NetlistError(f"no units for {', '.join(missing)}")
    return counts, unit


def read_trim_unit(path):
    """Return (w_um, l_um) of the trim's unit capacitor, from its .param line."""
    body = _subckt_body(Path(path).read_text(), "trim")
    values = {}
    for line in body:
        words = line.split("$")[0].replace(" = ", "=").split()
        if words[0].lower() != ".param":
            continue
        for field in words[1:]:
            key, _, value = field.partition("=")
            values[key.lower()] = value
    try:
        width = float(values["unit_w"].rstrip("u"))
        length = float(values["unit_l"].rstrip("u"))
    except (KeyError, ValueError) as error:
        raise NetlistError(f"trim unit size unreadable: {error}") from error
    return width, length


def compiled_logic(root):
    """The clock divider's RTL built by Verilator, as d_cosim loads it in the whole-filter decks."""
    path = Path(root) / "build/cosim/clkdiv_cosim.so"
    if not path.is_file():
        raise NetlistError(f"{path}: the compiled clock divider is missing (make setup builds it)")
    return path.resolve()
