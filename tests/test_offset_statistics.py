import importlib.util
import math
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "tools" / "offset_statistics.py"
SPEC = importlib.util.spec_from_file_location("offset_statistics", PATH)
offset_statistics = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset_statistics)


def write_runs(folder, offsets, corner="tt"):
    for number, offset in enumerate(offsets, 1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        run.joinpath("run.log").write_text(f"No. of Data Rows : 2634\noffset_mv = {offset}\n"
                                           f"offset_magnitude_mv = {abs(offset)}\n")


def test_known_mean_and_sigma(tmp_path):
    write_runs(tmp_path, [1.0, 3.0, 5.0, 7.0])
    figures = offset_statistics.summary(offset_statistics.read_samples(tmp_path, "tt"))
    assert figures["samples"] == 4
    assert figures["offset_mean_mv"] == pytest.approx(4.0)
    assert figures["offset_sigma_mv"] == pytest.approx(math.sqrt(20 / 3))
    assert figures["offset_four_sigma_lsb"] == pytest.approx(4 * math.sqrt(20 / 3) * 1.32 / 1.19 / 2.34)


def test_negative_offsets_keep_their_sign(tmp_path):
    write_runs(tmp_path, [-7.0, -1.0, -4.0])
    figures = offset_statistics.summary(offset_statistics.read_samples(tmp_path, "tt"))
    assert figures["offset_mean_mv"] == pytest.approx(-4.0)
    assert figures["offset_sigma_mv"] == pytest.approx(3.0)


def test_other_corners_are_left_out(tmp_path):
    write_runs(tmp_path, [1.0, 2.0], corner="tt")
    write_runs(tmp_path, [40.0, 90.0], corner="ss_cold")
    assert offset_statistics.read_samples(tmp_path, "tt") == [1.0, 2.0]
    assert offset_statistics.read_samples(tmp_path, "ss_cold") == [40.0, 90.0]


@pytest.mark.parametrize("text", [
    "",
    "offset_mv = \n",
    "offset_mv = abc\n",
    "offset_mv = nan\n",
    "offset_mv = 1.0\noffset_mv = 2.0\n",
    "trip point outside +-20 mV\n",
])
def test_garbled_log_fails(tmp_path, text):
    write_runs(tmp_path, [1.0, 2.0])
    tmp_path.joinpath("tt_sample_2", "run.log").write_text(text)
    with pytest.raises(offset_statistics.OffsetError):
        offset_statistics.read_samples(tmp_path, "tt")


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path, [1.0, 2.0])
    tmp_path.joinpath("tt_sample_1", "run.log").unlink()
    with pytest.raises(offset_statistics.OffsetError):
        offset_statistics.read_samples(tmp_path, "tt")


def test_no_runs_or_one_run_fails(tmp_path):
    with pytest.raises(offset_statistics.OffsetError):
        offset_statistics.read_samples(tmp_path, "tt")
    write_runs(tmp_path, [1.0])
    with pytest.raises(offset_statistics.OffsetError):
        offset_statistics.read_samples(tmp_path, "tt")


def test_repeated_samples_fail(tmp_path):
    write_runs(tmp_path, [1.5, 1.5, 2.0])
    with pytest.raises(offset_statistics.OffsetError):
        offset_statistics.read_samples(tmp_path, "tt")


def test_command_exits_non_zero_on_a_bad_folder(tmp_path, capsys):
    assert offset_statistics.main([str(tmp_path)]) == 1
    write_runs(tmp_path, [1.0, 3.0])
    assert offset_statistics.main([str(tmp_path)]) == 0
    assert "offset_mean_mv = 2" in capsys.readouterr().out
