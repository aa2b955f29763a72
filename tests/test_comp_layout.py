import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LISTING = ROOT / "build" / "tanphi_comp.placement"
CASES = Path(__file__).parent / "cases"

ROLES = ("input", "dummy", "tail", "latch", "load", "reset", "nand")

# The listing gives positions to 1 nm, and every pair is drawn exactly, so this only covers the rounding.
TOLERANCE_UM = 0.002

# n side and p side of every pair that must be mirror images about the clock axis
MIRRORED = (("XMLATN", "XMLATP"), ("XMLOADN", "XMLOADP"), ("XMRSTON", "XMRSTOP"), ("XMRSTMN", "XMRSTMP"),
            ("XMQPS", "XMQBPS"), ("XMQPF", "XMQBPF"), ("XMQNS", "XMQBNS"), ("XMQNF", "XMQBNF"))


def read_placement(path):
    """Drawn devices and fingers as (device, role, x, y), from the listing that layout/tanphi_comp.tcl writes."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run make layout")
    devices = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 4 or words[1] not in ROLES:
            raise ValueError(f"{path}:{number}: not a placement line: {line!r}")
        try:
            x, y = float(words[2]), float(words[3])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a placement line: {line!r}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise ValueError(f"{path}:{number}: not a placement line: {line!r}")
        devices.append((words[0], words[1], x, y))
    if not any(role == "input" for _, role, _, _ in devices):
        raise ValueError(f"{path}: no input fingers")
    return devices


def centroid(devices, name):
    points = [(x, y) for device, _, x, y in devices if device == name]
    if not points:
        raise ValueError(f"no device {name} in the listing")
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def clock_axis(devices):
    tails = [x for _, role, x, _ in devices if role == "tail"]
    if len(tails) != 1:
        raise ValueError(f"{len(tails)} tail devices in the listing, not one")
    return tails[0]


def mirror_error(devices, n_side, p_side, axis):
    """Distance of the p-side device from the mirror image of the n-side one about x = axis."""
    xn, yn = centroid(devices, n_side)
    xp, yp = centroid(devices, p_side)
    return math.hypot((xn - axis) + (xp - axis), yn - yp)


def worst_mirror(devices, pairs, axis):
    errors = {pair: mirror_error(devices, *pair, axis) for pair in pairs}
    pair = max(errors, key=errors.get)
    return pair, errors[pair]


# ---- the comparator as placed ----------------------------------------------------------------------------

def test_input_pair_has_four_fingers_each_and_a_dummy_at_each_end_of_each_row():
    devices = read_placement(LISTING)
    assert sum(device == "XMINP" for device, *_ in devices) == 4
    assert sum(device == "XMINN" for device, *_ in devices) == 4
    rows = {}
    for device, role, x, y in devices:
        if role in ("input", "dummy"):
            rows.setdefault(y, []).append((x, role))
    assert len(rows) == 2
    for fingers in rows.values():
        fingers.sort()
        assert fingers[0][1] == "dummy" and fingers[-1][1] == "dummy"
        assert [role for _, role in fingers[1:-1]] == ["input"] * 4


def test_input_centroids_coincide_on_the_clock_axis():
    devices = read_placement(LISTING)
    xp, yp = centroid(devices, "XMINP")
    xn, yn = centroid(devices, "XMINN")
    assert math.hypot(xp - xn, yp - yn) <= TOLERANCE_UM
    assert abs(xp - clock_axis(devices)) <= TOLERANCE_UM


def test_latch_load_reset_and_nand_pairs_mirror_about_the_clock_axis():
    devices = read_placement(LISTING)
    axis = clock_axis(devices)
    pair, error = worst_mirror(devices, MIRRORED, axis)
    assert error <= TOLERANCE_UM, f"{pair[1]} is {error:.3f} um from the mirror image of {pair[0]}"
    for n_side, p_side in MIRRORED:
        assert centroid(devices, n_side)[0] < axis < centroid(devices, p_side)[0]


# ---- known answers and bad input -------------------------------------------------------------------------

def test_known_centroids_and_mirror_errors():
    devices = read_placement(CASES / "comp_placement.txt")
    assert centroid(devices, "XMINP") == pytest.approx((2.0, 1.0))
    assert centroid(devices, "XMINN") == pytest.approx((2.5, 1.0))
    axis = clock_axis(devices)
    assert axis == pytest.approx(2.0)
    assert mirror_error(devices, "XMLATN", "XMLATP", axis) == pytest.approx(0.0, abs=1e-9)
    assert mirror_error(devices, "XMLOADN", "XMLOADP", axis) == pytest.approx(math.hypot(0.2, 0.1))
    assert mirror_error(devices, "XMRSTMN", "XMRSTMP", axis) == pytest.approx(0.3)


def test_worst_mirror_picks_the_largest_in_either_order():
    devices = read_placement(CASES / "comp_placement.txt")
    pairs = [("XMLOADN", "XMLOADP"), ("XMRSTMN", "XMRSTMP"), ("XMLATN", "XMLATP")]
    assert worst_mirror(devices, pairs, 2.0)[0] == ("XMRSTMN", "XMRSTMP")
    assert worst_mirror(devices, pairs[::-1], 2.0)[0] == ("XMRSTMN", "XMRSTMP")


def test_missing_listing_names_make_layout(tmp_path):
    with pytest.raises(FileNotFoundError, match="make layout"):
        read_placement(tmp_path / "tanphi_comp.placement")


def test_garbled_listing_fails():
    with pytest.raises(ValueError):
        read_placement(CASES / "comp_placement_garbled.txt")


def test_listing_without_input_fingers_fails(tmp_path):
    listing = tmp_path / "tanphi_comp.placement"
    listing.write_text("# device role x_um y_um\nXMTAIL tail 0.000 10.200\n")
    with pytest.raises(ValueError):
        read_placement(listing)


def test_unknown_device_fails():
    devices = read_placement(CASES / "comp_placement.txt")
    with pytest.raises(ValueError):
        centroid(devices, "XMLATQ")
