"""SKY130 layers and the design rules the generators draw to.

Values are in um, under the kit's rule names. Each value was read from one
of three places in the kit, named beside it: ``deck`` is the KLayout deck
``libs.tech/klayout/drc/sky130A_mr.drc``, ``magic`` the drc section of
``libs.tech/magic/sky130A.tech``, and ``magic out`` the layer that Magic's
own GDS output grows (its cifoutput section). Where two carry a rule, the
larger value is used.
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
        Layer("hvntm", 125, 20),
        Layer("li1", 67, 20, 5, 16),
        Layer("mcon", 67, 44),
        Layer("met1", 68, 20, 5, 16),
        Layer("via", 68, 44),
        Layer("met2", 69, 20, 5, 16),
        Layer("via2", 69, 44),
        Layer("met3", 70, 20, 5, 16),
        Layer("via3", 70, 44),
        Layer("met4", 71, 20, 5, 16),
        Layer("capm", 89, 44),
        Layer("polyres", 66, 13),
        Layer("urpm", 79, 20),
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
    # licon.1, licon.2 (deck); li.5 over the cut (deck); licon.5a, licon.5c on diff (magic)
    "licon": CutRule(0.17, 0.17, 0.04, 0.06, 0.0, 0.08),
    # ct.2 (deck, 0.19), ct.4 (deck); m1.4, m1.5 (deck)
    "mcon": CutRule(0.17, 0.19, 0.0, 0.0, 0.03, 0.06),
    # via.1a, via.2, via.4a, via.5a, m2.4, m2.5 (deck)
    "via": CutRule(0.15, 0.17, 0.055, 0.085, 0.055, 0.085),
    # via2.1a, via2.2, via2.4, via2.5 (m3 one direction), m3.4 (deck); via2.4a (magic)
    "via2": CutRule(0.20, 0.20, 0.04, 0.085, 0.065, 0.085),
    # via3.1, via3.2, via3.4, via3.5, m4.3 (deck)
    "via3": CutRule(0.20, 0.20, 0.06, 0.09, 0.065, 0.065),
}

# all from the deck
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
    "hvi": 0.60,     # hvi.1
    "hvntm": 0.70,   # hvntm.1
}

# all from the deck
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
    "hvi": 0.70,     # hvi.2a
    "hvntm": 0.70,   # hvntm.2
}

# all from the deck
AREA = {
    "li1": 0.0561,   # li.6
    "met1": 0.083,   # m1.6
    "met2": 0.0676,  # m2.6
    "met3": 0.240,   # m3.6
    "met4": 0.240,   # m4.4a
}

RULES = {
    "poly.4": 0.075,        # poly to diffusion (magic)
    "poly.7": 0.25,         # diffusion beyond a gate (magic)
    "poly.8": 0.13,         # poly beyond a gate (magic)
    "licon.5a": 0.04,       # diff around licon (magic)
    "licon.5c": 0.06,       # diff around licon, one direction (magic)
    "licon.7": 0.12,        # tap around licon, one direction (magic)
    "licon.8": 0.05,        # poly around licon (magic)
    "licon.8a": 0.08,       # poly around licon, one direction (magic)
    "licon.9": 0.235,       # poly licon to p-diffusion, with psdm.5a (magic)
    "licon.11": 0.055,      # diff licon to gate (magic)
    "licon.14": 0.19,       # poly licon to diffusion (magic)
    "npc.enclosure": 0.10,  # npc around a poly licon (magic out)
    "difftap.8": 0.18,      # nwell around p-diffusion (magic)
    "difftap.10": 0.18,     # nwell around n-tap (magic)
    "difftap.11": 0.13,     # p-tap to nwell (magic)
    "nsdm.enclosure": 0.125,  # nsdm and psdm around diffusion (magic out)
    "lvtn.4b": 0.18,        # lvtn around an lvt gate (magic out)
    # thick oxide; poly.7, poly.8 and licon.11 above hold for it unchanged (magic)
    "difftap.14": 0.29,     # MV diffusion width (magic)
    "difftap.15a": 0.30,    # MV diffusion spacing (magic)
    "difftap.15b": 0.37,    # MV n-diffusion to MV p-tap (magic)
    "poly.13": 0.50,        # MV gate length (magic)
    "hvi.enclosure": 0.185,   # hvi around MV diffusion and tap (magic out)
    "hvntm.enclosure": 0.185,  # hvntm around MV n-diffusion, and its space to MV p-tap (magic out)
    "lvid.enclosure": 0.10,   # lvid around a native gate (magic out)
    "capm.1": 1.0,          # capm width (deck, magic)
    "capm.2a": 0.84,        # capm spacing (deck, magic)
    "capm.3": 0.14,         # met3 around capm (deck, magic)
    "capm.4": 0.14,         # capm around via3 (deck; magic's 0.08 is to its 0.32 um contact)
    "capm.5": 0.14,         # capm to a via3 outside it (deck, magic)
    "capm.8": 0.14,         # capm to via2 (magic, 0.10 to its grown contact)
    "capm.11": 1.34,        # capm to another net's met3 (magic; capm.2b_a, 1.2 from the plate, deck)
    # res_xhigh_po; Magic reads a head as poly in urpm outside polyres, plus 0.08 um inward
    "urpm.1a": 1.27,        # urpm width (deck)
    "urpm.enclosure": 0.20,   # urpm around the resistor's poly (magic out)
    "xpc.npc": 0.095,       # npc around the resistor's poly (magic out)
    "xpc.psdm": 0.11,       # psdm around the resistor's poly (magic out)
    "xpc.extend": 2.16,     # head beyond the resistor's body, licon.1c + li.5 (magic)
    "xpc.slot": 0.19,       # licon slot width, licon.1b (magic out)
    "xpc.slot_length": 2.0,  # licon slot length, licon.1c (magic out)
    "xpc.slot_space": 0.52,  # licon slots side by side (magic out)
    "xpc.space": 0.21,      # precision resistor to precision resistor, poly.2 (magic)
    "xpc.ndiff": 0.525,     # precision resistor to N+ diffusion, rpm.3 + rpm.6 + nsd.5a (magic)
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
