import sys

import numpy as np

from skybisar import spectrum, spice

SAMPLES = 64
SIGNAL_BIN = 31
SAMPLE_LEAD = 31.25e-9  # the top switch opens half a clock cycle before the sampling switches
TABLE = "switch_distortion.table"


def sample_record(time, track, plate_p, plate_n, vdd):
    """Differential plate voltage at each sampling instant, the last SAMPLES of them.

    Bottom-plate sampling freezes the top-plate charge when the top switch opens, half a cycle before
    track falls, so the plates are read there and the switches' own charge injection stays out.
    """
    high = np.asarray(track) > 0.5 * vdd
    falls = np.asarray(time)[np.nonzero(high[:-1] & ~high[1:])[0] + 1]
    falls = falls[falls - SAMPLE_LEAD >= time[0]]
    if falls.size < SAMPLES:
        raise spice.SimulationError(f"{falls.size} track edges in the record, {SAMPLES} needed")
    instants = falls[-SAMPLES:] - SAMPLE_LEAD
    return np.interp(instants, time, plate_p) - np.interp(instants, time, plate_n)


def main():
    folder = spice.run_folder()
    vdd = spice.corner_value("vdd")
    time, columns = spice.read_table(folder / TABLE, 3)
    record = sample_record(time, columns[:, 0], columns[:, 1], columns[:, 2], vdd)
    result = spectrum.analyse(record, SIGNAL_BIN)
    amplitude = np.sqrt(2 * 10 ** (result["signal_dbfs_power"] / 10))
    print(f"sampled_amplitude_v = {amplitude:.5f}")
    print(f"hd2_dbc = {result['hd2_dbc']:.2f}")
    print(f"hd3_dbc = {result['hd3_dbc']:.2f}")
    print(f"switch_sndr_db = {result['sndr_db']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, spectrum.SpectrumError) as error:
        print(f"switch distortion failed: {error}", file=sys.stderr)
        sys.exit(1)
