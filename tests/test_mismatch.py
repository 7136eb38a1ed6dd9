import pytest

from nisqal import mismatch

# four merged MIM units draw the mismatch of one unit, twice the split sigma;
# an eight-finger nfet, sqrt(8) times
BARE_RATIO = {"nfet": 8 ** 0.5, "mim": 2.0}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return {kind: mismatch.measure(kind, tmp_path_factory.mktemp(kind)) for kind in mismatch.DEVICES}


@pytest.mark.parametrize("kind", ["nfet", "mim"])
def test_merged_device_draws_the_split_mismatch(kind, measured):
    figures = measured[kind]
    assert mismatch.within(figures["merged over split"]), figures
    assert figures["bare over split"] == pytest.approx(BARE_RATIO[kind], rel=0.25), figures


def test_split_mim_sigma_by_hand(measured):
    # the combined library's coefficient, 0.47 % over the side grown by its 0.15 um edge term
    unit = 0.0047 / (5.0 + 0.15)
    assert measured["mim"]["split"] == pytest.approx(unit / 2, rel=0.2)


@pytest.mark.parametrize("ratio, inside", [(0.79, False), (0.81, True), (1.24, True), (1.26, False)])
def test_ratio_bounds(ratio, inside):
    assert mismatch.within(ratio) is inside


def test_relative_sigma_by_hand():
    assert mismatch.relative_sigma([1.0, 2.0, 3.0]) == pytest.approx(0.5)
    with pytest.raises(mismatch.MismatchError):
        mismatch.relative_sigma([1.0])


def output(draws=3, change=None):
    lines = [f"{group}{k} = {1e-5 * (1 + 0.01 * k):e}" for k in range(draws) for group in mismatch.GROUPS]
    if change:
        lines = change(lines)
    return "\n".join(["Circuit: merged and split nfet mismatch", *lines, ""])


def test_output_parses():
    found = mismatch.values(output(), 3)
    assert found["split"] == pytest.approx([1e-5, 1.01e-5, 1.02e-5])


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "2 of 3 split"),
    (lambda lines: [line.replace("bare1 = 1.010000e-05", "bare1 = -1.010000e-05") for line in lines], "positive"),
    (lambda lines: [line.replace("merged2 = 1.020000e-05", "merged2 = nan") for line in lines], "2 of 3 merged"),
    (lambda lines: lines + ["Error: no such vector merged9"], "reported"),
])
def test_bad_output_fails(change, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.values(output(change=change), 3)


def test_deck_writes_the_kit_multiplier():
    text = mismatch.deck(mismatch.DEVICES["mim"], 2, seed=7)
    assert ".options seed=7" in text.splitlines()
    assert "xmerged1 merged1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 mult=4 mf=4" in text
    assert "xbare1 bare1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4\n" in text
    assert text.count("xsplit1_") == 4
