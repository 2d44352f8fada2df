# ---------------------------------------------------------------------------
# placement.py   Common-centroid arrays and interdigitated finger rows
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from fractions import Fraction

# Offsets are kept as exact fractions so that a limit of one grid step does
# not move with the rounding of a float mean.
GRID        = 5                  # manufacturing grid, dbu
DUMMY       = "D"
MIN_ARRAY   = 3                  # rows and columns, dummy ring included
ARRAY_LIMIT = Fraction(GRID)
ROW_LIMIT   = Fraction(1, 2)     # finger pitches


@dataclass(frozen=True)
class Unit:
    code:   str
    row:    int
    column: int
    x:      int
    y:      int


# ---------------------------------------------------------------------------
# Centroids
# ---------------------------------------------------------------------------

def _rows(pattern):
    if not isinstance(pattern, (list, tuple)) or not pattern:
        raise ValueError("empty pattern")
    if not all(isinstance(line, str) and line for line in pattern):
        raise ValueError(f"pattern rows must be non-empty strings: {pattern!r}")
    widths = {len(line) for line in pattern}
    if len(widths) > 1:
        raise ValueError(f"pattern rows of unequal length {sorted(widths)}: {pattern!r}")
    return len(pattern), widths.pop()


def centroid_offsets(pattern, pitch_x=1, pitch_y=1):
    """Offset (dx, dy) of each device code's centroid from the array centre, in the
    pitches' unit; dummies are left out."""
    rows, columns = _rows(pattern)
    sums = {}
    for row, line in enumerate(pattern):
        for column, code in enumerate(line):
            if code != DUMMY:
                x, y, count = sums.get(code, (0, 0, 0))
                sums[code] = (x + column, y + row, count + 1)

    centre_x = Fraction(columns - 1, 2)
    centre_y = Fraction(rows - 1, 2)
    return {code: ((Fraction(x, count) - centre_x) * pitch_x, (Fraction(y, count) - centre_y) * pitch_y)
            for code, (x, y, count) in sums.items()}


# ---------------------------------------------------------------------------
# Common-centroid array
# ---------------------------------------------------------------------------

def _check_pitch(name, pitch):
    if isinstance(pitch, bool) or not isinstance(pitch, int) or pitch <= 0 or pitch % GRID:
        raise ValueError(f"{name} = {pitch!r} must be a positive multiple of {GRID} dbu")


def centroid_array(pattern, pitch_x, pitch_y):
    rows, columns = _rows(pattern)
    _check_pitch("pitch_x", pitch_x)
    _check_pitch("pitch_y", pitch_y)
    if rows < MIN_ARRAY or columns < MIN_ARRAY:
        raise ValueError(f"array of {rows} x {columns} units; at least {MIN_ARRAY} x {MIN_ARRAY} "
                         "holds a dummy ring and a device")

    for row, line in enumerate(pattern):
        for column, code in enumerate(line):
            edge = row in (0, rows - 1) or column in (0, columns - 1)
            if edge and code != DUMMY:
                raise ValueError(f"code {code!r} at row {row}, column {column} is on the outer ring; "
                                 f"one ring of dummies {DUMMY!r} is required")

    for code, (dx, dy) in centroid_offsets(pattern, pitch_x, pitch_y).items():
        if abs(dx) > ARRAY_LIMIT or abs(dy) > ARRAY_LIMIT:
            raise ValueError(f"unequal pattern: code {code!r} centroid is off the array centre by "
                             f"({float(dx):g}, {float(dy):g}) dbu, more than {GRID} dbu")

    return [Unit(code, row, column, column * pitch_x, row * pitch_y)
            for row, line in enumerate(pattern) for column, code in enumerate(line)]


# ---------------------------------------------------------------------------
# Interdigitated row
# ---------------------------------------------------------------------------

def _check_row(pattern, devices, rail):
    if not isinstance(pattern, str) or not pattern:
        raise ValueError(f"empty pattern: {pattern!r}")
    if not isinstance(rail, str) or not rail:
        raise ValueError(f"rail must be a net name, got {rail!r}")
    if DUMMY in devices:
        raise ValueError(f"{DUMMY!r} is the dummy finger and cannot name a device")

    codes = []
    for code in pattern:
        if code == DUMMY or code in codes:
            continue
        if code not in devices:
            raise ValueError(f"code {code!r} of pattern {pattern!r} is not in devices")
        nets = devices[code]
        if not isinstance(nets, (list, tuple)) or len(nets) != 3:
            raise ValueError(f"device {code!r} needs (drain, gate, source), got {nets!r}")
        codes.append(code)

    if len(codes) > 1 and not (pattern[0] == DUMMY and pattern[-1] == DUMMY):
        raise ValueError(f"pattern {pattern!r} holds {len(codes)} devices and needs "
                         f"end dummies {DUMMY!r}")

    for code, (dx, _) in centroid_offsets([pattern]).items():
        if abs(dx) > ROW_LIMIT:
            raise ValueError(f"unequal pattern {pattern!r}: code {code!r} centroid is "
                             f"{float(dx):g} fingers off the row centre, more than {float(ROW_LIMIT):g}")


def _preference(option, following, rail):
    left, right = option
    shares = following is not None and right in (following[0], following[2])
    return 2 * shares + (left == rail)


def interdigitated(pattern, devices, rail):
    _check_row(pattern, devices, rail)
    fingers = [(rail, rail, rail) if code == DUMMY else tuple(devices[code]) for code in pattern]

    segments = []
    for index, (drain, gate, source) in enumerate(fingers):
        following = fingers[index + 1] if index + 1 < len(fingers) else None
        options = [(source, drain), (drain, source)]     # a tie keeps the source left
        joining = [option for option in options if segments and option[0] == segments[-1][1][-1]]
        left, right = max(joining or options, key=lambda option: _preference(option, following, rail))

        if joining:
            segments[-1][0].append(gate)
            segments[-1][1].append(right)
        else:
            segments.append(([gate], [left, right]))

    return segments
