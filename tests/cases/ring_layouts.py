# ---------------------------------------------------------------------------
# ring_layouts.py  hand-made mirror arrays and rings, in nm
# ---------------------------------------------------------------------------
import klayout.db as kdb

# ---------------------------------------------------------------------------
# layers and sizes
# ---------------------------------------------------------------------------
# Layer numbers are written out here, not taken from the check, so a wrong
# number in the check cannot hide behind its own constant.
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
LICON = (66, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)

WIDTH    = 290   # ring tap width
PITCH    = 340   # licon pitch along the ring
CONTACT  = 170   # licon size
INSET    = 60    # licon from the tap's outer edge
END      = 140   # licon clear of the end of a side
IMPLANT  = 125   # implant beyond the tap or diffusion
WELL     = 330   # nwell beyond the tap
SPACING  = 370   # diffusion to the ring's inner edge
GRID     = 5

ARRAY = (0, 0, 4000, 3000)   # diffusion extent of one array


def sized(box, amount):
    x0, y0, x1, y1 = box
    return (x0 - amount, y0 - amount, x1 + amount, y1 + amount)


# ---------------------------------------------------------------------------
# cells
# ---------------------------------------------------------------------------
def new_layout(top_name="top_case"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(top_name)


def draw(layout, cell, layer, box):
    cell.shapes(layout.layer(*layer)).insert(kdb.Box(*box))


def place(top, cell, dx=0, dy=0, rotation=0, mirror=False):
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(rotation, mirror, dx, dy)))


def mirror_cell(layout, name, kind="n", box=ARRAY, implant=None):
    """Two diffusion strips with their contacts under nsdm (kind n) or psdm (kind p).

    implant "mixed" puts one strip under each implant, "none" draws no implant.
    """
    cell = layout.create_cell(name)
    x0, y0, x1, y1 = box
    width = (x1 - x0 - 1000) // 2
    strips = [(x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    implant = implant or kind
    for i, strip in enumerate(strips):
        left, bottom = strip[0] + 100, strip[1] + 100
        draw(layout, cell, DIFF, strip)
        draw(layout, cell, LICON, (left, bottom, left + CONTACT, bottom + CONTACT))
        layer = {"n": NSDM, "p": PSDM, "mixed": (NSDM, PSDM)[i], "none": None}[implant]
        if layer:
            draw(layout, cell, layer, sized(strip, IMPLANT))
    return cell


def squares(low, high):
    """Lower edges of licon squares along [low, high], END clear of each end."""
    span = high - low - 2 * END
    count = 1 + (span - CONTACT) // PITCH
    used = CONTACT + (count - 1) * PITCH
    start = low + END + (span - used) // 2 // GRID * GRID
    return [start + i * PITCH for i in range(count)]


def squares_with_gap(low, high, gap):
    """Licon squares along [low, high] with exactly gap nm between two of them, mid-side."""
    middle = (low + high) // 2 // GRID * GRID
    left = middle - gap // 2 // GRID * GRID
    right = left + gap
    out = []
    x = left - CONTACT
    while x >= low + END:
        out.append(x)
        x -= PITCH
    x = right
    while x + CONTACT <= high - END:
        out.append(x)
        x += PITCH
    return sorted(out)


def ring_cell(layout, name, kind, hole, bare_side=None, tap_gap=None, licon_gaps=None):
    """A tap ring whose inner edge is hole, p+ tap (kind p) or n+ tap in its nwell (kind n).

    bare_side leaves one side without licon, and tap_gap=(side, nm) cuts the tap across.
    licon_gaps={where: nm} leaves that much centre line without licon at each side named,
    or around the bottom-left corner for "corner".
    """
    cell = layout.create_cell(name)
    x0, y0, x1, y1 = hole
    X0, Y0, X1, Y1 = sized(hole, WIDTH)
    sides = {
        "bottom": (X0, Y0, X1, y0),
        "top":    (X0, y1, X1, Y1),
        "left":   (X0, y0, x0, y1),
        "right":  (x1, y0, X1, y1),
    }
    implant = NSDM if kind == "n" else PSDM

    # tap and implant
    for side, box in sides.items():
        draw(layout, cell, implant, sized(box, IMPLANT) if side in ("bottom", "top")
             else (box[0] - IMPLANT, box[1], box[2] + IMPLANT, box[3]))
        if tap_gap and tap_gap[0] == side:
            cut = tap_gap[1]
            horizontal = side in ("bottom", "top")
            start, end = (box[0], box[2]) if horizontal else (box[1], box[3])
            low, high = (X0, X1) if horizontal else (Y0 + 2 * CONTACT, Y1 - 2 * CONTACT)

            # a short cut mid-way between two licons, a long one centred on the side
            at = squares(low, high)[len(squares(low, high)) // 2] + CONTACT + 80
            if at + cut > end - WIDTH:
                at = (start + end - cut) // 2 // GRID * GRID
            if horizontal:
                draw(layout, cell, TAP, (start, box[1], at, box[3]))
                draw(layout, cell, TAP, (at + cut, box[1], end, box[3]))
            else:
                draw(layout, cell, TAP, (box[0], start, box[2], at))
                draw(layout, cell, TAP, (box[0], at + cut, box[2], end))
        else:
            draw(layout, cell, TAP, box)
    if kind == "n":
        draw(layout, cell, NWELL, sized((X0, Y0, X1, Y1), WELL))

    # licon along each side
    gaps = licon_gaps or {}
    for side in sides:
        if side == bare_side:
            continue
        horizontal = side in ("bottom", "top")
        low, high = (X0, X1) if horizontal else (Y0 + 2 * CONTACT, Y1 - 2 * CONTACT)
        runs = squares_with_gap(low, high, gaps[side]) if side in gaps else squares(low, high)
        if "corner" in gaps:
            runs = corner_gap(side, runs, X0, Y0, gaps["corner"])
        across = {"bottom": Y0 + INSET, "top": Y1 - INSET - CONTACT,
                  "left": X0 + INSET, "right": X1 - INSET - CONTACT}[side]
        for along in runs:
            box = (along, across, along + CONTACT, across + CONTACT) if horizontal else \
                  (across, along, across + CONTACT, along + CONTACT)
            draw(layout, cell, LICON, box)
    return cell


def corner_gap(side, runs, X0, Y0, gap):
    """Licon of one side moved off the bottom-left corner, gap nm of centre line in all."""
    centre = WIDTH // 2
    first = gap // 2 // GRID * GRID
    if side == "bottom":
        start = X0 + centre + first
    elif side == "left":
        start = Y0 + centre + (gap - first)
    else:
        return runs
    kept = [a for a in runs if a > start]
    return [start] + [a for a in kept if a >= start + PITCH]


def ringed(layout, top, suffix, kind="n", dx=0, dy=0, distances=None, ring_kind=None, **ring):
    """A mirror array placed at (dx, dy) and its sibling ring."""
    array = mirror_cell(layout, f"nip_mirror_{kind}_{suffix}", kind)
    hole = ring_hole(ARRAY, distances)
    ring_kind = ring_kind or ("p" if kind == "n" else "n")
    rim = ring_cell(layout, f"nip_ring_{ring_kind}_{suffix}", ring_kind, hole, **ring)
    place(top, array, dx, dy)
    place(top, rim, dx, dy)
    return array, rim


def ring_hole(box, distances=None):
    """Inner edge of the ring, SPACING from box unless distances names a side."""
    distances = {**{s: SPACING for s in ("bottom", "right", "top", "left")}, **(distances or {})}
    x0, y0, x1, y1 = box
    return (x0 - distances["left"], y0 - distances["bottom"],
            x1 + distances["right"], y1 + distances["top"])


# ---------------------------------------------------------------------------
# cases
# ---------------------------------------------------------------------------
def ring_present(kind="n"):
    layout, top = new_layout()
    ringed(layout, top, "case", kind)
    return layout


def ring_deleted(kind="n"):
    layout, top = new_layout()
    place(top, mirror_cell(layout, f"nip_mirror_{kind}_case", kind))
    return layout


def ring_gap(kind="n", side="bottom", width=GRID):
    layout, top = new_layout()
    ringed(layout, top, "case", kind, tap_gap=(side, width))
    return layout


def wrong_tap(kind="n"):
    layout, top = new_layout()
    ringed(layout, top, "case", kind, ring_kind=kind)
    return layout


def bare_side(kind="n", side="left"):
    layout, top = new_layout()
    ringed(layout, top, "case", kind, bare_side=side)
    return layout


def licon_gap(where="bottom", gap=2000, kind="n"):
    return licon_gaps({where: gap}, kind)


def licon_gaps(gaps, kind="n"):
    layout, top = new_layout()
    ringed(layout, top, "case", kind, licon_gaps=gaps)
    return layout


def ring_far(distance=8000, side=None, kind="n"):
    """The ring that far from the diffusion on one side, or on every side when side is None."""
    layout, top = new_layout()
    sides = ("bottom", "right", "top", "left") if side is None else (side,)
    ringed(layout, top, "case", kind, distances={s: distance for s in sides})
    return layout


def ring_at(distances, kind="n"):
    """The ring at the given distance from the diffusion on each side named."""
    layout, top = new_layout()
    ringed(layout, top, "case", kind, distances=distances)
    return layout


def notched_ring():
    """A tap step inside the bottom-left corner, so the ring's inner edge is no rectangle."""
    layout, top = new_layout()
    _, rim = ringed(layout, top, "case", "n")
    x0, y0, _, _ = ring_hole(ARRAY)
    step = (x0, y0, x0 + WIDTH, y0 + 150)
    draw(layout, rim, TAP, step)
    draw(layout, rim, PSDM, sized(step, IMPLANT))
    return layout


def one_of_two_ringed(ringed_name="left", first="left"):
    """Arrays left and right, 20 um apart, with a ring around ringed_name only.

    The array named first is created and placed first.
    """
    layout, top = new_layout()
    offsets = {"left": 0, "right": 20000}
    order = [first] + [n for n in ("left", "right") if n != first]
    for name in order:
        if name == ringed_name:
            ringed(layout, top, name, "n", dx=offsets[name])
        else:
            place(top, mirror_cell(layout, f"nip_mirror_n_{name}", "n"), offsets[name])
    return layout


def shared_ring():
    """Two arrays 1 um apart inside one ring."""
    layout, top = new_layout()
    left = mirror_cell(layout, "nip_mirror_n_left", "n")
    right = mirror_cell(layout, "nip_mirror_n_right", "n")
    shift = ARRAY[2] + 1000
    place(top, left)
    place(top, right, shift)
    both = (ARRAY[0], ARRAY[1], ARRAY[2] + shift, ARRAY[3])
    place(top, ring_cell(layout, "nip_ring_p_case", "p", sized(both, SPACING)))
    return layout


def own_rings_inside_shared():
    """Two ringed arrays, and one more ring around both."""
    layout, top = new_layout()
    shift = ARRAY[2] + 6000
    ringed(layout, top, "left", "n")
    ringed(layout, top, "right", "n", dx=shift)
    both = (ARRAY[0], ARRAY[1], ARRAY[2] + shift, ARRAY[3])
    place(top, ring_cell(layout, "nip_ring_p_outer", "p", sized(both, 2000)))
    return layout


def nested_placements():
    """One ringed array in a middle cell, placed five times: turned, mirrored and arrayed."""
    layout, top = new_layout()
    middle = layout.create_cell("pair_case")
    ringed(layout, middle, "case", "n")
    place(top, middle)
    place(top, middle, 30000, 0, rotation=1)
    place(top, middle, 0, 30000, mirror=True)
    top.insert(kdb.CellInstArray(middle.cell_index(), kdb.Trans(0, False, 60000, 0),
                                 kdb.Vector(0, 20000), kdb.Vector(20000, 0), 2, 1))
    return layout


def second_placement_bare():
    """One mirror cell placed twice, the ring only at the first."""
    layout, top = new_layout()
    array, _ = ringed(layout, top, "case", "n")
    place(top, array, 20000, 0)
    return layout


def array_as_top():
    layout = kdb.Layout()
    layout.dbu = 0.001
    mirror_cell(layout, "nip_mirror_n_case", "n")
    return layout


def unknown_kind(implant="mixed"):
    layout, top = new_layout()
    array = mirror_cell(layout, "nip_mirror_n_case", "n", implant=implant)
    place(top, array)
    place(top, ring_cell(layout, "nip_ring_p_case", "p", ring_hole(ARRAY)))
    return layout


def no_mirror_array():
    """A ringed stack: nothing named nip_mirror_."""
    layout, top = new_layout()
    stack = mirror_cell(layout, "nip_stack_n_case", "n")
    place(top, stack)
    place(top, ring_cell(layout, "nip_ring_p_case", "p", ring_hole(ARRAY)))
    return layout


def two_tops():
    layout, top = new_layout()
    ringed(layout, top, "case", "n")
    layout.create_cell("stray_case")
    return layout
