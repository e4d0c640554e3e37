# Critical charge picture

import math
import struct
import zlib
from pathlib import Path

import numpy

from advota.set.layout import JUNCTIONS

# 5 by 7 glyphs, one 5-bit row each, top row first
GLYPHS = {
    "0": (0x0E, 0x11, 0x13, 0x15, 0x19, 0x11, 0x0E), "1": (0x04, 0x0C, 0x04, 0x04, 0x04, 0x04, 0x0E),
    "2": (0x0E, 0x11, 0x01, 0x02, 0x04, 0x08, 0x1F), "3": (0x1F, 0x02, 0x04, 0x02, 0x01, 0x11, 0x0E),
    "4": (0x02, 0x06, 0x0A, 0x12, 0x1F, 0x02, 0x02), "5": (0x1F, 0x10, 0x1E, 0x01, 0x01, 0x11, 0x0E),
    "6": (0x06, 0x08, 0x10, 0x1E, 0x11, 0x11, 0x0E), "7": (0x1F, 0x01, 0x02, 0x04, 0x08, 0x08, 0x08),
    "8": (0x0E, 0x11, 0x11, 0x0E, 0x11, 0x11, 0x0E), "9": (0x0E, 0x11, 0x11, 0x0F, 0x01, 0x02, 0x0C),
    "A": (0x0E, 0x11, 0x11, 0x1F, 0x11, 0x11, 0x11), "B": (0x1E, 0x11, 0x11, 0x1E, 0x11, 0x11, 0x1E),
    "C": (0x0E, 0x11, 0x10, 0x10, 0x10, 0x11, 0x0E), "D": (0x1C, 0x12, 0x11, 0x11, 0x11, 0x12, 0x1C),
    "E": (0x1F, 0x10, 0x10, 0x1E, 0x10, 0x10, 0x1F), "F": (0x1F, 0x10, 0x10, 0x1E, 0x10, 0x10, 0x10),
    "G": (0x0E, 0x11, 0x10, 0x17, 0x11, 0x11, 0x0F), "H": (0x11, 0x11, 0x11, 0x1F, 0x11, 0x11, 0x11),
    "I": (0x0E, 0x04, 0x04, 0x04, 0x04, 0x04, 0x0E), "J": (0x07, 0x02, 0x02, 0x02, 0x02, 0x12, 0x0C),
    "K": (0x11, 0x12, 0x14, 0x18, 0x14, 0x12, 0x11), "L": (0x10, 0x10, 0x10, 0x10, 0x10, 0x10, 0x1F),
    "M": (0x11, 0x1B, 0x15, 0x15, 0x11, 0x11, 0x11), "N": (0x11, 0x11, 0x19, 0x15, 0x13, 0x11, 0x11),
    "O": (0x0E, 0x11, 0x11, 0x11, 0x11, 0x11, 0x0E), "P": (0x1E, 0x11, 0x11, 0x1E, 0x10, 0x10, 0x10),
    "Q": (0x0E, 0x11, 0x11, 0x11, 0x15, 0x12, 0x0D), "R": (0x1E, 0x11, 0x11, 0x1E, 0x14, 0x12, 0x11),
    "S": (0x0F, 0x10, 0x10, 0x0E, 0x01, 0x01, 0x1E), "T": (0x1F, 0x04, 0x04, 0x04, 0x04, 0x04, 0x04),
    "U": (0x11, 0x11, 0x11, 0x11, 0x11, 0x11, 0x0E), "V": (0x11, 0x11, 0x11, 0x11, 0x11, 0x0A, 0x04),
    "W": (0x11, 0x11, 0x11, 0x15, 0x15, 0x15, 0x0A), "X": (0x11, 0x11, 0x0A, 0x04, 0x0A, 0x11, 0x11),
    "Y": (0x11, 0x11, 0x11, 0x0A, 0x04, 0x04, 0x04), "Z": (0x1F, 0x01, 0x02, 0x04, 0x08, 0x10, 0x1F),
    "a": (0, 0, 0x0E, 0x01, 0x0F, 0x11, 0x0F), "b": (0x10, 0x10, 0x16, 0x19, 0x11, 0x11, 0x1E),
    "c": (0, 0, 0x0E, 0x10, 0x10, 0x11, 0x0E), "d": (0x01, 0x01, 0x0D, 0x13, 0x11, 0x11, 0x0F),
    "e": (0, 0, 0x0E, 0x11, 0x1F, 0x10, 0x0E), "f": (0x06, 0x09, 0x08, 0x1C, 0x08, 0x08, 0x08),
    "g": (0, 0x0F, 0x11, 0x11, 0x0F, 0x01, 0x0E), "h": (0x10, 0x10, 0x16, 0x19, 0x11, 0x11, 0x11),
    "i": (0x04, 0, 0x0C, 0x04, 0x04, 0x04, 0x0E), "j": (0x02, 0, 0x06, 0x02, 0x02, 0x12, 0x0C),
    "k": (0x10, 0x10, 0x12, 0x14, 0x18, 0x14, 0x12), "l": (0x0C, 0x04, 0x04, 0x04, 0x04, 0x04, 0x0E),
    "m": (0, 0, 0x1A, 0x15, 0x15, 0x11, 0x11), "n": (0, 0, 0x16, 0x19, 0x11, 0x11, 0x11),
    "o": (0, 0, 0x0E, 0x11, 0x11, 0x11, 0x0E), "p": (0, 0, 0x1E, 0x11, 0x1E, 0x10, 0x10),
    "q": (0, 0, 0x0D, 0x13, 0x0F, 0x01, 0x01), "r": (0, 0, 0x16, 0x19, 0x10, 0x10, 0x10),
    "s": (0, 0, 0x0E, 0x10, 0x0E, 0x01, 0x1E), "t": (0x08, 0x08, 0x1C, 0x08, 0x08, 0x09, 0x06),
    "u": (0, 0, 0x11, 0x11, 0x11, 0x13, 0x0D), "v": (0, 0, 0x11, 0x11, 0x11, 0x0A, 0x04),
    "w": (0, 0, 0x11, 0x11, 0x15, 0x15, 0x0A), "x": (0, 0, 0x11, 0x0A, 0x04, 0x0A, 0x11),
    "y": (0, 0, 0x11, 0x11, 0x0F, 0x01, 0x0E), "z": (0, 0, 0x1F, 0x02, 0x04, 0x08, 0x1F),
    " ": (0, 0, 0, 0, 0, 0, 0), ".": (0, 0, 0, 0, 0, 0x0C, 0x0C), ",": (0, 0, 0, 0, 0x0C, 0x04, 0x08),
    "_": (0, 0, 0, 0, 0, 0, 0x1F), "-": (0, 0, 0, 0x1F, 0, 0, 0), "+": (0, 0x04, 0x04, 0x1F, 0x04, 0x04, 0),
    "/": (0, 0x01, 0x02, 0x04, 0x08, 0x10, 0), ":": (0, 0x0C, 0x0C, 0, 0x0C, 0x0C, 0),
    "=": (0, 0, 0x1F, 0, 0x1F, 0, 0), "(": (0x02, 0x04, 0x08, 0x08, 0x08, 0x04, 0x02),
    ")": (0x08, 0x04, 0x02, 0x02, 0x02, 0x04, 0x08), ">": (0x08, 0x04, 0x02, 0x01, 0x02, 0x04, 0x08),
    "<": (0x02, 0x04, 0x08, 0x10, 0x08, 0x04, 0x02),
}

WHITE, BLACK, GREY = (255, 255, 255), (0, 0, 0), (150, 150, 150)
EMPTY = (225, 225, 225)
HELD = (0, 90, 50)

# colour stops over log10 of the charge in fC: red up to the 100 fC limit, green above it
STOPS = ((-1.0, (120, 0, 30)), (1.0, (215, 48, 39)), (2.0, (253, 174, 97)),
         (2.0001, (217, 240, 163)), (3.0, (49, 163, 84)))

# geometry in pixels
SCALE = 2
CELL_WIDTH, CELL_HEIGHT = 46, 24
MARGIN = 16


class Canvas:
    def __init__(self, width, height):
        self.pixels = numpy.full((height, width, 3), 255, dtype=numpy.uint8)

    def box(self, x, y, width, height, colour):
        self.pixels[max(0, y):y + height, max(0, x):x + width] = colour

    def text(self, x, y, words, colour=BLACK, scale=SCALE):
        """Draw text with its top left corner at (x, y); returns its width."""
        for index, character in enumerate(words):
            if character not in GLYPHS:
                raise ValueError(f"no glyph for {character!r} in {words!r}")
            for row, bits in enumerate(GLYPHS[character]):
                for column in range(5):
                    if bits >> (4 - column) & 1:
                        left = x + (index * 6 + column) * scale
                        self.box(left, y + row * scale, scale, scale, colour)
        return text_width(words, scale)

    def write(self, path):
        write_png(path, self.pixels)


def text_width(words, scale=SCALE):
    return len(words) * 6 * scale


def write_png(path, pixels):
    """Write an RGB image as a PNG with one zlib stream and no filtering."""
    height, width, _ = pixels.shape
    raw = b"".join(b"\x00" + pixels[row].tobytes() for row in range(height))

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9))
                           + chunk(b"IEND", b""))


def colour(charge):
    """The colour of a critical charge (C); None is a node that held at the ceiling."""
    if charge is None:
        return HELD
    level = min(max(math.log10(charge * 1e15), STOPS[0][0]), STOPS[-1][0])
    for (low, first), (high, second) in zip(STOPS, STOPS[1:]):
        if low <= level <= high:
            share = (level - low) / (high - low)
            return tuple(round(a + (b - a) * share) for a, b in zip(first, second))
    return STOPS[-1][1]


def ink(fill):
    return WHITE if sum(fill) < 380 else BLACK


def label(charge):
    if charge is None:
        return "held"
    value = charge * 1e15
    return f"{value:.2f}" if value < 1 else f"{value:.3g}"


def draw(path, title, nodes, patterns, charges):
    """A map of critical charge (fC): a row for each node, a column for each pattern and junction.

    charges maps (node, pattern text, junction) to the least charge that upset, None where the ceiling held;
    a node without that junction has no entry.
    """
    name_width = max(text_width(node) for node in nodes) + 12
    columns = [(pattern, junction) for pattern in patterns for junction in JUNCTIONS]
    width = MARGIN * 2 + name_width + CELL_WIDTH * len(columns)
    top = MARGIN + 30 + 2 * 20
    legend = 90
    height = top + CELL_HEIGHT * len(nodes) + legend + MARGIN
    canvas = Canvas(width, height)
    canvas.text(MARGIN, MARGIN, title)

    # Label the patterns and junctions
    left = MARGIN + name_width
    canvas.text(MARGIN, MARGIN + 30, "ABC")
    canvas.text(MARGIN, MARGIN + 50, "hit")
    for index, pattern in enumerate(patterns):
        x = left + index * 2 * CELL_WIDTH
        canvas.text(x + CELL_WIDTH - text_width(pattern) // 2, MARGIN + 30, pattern)
        for offset, junction in enumerate(JUNCTIONS):
            canvas.text(x + offset * CELL_WIDTH + (CELL_WIDTH - text_width(junction)) // 2, MARGIN + 50, junction)

    # Fill the map
    for row, node in enumerate(nodes):
        y = top + row * CELL_HEIGHT
        canvas.text(MARGIN, y + 5, node)
        for index, (pattern, junction) in enumerate(columns):
            x = left + index * CELL_WIDTH
            key = (node, pattern, junction)
            fill = colour(charges[key]) if key in charges else EMPTY
            canvas.box(x + 1, y + 1, CELL_WIDTH - 2, CELL_HEIGHT - 2, fill)
            if key in charges:
                words = label(charges[key])
                canvas.text(x + (CELL_WIDTH - text_width(words, 1)) // 2, y + 8, words, ink(fill), scale=1)
    for index in range(0, len(columns) + 1, 2):
        canvas.box(left + index * CELL_WIDTH - 1, top, 2, CELL_HEIGHT * len(nodes), GREY)

    # Draw the scale
    y = top + CELL_HEIGHT * len(nodes) + 20
    canvas.text(MARGIN, y, "fC")
    bar, span = left, min(400, width - left - MARGIN)
    for x in range(span):
        canvas.box(bar + x, y, 1, 16, colour(10 ** (-1 + 4 * x / span) * 1e-15))
    for exponent in range(-1, 4):
        x = bar + round((exponent + 1) / 4 * (span - 1))
        canvas.box(x, y + 16, 1, 5, BLACK)
        words = f"{10.0 ** exponent:g}"
        canvas.text(max(bar, x - text_width(words, 1) // 2), y + 24, words, scale=1)
    x = bar + span + 20
    canvas.box(x, y, 16, 16, HELD)
    canvas.text(x + 22, y + 2, "held at 1 pC")
    canvas.box(x, y + 30, 16, 16, EMPTY)
    canvas.text(x + 22, y + 32, "no such junction")
    canvas.write(path)
    return canvas.pixels.shape[1], canvas.pixels.shape[0]
