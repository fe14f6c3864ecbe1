#!/usr/bin/env python3
"""Largest integrated noise contributors from the dumps of benches/blocks/amps_noise.sp."""

import os
import sys

from measure import MeasureError
from noise_estimate import device_terms


def contributors(text, count=6):
    """(label, V rms) of the largest devices, each the root sum of its own terms."""
    try:
        terms = device_terms(text)
    except MeasureError:
        return []
    devices = {}
    for name, value in terms.items():
        label = name.replace("n.", "", 1).split(".nsg13")[0].replace(".", "_").replace("_nr1", "")
        devices[label] = value
    return sorted(devices.items(), key=lambda item: -item[1])[:count]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    status = 0
    for block in ("demod", "lpf"):
        path = os.path.join(folder, f"noise_{block}.txt")
        try:
            text = open(path).read()
        except OSError:
            print(f"noise_rank: {path} is missing", file=sys.stderr)
            status = 1
            continue
        found = contributors(text)
        if not found:
            print(f"noise_rank: {path} lists no device", file=sys.stderr)
            status = 1
        for label, value in found:
            print(f"{block}_noise_{label}_uv = {value * 1e6:.4g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
