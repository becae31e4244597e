import math

CODES = 32
DESIGN_STEP = 0.787e-3


def residual(offset, code, step=DESIGN_STEP):
    """Input-referred offset left with this code applied; code 0 subtracts 31 half steps."""
    return offset + (2 * code - (CODES - 1)) * step / 2


def nearest_code(offset, step=DESIGN_STEP):
    """The code whose trim best cancels an untrimmed input-referred offset, clamped to the range."""
    if not (math.isfinite(offset) and math.isfinite(step)) or step <= 0:
        raise ValueError(f"offset {offset!r} and step {step!r} must be finite, with a positive step")
    code = math.floor((CODES - 1) / 2 - offset / step + 0.5)
    return min(max(code, 0), CODES - 1)


def held_residuals(untrimmed, share, trim):
    """Offsets left at each condition by a code set at 27 C and 1.2 V, and the largest of them.

    `untrimmed` maps a condition to its input-referred offset before trim, `share` is the comparator
    offset's part at the input, carried unchanged to every condition, and `trim` the code's trim."""
    if not untrimmed:
        raise ValueError("held_residuals: no conditions")
    values = [share, trim, *untrimmed.values()]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"held_residuals: offsets {untrimmed!r}, share {share!r} and trim {trim!r} must be finite")
    left = {condition: offset + share + trim for condition, offset in untrimmed.items()}
    return left, max(abs(value) for value in left.values())
