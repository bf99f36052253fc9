"""Pulling of the crystal by the trimmed load.

Each code's C1, C2 and C3 give its circle. The oscillation sits where the circle
meets Rc = Rm (point A of "Existence condition of a stable point"), and the crystal
is pulled by p = -omega Cm Im{Zc} / 2 ("Quartz").
"""

import numpy as np

from . import pierce

MID_CODE = 32


def offsets(networks, omega, rm=pierce.RM, cm=pierce.CM):
    """Pulling of each code, relative to series resonance."""
    result = []
    for row in networks:
        point = pierce.point_at_rc(rm, row["c1"], row["c2"], row["c3"], omega)
        result.append(pierce.pulling(point, omega, cm))
    return np.array(result)


def figures(pull, mid=MID_CODE):
    """Pulling at the code ends relative to mid code and the adjacent-code steps, in ppm.

    The step is the frequency drop from one code to the next, so a rising load gives
    positive steps and a non-monotonic bank a negative smallest step.
    """
    pull = np.asarray(pull, dtype=float)
    if pull.ndim != 1 or len(pull) <= mid:
        raise ValueError("need %d codes or more" % (mid + 1))
    relative = (pull - pull[mid]) * 1e6
    steps = -np.diff(pull) * 1e6
    return {"low_ppm": relative[-1], "high_ppm": relative[0],
            "step_max_ppm": float(np.max(steps)), "step_min_ppm": float(np.min(steps))}
