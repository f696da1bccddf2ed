import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
import bands

# the pads' bands at an edge, as the kit's IOPadIn has them
PAD = {
    "NWell": [(5.38, 61.62)], "Activ": [(6.0, 61.0), (65.0, 140.17)], "pSD": [(64.82, 140.35)],
    "Metal1": [(6.0, 61.0), (65.0, 140.17)], "Cont": [],
}


def contacts(start, stop, pitch=0.36):
    found = []
    y = start + 0.28
    while y + 0.16 <= stop:
        found.append((round(y, 3), round(y + 0.16, 3)))
        y += pitch
    return found


def edge(**changes):
    found = {layer: list(spans) for layer, spans in PAD.items()}
    found["Cont"] = contacts(6.0, 61.0) + contacts(65.0, 140.17)
    found.update(changes)
    return found


def test_matching_edge_passes():
    assert bands.compare(edge(), PAD, "left", "pad") == []


def test_contact_gap_just_under_the_limit_passes():
    spans = contacts(6.0, 61.0) + [(65.0 + 0.99, 65.0 + 1.15)] + contacts(66.0, 140.17)
    # the first contact 0.99 um above the diffusion's edge
    assert bands.compare(edge(Cont=spans), PAD, "left", "pad") == []


def test_contact_gap_just_over_the_limit_fails():
    spans = contacts(6.0, 61.0) + [(65.0 + 1.02, 65.0 + 1.18)] + contacts(66.2, 140.17)
    misses = bands.compare(edge(Cont=spans), PAD, "left", "pad")
    assert len(misses) == 1 and "contacts leave 1.02 um" in misses[0]


@pytest.mark.parametrize("where", ["start", "end"])
def test_widest_gap_is_found_wherever_it_lies(where):
    spans = contacts(65.0, 140.17)
    if where == "start":
        spans = [span for span in spans if span[0] > 70.0]
    else:
        spans = [span for span in spans if span[1] < 135.0]
    misses = bands.compare(edge(Cont=contacts(6.0, 61.0) + spans), PAD, "right", "pad")
    assert len(misses) == 1 and "ptap band" in misses[0] and "bare" in misses[0]


def test_band_just_short_of_the_pads_fails():
    misses = bands.compare(edge(Activ=[(6.0, 61.0), (65.0, 140.16)]), PAD, "left", "pad")
    assert misses == ["left edge, ptap band 64.82 to 140.35: Activ does not cover pad's 65 to 140.17"]


def test_band_within_tolerance_passes():
    assert bands.compare(edge(Activ=[(6.0, 61.0), (65.0, 140.166)]), PAD, "left", "pad") == []


def test_band_past_the_pads_fails():
    misses = bands.compare(edge(Metal1=[(6.0, 61.0), (65.0, 140.4)]), PAD, "left", "pad")
    assert misses == ["left edge, ptap band 64.82 to 140.35: Metal1 65 to 140.4 reaches past pad's band"]


def test_split_band_is_one_band_up_to_the_gap():
    split = dict(PAD, pSD=[(64.82, 89.74), (90.38, 114.8), (115.44, 140.35)])
    assert [band[0] for band in bands.bands(split)] == ["ntap", "ptap"]
    apart = dict(PAD, pSD=[(64.82, 89.74), (90.75, 140.35)])
    assert [band[0] for band in bands.bands(apart)] == ["ntap", "ptap", "ptap"]


def test_reference_without_a_band_fails():
    with pytest.raises(bands.BandError):
        bands.bands(dict(PAD, pSD=[]))


def test_each_band_on_its_own_net():
    found = [("", "ntap", 5.38, 61.62, "VDDH"), ("", "ptap", 64.82, 140.35, "IOVSS")]
    assert bands.net_misses(found) == []


@pytest.mark.parametrize("wrong", [0, 1])
def test_a_band_on_another_net_fails_whichever_it_is(wrong):
    found = [("", "ntap", 5.38, 61.62, "VDDH"), ("", "ptap", 64.82, 140.35, "IOVSS")]
    where, kind, low, high, name = found[wrong]
    found[wrong] = (where, kind, low, high, "VSS")
    misses = bands.net_misses(found)
    assert len(misses) == 1 and kind in misses[0] and "is on VSS" in misses[0]
