"""Figures of the recorded runs (make records), from the files their decks leave.

Usage: python3 -m rapello.records compression|transfer|settled [FOLDER]

compression  test mode off, one 3 GHz tone from -30 to +2 dBm on the schematic, with
             gain_low low and then high: gain at each level, the input 1 dB
             compression point, M1's current
transfer     test mode on, -40 to -10 dBm on the extracted core: det_out read
             50 ns after the tone starts, M1's current and the gain at each level
settled      the detector testbench's two runs carried on to 504 ns on the extracted
             core: det_out at -30 and -20 dBm read 500 ns after the tones start, their
             rise, and the gate ratio over the 20 ns before that reading (finding R1)

M1's current is the mean voltage across Ls's series loss over the last 10 ns
(v(src_bus), below rsource_bus), over that loss, 2 pi 3 GHz 0.59 nH / 4.5 as
the spiral model sets it. Any missing or unreadable file ends the run with an
error.
"""

import math
import os
import sys
from pathlib import Path

from . import detector, fourier
from .figures import detector_readings, report
from .waves import read_wrdata

CARRIER = 3e9
TONE_START = 20e-9
LS_LOSS_OHM = 2 * math.pi * 3e9 * 0.59e-9 / 4.5
COMPRESSION_DBM = (-30, -20, -15, -10, -7, -4, -1, 2)
TRANSFER_DBM = (-40, -35, -30, -25, -20, -15, -10)
SETTLED_READ = 500e-9


def _dbm(amplitude, ohm=50.0):
    return 10 * math.log10(amplitude ** 2 / (2 * ohm) / 1e-3)


def _level(path, window):
    """Available input power, power into the load, and M1's current over the window."""
    time, vectors = read_wrdata(path)
    output, source, src = vectors[-3], vectors[-2], vectors[-1]
    available = _dbm(fourier.amplitude(time, source, CARRIER, *window) / 2)
    delivered = _dbm(fourier.amplitude(time, output, CARRIER, *window))
    current = detector.value_at(time, src, window[1], window[1] - window[0]) / LS_LOSS_OHM
    return time, vectors, available, delivered, current


def compression(folder):
    """Gain, M1's current and the input 1 dB compression point, gain_low low and then high (prefix low_)."""
    result = {}
    for gain_low, prefix in ((0, ""), (1, "low_")):
        gains, inputs = [], []
        for index, nominal in enumerate(COMPRESSION_DBM):
            _, _, available, delivered, current = _level(folder / f"compression_{gain_low}_{index}.dat",
                                                         (50e-9, 60e-9))
            label = f"{'m' if nominal < 0 else 'p'}{abs(nominal)}"
            result[f"{prefix}gain_{label}_db"] = delivered - available
            result[f"{prefix}m1_{label}_ma"] = current * 1e3
            gains.append(delivered - available)
            inputs.append(available)
        small = gains[0]
        below = [k for k, gain in enumerate(gains) if gain <= small - 1]
        if not below:
            raise ValueError("the gain never falls 1 dB within the levels run")
        k = below[0]
        # straight line in dB between the last level above and the first at or below 1 dB down
        fraction = (gains[k - 1] - (small - 1)) / (gains[k - 1] - gains[k])
        result[f"{prefix}input_p1db_dbm"] = inputs[k - 1] + fraction * (inputs[k] - inputs[k - 1])
    return result


def transfer(folder):
    result = {}
    for index, nominal in enumerate(TRANSFER_DBM):
        time, vectors, available, delivered, current = _level(folder / f"transfer_{index}.dat",
                                                               (62e-9, 72e-9))
        label = f"m{abs(nominal)}"
        reading = detector.value_at(time, vectors[0], TONE_START + 50e-9, 2e-9)
        result[f"det_{label}_mv"] = reading * 1e3
        result[f"m1_{label}_ma"] = current * 1e3
        result[f"gain_{label}_db"] = delivered - available
    return result


def settled(folder):
    return detector_readings(folder, SETTLED_READ)


RECORDS = {"compression": compression, "transfer": transfer, "settled": settled}


def main(arguments):
    if not 1 <= len(arguments) <= 2 or arguments[0] not in RECORDS:
        sys.exit(__doc__)
    folder = Path(arguments[1] if len(arguments) == 2 else os.environ["SIGNOFF_DIR"])
    values = RECORDS[arguments[0]](folder)
    report(arguments[0], values)


if __name__ == "__main__":
    main(sys.argv[1:])
