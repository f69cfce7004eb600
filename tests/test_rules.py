from javrin import tech
from javrin.devices import mos

LICON = tech.CUT_RULES["licon"].size
# sums of rule values carry rounding error of about 1e-17
SLACK = 1e-9


def test_sd_region_holds_a_contact():
    assert mos.SD_WIDTH >= LICON + 2 * max(tech.RULES["licon.11"], tech.RULES["licon.5c"]) - SLACK
    assert mos.SD_WIDTH >= tech.RULES["poly.7"] - SLACK


def test_gate_strap_contact_clears_diffusion():
    clearance = mos.STRAP_GAP + tech.RULES["licon.8a"]
    assert clearance >= max(tech.RULES["licon.14"], tech.RULES["licon.9"]) - SLACK
    assert mos.STRAP_GAP >= tech.RULES["poly.4"] - SLACK


def test_dummy_pad_contact_clears_diffusion():
    clearance = mos.PAD_GAP + tech.RULES["licon.8a"]
    assert clearance >= max(tech.RULES["licon.14"], tech.RULES["licon.9"]) - SLACK


def test_islands_and_tie_are_spaced():
    assert mos.ISLAND_GAP >= tech.SPACE["diff"] - SLACK
    assert mos.TIE_GAP >= tech.SPACE["tap"] - SLACK
    assert mos.TIE_WIDTH >= LICON + 2 * tech.RULES["licon.5a"] - SLACK


def test_every_rule_is_positive():
    for table in (tech.WIDTH, tech.SPACE, tech.AREA, tech.RULES):
        assert all(value > 0 for value in table.values())


def test_thick_oxide_sizes_and_spacing():
    native = mos.FLAVOURS["nfet_03v3_nvt"]
    assert native.l_min >= tech.RULES["poly.13"] - SLACK
    assert native.w_min >= tech.RULES["difftap.14"] - SLACK
    assert native.w_min + 2 * tech.RULES["hvntm.enclosure"] >= tech.WIDTH["hvntm"] - SLACK
    assert mos.ISLAND_GAP >= tech.RULES["difftap.15a"] - SLACK

    # the tie sits below the dummies' gate pads, clear of the islands' hvntm by its own space
    tie_space = mos.PAD_GAP + mos.STRAP_HEIGHT + tech.RULES["npc.enclosure"] + mos.TIE_GAP
    assert tie_space >= tech.RULES["difftap.15b"] - SLACK
    assert tie_space >= 2 * tech.RULES["hvntm.enclosure"] - SLACK
