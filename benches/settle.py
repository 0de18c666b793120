#!/usr/bin/env python3
"""Settling time and final output power of the enable bench, from its waveform file."""

import argparse
import math
import sys

import numpy as np

CARRIER_HZ = 2.44e9
LOAD_OHM = 50.0
FINAL_WINDOW_S = 50e-9
FINAL_CYCLES = 20
SETTLE_DB = 1.0


class WaveformError(ValueError):
    pass


def read_waveform(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise WaveformError(f"garbled waveform file {path}: {error}") from error
    if data.shape[0] < 100 or data.shape[1] < 4:
        raise WaveformError(f"{path}: expected columns time, rfout, time, en with at least 100 rows")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time is not increasing")
    return time, data[:, 1], data[:, 3]


def edges(time, signal, threshold):
    """Rising and falling crossing times of threshold, linearly interpolated."""
    above = signal > threshold
    rising, falling = [], []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        (rising if above[index + 1] else falling).append(crossing)
    return rising, falling


def cycle_amplitudes(time, voltage, start, stop, frequency=CARRIER_HZ):
    """Amplitude of the carrier in each whole period between start and stop, with the period end times."""
    period = 1.0 / frequency
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise WaveformError("window shorter than one carrier period")
    points = 64
    if np.median(np.diff(time)) > period / 8:
        raise WaveformError("fewer than 8 samples in a carrier period")
    ends, amplitudes = [], []
    for cycle in range(count):
        low = start + cycle * period
        t = low + period * np.arange(points) / points
        v = np.interp(t, time, voltage)
        phase = 2 * math.pi * np.arange(points) / points
        in_phase = np.mean(v * np.cos(phase))
        quadrature = np.mean(v * np.sin(phase))
        amplitudes.append(2 * math.hypot(in_phase, quadrature))
        ends.append(low + period)
    return np.array(ends), np.array(amplitudes)


def burst_figures(time, voltage, enable_edge, disable_edge):
    """settle_ns and pout_dbm of one burst from en rising to en falling."""
    ends, amplitudes = cycle_amplitudes(time, voltage, enable_edge, disable_edge)
    final = ends > disable_edge - FINAL_WINDOW_S
    reference = amplitudes[final].mean()
    if not reference > 0:
        raise WaveformError("no carrier in the last 50 ns of the burst")
    low = reference * 10 ** (-SETTLE_DB / 20)
    high = reference * 10 ** (SETTLE_DB / 20)
    outside = np.nonzero((amplitudes < low) | (amplitudes > high))[0]
    settle_s = 0.0 if outside.size == 0 else ends[outside[-1]] - enable_edge
    last = amplitudes[-FINAL_CYCLES:]
    pout_w = np.mean(last**2) / (2 * LOAD_OHM)
    return settle_s * 1e9, 10 * math.log10(pout_w / 1e-3)


def enable_figures(time, rfout, enable, threshold):
    rising, falling = edges(time, enable, threshold)
    bursts = []
    for start in rising:
        later = [stop for stop in falling if stop > start]
        if not later:
            raise WaveformError(f"burst from {start * 1e9:.2f} ns has no falling en edge")
        bursts.append(burst_figures(time, rfout, start, later[0]))
    if len(bursts) != 2:
        raise WaveformError(f"expected two bursts, found {len(bursts)}")
    return bursts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="wrdata file: time, v(rfout), time, v(en)")
    parser.add_argument("--vdd", type=float, required=True, help="supply, for the en threshold")
    args = parser.parse_args(argv)
    try:
        time, rfout, enable = read_waveform(args.waveform)
        bursts = enable_figures(time, rfout, enable, args.vdd / 2)
    except WaveformError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    for number, (settle_ns, pout_dbm) in enumerate(bursts, start=1):
        print(f"settle_burst{number}_ns = {settle_ns:.3f}")
        print(f"pout_burst{number}_dbm = {pout_dbm:.3f}")
    print(f"settle_ns = {max(b[0] for b in bursts):.3f}")
    print(f"pout_dbm = {min(b[1] for b in bursts):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
