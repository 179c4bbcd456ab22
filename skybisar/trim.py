import math
import numbers
from dataclasses import dataclass

# COMPONENTS
NAMES = ["T", "P0", "P1", "P2", "P3", "P4", "S0", "P5", "S1", "P6", "S2", "P7", "S3", "P8", "S4",
         "P9", "S5", "U"]
INDEX = {name: index for index, name in enumerate(NAMES)}
UNITS = {"P3": 1, "U": 1}
for level in range(1, 7):
    UNITS[f"P{level + 3}"] = 2 ** (level - 1)
    UNITS[f"S{level - 1}"] = 2 ** (level - 1)
TRIMMED = NAMES[4:17]  # word order on the trim pins
MEASURED_UNITS = sum(UNITS[name] for name in TRIMMED)  # 127
LSB_PER_UNIT = 8
WORD_BITS = 10
WORD_SCALE = 16  # Q6.4
REPEATS = 64  # production test conversions of each polarity, averaged with noise as dither

# SEARCH STEPS (LSB): differential for P2..P0, single-sided for T
LSB_STEPS = {"P2": 4.0, "P1": 2.0, "P0": 1.0, "T": 0.5}
SEARCH_TOP = LSB_PER_UNIT + sum(LSB_STEPS.values())  # 15.5
PEDESTALS = (0, 8, 16)  # LSB
LOW_LEVELS = ("P4", "S0", "P5", "S1")  # P4 is no spare there, so S1 or P5 makes the 16 LSB pedestal


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Difference:
    component: str
    against: tuple
    step: str  # the 8 LSB unit that the search uses for this difference


def differences():
    """The 12 differences, each a component against its predecessors, from P3 up."""
    plan = [Difference("P4", ("P3",), "S0"), Difference("S0", ("P3",), "P4")]
    for level in range(2, 7):
        below = (f"P{level + 2}", f"S{level - 2}")
        plan.append(Difference(f"P{level + 3}", below, "P3"))
        plan.append(Difference(f"S{level - 1}", below, "P3"))
    return plan


def mask(names):
    bits = 0
    for name in names:
        bits |= 1 << INDEX[name]
    return bits


# The offset test conversion samples U alone and searches with P3, so it reads 8 LSB less the offset.
OFFSET_TEST = Difference("U", (), "P3")


def pedestal_components(difference, pedestal):
    """Components held high while sampling and low after, on top of the difference under test."""
    if pedestal == 0:
        names = ()
    elif pedestal == 8:
        names = ("U",)
    elif pedestal == 16:
        if difference.component in LOW_LEVELS:
            names = ("P5",) if difference.component == "S1" else ("S1",)
        else:
            names = ("U", "P4")
    else:
        raise TrimError(f"pedestal of {pedestal} LSB for {difference.component}, expected one of {PEDESTALS}")
    used = set((difference.component, difference.step) + difference.against)
    if used & set(names):
        raise TrimError(f"pedestal {' '.join(names)} overlaps the test of {difference.component}")
    return names


def test_masks(difference, polarity, pedestal=8):
    """(test_a, test_b, test_search) for one test conversion; polarity +1 measures component minus the rest."""
    if polarity not in (1, -1):
        raise TrimError(f"polarity must be +1 or -1, not {polarity}")
    high_first = (difference.component,) if polarity > 0 else difference.against
    high_after = difference.against if polarity > 0 else (difference.component,)
    test_a = mask(high_first + pedestal_components(difference, pedestal))
    test_b = mask(high_after)
    test_search = mask((difference.step,) + tuple(LSB_STEPS))
    return test_a, test_b, test_search


def offset_masks():
    return test_masks(OFFSET_TEST, 1, pedestal=0)


def offset_lsb(code):
    """Comparator offset seen by the search, in LSB at the input, from the offset test conversion's code."""
    return LSB_PER_UNIT - search_value(code, OFFSET_TEST)


def choose_pedestal(code):
    """The pedestal that brings a zero difference nearest the middle of the search, from the offset code.

    The offset search clips at 0 and 15.5 LSB, which still names the right pedestal for offsets of
    up to about 12 LSB either way.
    """
    offset = offset_lsb(code)
    return min(PEDESTALS, key=lambda pedestal: abs(pedestal - offset - SEARCH_TOP / 2))


def search_value(code, difference):
    """Search result in LSB from the kept bits that the logic returns on code[9:0]."""
    if not 0 <= code < 1024:
        raise TrimError(f"test code {code} is out of range")
    searched = (difference.step,) + tuple(LSB_STEPS)
    stray = code & ~mask(searched)
    if stray:
        raise TrimError(f"test code {code:#05x} has bits outside the search mask")
    value = LSB_PER_UNIT * ((code >> INDEX[difference.step]) & 1)
    for name, step in LSB_STEPS.items():
        value += step * ((code >> INDEX[name]) & 1)
    return value


def measured_difference(code_plus, code_minus, difference):
    """Offset and pedestal cancel between the two polarities."""
    return 0.5 * (search_value(code_plus, difference) - search_value(code_minus, difference))


def integrate(measured):
    """Recursive integration from P3 up (P3 taken as zero), Appendix C of the reference paper."""
    estimate = {"P3": 0.0}
    summed = {"P3": 0}
    for difference in differences():
        if difference.component not in measured:
            raise TrimError(f"no measured difference for {difference.component}")
        estimate[difference.component] = (sum(estimate[name] for name in difference.against)
                                          + measured[difference.component])
        summed[difference.component] = sum(summed[name] for name in difference.against) + 1
    return estimate, summed


def remove_bias(estimate):
    """Zero-sum step: the sum of all errors is zero, so the bias is shared in proportion to weight."""
    missing = [name for name in TRIMMED if name not in estimate]
    if missing:
        raise TrimError(f"no estimate for {missing[0]}")
    total = sum(estimate[name] for name in TRIMMED)
    return {name: estimate[name] - total * UNITS[name] / MEASURED_UNITS for name in TRIMMED}


def words(errors):
    """Signed Q6.4 words, in sixteenths of an LSB, in trim-pin order."""
    limit = 2 ** (WORD_BITS - 1)
    result = []
    for name in TRIMMED:
        if name not in errors:
            raise TrimError(f"no error given for {name}")
        if not math.isfinite(errors[name]):
            raise TrimError(f"{name} error is {errors[name]}")
        word = round(errors[name] * WORD_SCALE)
        if not -limit <= word < limit:
            raise TrimError(f"{name} error {errors[name]:.2f} LSB does not fit a Q6.4 word")
        result.append(word)
    return result


def trim_bits(word_list):
    """The 130 trim pin levels, bit 0 first."""
    if len(word_list) != len(TRIMMED):
        raise TrimError(f"{len(word_list)} words, expected {len(TRIMMED)}")
    limit = 2 ** (WORD_BITS - 1)
    bits = []
    for name, word in zip(TRIMMED, word_list):
        if isinstance(word, bool) or not isinstance(word, numbers.Integral):
            raise TrimError(f"{name} word {word!r} is not a whole number")
        if not -limit <= word < limit:
            raise TrimError(f"{name} word {word} does not fit {WORD_BITS} bits")
        value = int(word) & (2**WORD_BITS - 1)
        bits.extend((value >> k) & 1 for k in range(WORD_BITS))
    return bits


def reference_differences(capacitance, lsb_capacitance):
    """Differences from netlist capacitances (farad per component), in LSB."""
    result = {}
    for difference in differences():
        delta = capacitance[difference.component] - sum(capacitance[name] for name in difference.against)
        result[difference.component] = delta / lsb_capacitance
    return result


def differential_reference(p_array, n_array, p_lsb, n_lsb):
    """A differential test conversion sees the mean of a component's P and N values."""
    mean = {name: 0.5 * (p_array[name] + n_array[name]) for name in TRIMMED}
    return reference_differences(mean, 0.5 * (p_lsb + n_lsb))


def lsb_capacitance(section, bridge, lsb_node_load):
    """Top-referred weight of one LSB, from the LSB section (T, P0, P1, P2), the bridge and the node's own load."""
    if sorted(section) != sorted(("T", "P0", "P1", "P2")):
        raise TrimError(f"LSB section holds {sorted(section)}, expected T, P0, P1 and P2")
    total = sum(section.values())
    return bridge * total / (total + bridge + lsb_node_load) / 8


def worst(errors):
    """Name and value of the largest error by magnitude; the first of equal ones wins."""
    if not errors:
        raise TrimError("no errors to judge")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]
