import argparse
import math
import re
import statistics
import sys
from pathlib import Path

LSB_MV = 2.34
TOP_PLATE_SHARE = 1.19 / 1.32  # the top plates hold 1.19 of about 1.32 pF
FIGURE = re.compile(r"^offset_mv = (\S+)\s*$")


class OffsetError(ValueError):
    pass


def read_offset(log):
    """The one offset_mv figure of a run log, in mV at the top plates."""
    if not log.is_file():
        raise OffsetError(f"missing run log {log}")
    values = []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise OffsetError(f"{log}: unreadable figure '{line.strip()}'") from None
    if len(values) != 1:
        raise OffsetError(f"{log}: {len(values)} offset_mv figures, expected one")
    if not math.isfinite(values[0]):
        raise OffsetError(f"{log}: offset_mv is {values[0]}")
    return values[0]


def read_samples(folder, corner):
    """Offsets of every sample run of one corner under a bench's run folder."""
    folder = Path(folder)
    runs = sorted(folder.glob(f"{corner}_sample_*"))
    if not runs:
        raise OffsetError(f"no sample runs of corner {corner} under {folder}")
    offsets = [read_offset(run / "run.log") for run in runs]
    if len(offsets) < 2:
        raise OffsetError("at least two samples are needed for a sigma")
    if len(set(offsets)) != len(offsets):
        raise OffsetError("two samples gave the same offset, so the runs did not draw mismatch")
    return offsets


def summary(offsets):
    mean = statistics.mean(offsets)
    sigma = statistics.stdev(offsets)
    four_sigma_lsb = 4 * sigma / TOP_PLATE_SHARE / LSB_MV
    return {"samples": len(offsets), "offset_mean_mv": mean, "offset_sigma_mv": sigma,
            "offset_four_sigma_lsb": four_sigma_lsb}


def main(argv=None):
    parser = argparse.ArgumentParser(description="mean and sigma of comparator offset over sample runs")
    parser.add_argument("folder", help="the bench's run folder, for example build/offset/spec/comparator_offset")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        figures = summary(read_samples(arguments.folder, arguments.corner))
    except OffsetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
