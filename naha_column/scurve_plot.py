"""Draws the S-curves of scurve_points.txt files into a small PNG, with numpy and zlib alone.

Each run is one colour: its measured shares as squares and its fitted curve as a line,
both against the input difference less the fitted trip point. The frame spans -4 to +4
sigma of the widest run and 0 to 1 in share, with grid lines at every such sigma and at 0.5.
"""

import argparse
import math
import struct
import sys
import zlib

import numpy as np

WIDTH, HEIGHT, MARGIN = 480, 300, 20
COLOURS = [(200, 40, 40), (40, 80, 200), (30, 140, 60)]


def read_points(path):
    offset = sigma = None
    points = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "#":
                names = dict(zip(fields[1::2], fields[2::2]))
                offset = float(names.get("offset_v", offset or 0))
                sigma = float(names["sigma_v"]) if "sigma_v" in names else sigma
                if "trials" in names:
                    trials = int(names["trials"])
                continue
            points.append((float(fields[0]), int(fields[1])))
    if sigma is None or not points:
        raise ValueError(f"{path}: no fit or no points")
    return offset, sigma, trials, points


def png(pixels):
    raw = b"".join(b"\x00" + row.tobytes() for row in pixels)

    def chunk(kind, data):
        body = kind + data
        return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)

    header = struct.pack(">IIBBBBB", pixels.shape[1], pixels.shape[0], 8, 2, 0, 0, 0)
    return b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b"")


def draw(runs, path):
    pixels = np.full((HEIGHT, WIDTH, 3), 255, dtype=np.uint8)
    scale = max(sigma for _, sigma, _, _ in runs)
    left, right, top, bottom = MARGIN, WIDTH - MARGIN, MARGIN, HEIGHT - MARGIN

    def x_of(value):
        return int(round(left + (value / scale + 4) / 8 * (right - left)))

    def y_of(share):
        return int(round(bottom - share * (bottom - top)))

    # GRID AND FRAME
    for step in range(-4, 5):
        pixels[top:bottom, x_of(step * scale)] = 220
    pixels[y_of(0.5), left:right] = 220
    pixels[top, left:right] = pixels[bottom, left:right] = 0
    pixels[top:bottom + 1, left] = pixels[top:bottom + 1, right] = 0

    # CURVES AND POINTS
    for (offset, sigma, trials, points), colour in zip(runs, COLOURS):
        for column in range(left, right):
            value = ((column - left) / (right - left) * 8 - 4) * scale
            share = 0.5 * math.erfc(-value / sigma / math.sqrt(2))
            row = y_of(share)
            pixels[max(row - 1, top):row + 1, column] = colour
        for difference, highs in points:
            column, row = x_of(difference - offset), y_of(highs / trials)
            if left + 3 <= column <= right - 3:
                pixels[row - 3:row + 4, column - 3:column + 4] = colour

    with open(path, "wb") as handle:
        handle.write(png(pixels))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("points", nargs="+", help="scurve_points.txt of each run, at most three")
    args = parser.parse_args(argv)
    try:
        runs = [read_points(path) for path in args.points[:len(COLOURS)]]
    except (OSError, ValueError, KeyError) as error:
        print(f"scurve_plot: {error}", file=sys.stderr)
        return 1
    draw(runs, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
