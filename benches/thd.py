#!/usr/bin/env python3
"""Differential THD from the waveform that benches/thd.sp writes."""

import bisect
import cmath
import math
import os
import sys

FREQUENCY = 1e6
PERIODS = 2
POINTS_PER_PERIOD = 1000
HARMONICS = range(2, 10)
WAVE = "thd_wave.txt"
LOG = "run.log"


class Garbled(Exception):
    pass


def read_wave(path):
    """Time and value columns of a wrdata file, in rising time."""
    times, values = [], []
    with open(path) as wave:
        for number, line in enumerate(wave, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise Garbled(f"{WAVE} line {number}: expected time and value, got '{line.strip()}'")
            try:
                time, value = float(fields[0]), float(fields[1])
            except ValueError:
                raise Garbled(f"{WAVE} line {number}: '{line.strip()}' is not two numbers")
            if not (math.isfinite(time) and math.isfinite(value)):
                raise Garbled(f"{WAVE} line {number}: '{line.strip()}' is not finite")
            if times and time <= times[-1]:
                raise Garbled(f"{WAVE} line {number}: time {time} does not rise")
            times.append(time)
            values.append(value)
    return times, values


def at(times, values, time):
    index = bisect.bisect_right(times, time)
    if index == 0:
        return values[0]
    if index == len(times):
        return values[-1]
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def settle_periods(path):
    """The settling periods that the deck printed, exactly once, as a whole number of at least one."""
    with open(path, errors="replace") as log:
        values = [line.split("=", 1)[1].strip() for line in log if line.split("=", 1)[0].strip() == "settle_periods"]
    if len(values) != 1:
        raise Garbled(f"{LOG} prints settle_periods {len(values)} times, not once")
    try:
        count = float(values[0])
    except ValueError:
        raise Garbled(f"{LOG}: settle_periods = '{values[0]}' is not a number")
    if not (math.isfinite(count) and count >= 1 and count == int(count)):
        raise Garbled(f"{LOG}: settle_periods = {values[0]} is not a whole number of at least 1")
    return int(count)


def harmonics(times, values, settle):
    """Amplitude of each harmonic over the last PERIODS periods, resampled evenly."""
    period = 1 / FREQUENCY
    end = times[-1]
    start = end - PERIODS * period
    if start < times[0] + settle * period * (1 - 1e-9):
        raise Garbled(f"{WAVE} holds {end - times[0]:.6g} s, short of {settle + PERIODS} periods")
    count = PERIODS * POINTS_PER_PERIOD
    samples = [at(times, values, start + n * period * PERIODS / count) for n in range(count)]
    amplitudes = {}
    for harmonic in [1, *HARMONICS]:
        total = sum(
            sample * cmath.exp(-2j * math.pi * harmonic * PERIODS * n / count)
            for n, sample in enumerate(samples)
        )
        amplitudes[harmonic] = 2 * abs(total) / count
    return amplitudes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("thd: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        settle = settle_periods(os.path.join(folder, LOG))
        times, values = read_wave(os.path.join(folder, WAVE))
        if len(times) < 2:
            raise Garbled(f"{WAVE} holds {len(times)} points")
        amplitudes = harmonics(times, values, settle)
    except (OSError, Garbled) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1

    fundamental = amplitudes[1]
    if fundamental <= 0:
        print("thd: no fundamental", file=sys.stderr)
        return 1
    distortion = math.sqrt(sum(amplitudes[h] ** 2 for h in HARMONICS))
    print(f"fundamental_v = {fundamental:.6g}")
    print(f"diff_pct = {100 * distortion / fundamental:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
