import math

MID_CODE = 32
LANES = 16

# The model bench's lanes 1 to 15, spread over -0.6 to +0.5 UI so that some see two bit boundaries
SPREAD_SKEWS_UI = [-0.6 + 1.1 * index / (LANES - 2) for index in range(LANES - 1)]


def crossing_codes(table, skew_ui, offset_ui):
    """Fractional codes where the settled sampling point, skew_ui from the eye centre at code 32, is offset_ui
    past an eye centre, over the locked run."""
    codes = [code for code in table.codes if table.locked[code]]
    crossings = []
    for low, high in zip(codes, codes[1:]):
        if high != low + 1:
            continue
        start = table.phase_ui[low] + skew_ui
        end = table.phase_ui[high] + skew_ui
        for turn in range(-3, 4):
            crossing = turn + offset_ui
            if start > crossing >= end:
                crossings.append(low + (start - crossing) / (start - end))
    return sorted(crossings)


def boundary_codes(table, skew_ui):
    return crossing_codes(table, skew_ui, 0.5)


def clipped_table(table, skew_ui):
    """The table with codes made unlocked past a point, so that one bit boundary is left in range.

    Where two boundaries lie in range, the one farther from the mid code is cut off three codes inside it. Where
    one does, the table is cut four codes beyond an eye centre that it bounds. The eye centres on both sides of
    the boundary left stay in range.
    """
    codes = [code for code in table.codes if table.locked[code]]
    if MID_CODE not in codes:
        raise ValueError(f"code {MID_CODE} is not locked in the table")
    low, high = codes[0], codes[-1]
    boundaries = boundary_codes(table, skew_ui)
    centres = crossing_codes(table, skew_ui, 0.0)
    if len(boundaries) >= 2:
        far = max(boundaries, key=lambda code: abs(code - MID_CODE))
        kept = min(boundaries, key=lambda code: abs(code - MID_CODE))
        below = [centre for centre in centres if centre < kept]
        above = [centre for centre in centres if centre > kept]
        if far < MID_CODE:
            low = math.ceil(far) + 3
            if below:
                low = min(low, math.floor(max(below)) - 2)
        else:
            high = math.floor(far) - 3
            if above:
                high = max(high, math.ceil(min(above)) + 2)
    elif boundaries:
        below = [centre for centre in centres if centre < boundaries[0]]
        above = [centre for centre in centres if centre > boundaries[0]]
        if below:
            low = max(low, math.floor(max(below)) - 4)
        elif above:
            high = min(high, math.ceil(min(above)) + 4)
    return table.clipped(low, high)
