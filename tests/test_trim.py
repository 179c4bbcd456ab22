import pytest

from skybisar import trim


def ideal_search(target, difference):
    """The code a perfect search returns for a target in LSB."""
    code = 0
    remaining = target
    steps = [(difference.step, 8.0)] + list(trim.LSB_STEPS.items())
    for name, step in steps:
        if step <= remaining + 1e-12:
            code |= 1 << trim.INDEX[name]
            remaining -= step
    return code


def test_twelve_differences_from_p3_up():
    plan = trim.differences()
    assert [d.component for d in plan] == ["P4", "S0", "P5", "S1", "P6", "S2", "P7", "S3", "P8", "S4",
                                           "P9", "S5"]
    assert plan[4].against == ("P5", "S1")
    assert all(d.step not in (d.component,) + d.against for d in plan)


def test_masks_swap_with_polarity():
    difference = trim.differences()[2]
    a_plus, b_plus, search = trim.test_masks(difference, 1)
    a_minus, b_minus, search_minus = trim.test_masks(difference, -1)
    assert a_plus == (1 << 7) | (1 << 17)
    assert b_plus == (1 << 5) | (1 << 6)
    assert a_minus == (1 << 5) | (1 << 6) | (1 << 17)
    assert b_minus == 1 << 7
    assert search == search_minus == (1 << 4) | 0b1111
    with pytest.raises(trim.TrimError):
        trim.test_masks(difference, 0)


@pytest.mark.parametrize("planted", [0.3, -0.3, 1.1, -2.6])
def test_planted_difference_is_recovered(planted):
    difference = trim.differences()[0]
    offset = 1.7
    plus = ideal_search(planted + 8 - offset, difference)
    minus = ideal_search(-planted + 8 - offset, difference)
    assert trim.measured_difference(plus, minus, difference) == pytest.approx(planted, abs=0.25)


def test_search_value_rejects_stray_and_out_of_range_codes():
    difference = trim.differences()[5]
    with pytest.raises(trim.TrimError):
        trim.search_value(1 << 9, difference)
    with pytest.raises(trim.TrimError):
        trim.search_value(1024, difference)
    assert trim.search_value((1 << 4) | 0b1001, difference) == 12.5


def test_integration_counts_and_values():
    measured = {d.component: 0.0 for d in trim.differences()}
    measured["P4"] = 0.5
    estimate, summed = trim.integrate(measured)
    assert estimate["P4"] == 0.5
    assert estimate["P5"] == 0.5  # P4 + S0 + 0
    assert estimate["P6"] == 1.0 and estimate["P9"] == 8.0  # doubles at each level
    assert summed["P4"] == 1 and summed["P5"] == 3 and summed["P9"] == 63
    with pytest.raises(trim.TrimError):
        del measured["S3"]
        trim.integrate(measured)


def test_zero_sum_removes_a_p3_error():
    # P3 is 0.4 LSB small, everything else exact: every difference against P3 reads +0.4.
    truth = {name: 0.0 for name in trim.TRIMMED}
    truth["P3"] = -0.4
    bias_free = {n: truth[n] - sum(truth.values()) * trim.UNITS[n] / trim.MEASURED_UNITS for n in trim.TRIMMED}
    capacitance = {n: trim.UNITS[n] * 8 + truth[n] for n in trim.TRIMMED}
    measured = trim.reference_differences(capacitance, 1.0)
    errors = trim.remove_bias(trim.integrate(measured)[0])
    assert sum(errors.values()) == pytest.approx(0, abs=1e-12)
    for name in trim.TRIMMED:
        assert errors[name] == pytest.approx(bias_free[name], abs=1e-12)


def test_words_round_and_overflow():
    errors = {name: 0.0 for name in trim.TRIMMED}
    errors["P4"] = -0.53
    errors["S5"] = 1.0
    word_list = trim.words(errors)
    assert word_list[1] == -8 and word_list[-1] == 16
    bits = trim.trim_bits(word_list)
    assert len(bits) == 130
    assert bits[10:20] == [0, 0, 0, 1, 1, 1, 1, 1, 1, 1]  # -8 in ten bits, bit 0 first
    errors["P9"] = 40.0
    with pytest.raises(trim.TrimError):
        trim.words(errors)


def test_lsb_capacitance_with_matched_bridge():
    unit = 9.26e-15
    load = 2e-15
    bridge = (8 * unit + load) / 7
    section = {"T": unit, "P0": unit, "P1": 2 * unit, "P2": 4 * unit}
    assert trim.lsb_capacitance(section, bridge, load) == pytest.approx(unit / 8)
    assert trim.lsb_capacitance(section, bridge, 2 * load) < unit / 8
    del section["T"]
    with pytest.raises(trim.TrimError):
        trim.lsb_capacitance(section, bridge, load)


@pytest.mark.parametrize("first, second", [(0.0, 0.5), (0.5, 0.0)])
def test_differential_reference_is_the_mean_of_both_arrays(first, second):
    capacitance = {name: trim.UNITS[name] * 8.0 for name in trim.TRIMMED}
    p_array = dict(capacitance, P7=capacitance["P7"] + first * 4)
    n_array = dict(capacitance, P7=capacitance["P7"] + second * 4)
    reference = trim.differential_reference(p_array, n_array, 1.0, 1.0)
    assert reference["P7"] == pytest.approx(1.0)
    assert reference["P8"] == pytest.approx(-1.0)
    assert trim.differential_reference(p_array, n_array, 1.0, 3.0)["P7"] == pytest.approx(0.5)


# CENTRED PEDESTAL
def converted(difference, polarity, pedestal, offset, planted=0.0):
    """Code of an ideal test conversion: every unit 8 LSB, the component planted LSB heavy, search from the top."""
    test_a, test_b, test_search = trim.test_masks(difference, polarity, pedestal)
    weight = {name: 8.0 * trim.UNITS.get(name, 0) for name in trim.NAMES}
    weight.update({"T": 0.5, "P0": 1.0, "P1": 2.0, "P2": 4.0})
    weight[difference.component] += planted
    level = sum(weight[name] * (((test_a >> k) & 1) - ((test_b >> k) & 1)) for k, name in enumerate(trim.NAMES))
    level -= offset
    code = 0
    for k in range(len(trim.NAMES) - 1, -1, -1):
        if (test_search >> k) & 1 and level >= weight[trim.NAMES[k]]:
            level -= weight[trim.NAMES[k]]
            code |= 1 << k
    return code


def offset_code(offset):
    return converted(trim.OFFSET_TEST, 1, 0, offset)


def test_offset_masks_sample_u_alone():
    test_a, test_b, test_search = trim.offset_masks()
    assert test_a == 1 << 17
    assert test_b == 0
    assert test_search == (1 << 4) | 0b1111


@pytest.mark.parametrize("offset, pedestal", [(-9.0, 0), (-5.0, 0), (-3.5, 8), (0.0, 8), (3.5, 8), (5.0, 16),
                                              (9.0, 16), (12.0, 16), (-12.0, 0)])
def test_pedestal_follows_the_offset(offset, pedestal):
    assert trim.choose_pedestal(offset_code(offset)) == pedestal


def test_offset_reading_signs_and_clips():
    assert trim.offset_lsb(offset_code(2.5)) == 2.5
    assert trim.offset_lsb(offset_code(-2.5)) == -2.5
    assert trim.offset_lsb(offset_code(11.0)) == 8.0
    assert trim.offset_lsb(offset_code(-11.0)) == -7.5


@pytest.mark.parametrize("name, pedestal, expected", [
    ("P4", 0, ()), ("P4", 8, ("U",)), ("P4", 16, ("S1",)), ("S0", 16, ("S1",)), ("P5", 16, ("S1",)),
    ("S1", 16, ("P5",)), ("P6", 16, ("U", "P4")), ("S5", 16, ("U", "P4"))])
def test_pedestal_components(name, pedestal, expected):
    difference = next(d for d in trim.differences() if d.component == name)
    assert trim.pedestal_components(difference, pedestal) == expected
    test_a, _, _ = trim.test_masks(difference, -1, pedestal)
    assert test_a == trim.mask(difference.against + expected)


def test_pedestal_must_be_one_of_three():
    with pytest.raises(trim.TrimError):
        trim.pedestal_components(trim.differences()[0], 4)
    with pytest.raises(trim.TrimError):
        trim.test_masks(trim.OFFSET_TEST, 1, 16)  # U is the offset test's own component


@pytest.mark.parametrize("offset", [-12.0, -8.7, -5.0, -4.25, 0.3, 4.25, 6.0, 7.7, 12.0])
@pytest.mark.parametrize("planted", [2.0, -2.0])
def test_centred_pedestal_covers_five_sigma_and_two_lsb(offset, planted):
    pedestal = trim.choose_pedestal(offset_code(offset))
    for difference in trim.differences():
        plus = converted(difference, 1, pedestal, offset, planted)
        minus = converted(difference, -1, pedestal, offset, planted)
        assert trim.measured_difference(plus, minus, difference) == pytest.approx(planted, abs=0.25)


def test_fixed_pedestal_clips_at_five_sigma():
    difference = trim.differences()[6]
    plus = converted(difference, 1, 8, -8.7, 2.0)
    minus = converted(difference, -1, 8, -8.7, 2.0)
    assert trim.search_value(plus, difference) == trim.SEARCH_TOP
    assert abs(trim.measured_difference(plus, minus, difference) - 2.0) > 0.75


# BAD INPUT
def test_words_name_a_missing_component():
    errors = {name: 0.0 for name in trim.TRIMMED}
    del errors["P3"]
    with pytest.raises(trim.TrimError, match="P3"):
        trim.words(errors)


def test_words_name_a_component_that_is_not_a_number():
    errors = {name: 0.0 for name in trim.TRIMMED}
    errors["S2"] = float("nan")
    with pytest.raises(trim.TrimError, match="S2"):
        trim.words(errors)


@pytest.mark.parametrize("word", [600, -513, 512])
def test_trim_bits_refuse_a_word_beyond_ten_bits(word):
    word_list = [0] * len(trim.TRIMMED)
    word_list[3] = word
    with pytest.raises(trim.TrimError, match=trim.TRIMMED[3]):
        trim.trim_bits(word_list)


def test_trim_bits_take_both_ends_and_refuse_a_fraction():
    bits = trim.trim_bits([511, -512] + [0] * (len(trim.TRIMMED) - 2))
    assert bits[:10] == [1] * 9 + [0] and bits[10:20] == [0] * 9 + [1]
    with pytest.raises(trim.TrimError, match="P4"):
        trim.trim_bits([0, 3.5] + [0] * (len(trim.TRIMMED) - 2))


def test_remove_bias_names_a_missing_estimate():
    estimate = {name: 0.0 for name in trim.TRIMMED}
    del estimate["S4"]
    with pytest.raises(trim.TrimError, match="S4"):
        trim.remove_bias(estimate)


def test_pedestal_refuses_a_garbled_offset_code():
    with pytest.raises(trim.TrimError):
        trim.choose_pedestal(1 << 9)  # P6, no bit of the offset search
    with pytest.raises(trim.TrimError):
        trim.choose_pedestal(1024)
