"""Spurious-free dynamic range of the model's SFDR record (model/tb_sfdr.sv).

The record is one reading a line (OUT - VMID averaged over one whole chopper period, V), sampled at the
chopper frequency (--rate, 100 kHz) over a whole number of cycles of the input sine: coherent sampling, so
the spectrum is taken with no window. The carrier is the largest bin above DC; the spur is the largest
other bin from the first bin above DC up to --band (10 kHz, inclusive), DC excluded. The carrier must lie
in that band too.
Prints 'sfdr_db = number' (carrier over spur, in dB), 'carrier_hz = number' and 'spur_hz = number'; exits
non-zero, printing no figure, when the file is missing, empty, garbled, holds a value that is not finite,
or leaves no bin to judge.
"""
import argparse
import math
import sys

import numpy as np

RATE_HZ = 100e3
BAND_HZ = 10e3
MIN_VALUES = 8


def read_record(path):
    """The readings of a record file, in order; ValueError for an empty or garbled file."""
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {text!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: not a finite number: {text!r}")
            values.append(value)
    if len(values) < MIN_VALUES:
        raise ValueError(f"{path}: {len(values)} readings; {MIN_VALUES} or more are needed")
    return values


def sfdr(values, rate=RATE_HZ, band=BAND_HZ):
    """(SFDR in dB, carrier frequency, spur frequency) of a coherently sampled record."""
    data = np.asarray(values, dtype=float)
    power = np.abs(np.fft.rfft(data)) ** 2
    freq = np.arange(len(power)) * rate / len(data)
    carrier = 1 + int(np.argmax(power[1:]))
    if freq[carrier] > band:
        raise ValueError(f"the largest bin is at {freq[carrier]:g} Hz, beyond the {band:g} Hz band")
    if power[carrier] == 0:
        raise ValueError("the record has no carrier: every bin above DC is zero")
    others = [k for k in range(1, len(power)) if freq[k] <= band and k != carrier]
    if not others:
        raise ValueError(f"no bin other than the carrier's within {band:g} Hz")
    spur = max(others, key=lambda k: power[k])
    if power[spur] == 0:
        raise ValueError("every bin but the carrier's is zero: no spur to measure")
    return 10 * math.log10(power[carrier] / power[spur]), freq[carrier], freq[spur]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("record", help="the file that model/tb_sfdr.sv wrote (+out=FILE)")
    parser.add_argument("--rate", type=float, default=RATE_HZ, help="readings per second (the chopper frequency)")
    parser.add_argument("--band", type=float, default=BAND_HZ, help="highest spur frequency counted, Hz")
    args = parser.parse_args(argv)
    try:
        if not (args.rate > 0 and args.band > 0):
            raise ValueError("--rate and --band must be positive")
        db, f_carrier, f_spur = sfdr(read_record(args.record), args.rate, args.band)
    except (OSError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_db = {db:.4f}")
    print(f"carrier_hz = {f_carrier:.6g}")
    print(f"spur_hz = {f_spur:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
