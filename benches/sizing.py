# ==============================================================================
# sizing.py -- bench steps sized from measured gain and offsets
# ==============================================================================

import math

# share of the received half swing that a pad shift may use
PAD_SHARE = 0.9
# trim steps that a held decision keeps beyond twice its threshold's error
KICK_STEPS = 6
# halvings of the trim-step shift before a railed search is given up
SHIFT_HALVINGS = 2


class SizingError(ValueError):
    """A measurement that can't size a bench step."""


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{name} is {value!r}, not a number")
    return float(value)


def _code(name, value, top):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise SizingError(f"{name} is {value!r}, not a trim code of 0 to {top}")
    return value


def pad_room(vref, zero, one, share=PAD_SHARE):
    """Largest pad shift from vref, either way, that stays inside the received swing."""
    vref, zero, one = (_number(name, value) for name, value in (("vref", vref), ("zero", zero), ("one", one)))
    if not zero < vref < one:
        raise SizingError(f"vref {vref:.4f} V lies outside the received levels {zero:.4f} to {one:.4f} V")
    return share * min(one - vref, vref - zero)


def railed(points, top):
    """Slicers whose every search away from vref ended at a range end.

    points maps a pad shift (0 for calibration) to {slicer: code}.
    """
    shifted = [codes for shift, codes in points.items() if shift != 0.0]
    if 0.0 not in points or not shifted:
        raise SizingError("the searches need the calibration point and at least one shifted point")
    return sorted(slicer for slicer in points[0.0]
                  if all(not 0 < _code(slicer, codes[slicer], top) < top for codes in shifted))


def threshold_error_codes(points, slicer, top):
    """Error, in trim codes, of the calibration code as the threshold of the slicer driven at vref.

    With usable searches on both sides of vref the driven code at vref is their mean, and the error
    is its distance from the calibration code. With one side only the step is known to one code in
    the span, so the offset's share of that and two codes for the unmeasured drive are taken.
    """
    centre = (top + 1) // 2
    at_zero = _code(f"{slicer} at vref", points[0.0][slicer], top)
    usable = {shift: _code(slicer, codes[slicer], top) for shift, codes in points.items()
              if shift != 0.0 and 0 < codes[slicer] < top}
    above = [shift for shift in usable if shift > 0]
    below = [shift for shift in usable if shift < 0]
    if above and below:
        high, low = max(above), min(below)
        driven = usable[low] + (usable[high] - usable[low]) * -low / (high - low)
        return abs(driven - at_zero) + 1.0
    if not usable:
        raise SizingError(f"the {slicer} slicer has no usable search away from vref")
    span = abs(usable[next(iter(usable))] - at_zero)
    if span == 0:
        raise SizingError(f"the {slicer} slicer's code did not move with the pad")
    return abs(at_zero + 0.5 - centre) / span + 3.0


def kick_shift(gain, room, slicers, points, top, halves=("even", "odd")):
    """Pad shift from vref that holds each data slicer's decision on the clock decks at its trim.

    The summer output must clear twice the trimmed threshold's error plus KICK_STEPS trim steps. The
    shift is kept inside room; the second value tells whether room cut it short.
    """
    gain, room = _number("gain", gain), _number("room", room)
    if gain <= 0 or room <= 0:
        raise SizingError(f"gain {gain} and room {room} must be positive")
    wanted = 0.0
    for half in halves:
        step = _number(f"{half} trim step", slicers[half]["trim_step_v"])
        if step <= 0:
            raise SizingError(f"the {half} slicer's trim step is {step}, not positive")
        error = threshold_error_codes(points, half, top)
        wanted = max(wanted, (2 * error + KICK_STEPS) * step / gain)
    return min(wanted, room), wanted > room
