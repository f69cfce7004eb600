"""SKY130 layers and the design rules the generators draw to.

Values are in um. Each rule carries the kit's rule name. Rules marked
``magic`` were read from the drc section of Magic's ``sky130A.tech``; the
others from the kit's KLayout deck ``sky130A_mr.drc``. Where both decks
carry a rule, the larger value is used.
"""

from dataclasses import dataclass

DBU = 0.001
GRID = 0.005


@dataclass(frozen=True)
class Layer:
    name: str
    gds: int
    datatype: int
    label_datatype: int | None = None
    pin_datatype: int | None = None


LAYERS = {
    layer.name: layer
    for layer in (
        Layer("nwell", 64, 20, 5, 16),
        Layer("diff", 65, 20),
        Layer("tap", 65, 44),
        Layer("poly", 66, 20, 5, 16),
        Layer("licon", 66, 44),
        Layer("npc", 95, 20),
        Layer("nsdm", 93, 44),
        Layer("psdm", 94, 20),
        Layer("lvtn", 125, 44),
        Layer("hvi", 75, 20),
        Layer("lvid", 81, 60),
        Layer("li1", 67, 20, 5, 16),
        Layer("mcon", 67, 44),
        Layer("met1", 68, 20, 5, 16),
        Layer("via", 68, 44),
        Layer("met2", 69, 20, 5, 16),
        Layer("via2", 69, 44),
        Layer("met3", 70, 20, 5, 16),
        Layer("via3", 70, 44),
        Layer("met4", 71, 20, 5, 16),
        Layer("prbndry", 235, 4),
    )
}

# metal stack from li1 up, with the cut that joins each layer to the next
METALS = ("li1", "met1", "met2", "met3", "met4")
CUTS = {
    ("li1", "met1"): "mcon",
    ("met1", "met2"): "via",
    ("met2", "met3"): "via2",
    ("met3", "met4"): "via3",
}


@dataclass(frozen=True)
class CutRule:
    """A square cut and the enclosure each side of it needs.

    ``below`` and ``above`` are the enclosures on all four sides; the
    ``_end`` values are the larger enclosure needed on one pair of
    opposite sides.
    """

    size: float
    space: float
    below: float
    below_end: float
    above: float
    above_end: float


CUT_RULES = {
    # licon.1, licon.2; li.5 (li over the cut); the layer below depends on
    # whether the cut lands on diff, tap or poly, see below
    "licon": CutRule(0.17, 0.17, 0.04, 0.06, 0.0, 0.08),
    # ct.1, ct.2 (0.19); ct.4 (li covers mcon); m1.4 and m1.5
    "mcon": CutRule(0.17, 0.19, 0.0, 0.0, 0.03, 0.06),
    # via.1a, via.2; via.4a, via.5a; m2.4, m2.5
    "via": CutRule(0.15, 0.17, 0.055, 0.085, 0.055, 0.085),
    # via2.1a, via2.2; via2.4, via2.5; m3.4
    "via2": CutRule(0.20, 0.20, 0.04, 0.085, 0.065, 0.065),
    # via3.1, via3.2; via3.4, via3.5; m4.3
    "via3": CutRule(0.20, 0.20, 0.06, 0.09, 0.065, 0.065),
}

WIDTH = {
    "diff": 0.15,    # difftap.1
    "tap": 0.15,     # difftap.1
    "poly": 0.15,    # poly.1a
    "li1": 0.17,     # li.1
    "met1": 0.14,    # m1.1
    "met2": 0.14,    # m2.1
    "met3": 0.30,    # m3.1
    "met4": 0.30,    # m4.1
    "nwell": 0.84,   # nwell.1
    "nsdm": 0.38,    # nsdm.2
    "psdm": 0.38,    # psdm.2
    "lvtn": 0.38,    # lvtn.1a
    "npc": 0.27,     # npc.1
}

SPACE = {
    "diff": 0.27,    # difftap.3
    "tap": 0.27,     # difftap.3
    "poly": 0.21,    # poly.2
    "li1": 0.17,     # li.3
    "met1": 0.14,    # m1.2
    "met2": 0.14,    # m2.2
    "met3": 0.30,    # m3.2
    "met4": 0.30,    # m4.2
    "nwell": 1.27,   # nwell.2a
    "nsdm": 0.38,    # nsdm.1
    "psdm": 0.38,    # psdm.1
    "lvtn": 0.38,    # lvtn.2
    "npc": 0.27,     # npc.2
}

AREA = {
    "li1": 0.0561,   # li.6
    "met1": 0.083,   # m1.6
    "met2": 0.0676,  # m2.6
    "met3": 0.240,   # m3.6
    "met4": 0.240,   # m4.4a
}

RULES = {
    "poly.4": 0.075,      # poly spacing to diffusion
    "poly.7": 0.25,       # diffusion overhang of gate
    "poly.8": 0.13,       # poly overhang of gate
    "licon.5a": 0.04,     # diff enclosure of licon
    "licon.5c": 0.06,     # diff enclosure of licon, one direction
    "licon.7": 0.12,      # tap enclosure of licon, one direction
    "licon.8": 0.05,      # poly enclosure of licon
    "licon.8a": 0.08,     # poly enclosure of licon, one direction
    "licon.9": 0.235,     # poly licon to p-diffusion (magic, with psdm.5a)
    "licon.11": 0.055,    # diff licon to gate
    "licon.14": 0.19,     # poly licon to diffusion
    "licon.4": 0.09,      # diff licon to npc
    "npc.enclosure": 0.10,  # magic draws npc 0.1 um around every poly licon
    "difftap.8": 0.18,    # nwell enclosure of p-diffusion
    "difftap.9": 0.34,    # n-diffusion to nwell
    "difftap.10": 0.18,   # nwell enclosure of n-tap
    "difftap.11": 0.13,   # p-tap to nwell (magic)
    "nsdm.enclosure": 0.125,  # nsd.5a / psd.5a, implant beyond diffusion
    "lvtn.4b": 0.18,      # lvtn enclosure of gate
    "lvtn.3a": 0.36,      # lvt gate to non-lvt gate (magic)
    "hvi.enclosure": 0.18,  # hvi enclosure of thick-oxide diffusion (hvi.4)
}


def snap(value: float) -> float:
    """Round up to the manufacturing grid."""
    steps = round(value / GRID, 6)
    whole = int(steps)
    if steps > whole:
        whole += 1
    return round(whole * GRID, 4)


def dbu(value: float) -> int:
    return int(round(value / DBU))
