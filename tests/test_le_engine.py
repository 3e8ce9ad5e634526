"""Logical-effort engine: textbook efforts, keeper, path sizing, buffering, branching, widths.
Every expected figure is an exact fraction worked from the slides' formulas (Digital System Clocking,
ch. 7, The Method of Logical Effort), and beside it a wrong answer that must not match."""
import math
from fractions import Fraction

import pytest

from etchsizer import spec as S
from etchsizer.layout.stick import finger_limits
from etchsizer.le import engine as E
from etchsizer.le.engine import Network as Net, Stage

REL = 1e-12                     # float algebra only; every expected value is exact
DEVS = S.spec()["devices"]
GRID = DEVS["width_grid"]
BASE = S.spec()["le"]["stage_per_fo4"]
INV = Stage("inv", g=1, p=1)
NAND2 = Stage("nand2", g=Fraction(4, 3), p=2)


def close(a, b) -> bool:
    return math.isclose(a, b, rel_tol=REL)


def n_for(F: float) -> int:
    """Best stage count of a one-inverter path whose F is the given value (G = 1, H = F)."""
    return E.size_path([INV], 1.0, F).N


# --------------------------------------------------------------------------- textbook g and p
GATES = {   # name: (pull-down, pull-up, g per input, a wrong g, p)
    "inv": (Net.input("A"), Net.input("A"), {"A": 1}, Fraction(4, 3), 1),
    "nand2": (Net.series("A", "B"), Net.parallel("A", "B"), {"A": Fraction(4, 3), "B": Fraction(4, 3)},
              Fraction(5, 3), 2),
    "nor2": (Net.parallel("A", "B"), Net.series("A", "B"), {"A": Fraction(5, 3), "B": Fraction(5, 3)},
             Fraction(4, 3), 2),
    "nand3": (Net.series("A", "B", "C"), Net.parallel("A", "B", "C"), dict.fromkeys("ABC", Fraction(5, 3)),
              Fraction(7, 3), 3),
    "nor3": (Net.parallel("A", "B", "C"), Net.series("A", "B", "C"), dict.fromkeys("ABC", Fraction(7, 3)),
             Fraction(5, 3), 3),
    # nested: AOI21, Y = ~(A B + C): the textbook's g 2 on A and B, 5/3 on C; p 7/3 with the
    # pull-up's C on the output node (a series is listed from the output towards the rail)
    "aoi21": (Net.parallel(Net.series("A", "B"), "C"), Net.series("C", Net.parallel("A", "B")),
              {"A": 2, "B": 2, "C": Fraction(5, 3)}, Fraction(4, 3), Fraction(7, 3)),
}


def test_spec_ratio_is_the_textbooks():
    assert S.spec()["le"]["textbook_ratio"] == 2


@pytest.mark.parametrize("gate", sorted(GATES))
def test_textbook_g(gate):
    pulldown, pullup, expected, wrong, _ = GATES[gate]
    g = E.textbook_g(pulldown, pullup)
    assert g == expected
    assert all(value != wrong for value in g.values())


@pytest.mark.parametrize("gate", sorted(GATES))
def test_textbook_p(gate):
    pulldown, pullup, _, _, expected = GATES[gate]
    p = E.textbook_p(pulldown, pullup)
    assert p == expected
    assert p != expected + Fraction(1, 3)


def test_series_order_sets_p_not_g():
    """AOI21 with A|B on the output node instead of C: 2 + 1 on n, 4 + 4 on p -> p 11/3, same g."""
    pulldown, pullup, g, *_ = GATES["aoi21"]
    flipped = Net.series(Net.parallel("A", "B"), "C")
    assert E.textbook_p(pulldown, flipped) == Fraction(11, 3)
    assert E.textbook_p(pulldown, flipped) != E.textbook_p(pulldown, pullup)
    assert E.textbook_g(pulldown, flipped) == g


def test_ratio_changes_g():
    """At ratio 1 NAND2 and NOR2 are alike: (2 + 1) / 2."""
    pulldown, pullup, *_ = GATES["nand2"]
    assert E.textbook_g(pulldown, pullup, ratio=1) == {"A": Fraction(3, 2), "B": Fraction(3, 2)}
    assert E.textbook_g(pulldown, pullup, ratio=1)["A"] != Fraction(4, 3)


def test_uneven_series_keeps_every_path_at_the_inverters_resistance():
    """A series of an input and a 2-deep branch: the longest path gets 3 equal widths, the
    short branch B the rest of the budget (1 - 1/3 -> width 3/2), so A-B and A-C-D both have R 1."""
    pulldown = Net.series("A", Net.parallel("B", Net.series("C", "D")))
    pullup = Net.parallel("A", Net.series("B", Net.parallel("C", "D")))
    g = E.textbook_g(pulldown, pullup)
    # n widths A 3, B 3/2, C 3, D 3; p (ratio 2): A alone 2, B and C or D two in series: 4 each
    assert g == {"A": Fraction(3 + 2, 3), "B": Fraction(3, 2 * 3) + Fraction(4, 3),
                 "C": Fraction(3 + 4, 3), "D": Fraction(3 + 4, 3)}
    assert g["B"] != g["C"]


def test_bad_networks():
    with pytest.raises(E.EngineError, match="differ"):
        E.textbook_g(Net.series("A", "B"), Net.parallel("A", "C"))
    with pytest.raises(E.EngineError, match="at least one part"):
        Net.series()
    with pytest.raises(E.EngineError, match="ratio"):
        E.textbook_g(Net.input("A"), Net.input("A"), ratio=0)


# --------------------------------------------------------------------------- keeper (HLFF sizing example)
def test_keeper_slide_47():
    """p pull-up of width 10 at ratio 2: 5 units; the keeper nfet of width 1 takes 1: 4 of 5 kept."""
    effect = E.keeper_conductance(10, "p", 1, "n", ratio=2)
    assert effect.kept == Fraction(4, 5)
    assert effect.g == Fraction(5, 4)
    assert effect.kept != Fraction(9, 10)          # the answer that forgets the mobility ratio


def test_keeper_raises_a_given_g():
    assert E.keeper_conductance(10, "p", 1, "n", ratio=2, g=Fraction(4, 3)).g == Fraction(5, 3)


def test_keeper_taking_all_conductance_fails():
    just_inside = E.keeper_conductance(10, "p", 5 - Fraction(1, 1000), "n", ratio=2)
    assert just_inside.kept == Fraction(1, 5000)
    for keeper in (5, 6):                            # all of it, more than all
        with pytest.raises(E.EngineError, match="takes all"):
            E.keeper_conductance(10, "p", keeper, "n", ratio=2)
    with pytest.raises(E.EngineError, match="kind"):
        E.keeper_conductance(10, "x", 1, "n", ratio=2)


# --------------------------------------------------------------------------- path sizing
def test_size_path_worked_from_the_formulas():
    """INV -> NAND2 -> INV into 48: G 4/3, F 64, three stages of f 4; C from the output back
    48 -> 12 -> 4 -> 1; D = 3 * 4 + (1 + 2 + 1) = 16 tau."""
    sizing = E.size_path([INV, NAND2, INV], 1.0, 48.0)
    assert close(sizing.G, Fraction(4, 3)) and close(sizing.H, 48) and close(sizing.F, 64)
    assert sizing.N == 3 and close(sizing.f, 4)
    assert all(close(c, want) for c, want in zip(sizing.caps, (1, 4, 12)))
    assert not close(sizing.caps[2], 16)             # the all-inverter chain's answer
    assert close(sizing.D, 16) and not close(sizing.D, 15)
    assert close(sizing.delay_ps(0.01), 160)


def test_branching_at_a_stage_enters_F():
    sizing = E.size_path([Stage("inv", 1, 1, b=2), INV], 1.0, 8.0)
    assert close(sizing.B, 2) and close(sizing.F, 16) and close(sizing.f, 4)
    assert close(sizing.caps[1], 2) and close(sizing.caps[0], 1)   # C1 = 8 / 4, C0 = b C1 / f = 2 * 2 / 4
    assert not close(sizing.caps[0], Fraction(1, 2))                # b left out of C0


def test_path_delay_of_given_caps():
    """At the optimum caps it gives D; a cap moved off the optimum (4 -> 5) costs delay:
    1*5/1 + (4/3)*12/5 + 48/12 + 4 = 16.2."""
    stages = [INV, NAND2, INV]
    assert close(E.path_delay(stages, E.size_path(stages, 1.0, 48.0).caps, 48.0), 16)
    assert close(E.path_delay(stages, (1, 5, 12), 48.0), 16.2)
    assert not close(E.path_delay(stages, (1, 5, 12), 48.0), 16)
    with pytest.raises(E.EngineError, match="2 capacitances for 3 stages"):
        E.path_delay(stages, (1, 4), 48.0)


@pytest.mark.parametrize("F, N, other_way", [
    (20, 2, 3),        # log4 20 = 2.16: rounds down (ceil would give 3)
    (50, 3, 2),        # log4 50 = 2.82: rounds up (floor would give 2)
    (32, 3, 2),        # log4 32 = 2.5: half up (Python's round() gives 2)
    (3, 1, 0),         # F < 4: one stage
    (1.5, 1, 0),       # log rounds to 0: clamped to 1
])
def test_stage_count_rounding(F, N, other_way):
    assert BASE == 4
    assert n_for(F) == N
    assert n_for(F) != other_way


def test_stage_count_boundary():
    """log4 F = 1.5 is the 1/2 boundary: a 0.1 % smaller F is one stage, 0.1 % larger two."""
    assert n_for(BASE ** 1.5 * (1 - 1e-3)) == 1
    assert n_for(BASE ** 1.5 * (1 + 1e-3)) == 2


def test_one_percent_of_F_moves_N_only_at_a_boundary():
    assert n_for(BASE ** 2.5 * 0.99) == 2 and n_for(BASE ** 2.5) == 3
    assert n_for(16 * 0.99) == n_for(16 * 1.01) == 2


def test_bad_paths():
    with pytest.raises(E.EngineError, match="at least one stage"):
        E.size_path([], 1.0, 4.0)
    with pytest.raises(E.EngineError, match="g > 0"):
        E.size_path([Stage("x", 0, 1)], 1.0, 4.0)
    with pytest.raises(E.EngineError, match="b >= 1"):
        E.size_path([Stage("x", 1, 1, b=0.5)], 1.0, 4.0)
    with pytest.raises(E.EngineError, match="c_out"):
        E.size_path([INV], 1.0, 0.0)


# --------------------------------------------------------------------------- buffering (42-43)
def test_extra_buffering_adds_inverters():
    """NAND2 -> INV cell (K 2) into H 48: GH 64, N 3, one inverter; f 4, caps 1, 3 | 12."""
    out = E.extra_buffering([NAND2, INV], 1.0, 48.0, p_inv=1)
    assert out.N == 3 and len(out.buffers) == 1 and close(out.sizing.f, 4)
    assert all(close(c, want) for c, want in zip(out.cell + out.buffers, (1, 3, 12)))
    assert not close(out.sizing.f, 8)                # the unbuffered cell's f = sqrt(64)
    assert out.sizing.stages[-1] == Stage("inv1", g=1, p=1)


def test_extra_buffering_never_drops_cell_stages():
    """GH 4 asks for one stage; the cell keeps its two (N = max(K, 1)) with f = 2."""
    out = E.extra_buffering([NAND2, INV], 1.0, 3.0, p_inv=1)
    assert out.N == 2 and out.sizing.N == 1 and out.N != out.sizing.N
    assert out.buffers == () and len(out.cell) == 2 and close(out.sizing.f, 2)


def test_extra_buffering_boundary():
    below = E.extra_buffering([NAND2, INV], 1.0, BASE ** 2.5 * (1 - 1e-3) * 3 / 4, p_inv=1)
    above = E.extra_buffering([NAND2, INV], 1.0, BASE ** 2.5 * (1 + 1e-3) * 3 / 4, p_inv=1)
    assert len(below.buffers) == 0 and len(above.buffers) == 1


# --------------------------------------------------------------------------- branching (22-25)
def test_two_equal_branches():
    assert E.branching([([INV, INV], 8.0), ([INV, INV], 8.0)]) == [2, 2]
    assert E.branching([([INV, INV], 8.0), ([INV, INV], 8.0)]) != [1, 1]


def test_unequal_branches_equalise_F():
    """G_a C_a = 4/3 * 3 = 4, G_b C_b = 12: b_a 4, b_b 4/3; splitting the node's capacitance by
    them gives both paths the same F (Complex Multi-path Optimization: minimum delay when F_a = F_b)."""
    a, b = ([NAND2], 3.0), ([INV, INV], 12.0)
    b_a, b_b = E.branching([a, b])
    assert close(b_a, 4) and close(b_b, Fraction(4, 3)) and close(1 / b_a + 1 / b_b, 1)
    node = 2.0
    F_a = E.size_path(a[0], node / b_a, a[1]).F
    F_b = E.size_path(b[0], node / b_b, b[1]).F
    assert close(F_a, F_b)
    assert not close(E.size_path(a[0], node / 2, a[1]).F, F_b)   # an even split does not


def test_internal_branching_counts():
    """Slide 25: products of g_i b_i. Path a: INV with b 2, then NAND2, into 3 -> 2 * 4/3 * 3 = 8."""
    a = ([Stage("inv", 1, 1, b=2), NAND2], 3.0)
    assert E.branching([a, ([INV], 8.0)]) == [2, 2]
    assert E.branching([([INV, NAND2], 3.0), ([INV], 8.0)]) != [2, 2]
    with pytest.raises(E.EngineError, match="at least two paths"):
        E.branching([a])


# --------------------------------------------------------------------------- widths
def test_limits_come_from_the_drawer():
    assert set(finger_limits()) == {"n", "p"}


@pytest.mark.parametrize("kind", ["n", "p"])
def test_finger_at_limit_stays_one(kind):
    limit = finger_limits()[kind]
    assert E.widths({"M": (kind, limit)}, 1.0, 1.0).devices["M"] == (limit, 1)
    over = E.widths({"M": (kind, S.snap(limit + GRID))}, 1.0, 1.0).devices["M"]
    assert over[1] == 2


def test_widths_scale_and_split():
    """unit n 0.5 um at 3x its capacitance: 1.5 um in fingers that fit the n row."""
    limit = finger_limits()["n"]
    out = E.widths({"MN": ("n", 0.5)}, 2.0, 6.0)
    w, nf = out.devices["MN"]
    assert nf == math.ceil(1.5 / limit) and math.isclose(w * nf, 1.5, abs_tol=GRID / 2)
    assert nf != 1


@pytest.mark.parametrize("kind, model", [("n", "nfet"), ("p", "pfet")])
def test_minimum_width(kind, model):
    w_min = DEVS[model]["w_min"]
    kept = E.widths({"M": (kind, w_min)}, 1.0, 1.0)
    assert kept.devices["M"] == (w_min, 1) and kept.notes == ()
    raised = E.widths({"M": (kind, S.snap(w_min - GRID))}, 1.0, 1.0)
    assert raised.devices["M"] == (w_min, 1)
    assert len(raised.notes) == 1 and "raised" in raised.notes[0] and "instead of" in raised.notes[0]


def test_bad_widths():
    with pytest.raises(E.EngineError, match="kind"):
        E.widths({"M": ("x", 1.0)}, 1.0, 1.0)
    with pytest.raises(E.EngineError, match="c_target"):
        E.widths({"M": ("n", 1.0)}, 1.0, 0.0)
    with pytest.raises(E.EngineError, match="unit width"):
        E.widths({"M": ("n", 0.0)}, 1.0, 1.0)
