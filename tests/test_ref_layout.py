import math
from collections import namedtuple
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LISTING = ROOT / "build" / "tanphi_ref.placement"
CASES = Path(__file__).parent / "cases"

# The listing gives positions to 1 nm, and the script places every matched group symmetrically about its
# block's centre, so the centroids agree to the listing's rounding.
CENTROID_TOLERANCE_UM = 0.01

ROLES = ("finger", "unit", "strip", "dummy")
MIRROR_GROUPS = {"P1": ("MP1A", "MP1B"), "P2": ("MP2A", "MP2B"), "PI": ("MPIA", "MPIB"), "PQ": ("MPQA", "MPQB")}

Entry = namedtuple("Entry", "block device role x y")


def read_placement(path):
    """Drawn units, fingers and strips from the listing that layout/tanphi_ref.tcl writes."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run make layout")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 5 or words[2] not in ROLES:
            raise ValueError(f"{path}:{number}: not a placement line: {line!r}")
        try:
            x, y = float(words[3]), float(words[4])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a placement line: {line!r}") from None
        entries.append(Entry(words[0], words[1], words[2], x, y))
    if not entries:
        raise ValueError(f"{path}: no placement lines")
    return entries


def centroid(entries, devices):
    points = [(entry.x, entry.y) for entry in entries if entry.device in devices]
    if not points:
        raise ValueError(f"no {' or '.join(devices)} in the listing")
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def block_centre(entries, block):
    """Centre of the box around every entry of a block, dummies included."""
    xs = [entry.x for entry in entries if entry.block == block]
    ys = [entry.y for entry in entries if entry.block == block]
    if not xs:
        raise ValueError(f"no block {block} in the listing")
    return ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)


def offset(point, origin):
    return math.hypot(point[0] - origin[0], point[1] - origin[1])


def worst(offsets):
    name = max(offsets, key=offsets.get)
    return name, offsets[name]


def pnp_offsets(entries):
    """Each Q2 unit's position from Q1, in units of the PNP step."""
    (q1,) = [entry for entry in entries if entry.device == "Q1"]
    others = [entry for entry in entries if entry.device == "Q2"]
    step = min(abs(value) for entry in others for value in (entry.x - q1.x, entry.y - q1.y) if abs(value) > 1e-6)
    return sorted((round((entry.x - q1.x) / step, 3), round((entry.y - q1.y) / step, 3)) for entry in others)


def count(entries, device, role=None):
    return sum(entry.device == device and role in (None, entry.role) for entry in entries)


# ---- the reference as placed -----------------------------------------------------------------------------

def test_listing_holds_every_device():
    entries = read_placement(LISTING)
    expected = {"MP1A": 20, "MP1B": 20, "MP2A": 20, "MP2B": 20, "MPIA": 8, "MPIB": 8, "MPQA": 8, "MPQB": 8,
                "MA": 8, "MB": 8, "MLA": 8, "MLB": 8, "MT": 3, "MTD": 1, "MKL": 8,
                "Q1": 1, "Q2": 8, "R0": 1, "R1A": 11, "R1B": 11}
    assert {device: count(entries, device) for device in expected} == expected


def test_q2_surrounds_q1():
    entries = read_placement(LISTING)
    neighbours = sorted((float(i), float(j)) for i in (-1, 0, 1) for j in (-1, 0, 1) if (i, j) != (0, 0))
    assert pnp_offsets(entries) == neighbours
    assert offset(centroid(entries, ("Q2",)), centroid(entries, ("Q1",))) <= CENTROID_TOLERANCE_UM


def test_r1a_and_r1b_share_a_centroid_with_r0_on_it():
    entries = read_placement(LISTING)
    r1a, r1b, r0 = (centroid(entries, (device,)) for device in ("R1A", "R1B", "R0"))
    assert offset(r1a, r1b) <= CENTROID_TOLERANCE_UM
    assert offset(r0, r1a) <= CENTROID_TOLERANCE_UM
    assert offset(r0, r1b) <= CENTROID_TOLERANCE_UM


def test_resistor_stack_ends_in_dummies():
    strips = sorted((entry for entry in read_placement(LISTING) if entry.block == "resistor"), key=lambda e: e.y)
    assert len(strips) == 25
    assert [strips[0].role, strips[-1].role] == ["dummy", "dummy"]
    assert all(strip.role == "strip" for strip in strips[1:-1])


def test_pair_shares_its_centre_and_ends_in_dummies():
    entries = read_placement(LISTING)
    centre = block_centre(entries, "pair")
    for device in ("MA", "MB"):
        assert offset(centroid(entries, (device,)), centre) <= CENTROID_TOLERANCE_UM, device
    fingers = [entry for entry in entries if entry.block == "pair" and entry.role == "finger"]
    for y in {entry.y for entry in fingers}:
        row = [entry.x for entry in fingers if entry.y == y]
        dummies = [entry.x for entry in entries if entry.block == "pair" and entry.role == "dummy" and entry.y == y]
        assert len(dummies) == 2 and min(dummies) < min(row) and max(dummies) > max(row)


def test_load_mirror_is_matched():
    entries = read_placement(LISTING)
    assert offset(centroid(entries, ("MLA",)), centroid(entries, ("MLB",))) <= CENTROID_TOLERANCE_UM


def test_mirror_groups_share_the_centre():
    entries = read_placement(LISTING)
    centre = block_centre(entries, "mirror")
    offsets = {group: offset(centroid(entries, devices), centre) for group, devices in MIRROR_GROUPS.items()}
    name, value = worst(offsets)
    assert value <= CENTROID_TOLERANCE_UM, f"{name} is {value:.3f} um from the mirror's centre"


def test_mirror_is_ringed_by_dummies():
    mirror = [entry for entry in read_placement(LISTING) if entry.block == "mirror"]
    xs = [entry.x for entry in mirror]
    ys = [entry.y for entry in mirror]
    edge = [entry for entry in mirror if entry.x in (min(xs), max(xs)) or entry.y in (min(ys), max(ys))]
    assert edge and all(entry.role == "dummy" for entry in edge)


# ---- known answers and bad input -------------------------------------------------------------------------

def test_hand_written_listing_gives_its_known_centroids():
    entries = read_placement(CASES / "ref_placement.txt")
    q1, q2 = centroid(entries, ("Q1",)), centroid(entries, ("Q2",))
    assert (q2[0] - q1[0], q2[1] - q1[1]) == pytest.approx((0.25, 0.0), abs=1e-9)
    assert (2.0, 1.0) in pnp_offsets(entries) and (1.0, 1.0) not in pnp_offsets(entries)
    assert centroid(entries, ("R1A",)) == pytest.approx((0.0, 1.5))
    assert centroid(entries, ("R1B",)) == pytest.approx((0.0, 1.5))
    assert centroid(entries, ("R0",)) == pytest.approx((0.0, 1.5))
    centre = block_centre(entries, "mirror")
    assert centre == pytest.approx((2.0, 10.0))
    assert centroid(entries, MIRROR_GROUPS["P1"]) == pytest.approx((2.0, 10.0))
    assert centroid(entries, MIRROR_GROUPS["P2"]) == pytest.approx((1.5, 10.0))
    offsets = {group: offset(centroid(entries, MIRROR_GROUPS[group]), centre) for group in ("P1", "P2")}
    assert worst(offsets) == ("P2", pytest.approx(0.5))


def test_worst_picks_the_largest_in_either_order():
    assert worst({"P1": 0.1, "P2": 0.4}) == ("P2", 0.4)
    assert worst({"P2": 0.4, "P1": 0.1}) == ("P2", 0.4)


def test_missing_listing_names_make_layout(tmp_path):
    with pytest.raises(FileNotFoundError, match="make layout"):
        read_placement(tmp_path / "tanphi_ref.placement")


def test_garbled_listing_fails():
    with pytest.raises(ValueError):
        read_placement(CASES / "ref_placement_garbled.txt")


def test_empty_listing_fails(tmp_path):
    empty = tmp_path / "tanphi_ref.placement"
    empty.write_text("# block device role x_um y_um\n")
    with pytest.raises(ValueError):
        read_placement(empty)


def test_absent_device_fails():
    with pytest.raises(ValueError):
        centroid(read_placement(CASES / "ref_placement.txt"), ("MA",))
