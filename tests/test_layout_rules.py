"""Tie distance and wide-metal spacing on drawn cases"""

import pytest

import klayout.db as db

from scripts import layout_rules


def draw(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for spec, (left, bottom, right, top_edge) in boxes:
        index = layout.layer(*spec)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return str(path)


def nmos_and_tie(gap):
    # 2 um square N+ active, a 2 um square tie to its right at the given gap
    return [(layout_rules.ACTIV, (0, 0, 2, 2)),
            (layout_rules.ACTIV, (2 + gap, 0, 4 + gap, 2)),
            (layout_rules.PSD, (2 + gap - 0.2, -0.2, 4 + gap + 0.2, 2.2)),
            (layout_rules.CONT, (2.9 + gap, 0.9, 3.1 + gap, 1.1))]


def two_lines(spec, width, space, run, extra=()):
    return [(layout_rules.ACTIV, (0, -40, 2, -38)), (layout_rules.ACTIV, (3, -40, 5, -38)),
            (layout_rules.PSD, (2.8, -40.2, 5.2, -37.8)), (layout_rules.CONT, (3.9, -39.1, 4.1, -38.9)),
            (spec, (0, 0, run, width)), (spec, (0, width + space, run, 2 * width + space)),
            *extra]


def figures(path):
    values, _ = layout_rules.measure(path, "core")
    return values


def test_tie_distance_known_answer(tmp_path):
    # the far edge of the N+ square is the gap plus its own 2 um from the tie
    near = figures(draw(tmp_path / "near.gds", nmos_and_tie(5.0)))
    far = figures(draw(tmp_path / "far.gds", nmos_and_tie(25.0)))
    assert near["tie_distance_um"] == pytest.approx(7.0, abs=0.05)
    assert far["tie_distance_um"] == pytest.approx(27.0, abs=0.05)
    assert near["tie_distance_um"] <= layout_rules.TIE_LIMIT_UM < far["tie_distance_um"]


def test_tie_distance_takes_the_worst_of_two_devices(tmp_path):
    # two N+ squares at unequal distances, listed in both orders
    close = [(layout_rules.ACTIV, (10, 0, 12, 2))]
    remote = [(layout_rules.ACTIV, (-30, 0, -28, 2))]
    tie = [(layout_rules.ACTIV, (20, 0, 22, 2)), (layout_rules.PSD, (19.8, -0.2, 22.2, 2.2)),
           (layout_rules.CONT, (20.9, 0.9, 21.1, 1.1))]
    one = figures(draw(tmp_path / "one.gds", close + remote + tie))
    two = figures(draw(tmp_path / "two.gds", tie + remote + close))
    assert one["tie_distance_um"] == pytest.approx(50.0, abs=0.05)
    assert two["tie_distance_um"] == pytest.approx(50.0, abs=0.05)


def test_tie_distance_is_euclidean_on_the_diagonal(tmp_path):
    # far N+ corner at (-2, -2), near tie corner at (3, 4): hypot(5, 6), not 6 or 11
    boxes = [(layout_rules.ACTIV, (-2, -2, 0, 0)), (layout_rules.ACTIV, (3, 4, 5, 6)),
             (layout_rules.PSD, (2.8, 3.8, 5.2, 6.2)), (layout_rules.CONT, (3.9, 4.9, 4.1, 5.1))]
    values = figures(draw(tmp_path / "diagonal.gds", boxes))
    assert values["tie_distance_um"] == pytest.approx((5 ** 2 + 6 ** 2) ** 0.5, abs=0.05)


def test_uncontacted_or_transistor_p_plus_is_no_tie(tmp_path):
    # P+ 3 um from the N+ square, once without a contact and once under an npn's TRANS marker;
    # neither ties the substrate, so the real tie 25 um away sets the figure.
    near = [(layout_rules.ACTIV, (5, 0, 7, 2)), (layout_rules.PSD, (4.8, -0.2, 7.2, 2.2))]
    marked = near + [(layout_rules.CONT, (5.9, 0.9, 6.1, 1.1)), (layout_rules.TRANS, (4.5, -0.5, 7.5, 2.5))]
    for name, extra in (("bare", near), ("marked", marked)):
        values = figures(draw(tmp_path / f"{name}.gds", nmos_and_tie(25.0) + extra))
        assert values["tie_distance_um"] == pytest.approx(27.0, abs=0.05), name
    contacted = near + [(layout_rules.CONT, (5.9, 0.9, 6.1, 1.1))]
    assert figures(draw(tmp_path / "contacted.gds", nmos_and_tie(25.0) + contacted))["tie_distance_um"] \
        == pytest.approx(5.0, abs=0.05)


def test_n_active_in_a_well_is_not_counted(tmp_path):
    boxes = nmos_and_tie(5.0) + [(layout_rules.ACTIV, (100, 0, 102, 2)),
                                 (layout_rules.NWELL, (99, -1, 103, 3))]
    assert figures(draw(tmp_path / "well.gds", boxes))["tie_distance_um"] == pytest.approx(7.0, abs=0.05)


def test_wide_metal2_space_pass_and_fail(tmp_path):
    metal2 = layout_rules.METALS["metal2"]
    good = figures(draw(tmp_path / "good.gds", two_lines(metal2, 1.0, 0.30, 5.0)))
    bad = figures(draw(tmp_path / "bad.gds", two_lines(metal2, 1.0, 0.20, 5.0)))
    assert good["mx_wide_space_um"] == pytest.approx(0.30, abs=0.002)
    assert bad["mx_wide_space_um"] == pytest.approx(0.20, abs=0.002)
    assert good["wide_space_margin_um"] >= 0 > bad["wide_space_margin_um"]


def test_narrow_or_short_lines_are_not_wide(tmp_path):
    metal1 = layout_rules.METALS["metal1"]
    narrow = figures(draw(tmp_path / "narrow.gds", two_lines(metal1, 0.25, 0.18, 5.0)))
    short = figures(draw(tmp_path / "short.gds", two_lines(metal1, 1.0, 0.18, 0.8)))
    assert narrow["wide_space_margin_um"] >= 0
    assert short["wide_space_margin_um"] >= 0


def test_huge_metal_needs_0_6_um(tmp_path):
    metal3 = layout_rules.METALS["metal3"]
    values = figures(draw(tmp_path / "huge.gds", two_lines(metal3, 12.0, 0.5, 12.0)))
    assert values["mx_huge_space_um"] == pytest.approx(0.5, abs=0.002)
    assert values["wide_space_margin_um"] == pytest.approx(-0.1, abs=0.002)


def test_topmetal2_wide_rule(tmp_path):
    top_metal = layout_rules.METALS["topmetal2"]
    bad = figures(draw(tmp_path / "tm2.gds", two_lines(top_metal, 6.0, 4.0, 60.0)))
    good = figures(draw(tmp_path / "tm2_ok.gds", two_lines(top_metal, 6.0, 5.0, 60.0)))
    assert bad["tm2_wide_space_um"] == pytest.approx(4.0, abs=0.002)
    assert bad["wide_space_margin_um"] < 0 <= good["wide_space_margin_um"]


def test_smallest_margin_is_picked_in_both_orders(tmp_path):
    metal1 = layout_rules.METALS["metal1"]
    metal4 = layout_rules.METALS["metal4"]
    first = two_lines(metal1, 1.0, 0.25, 5.0) + [(metal4, (0, 10, 5, 11)), (metal4, (0, 11.3, 5, 12.3))]
    second = list(reversed(first))
    for name, boxes in (("first", first), ("second", second)):
        values = figures(draw(tmp_path / f"{name}.gds", boxes))
        assert values["wide_space_margin_um"] == pytest.approx(0.03, abs=0.002)


def test_missing_and_garbled_inputs_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02 not a stream file")
    assert layout_rules.main([str(tmp_path / "missing.gds")]) != 0
    assert layout_rules.main([str(garbled)]) != 0


def test_empty_layout_and_wrong_top_fail(tmp_path):
    metal1 = layout_rules.METALS["metal1"]
    only_metal = draw(tmp_path / "metal.gds", [(metal1, (0, 0, 5, 1))])
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.measure(only_metal, "core")
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.measure(draw(tmp_path / "ok.gds", nmos_and_tie(5.0)), "nocell")


def test_netlist_ports_must_be_labelled(tmp_path):
    path = draw(tmp_path / "ok.gds", nmos_and_tie(5.0))
    layout = db.Layout()
    layout.read(path)
    layout.top_cell().shapes(layout.layer(*layout_rules.METALS["metal1"])).insert(db.Text("a", 0, 0))
    layout.write(path)
    netlist = tmp_path / "core.spice"
    netlist.write_text("* extracted\n.subckt core a\n+ b\nm1 a b a a nmos\n.ends\n")
    assert layout_rules.unlabelled_ports(path, "core", layout_rules.subckt_ports(netlist, "core")) == ["b"]
    assert layout_rules.main([path, "--top", "core", "--netlist", str(netlist)]) != 0

    # A labelled port passes, a missing netlist or cell fails
    netlist.write_text(".subckt core a\n.ends\n")
    assert layout_rules.main([path, "--top", "core", "--netlist", str(netlist)]) == 0
    assert layout_rules.main([path, "--top", "core", "--netlist", str(tmp_path / "none.spice")]) != 0
    netlist.write_text(".subckt other a\n.ends\n")
    assert layout_rules.main([path, "--top", "core", "--netlist", str(netlist)]) != 0
