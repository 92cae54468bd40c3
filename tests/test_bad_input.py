# ----------------------------------------------------------------------------------------------
# test_bad_input.py  every public constructor refuses bad input by name
# ----------------------------------------------------------------------------------------------
"""Each bad input must raise ValueError or TypeError whose message holds the parameter, the
value and the rule, before any view is written. One case a bad input."""
import pytest

from nipstack import rules
from nipstack.primitives import Device, DiffPair, GuardRing, MirrorArray, ResArray, StackedPair
from nipstack.primitives import guard_ring
from nipstack.rules import um_text
from nipstack.tcl import Cell

NAN, INF = float("nan"), float("inf")
NOT_A_NUMBER = "is not a number: a size is an int or a float, in um"
NOT_FINITE = "is not a finite size in um"
OFF_GRID = "off the 5 nm grid (x.1b)"
NOT_NM = "is not an integer number of nm"
NOT_NET = "is not a net name: a letter, then letters, digits or _"
PLAIN_SPACE = "only a plain space may group units"


def refused(call, *words):
    with pytest.raises((ValueError, TypeError)) as caught:
        call()
    message = str(caught.value)
    for word in words:
        assert word in message, message


def stack(**changes):
    return StackedPair(**{"kind": "n", "w": 10, "l": 6.5, "lc": 1, **changes})


def metal2_only():
    cell = Cell("only_m2")
    cell.box("metal2", 0, 0, 1000, 1000)
    return cell


# ---- StackedPair -----------------------------------------------------------------------------
STACK = [
    ("kind", ["n"], "kind = ['n']", "'n' or 'p'"),
    ("kind", ("n",), "kind = ('n',)", "'n' or 'p'"),
    ("kind", 0, "kind = 0", "'n' or 'p'"),
    ("kind", True, "kind = True", "'n' or 'p'"),
    ("kind", b"n", "kind = b'n'", "'n' or 'p'"),
    ("w", None, "w = None", NOT_A_NUMBER),
    ("w", [10], "w = [10]", NOT_A_NUMBER),
    ("w", "10", "w = '10'", NOT_A_NUMBER),
    ("w", False, "w = False", NOT_A_NUMBER),
    ("w", 10j, "w = 10j", NOT_A_NUMBER),
    ("w", NAN, "w = nan", NOT_FINITE),
    ("w", INF, "w = inf", NOT_FINITE),
    ("w", -10, "w = -10.0 um", "under the least transistor width"),
    ("w", 0, "w = 0.0 um", "under the least transistor width"),
    ("w", 10.002, "w = 10.002 um", OFF_GRID),
    ("w", 1e30, "w = 1000000000000000000000000000000 um", "largest width the kit's models bin"),
    ("l", None, "l = None", NOT_A_NUMBER),
    ("l", "6.5", "l = '6.5'", NOT_A_NUMBER),
    ("l", -INF, "l = -inf", NOT_FINITE),
    ("l", -6.5, "l = -6.5 um", "least gate length"),
    ("l", 0, "l = 0.0 um", "least gate length"),
    ("l", 6.502, "l = 6.502 um", OFF_GRID),
    ("l", 1e30, "l = 1000000000000000000000000000000 um", "longest length the kit's models bin"),
    ("lc", None, "lc = None", NOT_A_NUMBER),
    ("lc", [1], "lc = [1]", NOT_A_NUMBER),
    ("lc", NAN, "lc = nan", NOT_FINITE),
    ("lc", -1, "lc = -1.0 um", "least gate length"),
    ("lc", 1e30, "lc = 1000000000000000000000000000000 um", "longest length the kit's models bin"),
    ("contact_mid", "yes", "contact_mid = 'yes'", "is not a bool"),
    ("contact_mid", None, "contact_mid = None", "is not a bool"),
]


@pytest.mark.parametrize("param,value,named,rule", STACK,
                         ids=[f"{p}={v!r}" for p, v, *_ in STACK])
def test_stacked_pair_refuses(param, value, named, rule):
    refused(lambda: stack(**{param: value}), named, rule)


# ---- Device ----------------------------------------------------------------------------------
DEVICE = [
    ("kind", ["n"], "kind = ['n']", "'n' or 'p'"),
    ("kind", None, "kind = None", "'n' or 'p'"),
    ("kind", "x", "kind = 'x'", "'n' or 'p'"),
    ("w", "5", "w = '5'", NOT_A_NUMBER),
    ("w", None, "w = None", NOT_A_NUMBER),
    ("w", True, "w = True", NOT_A_NUMBER),
    ("w", NAN, "w = nan", NOT_FINITE),
    ("w", -5, "w = -5.0 um", "under the least transistor width"),
    ("w", 0.415, "w = 0.415 um", "under the least transistor width"),
    ("w", 5.001, "w = 5.001 um", OFF_GRID),
    ("w", 1e30, "w = 1000000000000000000000000000000 um", "largest width the kit's models bin"),
    ("l", "1", "l = '1'", NOT_A_NUMBER),
    ("l", None, "l = None", NOT_A_NUMBER),
    ("l", INF, "l = inf", NOT_FINITE),
    ("l", 0, "l = 0.0 um", "least gate length"),
    ("l", 0.495, "l = 0.495 um", "least gate length"),
    ("l", 1e30, "l = 1000000000000000000000000000000 um", "longest length the kit's models bin"),
]


@pytest.mark.parametrize("param,value,named,rule", DEVICE,
                         ids=[f"{p}={v!r}" for p, v, *_ in DEVICE])
def test_device_refuses(param, value, named, rule):
    refused(lambda: Device(**{"kind": "n", "w": 5, "l": 1, param: value}), named, rule)


# ---- MirrorArray -----------------------------------------------------------------------------
MIRROR = [
    ("unit", lambda: None, "unit = None", "not a StackedPair or a Device"),
    ("unit", lambda: "n", "unit = 'n'", "not a StackedPair or a Device"),
    ("unit", lambda: GuardRing("p", (0, 0, 1000, 1000)), "unit = GuardRing nip_ring_p_1x1_w0p29",
     "not a StackedPair or a Device"),
    ("unit", lambda: stack().cell(), "unit = Cell nip_stack_n_w10_l6p5_lc1",
     "not a StackedPair or a Device"),
    ("unit", lambda: stack(contact_mid=True), "unit = nip_stack_n_w10_l6p5_lc1_mc",
     "middle node contacted: only a dummy has"),
    ("pattern", lambda: [], "pattern = []", "holds no row"),
    ("pattern", lambda: (), "pattern = ()", "holds no row"),
    ("pattern", lambda: None, "pattern None", "not a string or a list of strings"),
    ("pattern", lambda: 5, "pattern 5", "not a string or a list of strings"),
    ("pattern", lambda: ["D 01 D", 5], "pattern ['D 01 D', 5]", "not a string or a list of strings"),
    ("pattern", lambda: b"D 01 D", "pattern b'D 01 D'", "not a string or a list of strings"),
    ("pattern", lambda: "D 01 D\nD 10 D", "pattern = 'D 01 D\\nD 10 D': row 0 holds '\\n' at "
     "character 6", PLAIN_SPACE),
    ("pattern", lambda: ["D 01 D", "D 10\tD"], "pattern = ['D 01 D', 'D 10\\tD']: row 1 holds "
     "'\\t' at character 4", PLAIN_SPACE),
    ("pattern", lambda: "D 01\xa0D", "pattern = 'D 01\\xa0D': row 0 holds '\\xa0' at character 4",
     PLAIN_SPACE),
    ("legs", lambda: 0, "legs = 0", "whole number from 1 to 10"),
    ("legs", lambda: 11, "legs = 11", "whole number from 1 to 10"),
    ("legs", lambda: -1, "legs = -1", "whole number from 1 to 10"),
    ("legs", lambda: 2.0, "legs = 2.0", "whole number from 1 to 10"),
    ("legs", lambda: "2", "legs = '2'", "whole number from 1 to 10"),
    ("legs", lambda: None, "legs = None", "whole number from 1 to 10"),
    ("legs", lambda: True, "legs = True", "whole number from 1 to 10"),
    ("legs", lambda: 3, "pattern 'D01D': legs [2] have no unit", "legs [2] have no unit"),
    ("common_centroid", lambda: "yes", "common_centroid = 'yes'", "is not a bool"),
    ("common_centroid", lambda: None, "common_centroid = None", "is not a bool"),
]


@pytest.mark.parametrize("param,value,named,rule", MIRROR,
                         ids=[f"{p}-{i}" for i, (p, *_) in enumerate(MIRROR)])
def test_mirror_array_refuses(param, value, named, rule):
    args = {"unit": stack(), "pattern": "D 01 D", "legs": 2, "common_centroid": False}
    refused(lambda: MirrorArray(**{**args, param: value()}), named, rule)


# ---- DiffPair --------------------------------------------------------------------------------
PAIR = [
    ("unit", lambda: stack(), "unit = StackedPair nip_stack_n_w10_l6p5_lc1", "is not a Device"),
    ("unit", lambda: None, "unit = None", "is not a Device"),
    ("unit", lambda: "n", "unit = 'n'", "is not a Device"),
    ("unit", lambda: Device("n", 5, 1).cell(), "unit = Cell nip_fet_n_w5_l1", "is not a Device"),
    ("pattern", lambda: [], "pattern = []", "holds no row"),
    ("pattern", lambda: None, "pattern None", "not a string or a list of strings"),
    ("pattern", lambda: 7, "pattern 7", "not a string or a list of strings"),
    ("pattern", lambda: "D AB D\nD BA D", "pattern = 'D AB D\\nD BA D': row 0 holds '\\n' at "
     "character 6", PLAIN_SPACE),
    ("pattern", lambda: ["D AB\rD"], "pattern = ['D AB\\rD']: row 0 holds '\\r' at character 4",
     PLAIN_SPACE),
    ("common_centroid", lambda: "no", "common_centroid = 'no'", "is not a bool"),
    ("common_centroid", lambda: 0, "common_centroid = 0", "is not a bool"),
]


@pytest.mark.parametrize("param,value,named,rule", PAIR,
                         ids=[f"{p}-{i}" for i, (p, *_) in enumerate(PAIR)])
def test_diff_pair_refuses(param, value, named, rule):
    args = {"unit": Device("n", 5, 1), "pattern": "D AB D", "common_centroid": False}
    refused(lambda: DiffPair(**{**args, param: value()}), named, rule)


# ---- ResArray --------------------------------------------------------------------------------
WIDTHS = "not one of the kit's res_xhigh_po widths"
RES = [
    ("w", "0.35", "w = '0.35'", NOT_A_NUMBER),
    ("w", None, "w = None", NOT_A_NUMBER),
    ("w", True, "w = True", NOT_A_NUMBER),
    ("w", NAN, "w = nan", NOT_FINITE),
    ("w", 0.36, "w = 0.36 um", WIDTHS),
    ("w", -0.35, "w = -0.35 um", WIDTHS),
    ("w", 0, "w = 0 um", WIDTHS),
    ("w", 0.3502, "w = 0.3502 um", OFF_GRID),
    ("l", "10", "l = '10'", NOT_A_NUMBER),
    ("l", None, "l = None", NOT_A_NUMBER),
    ("l", INF, "l = inf", NOT_FINITE),
    ("l", 0.495, "l = 0.495 um", "under the least length"),
    ("l", -10, "l = -10 um", "under the least length"),
    ("l", 0, "l = 0 um", "under the least length"),
    ("l", 10.002, "l = 10.002 um", OFF_GRID),
    ("pattern", None, "pattern = None", "is not a string"),
    ("pattern", 5, "pattern = 5", "is not a string"),
    ("pattern", ["D AAAA D"], "pattern = ['D AAAA D']", "is not a string"),
    ("pattern", "", "pattern '': holds no unit", "holds no unit"),
    ("pattern", "D aaaa D", "pattern 'D aaaa D'", "a unit is a capital letter"),
    ("pattern", "D ÄÄÄÄ D", "pattern 'D ÄÄÄÄ D'", "a unit is a capital letter"),
    ("pattern", "D AAAA", "pattern 'D AAAA'", "must start and end with a dummy"),
    ("pattern", "D AA\nAA D", "pattern = 'D AA\\nAA D' holds '\\n' at character 4",
     "a ResArray is one row, and only a plain space may group its units"),
    ("pattern", "D AA\tAA D", "pattern = 'D AA\\tAA D' holds '\\t' at character 4",
     "a ResArray is one row"),
    ("series", 0, "series = 0", "whole number of units, 1 or more"),
    ("series", -1, "series = -1", "whole number of units, 1 or more"),
    ("series", 2.0, "series = 2.0", "whole number of units, 1 or more"),
    ("series", "2", "series = '2'", "whole number of units, 1 or more"),
    ("series", True, "series = True", "whole number of units, 1 or more"),
    ("series", None, "series = None", "whole number of units, 1 or more"),
    ("series", 3, "resistor A has 4 units", "not a whole number of strings of series = 3"),
    ("rail", "", "rail = ''", NOT_NET),
    ("rail", None, "rail = None", NOT_NET),
    ("rail", 5, "rail = 5", NOT_NET),
    ("rail", "V DD", "rail = 'V DD'", NOT_NET),
    ("rail", "0", "rail = '0'", NOT_NET),
    ("rail", "VSS!", "rail = 'VSS!'", NOT_NET),
    ("rail", "A_P", "rail = 'A_P' is the array's own port A_P", "a net apart from the resistors'"),
    ("rail", "A_N", "rail = 'A_N' is the array's own port A_N", "a net apart from the resistors'"),
    ("rail", "a_p", "rail = 'a_p' is the array's own port A_P", "a net apart from the resistors'"),
    ("rail", "A_0_1", "rail = 'A_0_1' is the array's own port A_0_1", "junctions"),
]


@pytest.mark.parametrize("param,value,named,rule", RES,
                         ids=[f"{p}={v!r}" for p, v, *_ in RES])
def test_res_array_refuses(param, value, named, rule):
    args = {"w": 0.35, "l": 10, "pattern": "D AAAA D", "series": 2, "rail": "B"}
    refused(lambda: ResArray(**{**args, param: value}), named, rule)


# ---- GuardRing -------------------------------------------------------------------------------
LEAST_BOX = "under the least side of 0.27 um for a ring 0.29 um wide: difftap.3"
RING = [
    ("kind", ["p"], "kind = ['p']", "'p' (substrate) or 'n' (nwell)"),
    ("kind", None, "kind = None", "'p' (substrate) or 'n' (nwell)"),
    ("kind", "x", "kind = 'x'", "'p' (substrate) or 'n' (nwell)"),
    ("kind", 1, "kind = 1", "'p' (substrate) or 'n' (nwell)"),
    ("box", (0, 0, 2000.0, 2000.0), "box x1 = 2000.0", NOT_NM),
    ("box", (False, False, 2000, 2000), "box x0 = False", NOT_NM),
    ("box", ("0", 0, 2000, 2000), "box x0 = '0'", NOT_NM),
    ("box", (0, None, 2000, 2000), "box y0 = None", NOT_NM),
    ("box", (NAN, 0, 2000, 2000), "box x0 = nan", NOT_NM),
    ("box", (0, 0, INF, 2000), "box x1 = inf", NOT_NM),
    ("box", (0, 0, 2002, 2000), "box x1 = 2002 nm", OFF_GRID),
    ("box", (0, 0, 10**15, 2000), "box x1 = 1000000000000000 nm", "a GDS coordinate can hold"),
    ("box", (0, 0, 2000), "box = (0, 0, 2000)", "is not four corners (x0, y0, x1, y1) in nm"),
    ("box", (0, 0, 2000, 2000, 0), "box = (0, 0, 2000, 2000, 0)", "is not four corners"),
    ("box", None, "box = None", "is not four corners (x0, y0, x1, y1) in nm"),
    ("box", "0 0 2000 2000", "box = '0 0 2000 2000'", "is not four corners"),
    ("box", (2000, 0, 0, 2000), "box = (2000, 0, 0, 2000) is empty", "x1 must exceed x0"),
    ("box", (0, 0, 5, 5), "box = (0, 0, 5, 5) is 5 x 5 nm inside", LEAST_BOX),
    ("box", [0, 0, 5, 5], "box = (0, 0, 5, 5) is 5 x 5 nm inside", LEAST_BOX),
    ("box", (0, 0, 265, 2000), "box = (0, 0, 265, 2000) is 265 x 2000 nm inside", LEAST_BOX),
    ("box", (0, 0, 2000, 265), "box = (0, 0, 2000, 265) is 2000 x 265 nm inside", LEAST_BOX),
    ("width", "0.29", "width = '0.29'", NOT_A_NUMBER),
    ("width", None, "width = None", NOT_A_NUMBER),
    ("width", True, "width = True", NOT_A_NUMBER),
    ("width", NAN, "width = nan", NOT_FINITE),
    ("width", 0.285, "width = 0.285 um", "licon.1, licon.5c"),
    ("width", -0.29, "width = -0.29 um", "licon.1, licon.5c"),
    ("width", 0, "width = 0 um", "licon.1, licon.5c"),
    ("width", 0.292, "width = 0.292 um", OFF_GRID),
    ("pitch", "0.34", "pitch = '0.34'", NOT_A_NUMBER),
    ("pitch", None, "pitch = None", NOT_A_NUMBER),
    ("pitch", INF, "pitch = inf", NOT_FINITE),
    ("pitch", 0.335, "pitch = 0.335 um", "licon.1 + licon.2"),
    ("pitch", 0, "pitch = 0 um", "licon.1 + licon.2"),
    ("pitch", 0.342, "pitch = 0.342 um", OFF_GRID),
    ("net", "", "net = ''", NOT_NET),
    ("net", None, "net = None", NOT_NET),
    ("net", 5, "net = 5", NOT_NET),
    ("net", "V DD", "net = 'V DD'", NOT_NET),
    ("net", "0", "net = '0'", NOT_NET),
    ("net", "B[0]", "net = 'B[0]'", NOT_NET),
]


@pytest.mark.parametrize("param,value,named,rule", RING,
                         ids=[f"{p}={v!r}" for p, v, *_ in RING])
def test_guard_ring_refuses(param, value, named, rule):
    args = {"kind": "p", "box": (0, 0, 2000, 2000), "width": 0.29, "pitch": 0.34, "net": "B"}
    refused(lambda: GuardRing(**{**args, param: value}), named, rule)


# ---- GuardRing.around ------------------------------------------------------------------------
DRAWS_ONE = "is not a Cell or a primitive that draws one"
AROUND = [
    ("cell", lambda: None, "cell = None", DRAWS_ONE),
    ("cell", lambda: "cell", "cell = 'cell'", DRAWS_ONE),
    ("cell", lambda: 5, "cell = 5", DRAWS_ONE),
    ("cell", lambda: StackedPair, "cell = <class", DRAWS_ONE),
    ("cell", metal2_only, "cell = only_m2 holds only metal2", "none of what a ring keeps clear of"),
    ("cell", lambda: Cell("blank"), "cell = blank", "draws nothing to enclose"),
    ("kind", lambda: ["p"], "kind = ['p']", "'p' (substrate) or 'n' (nwell)"),
    ("kind", lambda: "x", "kind = 'x'", "'p' (substrate) or 'n' (nwell)"),
    ("width", lambda: NAN, "width = nan", NOT_FINITE),
    ("pitch", lambda: "0.34", "pitch = '0.34'", NOT_A_NUMBER),
    ("net", lambda: None, "net = None", NOT_NET),
]


@pytest.mark.parametrize("param,value,named,rule", AROUND,
                         ids=[f"{p}-{i}" for i, (p, *_) in enumerate(AROUND)])
def test_guard_ring_around_refuses(param, value, named, rule):
    args = {"cell": stack().cell(), "kind": "p", "width": 0.29, "pitch": 0.34, "net": "B"}
    refused(lambda: GuardRing.around(**{**args, param: value()}), named, rule)


@pytest.mark.parametrize("kind,words", [
    ("n", ["kind = 'n' around nip_stack_n_w10_l6p5_lc1", "nwell would hold its n diffusion"]),
    ("p", ["kind = 'p' around nip_stack_p_w10_l6p5_lc1", "substrate with no nwell"]),
])
def test_ring_of_the_devices_own_kind_is_refused(kind, words):
    refused(lambda: GuardRing.around(stack(kind=kind), kind), *words)


def test_rows_split_by_a_slash_are_taken_and_by_a_newline_refused():
    unit = Device("n", 5, 1)
    assert MirrorArray(unit, "D 0R0 D / D 0R0 D", legs=1).rows == ["D0R0D", "D0R0D"]
    assert MirrorArray(unit, ["D 0R0 D", "D 0R0 D"], legs=1).rows == ["D0R0D", "D0R0D"]
    refused(lambda: MirrorArray(unit, "D 0R0 D\nD 0R0 D", legs=1),
            "pattern = 'D 0R0 D\\nD 0R0 D': row 0 holds '\\n' at character 7", PLAIN_SPACE)
    assert ResArray(0.35, 10, "D AA AA D").pattern == "DAAAAD"


# ---- the ring's net around a primitive -------------------------------------------------------
BODY = "the ring contacts the body of what it encloses"
OWN_NET = [
    (lambda: MirrorArray(Device("p", 5, 1), "D 0 D", legs=1), "n", "B", "VSS"),
    (lambda: MirrorArray(stack(), "D 01 D", legs=2), "p", "B", "VDD"),
    (lambda: DiffPair(Device("p", 5, 1), "D AB D"), "n", "B", "VSS"),
    (lambda: stack(kind="p"), "n", "B", "VSS"),
    (lambda: Device("n", 5, 1), "p", "B", "VDD"),
    (lambda: ResArray(0.35, 10, "D AA D", rail="VSS"), "p", "VSS", "B"),
]


@pytest.mark.parametrize("primitive,kind,body,other", OWN_NET,
                         ids=["MirrorArray p", "MirrorArray n", "DiffPair p", "StackedPair p",
                              "Device n", "ResArray"])
def test_ring_around_a_primitive_takes_its_body_net(primitive, kind, body, other):
    primitive = primitive()
    assert GuardRing.around(primitive, kind, net=body).net == body
    refused(lambda: GuardRing.around(primitive, kind, net=other),
            f"net = {other!r} around {type(primitive).__name__} {primitive.name}",
            f"{BODY}, whose net is {body!r}", "goes around the primitive's cell")
    assert GuardRing.around(primitive.cell(), kind, net=other).net == other


def test_ring_around_a_resistor_array_by_default_is_refused_off_the_rail():
    array = ResArray(0.35, 10, "D AA D", rail="VSS")
    refused(lambda: GuardRing.around(array, "p"), "net = 'B' around ResArray", "'VSS'")


# ---- Cell ------------------------------------------------------------------------------------
def drawn():
    cell = Cell("top")
    cell.box("metal1", 0, 0, 1000, 1000)
    return cell


def child():
    cell = Cell("child")
    cell.box("metal1", 0, 0, 200, 200)
    return cell


NAME = "is not a cell name: a letter or _, then letters, digits or _"
CELL = [
    ("name", lambda: Cell(""), "cell name = ''", NAME),
    ("name", lambda: Cell(None), "cell name = None", NAME),
    ("name", lambda: Cell(5), "cell name = 5", NAME),
    ("name", lambda: Cell("a b"), "cell name = 'a b'", NAME),
    ("name", lambda: Cell("x[1]"), "cell name = 'x[1]'", NAME),
    ("box layer", lambda: drawn().box(["metal1"], 0, 0, 10, 10), "box layer = ['metal1']",
     "is not one the library paints"),
    ("box layer", lambda: drawn().box(None, 0, 0, 10, 10), "box layer = None",
     "is not one the library paints"),
    ("box x0", lambda: drawn().box("metal1", "0", 0, 10, 10), "box x0 = '0'", NOT_NM),
    ("box y0", lambda: drawn().box("metal1", 0, None, 10, 10), "box y0 = None", NOT_NM),
    ("box x1", lambda: drawn().box("metal1", 0, 0, NAN, 10), "box x1 = nan", NOT_NM),
    ("box y1", lambda: drawn().box("metal1", 0, 0, 10, True), "box y1 = True", NOT_NM),
    ("box y1", lambda: drawn().box("metal1", 0, 0, 10, 10.0), "box y1 = 10.0", NOT_NM),
    ("box x1", lambda: drawn().box("metal1", 0, 0, 13, 10), "box x1 = 13 nm", OFF_GRID),
    ("box x1", lambda: drawn().box("metal1", 0, 0, 2**31 + 2, 10), "box x1 = 2147483650 nm",
     "a GDS coordinate can hold"),
    ("box x0", lambda: drawn().box("metal1", -2**31 - 2, 0, 10, 10), "box x0 = -2147483650 nm",
     "a GDS coordinate can hold"),
    ("box x1", lambda: drawn().box("metal1", 10, 0, 0, 10), "x0, y0, x1, y1 = 10, 0, 0, 10",
     "x1 must exceed x0"),
    ("path layer", lambda: drawn().path(["metal1"], 140, [(0, 0), (100, 0)]), "path layer = ['metal1']",
     "is not one the library paints"),
    ("path width", lambda: drawn().path("metal1", "140", [(0, 0), (100, 0)]), "path width = '140'", NOT_NM),
    ("path width", lambda: drawn().path("metal1", NAN, [(0, 0), (100, 0)]), "path width = nan", NOT_NM),
    ("path width", lambda: drawn().path("metal1", None, [(0, 0), (100, 0)]), "path width = None", NOT_NM),
    ("path width", lambda: drawn().path("metal1", 0, [(0, 0), (100, 0)]), "path width = 0 nm",
     "is not a positive width"),
    ("path width", lambda: drawn().path("metal1", -140, [(0, 0), (100, 0)]), "path width = -140 nm",
     "is not a positive width"),
    ("path points", lambda: drawn().path("metal1", 140, None), "path points = None", "two points or more"),
    ("path points", lambda: drawn().path("metal1", 140, [(0, 0)]), "path points = [(0, 0)]",
     "two points or more"),
    ("path point", lambda: drawn().path("metal1", 140, [(0, 0), (10,)]), "path point 1 = (10,)",
     "is not an (x, y) pair in nm"),
    ("path point", lambda: drawn().path("metal1", 140, [(0, 0), "ab"]), "path point 1 = 'ab'",
     "is not an (x, y) pair in nm"),
    ("path point", lambda: drawn().path("metal1", 140, [(0, 0), (10.0, 0)]), "path point 1 x = 10.0", NOT_NM),
    ("path point", lambda: drawn().path("metal1", 140, [(0, 0), (0, 3)]), "path point 1 y = 3 nm", OFF_GRID),
    ("label text", lambda: drawn().label("", "metal1", 0, 0, 10, 10), "label text = ''", NOT_NET),
    ("label text", lambda: drawn().label(None, "metal1", 0, 0, 10, 10), "label text = None", NOT_NET),
    ("label text", lambda: drawn().label(5, "metal1", 0, 0, 10, 10), "label text = 5", NOT_NET),
    ("label text", lambda: drawn().label("V DD", "metal1", 0, 0, 10, 10), "label text = 'V DD'", NOT_NET),
    ("label text", lambda: drawn().label("A$", "metal1", 0, 0, 10, 10), "label text = 'A$'", NOT_NET),
    ("label layer", lambda: drawn().label("A", "poly", 0, 0, 10, 10), "label layer = 'poly'",
     "the layers labels go on"),
    ("label layer", lambda: drawn().label("A", ["m1"], 0, 0, 10, 10), "label layer = ['m1']",
     "the layers labels go on"),
    ("label x0", lambda: drawn().label("A", "metal1", "0", 0, 10, 10), "label x0 = '0'", NOT_NM),
    ("label y1", lambda: drawn().label("A", "metal1", 0, 0, 10, NAN), "label y1 = nan", NOT_NM),
    ("label x1", lambda: drawn().label("A", "metal1", 0, 0, 12, 10), "label x1 = 12 nm", OFF_GRID),
    ("label x1", lambda: drawn().label("A", "metal1", 10, 0, 0, 10), "label A runs backwards",
     "x0, y0, x1, y1 = 10, 0, 0, 10"),
    ("label port", lambda: drawn().label("A", "metal1", 0, 0, 10, 10, port=-1), "port = -1",
     "port index, 0 or more"),
    ("label port", lambda: drawn().label("A", "metal1", 0, 0, 10, 10, port="0"), "port = '0'",
     "port index, 0 or more"),
    ("label port", lambda: drawn().label("A", "metal1", 0, 0, 10, 10, port=True), "port = True",
     "port index, 0 or more"),
    ("label port", lambda: drawn().label("A", "metal1", 0, 0, 10, 10, port=1.5), "port = 1.5",
     "port index, 0 or more"),
    ("use cell", lambda: drawn().use(None, 0, 0), "cell = None", "is not a Cell"),
    ("use cell", lambda: drawn().use("child", 0, 0), "cell = 'child'", "is not a Cell"),
    ("use cell", lambda: drawn().use(stack(), 0, 0), "cell = StackedPair nip_stack_n_w10_l6p5_lc1",
     "is not a Cell"),
    ("use x", lambda: drawn().use(child(), "0", 0), "use x = '0'", NOT_NM),
    ("use x", lambda: drawn().use(child(), 10.0, 0), "use x = 10.0", NOT_NM),
    ("use y", lambda: drawn().use(child(), 0, NAN), "use y = nan", NOT_NM),
    ("use y", lambda: drawn().use(child(), 0, 3), "use y = 3 nm", OFF_GRID),
    ("use orient", lambda: drawn().use(child(), 0, 0, orient=["N"]), "orientation ['N']", "is not one of"),
    ("use orient", lambda: drawn().use(child(), 0, 0, orient="X"), "orientation 'X'", "is not one of"),
    ("use orient", lambda: drawn().use(child(), 0, 0, orient=None), "orientation None", "is not one of"),
    ("use name", lambda: drawn().use(child(), 0, 0, name="x 1"), "use name = 'x 1'",
     "is not None or an instance name"),
    ("use name", lambda: drawn().use(child(), 0, 0, name=5), "use name = 5",
     "is not None or an instance name"),
]


@pytest.mark.parametrize("param,call,named,rule", CELL,
                         ids=[f"{p}-{i}" for i, (p, *_) in enumerate(CELL)])
def test_cell_refuses(param, call, named, rule):
    refused(call, named, rule)


def test_a_refused_shape_leaves_the_cell_as_it_was():
    cell = drawn()
    before = cell.tcl()
    refused(lambda: cell.box("metal1", 0, 0, NAN, 10), "box x1 = nan")
    refused(lambda: cell.path("metal1", 140, [(0, 0), (100, 0), (100, 3)]), "path point 2 y = 3 nm")
    refused(lambda: cell.label("A", "metal1", 0, 0, 10, 10, port=-1), "port = -1")
    refused(lambda: cell.use(child(), 0, 0, orient="X"), "orientation 'X'")
    assert cell.tcl() == before


def test_coordinates_up_to_the_gds_limit_are_taken():
    box = drawn().box("metal1", -2147483645, 0, 2147483645, 10)
    assert (box.x0, box.x1) == (-2147483645, 2147483645)


def test_two_nets_on_one_port_index_are_refused():
    cell = drawn()
    cell.label("A", "metal1", 0, 0, 10, 10, port=0)
    cell.label("A", "metal1", 20, 20, 30, 30, port=0)
    refused(lambda: cell.label("B", "metal1", 40, 40, 50, 50, port=0),
            "port = 0 of label B is already port 0 of label A", "each port index names one net")


# ---- the least ring box ----------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("width", [0.29, 0.5])
def test_least_ring_box_is_taken_and_one_step_under_is_refused(kind, width):
    for box in [(0, 0, 270, 270), (0, 0, 270, 2000), (0, 0, 2000, 270)]:
        assert GuardRing(kind, box, width=width).box == box
    for box in [(0, 0, 265, 270), (0, 0, 270, 265)]:
        refused(lambda: GuardRing(kind, box, width=width), f"box = {box}", "difftap.3")


@pytest.mark.parametrize("raised", ["li.3", "m1.2", "licon.2", "ct.2"])
def test_least_ring_box_follows_whichever_rule_needs_most(monkeypatch, raised):
    # a pitch clear of the raised licon.2, and a contact gap that allows it
    monkeypatch.setitem(rules.RULES, raised, 2000)
    monkeypatch.setattr(guard_ring, "CONTACT_GAP", 10_000)
    ring = GuardRing("p", (0, 0, 5000, 5000), pitch=3)
    side, name = ring.least_side()
    assert name == raised and side > rules.RULES["difftap.3"]
    refused(lambda: GuardRing("p", (0, 0, side - 5, side), pitch=3), f"{raised} (")
    GuardRing("p", (0, 0, side, side), pitch=3)

    monkeypatch.setitem(rules.RULES, "difftap.3", side + 5)
    assert ring.least_side() == (side + 5, "difftap.3")
    refused(lambda: GuardRing("p", (0, 0, side, side), pitch=3), "difftap.3 (tap to tap", raised)


@pytest.mark.parametrize("shape", [(0, 0, 150, 150), (0, 0, 2000, 150), (0, 0, 150, 2000)])
def test_ring_around_a_small_cell_grows_to_the_least_box(shape):
    cell = Cell("small")
    cell.box("poly", *shape)
    x0, y0, x1, y1 = GuardRing.around(cell, "p").box
    assert min(x1 - x0, y1 - y0) == 270
    assert x0 <= shape[0] - rules.rule("poly.5") and x1 >= shape[2] + rules.rule("poly.5")
    assert y0 <= shape[1] - rules.rule("poly.5") and y1 >= shape[3] + rules.rule("poly.5")


# ---- taken inputs and mended messages --------------------------------------------------------
@pytest.mark.parametrize("primitive,kind", [(stack(), "p"), (Device("p", 5, 1), "n"),
                                            (ResArray(0.35, 10, "D AA D"), "p")],
                         ids=["StackedPair", "Device", "ResArray"])
def test_ring_around_a_primitive_equals_the_ring_around_its_cell(primitive, kind):
    by_primitive = GuardRing.around(primitive, kind)
    by_cell = GuardRing.around(primitive.cell(), kind)
    assert (by_primitive.box, by_primitive.name) == (by_cell.box, by_cell.name)


def test_rail_that_is_no_port_of_its_own_is_taken():
    array = ResArray(0.35, 10, "D AAAA D", series=2, rail="A_1")
    assert array.ports[-1] == "A_1" and array.ports.count("A_1") == 1


class Tagged(float):
    """A float that prints as a call, as numpy's float64 does."""

    def __repr__(self):
        return f"Tagged({float(self)!r})"


def test_float_subclass_that_prints_otherwise_is_taken():
    assert rules.um_to_nm(Tagged(0.35), "w") == 350
    assert StackedPair("n", Tagged(10.0), 6.5, 1).w == 10000


def test_size_over_the_float_grid_reads_as_its_decimal():
    assert rules.um_to_nm(1e30, "w") == 10 ** 33
    assert um_text(10 ** 33) == "1" + "0" * 30
    assert um_text(-1500) == "-1.5" and um_text(6500) == "6.5"
