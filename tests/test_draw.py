# ============================================================================
# test_draw.py  contact arrays of the drawing canvas
# ============================================================================
import klayout.db as db
import pytest

from poshcells import tech
from poshcells.pcells.draw import Canvas

KIT = tech.current()
GRID = KIT.grid
CONT = KIT.rule("Cnt_a")
SPACE = KIT.rule("Cnt_b")
WIDE = KIT.rule("Cnt_b1")


def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(layout, layout.create_cell("top"), KIT)


def pitches(values):
    ordered = sorted(set(round(value, 6) for value in values))
    return {round(b - a, 6) for a, b in zip(ordered, ordered[1:])}


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


# spans inside the enclosures, in grid steps: odd and even slack, one to many cuts
SPANS = [32, 33, 67, 68, 101, 102, 135, 1553, 1554]


@pytest.mark.parametrize("steps", SPANS)
def test_row_keeps_one_pitch(steps):
    span = steps * GRID
    cuts = canvas().contacts(0.0, 0.0, span, CONT)
    lefts = [cut.left for cut in cuts]
    assert pitches(lefts) <= {round(CONT + SPACE, 6)}
    assert all(on_grid(x) for x in lefts)
    assert min(lefts) >= -1e-9 and max(cut.right for cut in cuts) <= span + 1e-9

    # centred to within half a grid step, the low side taking the odd step
    slack_low = min(lefts)
    slack_high = span - max(cut.right for cut in cuts)
    assert 0 <= slack_high - slack_low <= GRID + 1e-9


@pytest.mark.parametrize("columns_steps, rows_steps", [(33, 67), (68, 101), (1553, 1554), (135, 1553)])
def test_array_keeps_one_pitch_both_ways(columns_steps, rows_steps):
    width, height = columns_steps * GRID, rows_steps * GRID
    cuts = canvas().contacts(1.0, 2.0, 1.0 + width, 2.0 + height)
    crowded = len({cut.left for cut in cuts}) > KIT.rule("Cnt_b1_nr") and len({cut.bottom for cut in cuts}) > 4
    pitch = round(CONT + (WIDE if crowded else SPACE), 6)
    assert pitches(cut.left for cut in cuts) <= {pitch}
    assert pitches(cut.bottom for cut in cuts) <= {pitch}
    assert all(on_grid(cut.left) and on_grid(cut.bottom) for cut in cuts)
    assert all(abs(cut.width() - CONT) < 1e-9 and abs(cut.height() - CONT) < 1e-9 for cut in cuts)


def test_half_step_array_of_the_repair_case():
    # pos_diffusion n lv w 7.765u: 7.625 um between the enclosures, 22 Cnt.b faults before the fix
    cuts = canvas().contacts(0.07, 0.07, 0.07 + 0.555, 0.07 + 7.625)
    assert pitches(cut.bottom for cut in cuts) == {round(CONT + SPACE, 6)}


def test_one_cut_too_wide_for_its_span_is_still_drawn_whole():
    cuts = canvas().contacts(0.0, 0.0, CONT, CONT)
    assert len(cuts) == 1 and cuts[0] == db.DBox(0, 0, CONT, CONT)
