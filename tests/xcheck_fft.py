#!/usr/bin/env python3
"""SNDR of bitstream files with numpy, beside secgm's Tcl spectrum."""
import sys

import numpy as np


def read(path):
    """Return the header dict and the bits of a bitstream file."""
    header, bits = {}, []
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            line = line.strip()
            if line.startswith("#"):
                key, sep, value = line[1:].partition("=")
                if sep and key.strip().isidentifier():
                    header[key.strip()] = value.strip()
                continue
            if line not in ("1", "+1", "-1"):
                raise ValueError(f"{path} line {lineno}: '{line}' is not +1 or -1")
            bits.append(float(line))
    if not bits:
        raise ValueError(f"{path} holds no bits")
    return header, np.array(bits)


def setting(header, key, path):
    """Return a whole-number header field, or fail."""
    if key not in header:
        raise ValueError(f"{path}: no '{key}' in its header")
    value = float(header[key])
    if value != int(value):
        raise ValueError(f"{path}: {key} '{header[key]}' is not a whole number")
    return int(value)


def sndr(bits, osr, tone):
    """SNDR in dB: Hann window, signal in bins tone-1 to tone+1, noise in bins 2 to N/(2 OSR)."""
    n = len(bits)
    if n < 16 or n & (n - 1):
        raise ValueError(f"N {n} is not a power of two")
    if n % (2 * osr) or tone % 2 == 0 or tone < 3 or 3 * tone > n // (2 * osr):
        raise ValueError(f"tone bin {tone} and OSR {osr} do not fit N {n}")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    band = power[2 : n // (2 * osr) + 1]
    bins = np.arange(2, n // (2 * osr) + 1)
    signal = band[np.abs(bins - tone) <= 1].sum()
    noise = band[np.abs(bins - tone) > 1].sum()
    return 10 * np.log10(signal / noise)


def main(paths):
    if not paths:
        print("usage: xcheck_fft.py FILE...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            header, bits = read(path)
            settle = setting(header, "settle", path) if "settle" in header else 0
            value = sndr(bits[settle:], setting(header, "osr", path), setting(header, "bin", path))
            print(f"{path}: sndr_db = {value:.4f}")
        except (OSError, ValueError) as error:
            print(f"xcheck_fft: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
