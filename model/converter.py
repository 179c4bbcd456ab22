from dataclasses import dataclass

from pathlib import Path

import numpy as np

from model import parameters, selection
from skybisar import codes, decks, spice, trim

COMPONENTS = len(trim.NAMES)
BITS = codes.BITS
CODES = 2**BITS
LSB_V = codes.LSB_V
COMMON_MODE_V = codes.COMMON_MODE_V
SECTION = parameters.SECTION
SAMPLED = list(range(trim.INDEX["P3"], COMPONENTS))  # P3 to U
TERMINATION = trim.INDEX["T"]


class ModelError(ValueError):
    pass


# ARRAY EQUATIONS
def top_shares(components, bridge, lsb_load, top_load):
    """Top-plate step per volt on each plate, and the sampled units' share of the top node.

    components holds farad by component index (..., 18); the LSB section reaches the top node
    through the bridge, whose far side sees the section and the LSB node's own load.
    """
    section = components[..., SECTION].sum(-1)
    lsb_node = section + bridge + lsb_load
    sampled = components[..., SAMPLED].sum(-1)
    top_node = sampled + bridge * (section + lsb_load) / lsb_node + top_load
    through = np.ones(components.shape)
    through[..., SECTION] = (bridge / lsb_node)[..., None]
    return components * through / top_node[..., None], sampled / top_node


@dataclass
class Weights:
    """Differential weights in LSB at the input, one row per instance."""
    component: np.ndarray  # (n, 18); T sits on the P array alone
    gain: np.ndarray  # (n,) input to residue, against the nominal input_to_top
    constant: np.ndarray  # (n,) residue at zero input with every P plate low, LSB

    def __len__(self):
        return len(self.gain)


def differential(share_p, sampled_p, share_n, sampled_n, input_to_top, vref):
    """P takes the assembly and N its complement, except T, which stays low on N."""
    scale = vref / (LSB_V * input_to_top)
    component = scale * (share_p + share_n)
    component[..., TERMINATION] = scale * share_p[..., TERMINATION]
    gain = (sampled_p + sampled_n) / (2 * input_to_top)
    constant = (COMMON_MODE_V * (sampled_p - sampled_n) + vref * sampled_n) / (LSB_V * input_to_top)
    return Weights(np.atleast_2d(component), np.atleast_1d(gain), np.atleast_1d(constant))


def ideal_weights(count=1):
    unit = np.array([0.5, 1, 2, 4] + [float(w) for w in selection.WEIGHTS[4:17]] + [8.0])
    return Weights(np.tile(unit, (count, 1)), np.ones(count), np.full(count, CODES / 2))


# INSTANCES OF THE EXTRACTED ARRAY
@dataclass
class Array:
    extraction: parameters.Extraction
    corner: parameters.MimCorner
    external_f: float  # top node load outside the array, preamplifier and route

    def nominal(self):
        return np.array([self.corner.per_area * parameters.effective_area(d, self.corner)
                         for d in self.extraction.devices])

    def sigma(self):
        unit = self.extraction.unit
        unit_area = (unit[0] + self.corner.edge) * (unit[1] + self.corner.edge)
        return np.array([self.corner.unit_sigma * np.sqrt(unit_area / parameters.effective_area(d, self.corner))
                         for d in self.extraction.devices])

    def side(self, devices, side):
        """Components (n, 18), bridge, LSB-node load and top load of one array from device values (n, d)."""
        group = np.zeros((len(self.extraction.devices), COMPONENTS))
        bridge = np.zeros(len(self.extraction.devices))
        for k, device in enumerate(self.extraction.devices):
            if device.side != side:
                continue
            if device.group == "bridge":
                bridge[k] = 1
            else:
                group[k, trim.INDEX[device.group]] = 1
        couplings = self.extraction.couplings[side]
        components = devices @ group + np.array([couplings.components[name] for name in trim.NAMES])
        lsb_load = couplings.load + parameters.LSB_ROUTE_F + parameters.SWITCH_JUNCTION_F
        top_load = self.extraction.top_load[side] + self.external_f
        return components, devices @ bridge + couplings.bridge, lsb_load, top_load

    def weights(self, devices, input_to_top, vref):
        p = top_shares(*self.side(devices, "p"))
        n = top_shares(*self.side(devices, "n"))
        return differential(p[0], p[1], n[0], n[1], input_to_top, vref)

    def own_top_node(self):
        """Sampled capacitance and top node of the nominal array alone, the mean of both sides."""
        devices = self.nominal()[None, :]
        sampled, nodes = [], []
        for side in ("p", "n"):
            components, bridge, lsb_load, top_load = self.side(devices, side)
            _, share = top_shares(components, bridge, lsb_load, top_load - self.external_f)
            sampled.append(components[0, SAMPLED].sum())
            nodes.append(sampled[-1] / share[0])
        return float(np.mean(sampled)), float(np.mean(nodes))


def external_load(array, input_to_top):
    """Load on each top node outside the array, so that the array samples the ktc bench's input_to_top."""
    sampled, node = array.own_top_node()
    external = sampled / input_to_top - node
    if external < 0:
        raise ModelError(f"input_to_top {input_to_top:.4f} from the ktc bench is above the extracted array's "
                         f"own {sampled / node:.4f}")
    return external


# ASSEMBLY SELECTION
def assembly_table(words):
    """P plates of every trial code (1024, 18) by selection's rule, one call per MSB code."""
    table = np.zeros((CODES, COMPONENTS))
    low = np.arange(8)
    for msb in range(CODES // 8):
        rows = slice(8 * msb, 8 * msb + 8)
        for component in selection.selected_components(msb << 3, words)[0]:
            table[rows, component] = 1
        for k in range(3):
            table[rows, 1 + k] = (low >> k) & 1
    return table


def dac_levels(weights, tables):
    """DAC value of every trial code in LSB, (n, 1024); tables is one table or one per instance."""
    tables = np.asarray(tables)
    if tables.ndim == 2:
        return weights.component @ tables.T
    return np.einsum("icn,in->ic", tables, weights.component)


# CONVERSION
def convert(level, dac, noise=None):
    """SAR codes of input levels (n, m) in LSB; noise(step) adds (n, m) at each trial, MSB first."""
    code = np.zeros(level.shape, dtype=np.int64)
    for step, bit in enumerate(range(BITS - 1, -1, -1)):
        trial = code | (1 << bit)
        residue = level - np.take_along_axis(dac, trial, axis=1)
        if noise is not None:
            residue = residue + noise(step)
        code = np.where(residue >= 0, trial, code)
    return code


def input_level(weights, vdiff, offset_lsb):
    """Residue at the comparator with every plate low, in LSB, for inputs (V) of shape (n, m)."""
    return weights.gain[:, None] * vdiff / LSB_V + weights.constant[:, None] - np.reshape(offset_lsb, (-1, 1))


def dc_codes(inputs_v, weights, words, offset_lsb=0.0):
    """Codes of DC differential inputs (V) for one instance, noise off.

    weights is a Weights of one row, or 18 component weights in LSB with the gain and constant of
    matched arrays. words are the 13 trim words in sixteenths of an LSB.
    """
    if not isinstance(weights, Weights):
        component = np.asarray(weights, dtype=float)
        if component.shape != (COMPONENTS,):
            raise ModelError(f"expected {COMPONENTS} component weights, got shape {component.shape}")
        weights = Weights(component[None, :], np.ones(1), np.full(1, CODES / 2))
    if len(weights) != 1:
        raise ModelError(f"dc_codes takes one instance, not {len(weights)}")
    dac = dac_levels(weights, assembly_table(words))
    inputs = np.atleast_1d(np.asarray(inputs_v, dtype=float))
    return convert(input_level(weights, inputs[None, :], offset_lsb), dac)[0]


def netlist_weights(folder, netlist=None):
    """Weights of the extracted array in $SIGNOFF_NETLIST, or in netlist, with nominal devices at the run's corner."""
    header, own, extraction = parameters.read_netlist()
    if netlist is not None:
        extraction = parameters.read_extraction(Path(netlist).read_text())
    else:
        netlist = own
    corner = parameters.mim_corner(folder, header, extraction.unit)
    ktc = decks.run_bench("ktc_noise", folder, header, netlist)
    input_to_top, = spice.require(ktc, ["input_to_top"], "ktc_noise")
    array = Array(extraction, corner, 0.0)
    array.external_f = external_load(array, input_to_top)
    return array.weights(array.nominal()[None, :], input_to_top, spice.corner_value("vref"))


# PRODUCTION TRIM
def bits(mask):
    return np.array([(mask >> k) & 1 for k in range(COMPONENTS)], dtype=float)


def search_order(mask):
    """The logic searches from the highest component index down."""
    return [k for k in range(COMPONENTS - 1, -1, -1) if (mask >> k) & 1]


def search_codes(weights, difference, polarity, pedestal, offset_lsb, ktc, comparator):
    """Search codes (n, repeats) of one test conversion.

    pedestal is one value in LSB or one per instance. ktc (n, repeats) is the sampled noise of each
    repeat and comparator (n, repeats, steps) the noise of each decision, both in LSB.
    """
    pedestals = np.broadcast_to(np.asarray(pedestal), (len(weights),))
    fixed = np.zeros(len(weights))
    searched = set()
    for value in np.unique(pedestals):
        test_a, test_b, test_search = trim.test_masks(difference, polarity, int(value))
        chosen = pedestals == value
        fixed[chosen] = weights.component[chosen] @ (bits(test_a) - bits(test_b))
        searched.add(test_search)
    test_search, = searched
    level = fixed[:, None] - np.reshape(offset_lsb, (-1, 1)) + ktc
    kept = np.zeros(level.shape)
    code = np.zeros(level.shape, dtype=np.int64)
    for step, index in enumerate(search_order(test_search)):
        weight = weights.component[:, index][:, None]
        keep = level - kept - weight + comparator[..., step] >= 0
        kept += keep * weight
        code |= keep.astype(np.int64) << index
    return code


def choose_pedestals(weights, offset_lsb, draw_ktc, draw_comparator):
    """Pedestal of each instance from one offset test conversion."""
    steps = len(search_order(trim.offset_masks()[2]))
    code = search_codes(weights, trim.OFFSET_TEST, 1, 0, offset_lsb, draw_ktc((1,)), draw_comparator((1, steps)))
    return np.array([trim.choose_pedestal(int(value)) for value in code[:, 0]])


def halved(plus, minus, difference):
    """trim.measured_difference of every pair of codes, called once for each distinct pair."""
    pairs = plus * 1024 + minus
    distinct, where = np.unique(pairs, return_inverse=True)
    values = np.array([trim.measured_difference(int(pair) // 1024, int(pair) % 1024, difference) for pair in distinct])
    return values[where].reshape(pairs.shape)


def errors_from(measured, count):
    """Errors in LSB by component of each instance, from measured differences by component."""
    errors = []
    for instance in range(count):
        estimate, _ = trim.integrate({name: float(values[instance]) for name, values in measured.items()})
        errors.append(trim.remove_bias(estimate))
    return errors


def words_from(measured, count):
    """Words (n, 13) from measured differences by component, one value per instance."""
    return np.array([trim.words(errors) for errors in errors_from(measured, count)], dtype=np.int64)


def production_trim(weights, offset_lsb, draw_ktc, draw_comparator, repeats=trim.REPEATS):
    """Trim words (n, 13), measured differences by component and the pedestal of each instance.

    offset_lsb is one value or one per instance. draw_ktc(shape) and draw_comparator(shape) give
    noise in LSB for arrays (n, ...).
    """
    pedestal = choose_pedestals(weights, offset_lsb, draw_ktc, draw_comparator)
    measured = {}
    for difference in trim.differences():
        found = {}
        for polarity in (1, -1):
            steps = len(search_order(trim.test_masks(difference, polarity)[2]))
            found[polarity] = search_codes(weights, difference, polarity, pedestal, offset_lsb,
                                           draw_ktc((repeats,)), draw_comparator((repeats, steps)))
        measured[difference.component] = halved(found[1], found[-1], difference).mean(axis=1)
    return words_from(measured, len(weights)), measured, pedestal


def exact_differences(weights):
    """The differences that a perfect measurement of each instance would give, by component."""
    component = weights.component
    return {d.component: component[:, trim.INDEX[d.component]]
            - sum(component[:, trim.INDEX[name]] for name in d.against) for d in trim.differences()}


# SAMPLED INPUT
@dataclass
class SwitchError:
    """Error of the sampled input over one period of the bench's sine, by the sine's phase."""
    start: float  # phase of the first sample, rad
    error: np.ndarray  # V, at phases start + 2 pi m / len(error)
    amplitude: float  # V, of the sampled fundamental

    def at(self, phase):
        """Trigonometric interpolation of the error at any phase of the sine."""
        size = len(self.error)
        spectrum = np.fft.rfft(self.error) / size
        turns = np.asarray(phase, dtype=float) - self.start
        value = np.full(turns.shape, spectrum[0].real)
        for harmonic in range(1, size // 2):
            value += 2 * (spectrum[harmonic] * np.exp(1j * harmonic * turns)).real
        if size % 2 == 0:
            value += spectrum[size // 2].real * np.cos(size // 2 * turns)
        return value

    def rms(self):
        return float(np.sqrt(np.mean((self.error - self.error.mean()) ** 2)))


def switch_error(record, signal_bin):
    """Split a coherent record of sampled plate voltages into its fundamental and the rest.

    The record holds one full period at every phase that the bins allow, so the rest is known
    at evenly spaced phases of the fundamental and applies to any sample of a sine at that
    frequency and amplitude.
    """
    record = np.asarray(record, dtype=float)
    size = record.size
    angle = 2 * np.pi * signal_bin * np.arange(size) / size
    basis = np.column_stack([np.ones(size), np.sin(angle), np.cos(angle)])
    (mean, sine, cosine), *_ = np.linalg.lstsq(basis, record, rcond=None)
    amplitude = float(np.hypot(sine, cosine))
    shift = float(np.arctan2(cosine, sine))
    error = record - mean - amplitude * np.sin(angle + shift)
    order = np.argsort((signal_bin * np.arange(size)) % size)
    return SwitchError(shift, error[order], amplitude)


def ideal_codes(vdiff):
    return np.clip(np.floor(vdiff / LSB_V + CODES / 2), 0, CODES - 1).astype(np.int64)
