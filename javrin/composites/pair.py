from javrin.composites.matched import (Group, PatternError, centroid, check_counts, draw_rows,
                                       pattern_rows, shared_size)
from javrin.devices.mos import MosParams
from javrin.layout import Drawing


def pair(layout, name: str, groups: dict[str, Group], pattern: str = "ABBA/BAAB",
         dummies: int = 1) -> Drawing:
    """Two devices with their own gates and drains and a common source, on a common centroid.

    The pattern places drain columns as mirror() does, one letter for the
    two fingers beside one drain region, with rows separated by "/". Both
    devices must have the same centroid over the rows and columns, so that a
    linear gradient in any direction shifts them alike; "ABBA" and
    "ABBA/BAAB" pass, "AABB" and "ABAB" are refused. Each row has `dummies`
    dummy fingers at each end, tied to the body.

    Ports: GA, GB, DA, DB (for groups A and B), S and B.
    """
    if sorted(groups) != ["A", "B"]:
        raise PatternError(f"a pair has groups A and B, not {' '.join(sorted(groups))}")
    finger = shared_size(groups)
    rows = pattern_rows(pattern, ["A", "B"])
    first, second = centroid(rows, "A"), centroid(rows, "B")
    if first != second:
        raise PatternError(f"pattern {pattern!r} is not common-centroid: A sits at column "
                           f"{float(first[0]):g}, row {float(first[1]):g} and B at column "
                           f"{float(second[0]):g}, row {float(second[1]):g}")
    check_counts(groups, rows)
    params = MosParams(finger.model, finger.w, finger.l, 2 * len(rows[0]), dummies)
    columns = [[(f"G{letter}", f"D{letter}") for letter in row] for row in rows]
    return draw_rows(layout, name, params, columns)
