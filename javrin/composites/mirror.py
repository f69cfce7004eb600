from javrin.composites.matched import (Group, PatternError, check_counts, draw_rows,
                                       pattern_rows, shared_size)
from javrin.devices.mos import MosParams
from javrin.layout import Drawing


def mirror(layout, name: str, groups: dict[str, Group], pattern: str, dummies: int = 1,
           diode: str | None = None) -> Drawing:
    """A current mirror of one-finger devices that share gate and source.

    Each letter of the pattern is one drain column, the two fingers either
    side of one drain region, and rows are separated by "/" ("BAB", or
    "ABBA/BAAB"). The unit is the column and not the finger because fingers
    share diffusion: the two fingers beside a drain region share it, so they
    belong to the same group, while the source regions between columns are
    common to every group and let columns of different groups abut without
    a break in the diffusion. A group of n fingers therefore takes n / 2
    letters, and the ratio of the mirror is the ratio of the letter counts.

    Every group must use the same finger W and L, so that the groups track.
    Each row has `dummies` dummy fingers at each end, tied to the body.
    The drain of group `diode` is joined to the gate.

    Ports: G, S, B, and D plus the letter for each group other than `diode`.
    """
    if diode is not None and diode not in groups:
        raise PatternError(f"diode group {diode} is none of {' '.join(groups)}")
    finger = shared_size(groups)
    rows = pattern_rows(pattern, list(groups))
    check_counts(groups, rows)
    params = MosParams(finger.model, finger.w, finger.l, 2 * len(rows[0]), dummies)
    columns = [[("G", f"D{letter}") for letter in row] for row in rows]
    tied = (f"D{diode}",) if diode is not None else ()
    return draw_rows(layout, name, params, columns, tied)
