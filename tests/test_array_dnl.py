import numpy as np
import pytest

from skybisar import array_bench, trim

CASE = "tests/cases/array_weights.log"


def ideal_weights():
    """Component weights in LSB, binary, with T and U at one unit's worth."""
    weights = np.zeros(len(trim.NAMES))
    for name in ("T", "P0"):
        weights[trim.INDEX[name]] = 1
    weights[trim.INDEX["P1"]] = 2
    weights[trim.INDEX["P2"]] = 4
    for name in trim.TRIMMED:
        weights[trim.INDEX[name]] = 8 * trim.UNITS[name]
    weights[trim.INDEX["U"]] = 8
    return weights


def test_ideal_array_has_no_dnl():
    values = array_bench.dnl(array_bench.bit_weights(ideal_weights()))
    assert values.shape == (1023,)
    assert np.max(np.abs(values)) < 1e-12


def test_canonical_assembly_drives_pairs_together():
    weights = ideal_weights()
    weights[trim.INDEX["S0"]] = 3
    bits = array_bench.bit_weights(weights)
    assert list(bits[:4]) == [1, 2, 4, 8]
    assert bits[4] == 8 + 3
    assert bits[9] == 256 + 256


def test_major_carry_step_is_found_with_its_sign_and_size():
    weights = ideal_weights()
    weights[trim.INDEX["S5"]] += 0.5
    position, value = array_bench.worst(array_bench.dnl(array_bench.bit_weights(weights)))
    assert position == 511
    assert value == pytest.approx(1.5 * 1023 / 1023.5 - 1, abs=1e-9)


def test_light_major_carry_gives_a_negative_step():
    weights = ideal_weights()
    weights[trim.INDEX["P9"]] -= 0.5
    position, value = array_bench.worst(array_bench.dnl(array_bench.bit_weights(weights)))
    assert position == 511
    assert value == pytest.approx(0.5 * 1023 / 1022.5 - 1, abs=1e-9)


def test_light_lower_pair_steps_both_ways():
    weights = ideal_weights()
    weights[trim.INDEX["S2"]] -= 0.25
    values = array_bench.dnl(array_bench.bit_weights(weights))
    assert values[63] == pytest.approx(0.75 * 1023 / 1022.75 - 1, abs=1e-9)
    assert array_bench.worst(values) == (127, pytest.approx(1.25 * 1023 / 1022.75 - 1, abs=1e-9))


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3, 0.2], (1, -0.3)),
    ([0.2, -0.3, 0.1], (1, -0.3)),
    ([0.3, -0.2], (0, 0.3)),
    ([-0.2, 0.3], (1, 0.3)),
])
def test_worst_takes_largest_magnitude_in_either_order(values, expected):
    assert array_bench.worst(values) == expected


def test_bridge_error_reads_a_heavy_lsb_section():
    weights = ideal_weights()
    assert array_bench.bridge_error(weights) == pytest.approx(0, abs=1e-12)
    for name in ("P0", "P1", "P2"):
        weights[trim.INDEX[name]] *= 1.02
    assert array_bench.bridge_error(weights) == pytest.approx(0.14, abs=1e-9)


def test_weights_are_read_from_the_deck_log():
    with open(CASE) as stream:
        weight_p, weight_n = array_bench.parse_weights(stream.read())
    assert weight_p[trim.INDEX["P9"]] == pytest.approx(0.24)
    assert weight_n[trim.INDEX["T"]] == pytest.approx(0.0075 / 8)
    assert array_bench.dnl(array_bench.bit_weights(weight_p + weight_n)).max() < 1e-9


@pytest.mark.parametrize("change", [
    lambda text: text.replace("weight p7 = ", "weight p7 = x"),
    lambda text: text.replace("weight n17 =", "weight n16 ="),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("weight n3 ")),
    lambda text: "",
])
def test_garbled_or_missing_weights_fail(change):
    with open(CASE) as stream:
        text = change(stream.read())
    with pytest.raises(array_bench.ArrayError):
        array_bench.parse_weights(text)


@pytest.mark.parametrize("weights", [
    np.ones(17),
    np.where(np.arange(18) == 5, np.nan, 1.0),
    np.where(np.arange(18) == 9, -1.0, 1.0),
])
def test_bad_weight_sets_fail(weights):
    with pytest.raises(array_bench.ArrayError):
        array_bench.bit_weights(weights)


def test_worst_of_nothing_fails():
    with pytest.raises(array_bench.ArrayError):
        array_bench.worst([])
