"""Production offset trim: one measurement at code 0, then the code from the nominal LSB."""

from . import netlist, zdomain

MAGNITUDE_MAX = 15


def nominal_lsb(counts, array_unit, trim_unit, vdd):
    """Output step of one trim unit in volts: charge C*vdd/2 per period over the ladder's DC load."""
    array_farads = netlist.cmim_farads(*array_unit)
    trim_farads = netlist.cmim_farads(*trim_unit)
    return trim_farads * vdd / 2 / (zdomain.trim_load_units(counts) * array_farads)


def choose_code(offset, lsb):
    """Signed code that brings the output nearest to agnd; a positive code raises the output."""
    if lsb <= 0:
        raise ValueError("the LSB must be positive")
    code = round(-offset / lsb)
    return max(-MAGNITUDE_MAX, min(MAGNITUDE_MAX, code))


def code_bits(code):
    """(trim0, trim1, trim2, trim3, trim4) of a sign-magnitude code; trim4 is the sign."""
    if not -MAGNITUDE_MAX <= code <= MAGNITUDE_MAX:
        raise ValueError(f"code {code} is out of range")
    magnitude = abs(code)
    return tuple((magnitude >> bit) & 1 for bit in range(4)) + (1 if code < 0 else 0,)
