"""The bias cell's layout: runs and heights, pins, extent and the ring check."""

import pytest

from iroprim.blocks import lna_bias
from iroprim.blocks.lna_bias_layout import (SLOT, LayoutError, LnaBiasLayout, Run, free)
from iroprim.checks import rings
from iroprim.checks.extent import gds_extent


@pytest.fixture(scope="module")
def layout(kit):
    return LnaBiasLayout(kit)


@pytest.fixture(scope="module")
def built(layout, tmp_path_factory):
    return layout.build(tmp_path_factory.mktemp("bias") / "gds")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_runs_clash_in_either_order(order):
    runs = [Run(0.0, 0.0, 10.0), Run(SLOT - 0.01, 5.0, 20.0)]
    first, second = runs[order[0]], runs[order[1]]
    assert first.clashes(second) and second.clashes(first)


def test_runs_one_slot_apart_pass():
    assert not Run(0.0, 0.0, 10.0).clashes(Run(SLOT + 0.01, 0.0, 10.0))


def test_runs_side_by_side_at_one_height_pass():
    assert not Run(0.0, 0.0, 10.0).clashes(Run(0.0, 10.0 + SLOT + 0.01, 20.0))


def test_free_is_false_when_any_run_clashes():
    taken = [Run(5.0, 0.0, 1.0), Run(0.2, 2.0, 3.0)]
    assert not free(0.0, 2.5, 4.0, taken)
    assert free(0.0, 4.0, 6.0, taken)


def test_every_pin_run_is_clear_of_the_others(layout):
    by_side = {}
    for role, net, layer, x, y in layout.points:
        track = layout.track_x[layout.side(role)][net]
        by_side.setdefault(layout.side(role), []).append(
            (net, Run(y, min(x, track), max(x, track))))
    for runs in by_side.values():
        for index, (net, run) in enumerate(runs):
            for other_net, other in runs[index + 1:]:
                assert not run.clashes(other), (net, other_net, run, other)


def test_each_role_pin_is_taken_once(layout):
    taken = {}
    for role, *_ in layout.points:
        taken[role] = taken.get(role, 0) + 1
    for role, cell in layout.roles.items():
        assert taken[role] == len(cell.pins()), role


def test_pins_are_the_cells_in_order(layout):
    assert layout.pins() == list(lna_bias.PINS)
    assert sorted(layout.pin_boxes()) == sorted(lna_bias.PINS)


def test_a_crowded_cell_raises(layout, monkeypatch):
    # one height for every run: the second pin of any cell can find none
    import iroprim.blocks.lna_bias_layout as module
    monkeypatch.setattr(module, "SLOT", 100.0)
    with pytest.raises(LayoutError, match="clashes|no clear heights"):
        module.LnaBiasLayout(layout.kit)


def test_drawn_extent_is_the_outer_box(layout, built, kit, tmp_path):
    drawn = gds_extent(built, layout.name, tmp_path / "extent", kit)
    outer = layout.outer
    assert drawn.x0 == pytest.approx(outer.x0, abs=0.5)
    assert drawn.x1 == pytest.approx(outer.x1, abs=0.5)
    assert drawn.y0 == pytest.approx(outer.y0, abs=0.5)
    assert drawn.y1 == pytest.approx(outer.y1, abs=0.5)


def test_bias_cell_passes_the_ring_check(built):
    assert rings.check(built) == []
