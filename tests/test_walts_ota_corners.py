import json

import pytest

from walts import WaltsError, bgr_ota, ota_corners
from walts.ota_corners import Comparison

POINT = {"corner": "tt_1v8", "temp_c": 27.0, "input_v": 0.49, "gain_db": 83.3,
         "ugf_hz": 8.7e5, "phase_margin_deg": 87.6}


def write(tmp_path, content):
    path = tmp_path / "bgr_ota.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_predictions_are_read(tmp_path):
    other = dict(POINT, input_v=0.84, gain_db=82.1)
    found = bgr_ota.read_points(write(tmp_path, {"points": [POINT, other]}))
    assert found[("tt_1v8", 27.0, 0.84)]["gain_db"] == 82.1
    assert found[("tt_1v8", 27.0, 0.49)]["phase_margin_deg"] == 87.6


@pytest.mark.parametrize("content, words", [
    (None, "no bgr_ota figures"),
    ('{"points": [', r"bgr_ota.json:1: garbled"),
    ({"typical": []}, "no per-point figures"),
    ({"points": [dict(POINT, gain_db="high")]}, "point 1 holds a figure that is no number"),
    ({"points": [dict(POINT, gain_db=float("nan"))]}, "point 1 holds a figure that is no number"),
    ({"points": [{key: value for key, value in POINT.items() if key != "ugf_hz"}]},
     "point 1 is garbled"),
    ({"points": [POINT, POINT]}, "point 2 repeats tt_1v8, 27 C, 0.49 V"),
    ({"points": "none"}, "point 1 is garbled"),
], ids=["missing", "garbled", "old_file", "text", "nan", "short", "repeated", "not_a_list"])
def test_bad_predictions_fail(tmp_path, content, words):
    path = tmp_path / "bgr_ota.json" if content is None else write(tmp_path, content)
    with pytest.raises(WaltsError, match=words):
        bgr_ota.read_points(path)


def comparison(gain_difference, margin_difference, corner="tt_1v8"):
    predicted = {"gain_db": 80.0 + gain_difference, "phase_margin_deg": 80.0 + margin_difference,
                 "ugf_hz": 1e6}
    simulated = {"gain_db": 80.0, "phase_margin_deg": 80.0, "ugf_hz": 1e6}
    return Comparison(corner, 27.0, 0.49, predicted, simulated)


@pytest.mark.parametrize("gain, margin, misses", [
    (1.49, 2.99, []),
    (-1.49, -2.99, []),
    (1.51, 0.0, ["gain +1.51 dB"]),
    (-1.51, 0.0, ["gain -1.51 dB"]),
    (0.0, 3.01, ["margin +3.01 deg"]),
    (0.0, -3.01, ["margin -3.01 deg"]),
])
def test_aims_just_inside_and_just_past(gain, margin, misses):
    assert comparison(gain, margin).misses == misses


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_takes_the_largest_difference_of_either_sign(reverse):
    items = [comparison(0.5, -2.0, "tt_1v8"), comparison(-0.9, 1.0, "ss_1v7"),
             comparison(0.2, 0.1, "ff_1v9")]
    if reverse:
        items.reverse()
    assert ota_corners.worst(items, "gain_db").corner == "ss_1v7"
    assert ota_corners.worst(items, "phase_margin_deg").corner == "tt_1v8"


def test_bench_point_without_a_prediction_fails():
    runs = [(("ff_1v9", 125.0), {0.49: {"gain_db": 80.0, "phase_margin_deg": 80.0,
                                         "ugf_hz": 1e6}})]
    with pytest.raises(WaltsError, match="no prediction at ff_1v9, 125 C, 0.49 V in"):
        ota_corners.compare({}, runs)


BENCH_OUTPUT = """input_level 0.49
dc_gain_db = 8.371e+01
ugf_hz = 8.44e+05
phase_margin_deg = 8.50e+01
input_level 0.84
dc_gain_db = 8.245e+01
ugf_hz = 9.27e+05
phase_margin_deg = 8.24e+01
"""


def test_bench_figures_follow_the_input_levels():
    found = ota_corners.bench_figures(BENCH_OUTPUT, "case.out")
    assert found[0.49]["gain_db"] == 83.71 and found[0.84]["phase_margin_deg"] == 82.4


@pytest.mark.parametrize("spoil, words", [
    (lambda text: text.replace("dc_gain_db = 8.245e+01\n", ""), "1 dc_gain_db values for 2 input levels"),
    (lambda text: text.replace("8.24e+01", "high"), "phase_margin_deg = high is not a number"),
])
def test_bad_bench_output_fails(spoil, words):
    with pytest.raises(WaltsError, match=words):
        ota_corners.bench_figures(spoil(BENCH_OUTPUT), "case.out")


def test_report_lists_a_miss_with_its_figures():
    text = ota_corners.report([comparison(0.3, -3.5)])
    assert "| tt_1v8 | 27 | 0.49 | 80.30 | 80.00 | +0.30 | 76.50 | 80.00 | -3.50 | " \
           "miss: margin -3.50 deg |" in text
    assert "worst phase_margin_deg: -3.50 deg at tt_1v8, 27 C, 0.49 V in" in text
