#-------------------------------------------------------------------------------
# png.py   small RGB canvas with a bitmap font, written as PNG
#-------------------------------------------------------------------------------

import struct
import zlib

import numpy as np

# Each glyph is 9 rows of 5 pixels, one base-32 digit a row, most significant
# bit on the left. Rows 0 to 6 hold the capitals, rows 7 and 8 the descenders.
GLYPH_WIDTH  = 5
GLYPH_HEIGHT = 9
ROW_DIGITS   = "0123456789ABCDEFGHIJKLMNOPQRSTUV"
FONT = {
    " ": "000000000",
    "0": "EHJLPHE00", "1": "4C4444E00", "2": "EH1248V00", "3": "EH161HE00", "4": "26AIV2200",
    "5": "VGU11HE00", "6": "68GUHHE00", "7": "V12488800", "8": "EHHEHHE00", "9": "EHHF12C00",
    "A": "EHHVHHH00", "B": "UHHUHHU00", "C": "EHGGGHE00", "D": "SIHHHIS00", "E": "VGGUGGV00",
    "F": "VGGUGGG00", "G": "EHGNHHF00", "H": "HHHVHHH00", "I": "E44444E00", "J": "72222IC00",
    "K": "HIKOKIH00", "L": "GGGGGGV00", "M": "HRLLHHH00", "N": "HHPLJHH00", "O": "EHHHHHE00",
    "P": "UHHUGGG00", "Q": "EHHHLID00", "R": "UHHUKIH00", "S": "FGGE11U00", "T": "V44444400",
    "U": "HHHHHHE00", "V": "HHHHHA400", "W": "HHHLLLA00", "X": "HHA4AHH00", "Y": "HHA444400",
    "Z": "V1248GV00", "a": "00E1FHF00", "b": "GGUHHHU00", "c": "00EGGHE00", "d": "11FHHHF00",
    "e": "00EHVGE00", "f": "698S88800", "g": "00FHHHF1E", "h": "GGUHHHH00", "i": "40C444E00",
    "j": "2062222IC", "k": "GGIKOKI00", "l": "C44444E00", "m": "00QLLLL00", "n": "00UHHHH00",
    "o": "00EHHHE00", "p": "00UHHHUGG", "q": "00FHHHF11", "r": "00MPGGG00", "s": "00FGE1U00",
    "t": "88S889600", "u": "00HHHJD00", "v": "00HHHA400", "w": "00HHLLA00", "x": "00HA4AH00",
    "y": "00HHHHF1E", "z": "00V248V00", ".": "00000CC00", ",": "00000CC48", "-": "000V00000",
    "+": "044V44000", "(": "248884200", ")": "842224800", "%": "OP248J300", "/": "01248G000",
    "_": "0000000V0", ":": "0CC0CC000", "=": "00V0V0000",
}
SIGNATURE = b"\x89PNG\r\n\x1a\n"


class CanvasError(Exception):
    pass


def glyph(character):
    """Boolean GLYPH_HEIGHT x GLYPH_WIDTH array of a character of FONT."""
    if character not in FONT:
        raise CanvasError(f"no glyph for {character!r}")
    rows = [ROW_DIGITS.index(digit) for digit in FONT[character]]
    return np.array([[row >> (GLYPH_WIDTH - 1 - bit) & 1 for bit in range(GLYPH_WIDTH)] for row in rows], bool)


def text_mask(text, scale):
    """Boolean mask of text, one blank column between glyphs."""
    columns = []
    for character in text:
        columns += [glyph(character), np.zeros((GLYPH_HEIGHT, 1), bool)]
    mask = np.hstack(columns[:-1]) if columns else np.zeros((GLYPH_HEIGHT, 0), bool)
    return mask.repeat(scale, axis=0).repeat(scale, axis=1)


#-------------------------------------------------------------------------------
# canvas
#-------------------------------------------------------------------------------

class Canvas:
    def __init__(self, width, height):
        self.pixels = np.full((height, width, 3), 255, np.uint8)

    def paint(self, rows, columns, color):
        rows, columns = np.asarray(rows), np.asarray(columns)
        height, width, _ = self.pixels.shape
        inside = (rows >= 0) & (rows < height) & (columns >= 0) & (columns < width)
        self.pixels[rows[inside], columns[inside]] = color

    def line(self, x0, y0, x1, y1, color, width=1):
        steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
        xs = np.rint(np.linspace(x0, x1, steps)).astype(int)
        ys = np.rint(np.linspace(y0, y1, steps)).astype(int)
        for offset in range(width):
            shift = offset - (width - 1) // 2
            if abs(x1 - x0) >= abs(y1 - y0):
                self.paint(ys + shift, xs, color)
            else:
                self.paint(ys, xs + shift, color)

    def polyline(self, xs, ys, color, width=2):
        for x0, y0, x1, y1 in zip(xs, ys, xs[1:], ys[1:]):
            self.line(x0, y0, x1, y1, color, width)

    def marker(self, x, y, color, size=7):
        """Open square of size pixels centred on (x, y)."""
        half = size // 2
        x, y = int(round(x)), int(round(y))
        for offset in (-half, half):
            self.line(x - half, y + offset, x + half, y + offset, color)
            self.line(x + offset, y - half, x + offset, y + half, color)

    def text(self, x, y, text, color, scale=2, anchor="left", vertical=False):
        """Text with its top left (or top centre, or top right) at (x, y), or turned a quarter left."""
        mask = text_mask(text, scale)
        if vertical:
            mask = np.rot90(mask)
        height, width = mask.shape
        offset = {"left": 0, "centre": width // 2, "right": width}[anchor]
        rows, columns = np.nonzero(mask)
        if vertical:
            self.paint(rows + int(y) - height // 2, columns + int(x), color)
        else:
            self.paint(rows + int(y), columns + int(x) - offset, color)
        return width

    def write(self, path, comment):
        height, width, _ = self.pixels.shape
        rows = np.hstack([np.zeros((height, 1), np.uint8), self.pixels.reshape(height, width * 3)])
        data = (SIGNATURE + chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0))
                + chunk(b"tEXt", b"Comment\0" + comment.encode("latin-1"))
                + chunk(b"IDAT", zlib.compress(rows.tobytes(), 9)) + chunk(b"IEND", b""))
        with open(path, "wb") as handle:
            handle.write(data)


def chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body) & 0xFFFFFFFF)
