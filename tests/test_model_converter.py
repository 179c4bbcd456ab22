import numpy as np
import pytest

from model import converter, measure, selection
from skybisar import codes, trim

# Unit errors in LSB of one instance, typed from a seeded draw of 1 % per unit.
PLANTED = {"P3": -0.05, "P4": -0.01, "S0": 0.13, "P5": 0.07, "S1": -0.19, "P6": 0.0, "S2": -0.1, "P7": 0.03,
           "S3": -0.36, "P8": 0.08, "S4": 0.08, "P9": 0.71, "S5": 0.14}
SWAP_MARGIN_LSB = 0.4


def planted(errors):
    weights = converter.ideal_weights()
    for name, error in errors.items():
        weights.component[0, trim.INDEX[name]] += error
    return weights


def against(name):
    return next(d.against for d in trim.differences() if d.component == name)


def quiet(shape):
    return np.zeros((1,) + shape)


def worst_dnl(weights, words):
    dac = converter.dac_levels(weights, converter.assembly_table(list(words)))
    levels = measure.transition_levels(lambda level: converter.convert(level, dac), -100, 1124, 1)
    return np.abs(measure.linearity(levels)[0]).max()


def test_assembly_table_is_the_selection_rule():
    rng = np.random.default_rng(3)
    for span in (3, 24, 300):
        words = list(rng.integers(-span, span + 1, len(trim.TRIMMED)))
        table = converter.assembly_table(words)
        for code in range(1024):
            assert list(table[code]) == selection.assembly(code, words)


def test_ideal_converter_gives_ideal_codes():
    inputs = np.array([codes.code_center(code) for code in (0, 1, 255, 511, 512, 513, 767, 1022, 1023)])
    found = converter.dc_codes(inputs, converter.ideal_weights().component[0], [0] * len(trim.TRIMMED))
    assert list(found) == [codes.ideal_code(v) for v in inputs]


def test_heavy_msb_moves_codes_up():
    weights = converter.ideal_weights().component[0].copy()
    weights[trim.INDEX["P9"]] += 3  # the DAC is 3 LSB high whenever P9 is up
    inputs = [codes.code_center(600)]
    assert converter.dc_codes(inputs, weights, [0] * len(trim.TRIMMED))[0] == 597


@pytest.mark.parametrize("name, error", [("P7", 2.0), ("S3", -1.3), ("P9", 3.1)])
def test_trim_finds_a_planted_error(name, error):
    words, measured, _ = converter.production_trim(planted({name: error}), 1.5, quiet, quiet)
    word = words[0][trim.TRIMMED.index(name)]
    expected = error * (1 - trim.UNITS[name] / trim.MEASURED_UNITS)  # less its share of the zero-sum bias
    assert word / trim.WORD_SCALE == pytest.approx(expected, abs=0.2)


def test_offset_cancels_in_trim():
    weights = planted(PLANTED)
    _, plain, _ = converter.production_trim(weights, 0.0, quiet, quiet)
    _, shifted, _ = converter.production_trim(weights, 2.3, quiet, quiet)
    for name in plain:
        # each polarity rounds down to its 0.5 LSB step, so half their difference moves by 0.25 at most
        assert abs(plain[name][0] - shifted[name][0]) <= 0.25 + 1e-9
        assert plain[name][0] == pytest.approx(PLANTED[name] - sum(PLANTED[d] for d in against(name)), abs=0.25)


def test_swapped_words_are_caught():
    weights = planted(PLANTED)
    words, _, _ = converter.production_trim(weights, 0.0, quiet, quiet)
    swapped = words[0].copy()
    first, second = trim.TRIMMED.index("P9"), trim.TRIMMED.index("S5")
    swapped[first], swapped[second] = swapped[second], swapped[first]
    assert worst_dnl(weights, swapped) > worst_dnl(weights, words[0]) + SWAP_MARGIN_LSB


def test_sampled_input_and_termination_weights():
    # matched arrays with 10 fF outside: every component's share follows its capacitance
    unit = 10e-15
    components = np.array([[1, 1, 2, 4] + [trim.UNITS[n] for n in trim.TRIMMED] + [1]], dtype=float) * unit
    bridge = np.array([8 / 7 * unit])
    share, sampled = converter.top_shares(components, bridge, 0.0, 10e-15)
    top_node = 128 * unit + bridge[0] * 8 * unit / (8 * unit + bridge[0]) + 10e-15
    assert sampled[0] == pytest.approx(128 * unit / top_node)
    weights = converter.differential(share, sampled, share, sampled, sampled[0], 1.2)
    assert weights.component[0, trim.INDEX["P3"]] == pytest.approx(8)
    assert weights.component[0, trim.INDEX["P0"]] == pytest.approx(1)
    assert weights.component[0, trim.INDEX["T"]] == pytest.approx(0.5)  # P array alone
    assert weights.constant[0] == pytest.approx(512)
    assert weights.gain[0] == pytest.approx(1)


def stacked(*instances):
    weights = [planted(errors) for errors in instances]
    return converter.Weights(np.vstack([w.component for w in weights]), np.ones(len(weights)),
                             np.full(len(weights), 512.0))


def test_pedestal_follows_each_instance_offset():
    weights = stacked({"P7": 2.0}, {"P7": 2.0}, {"P7": 2.0})
    offsets = np.array([-9.0, 0.4, 9.0])  # beyond the 7.5 LSB that a fixed pedestal of 8 covers
    words, measured, pedestal = converter.production_trim(weights, offsets, quiet3, quiet3)
    assert list(pedestal) == [0, 8, 16]
    assert np.allclose(measured["P7"], 2.0, atol=0.25)
    assert np.allclose(measured["P8"], -2.0, atol=0.25)
    assert len(set(map(tuple, words))) == 1


def quiet3(shape):
    return np.zeros((3,) + shape)


def test_exact_differences_of_a_planted_array():
    exact = converter.exact_differences(stacked({"P7": 2.0, "S3": -0.5}, {"S5": -1.0}))
    assert exact["P7"] == pytest.approx([2.0, 0.0])
    assert exact["S3"] == pytest.approx([-0.5, 0.0])
    assert exact["P8"] == pytest.approx([-1.5, 0.0])  # against P7 and S3
    assert exact["S5"] == pytest.approx([0.0, -1.0])
    words = converter.words_from(exact, 2)
    assert words[0][trim.TRIMMED.index("P7")] > 0 > words[1][trim.TRIMMED.index("S5")]


def test_halved_keeps_the_sign_of_each_pair():
    difference = trim.differences()[6]
    high = trim.mask((difference.step, "P2"))  # 12 LSB
    low = trim.mask(("P2", "P1"))  # 6 LSB
    plus = np.array([[high, low]])
    minus = np.array([[low, high]])
    assert converter.halved(plus, minus, difference).tolist() == [[3.0, -3.0]]
