import numpy as np
import pytest

from model import selection
from skybisar import codes, planted, trim

ZERO = [0] * len(trim.TRIMMED)


def test_ideal_weights_convert_every_code_centre():
    centres = [codes.code_center(code) for code in range(1024)]
    assert list(planted.predicted_codes(centres, ZERO, planted.ideal_weights())) == list(range(1024))
    assert planted.worst_dnl(planted.transitions(ZERO, planted.ideal_weights())) < 2 / planted.GRID


@pytest.mark.parametrize("error", [1.0, -1.0])
def test_one_heavy_component_moves_its_carry(error):
    component_weights = planted.ideal_weights()
    component_weights[selection.level_components(6)[0]] += error  # P9
    levels = planted.transitions(ZERO, component_weights)
    step = np.diff(levels) / codes.LSB_V - 1
    assert planted.worst_dnl(levels) == pytest.approx(abs(error), abs=0.1)
    assert step[510] == pytest.approx(error, abs=0.1)  # from code 511 to 512


def test_words_steer_the_major_carry_off_a_heavy_component():
    component_weights = planted.ideal_weights()
    p9 = selection.level_components(6)[0]
    component_weights[p9] += 1.0
    word_list = ZERO.copy()
    word_list[trim.TRIMMED.index("P9")] = 16
    assert selection.assembly(512, word_list)[p9] == 0
    assert selection.assembly(512, ZERO)[p9] == 1
    trimmed = np.diff(planted.transitions(word_list, component_weights)) / codes.LSB_V - 1
    untrimmed = np.diff(planted.transitions(ZERO, component_weights)) / codes.LSB_V - 1
    assert untrimmed[510] == pytest.approx(1.0, abs=0.1)  # from code 511 to 512
    assert trimmed[510] == pytest.approx(0.0, abs=0.1)
    # Every code from 768 up holds P9 whatever the words, so one heavy component keeps its worst step.
    assert trimmed[766] == pytest.approx(1.0, abs=0.1)


def test_inputs_straddle_moved_transitions_and_fail_when_none_moves():
    component_weights = planted.ideal_weights()
    with pytest.raises(trim.TrimError):
        planted.straddling_inputs(ZERO, component_weights)
    component_weights[selection.level_components(6)[0]] += 2.0
    word_list = ZERO.copy()
    word_list[trim.TRIMMED.index("P9")] = 32
    inputs = planted.straddling_inputs(word_list, component_weights)
    assert len(inputs) % 2 == 0 and inputs == sorted(inputs)
    with_words = planted.predicted_codes(inputs, word_list, component_weights)
    without = planted.predicted_codes(inputs, ZERO, component_weights)
    assert np.any(with_words != without)
