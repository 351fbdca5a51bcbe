import copy
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from simbiasarray.predict import (
    CORNERS,
    CTAT_LIMITS_PCT,
    LIMITS_PCT,
    NOISE_FIGURE,
    PRINTED,
    SAMPLES,
    SIGMA_LIMIT_PCT,
    TRIM_FIGURES,
    TRIM_LIMIT_PCT,
    PredictInputError,
    compare,
    compare_ctat,
    compare_ratios,
    compare_noise,
    compare_trim,
    corner_calls,
    ctat_calls,
    ctat_codes,
    ctat_point,
    follower_units,
    noise_call,
    predicted_ctat,
    read_ctat,
    read_noise,
    read_printed,
    read_ratio_samples,
    read_samples,
    read_trim,
    read_values,
    ratio_sigma_pct,
    render,
    sigma_pct,
    supply_at,
    worst_corners,
)

REPOSITORY = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).resolve().parent / "fixtures"
CASES = Path(__file__).resolve().parent / "cases"
CORE = ("iref_ua", "noise_pct")
BASE = json.loads((CASES / "predict_core.json").read_text())
CTAT = json.loads((CASES / "predict_ctat.json").read_text())  # sizing of the pnp loop and its ctat_op runs


@pytest.fixture
def predicted():
    return copy.deepcopy(BASE["predictions"])


@pytest.fixture
def simulated():
    return copy.deepcopy(BASE["simulated"])


@pytest.fixture
def corners():
    return copy.deepcopy(BASE["corners"])


@pytest.fixture
def matching():
    return copy.deepcopy(BASE["matching"])


@pytest.fixture
def ctat_corners():
    return copy.deepcopy(CTAT["corners"])


@pytest.fixture
def ctat_simulated():
    return copy.deepcopy(CTAT["simulated"])


def judge(predicted, simulated):
    return compare(predicted, simulated, "sizing.json", "runs")


def judge_trim(corners, simulated):
    return compare_trim(corners, simulated, "sizing.json", "runs")


def judge_ratios(matching, simulated):
    return compare_ratios({"matching": matching}, simulated, "sizing.json", "runs")


def judge_noise(corners, simulated):
    return compare_noise(corners, simulated, "sizing.json", "runs")


def judge_ctat(corners, simulated):
    return compare_ctat(predicted_ctat(corners, "sizing.json"), simulated, "runs")


def only(comparisons, corner, figure):
    [found] = [one for one in comparisons if one.corner == corner and one.figure == figure]
    return found


# COMPARISON

def test_base_case_passes(predicted, simulated):
    comparisons = judge(predicted, simulated)
    assert len(comparisons) == len(CORNERS) * len(LIMITS_PCT) + 1
    assert all(one.passed for one in comparisons)
    assert only(comparisons, "tt", "iref_ua").error_pct == pytest.approx(2.0)


@pytest.mark.parametrize("figure", list(LIMITS_PCT))
@pytest.mark.parametrize(("offset", "passed"), [(0.01, False), (-0.01, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_corner_figure_just_past_its_limit(predicted, simulated, figure, offset, passed, sign):
    limit = LIMITS_PCT[figure]
    simulated["core"]["ss"][figure] = 100.0
    predicted["core"]["ss"][figure] = 100.0 + sign * (limit + offset)
    comparison = only(judge(predicted, simulated), "ss", figure)
    assert comparison.error_pct == pytest.approx(limit + offset)
    assert comparison.passed is passed


@pytest.mark.parametrize(("error", "passed"), [(35.01, False), (34.99, True)])
def test_sigma_just_past_its_limit(predicted, simulated, error, passed):
    simulated["core_sigma_pct"] = 2.0
    predicted["core_sigma_pct"] = 2.0 * (1 + error / 100)
    comparison = only(judge(predicted, simulated), "tt", "core_sigma_pct")
    assert comparison.limit_pct == 35
    assert comparison.passed is passed


def test_sigma_off_by_two_fails(predicted, simulated):
    predicted["core_sigma_pct"] = 2 * simulated["core_sigma_pct"]
    assert not only(judge(predicted, simulated), "tt", "core_sigma_pct").passed


@pytest.mark.parametrize(("first", "second", "worst"), [("ss", "ff_rhigh", "ss"), ("ff_rhigh", "ss", "ff_rhigh")])
def test_worst_corner_in_both_orders(predicted, simulated, first, second, worst):
    predicted["core"][first]["noise_pct"] = simulated["core"][first]["noise_pct"] * 1.15
    predicted["core"][second]["noise_pct"] = simulated["core"][second]["noise_pct"] * 1.12
    comparisons = judge(predicted, simulated)
    assert worst_corners(comparisons)["noise_pct"].corner == worst
    assert f"| noise_pct | {worst} | 15.00 | 20 | pass |" in render(comparisons, ("sizing.json", "runs"))


def test_failure_is_reported(predicted, simulated):
    predicted["core"]["sf"]["vstar_m2_v"] = simulated["core"]["sf"]["vstar_m2_v"] * 2
    comparisons = judge(predicted, simulated)
    text = render(comparisons, ("sizing.json", "runs"))
    assert "| sf | vstar_m2_v | 0.25 | 0.125 | 100.00 | 20 | FAIL |" in text
    assert "| vstar_m2_v | sf | 100.00 | 20 | FAIL |" in text
    assert f"{len(comparisons) - 1} of {len(comparisons)} comparisons are within their limits." in text


@pytest.mark.parametrize("side", ["predicted", "simulated"])
def test_missing_corner_fails(predicted, simulated, side):
    del {"predicted": predicted, "simulated": simulated}[side]["core"]["ff_rhigh"]
    source = "sizing.json" if side == "predicted" else "runs"
    with pytest.raises(PredictInputError, match=rf"^{source}: core\.ff_rhigh is missing"):
        judge(predicted, simulated)


@pytest.mark.parametrize("side", ["predicted", "simulated"])
def test_missing_figure_fails(predicted, simulated, side):
    del {"predicted": predicted, "simulated": simulated}[side]["core"]["fs"]["vstar_mp_v"]
    with pytest.raises(PredictInputError, match=r"core\.fs\.vstar_mp_v is missing"):
        judge(predicted, simulated)


def test_missing_sigma_fails(predicted, simulated):
    del predicted["core_sigma_pct"]
    with pytest.raises(PredictInputError, match="sizing.json: core_sigma_pct is missing"):
        judge(predicted, simulated)


@pytest.mark.parametrize("value", ["4.85", None, True, math.nan, math.inf, [4.85]])
def test_garbled_value_fails(predicted, simulated, value):
    predicted["core"]["tt"]["iref_ua"] = value
    with pytest.raises(PredictInputError, match=r"sizing.json: core\.tt\.iref_ua = .* is not a finite number"):
        judge(predicted, simulated)


def test_zero_simulated_value_fails(predicted, simulated):
    simulated["core"]["tt"]["iref_ua"] = 0.0
    with pytest.raises(PredictInputError, match=r"runs: core\.tt\.iref_ua is 0"):
        judge(predicted, simulated)


# TRIM COMPARISON

def test_trim_base_case_passes(corners, simulated):
    comparisons = judge_trim(corners, simulated)
    assert len(comparisons) == len(CORNERS) * len(TRIM_FIGURES)
    assert all(one.passed and one.limit_pct == 1 for one in comparisons)
    assert only(comparisons, "tt", "iref_code15_ua").error_pct == pytest.approx((6.17551 - 6.1643) / 6.17551 * 100)
    assert only(comparisons, "fs", "iref_trimmed_ua").codes == (9, 8)


@pytest.mark.parametrize("figure", TRIM_FIGURES)
@pytest.mark.parametrize(("offset", "passed"), [(0.01, False), (-0.01, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_trim_figure_just_past_its_limit(corners, simulated, figure, offset, passed, sign):
    code = {"iref_code0_ua": 0, "iref_code15_ua": 15, "iref_trimmed_ua": 9}[figure]
    simulated["trim"]["ss"]["iref_ua"][code] = 5.0
    corners["ss"]["trim"]["iref_ua"][code] = 5.0 * (1 + sign * (TRIM_LIMIT_PCT + offset) / 100)
    comparison = only(judge_trim(corners, simulated), "ss", figure)
    assert comparison.error_pct == pytest.approx(TRIM_LIMIT_PCT + offset)
    assert comparison.passed is passed


def test_trimmed_current_is_taken_at_the_predicted_code(corners, simulated):
    simulated["trim"]["sf"]["code"] = 3
    simulated["trim"]["sf"]["iref_ua"][3] = 9.0
    corners["sf"]["trim"]["iref_ua"][3] = 1.0
    comparisons = judge_trim(corners, simulated)
    assert all(one.passed for one in comparisons)
    assert only(comparisons, "sf", "iref_trimmed_ua").simulated == 5.03718


def test_code_difference_is_reported_not_failed(corners, simulated):
    simulated["trim"]["ss"]["code"] = 10
    comparisons = judge_trim(corners, simulated)
    text = render(comparisons, ("sizing.json", "runs"))
    assert all(one.passed for one in comparisons)
    assert "| ss | 9 | 10 | 3.9436 | 3.9437 | 0.00 | 6.1643 | 6.1755 | 0.18 | 5.0329 | 5.0372 | 0.08 | pass |" in text
    assert "The simulated code differs from the predicted one at ss, fs." in text


def test_equal_codes_are_reported(corners, simulated):
    simulated["trim"]["fs"]["code"] = 9
    text = render(judge_trim(corners, simulated), ("sizing.json", "runs"))
    assert "The simulated code equals the predicted one at every corner." in text


def test_trim_failure_is_reported(predicted, simulated, corners):
    corners["ff"]["trim"]["iref_ua"][0] = 3.94367 * 0.98
    comparisons = judge(predicted, simulated) + judge_trim(corners, simulated)
    text = render(comparisons, ("sizing.json", "runs"))
    assert "| ff | 9 | 9 | 3.8648 | 3.9437 | 2.00 |" in text
    assert text.count("| FAIL |") == 2
    assert "| iref_code0_ua | ff | 2.00 | 1 | FAIL |" in text
    assert f"{len(comparisons) - 1} of {len(comparisons)} comparisons are within their limits." in text


@pytest.mark.parametrize(("first", "second", "worst"), [("ss", "ff_rhigh", "ss"), ("ff_rhigh", "ss", "ff_rhigh")])
def test_worst_trim_corner_in_both_orders(corners, simulated, first, second, worst):
    corners[first]["trim"]["iref_ua"][15] = 6.17551 * 1.008
    corners[second]["trim"]["iref_ua"][15] = 6.17551 * 1.006
    assert worst_corners(judge_trim(corners, simulated))["iref_code15_ua"].corner == worst


@pytest.mark.parametrize("remove", ["trim", "corner", "block"])
def test_sizing_without_trim_fails(corners, simulated, remove):
    if remove == "trim":
        del corners["ss_rlow"]["trim"]
    elif remove == "corner":
        del corners["ss_rlow"]
    else:
        corners = None
    corner = "ss_rlow" if remove != "block" else "tt"
    with pytest.raises(PredictInputError, match=rf"^sizing.json: corners\.{corner}\.trim is missing; .* run size again"):
        judge_trim(corners, simulated)


@pytest.mark.parametrize(
    ("key", "value", "message"),
    [
        ("iref_ua", [4.0] * 15, r"corners\.ff\.trim\.iref_ua must list IREF in uA at the 16 codes"),
        ("iref_ua", "4.0", r"corners\.ff\.trim\.iref_ua must list IREF in uA at the 16 codes"),
        ("iref_ua", [4.0] * 15 + ["6.2"], r"corners\.ff\.trim\.iref_ua\[15\] = '6.2' is not a finite number"),
        ("iref_ua", [math.nan] + [4.0] * 15, r"corners\.ff\.trim\.iref_ua\[0\] = nan is not a finite number"),
        ("code", 16, r"corners\.ff\.code = 16 is not a trim code from 0 to 15"),
        ("code", 8.5, r"corners\.ff\.code = 8.5 is not a trim code from 0 to 15"),
        ("code", True, r"corners\.ff\.code = True is not a trim code"),
        ("code", None, r"corners\.ff\.code = None is not a trim code"),
    ],
)
def test_garbled_trim_prediction_fails(corners, simulated, key, value, message):
    (corners["ff"]["trim"] if key == "iref_ua" else corners["ff"])[key] = value
    with pytest.raises(PredictInputError, match=rf"^sizing.json: {message}"):
        judge_trim(corners, simulated)


def test_missing_trim_run_fails(corners, simulated):
    del simulated["trim"]["sf"]
    with pytest.raises(PredictInputError, match=r"^runs: trim\.sf is missing"):
        judge_trim(corners, simulated)


def test_zero_simulated_trim_fails(corners, simulated):
    simulated["trim"]["tt"]["iref_ua"][15] = 0.0
    with pytest.raises(PredictInputError, match=r"runs: trim\.tt\.iref_ua\[15\] is 0"):
        judge_trim(corners, simulated)


# NOISE COMPARISON

def test_noise_base_case_passes(corners, simulated):
    [comparison] = judge_noise(corners, simulated)
    assert (comparison.corner, comparison.figure, comparison.limit_pct) == ("tt", NOISE_FIGURE, 20)
    assert comparison.error_pct == pytest.approx((0.02328 - 0.0198181) / 0.0198181 * 100)
    assert comparison.passed


@pytest.mark.parametrize(("offset", "passed"), [(0.01, False), (-0.01, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_noise_just_past_its_limit(corners, simulated, offset, passed, sign):
    simulated[NOISE_FIGURE] = 0.02
    corners["tt"]["noise_pct"] = 0.02 * (1 + sign * (20 + offset) / 100)
    [comparison] = judge_noise(corners, simulated)
    assert comparison.error_pct == pytest.approx(20 + offset)
    assert comparison.passed is passed


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_noise_off_by_two_fails(corners, simulated, factor):
    corners["tt"]["noise_pct"] = simulated[NOISE_FIGURE] * factor
    assert not judge_noise(corners, simulated)[0].passed


def test_noise_failure_is_reported(corners, simulated):
    corners["tt"]["noise_pct"] = simulated[NOISE_FIGURE] * 2
    text = render(judge_noise(corners, simulated), ("sizing.json", "runs"))
    assert "| tt | block_noise_pct | 0.039636 | 0.019818 | 100.00 | 20 | FAIL |" in text
    assert "block_noise_pct is the noise bench's irms_pct on the kit netlist at tt and 27 C" in text


@pytest.mark.parametrize("value", ["0.02", None, math.nan])
def test_garbled_noise_prediction_fails(corners, simulated, value):
    corners["tt"]["noise_pct"] = value
    with pytest.raises(PredictInputError, match=r"^sizing.json: corners\.tt\.noise_pct = .* is not a finite number"):
        judge_noise(corners, simulated)


def test_missing_noise_prediction_fails(corners, simulated):
    del corners["tt"]["noise_pct"]
    with pytest.raises(PredictInputError, match=r"^sizing.json: corners\.tt\.noise_pct is missing; .* run size again"):
        judge_noise(corners, simulated)


def test_missing_noise_run_fails(corners, simulated):
    del simulated[NOISE_FIGURE]
    with pytest.raises(PredictInputError, match=r"^runs: block_noise_pct is missing"):
        judge_noise(corners, simulated)


def place_noise_log(runs: Path, name: str) -> None:
    log = runs / "noise_tt" / "spec" / "noise" / "tt_temp_27.0" / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text((CASES / name).read_text())


def test_noise_of_a_real_run(tmp_path):
    place_noise_log(tmp_path, "run_noise.txt")
    assert read_noise(tmp_path) == 0.0198180986


@pytest.mark.parametrize(("name", "message"), [
    ("run_noise_hot.txt", "command.log: the noise bench ran at 125 C, not at 27 C"),
    ("run_noise_no_irms.txt", "command.log: the bench printed irms_pct 0 times"),
])
def test_garbled_noise_log_fails(tmp_path, name, message):
    place_noise_log(tmp_path, name)
    with pytest.raises(PredictInputError, match=message):
        read_noise(tmp_path)


def test_missing_noise_log_fails(tmp_path):
    with pytest.raises(PredictInputError, match="command.log: run log not found"):
        read_noise(tmp_path)


def test_noise_call_runs_tt_at_27_c_in_its_own_folder(tmp_path):
    command, log = noise_call(tmp_path, "signoff/ref.toml")
    assert command[:4] == ["signoff", "sim", "signoff/ref.toml", "noise"]
    assert command[command.index("--corner") + 1] == "tt" and command[command.index("--at") + 1] == "temp=27"
    assert command[command.index("--out") + 1] == str(tmp_path / "noise_tt") and log == tmp_path / "noise_tt.log"
    assert "--schematic" in command and command[command.index("-j") + 1] == "1"


# CTAT LOOP COMPARISON

def test_ctat_base_case_passes(ctat_corners, ctat_simulated):
    comparisons = judge_ctat(ctat_corners, ctat_simulated)
    assert len(comparisons) == len(CORNERS) * len(CTAT_LIMITS_PCT)
    assert all(one.passed for one in comparisons)
    assert {figure: only(comparisons, "tt", figure).limit_pct for figure in CTAT_LIMITS_PCT} == {
        "ctat_ua": 10, "vx_v": 10, "vstar_m5_v": 20, "vstar_m6_v": 20}
    assert only(comparisons, "sf", "vstar_m5_v").error_pct == pytest.approx((0.1203 - 0.109367) / 0.109367 * 100)


@pytest.mark.parametrize("figure", list(CTAT_LIMITS_PCT))
@pytest.mark.parametrize(("offset", "passed"), [(0.01, False), (-0.01, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_ctat_figure_just_past_its_limit(ctat_corners, ctat_simulated, figure, offset, passed, sign):
    limit = CTAT_LIMITS_PCT[figure]
    ctat_simulated["ctat"]["fs"][figure] = 100.0
    ctat_corners["fs"][figure] = 100.0 + sign * (limit + offset)
    comparison = only(judge_ctat(ctat_corners, ctat_simulated), "fs", figure)
    assert comparison.error_pct == pytest.approx(limit + offset)
    assert comparison.passed is passed


@pytest.mark.parametrize("figure", list(CTAT_LIMITS_PCT))
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_ctat_prediction_off_by_two_fails(ctat_corners, ctat_simulated, figure, factor):
    ctat_corners["ss_rlow"][figure] = ctat_simulated["ctat"]["ss_rlow"][figure] * factor
    comparisons = judge_ctat(ctat_corners, ctat_simulated)
    assert not only(comparisons, "ss_rlow", figure).passed
    assert sum(not one.passed for one in comparisons) == 1


def test_ctat_x_and_y_swapped_fails(ctat_corners, ctat_simulated):
    run = ctat_simulated["ctat"]["sf"]
    run["vx_v"], run["vy_v"] = run["vy_v"], run["vx_v"]
    assert not only(judge_ctat(ctat_corners, ctat_simulated), "sf", "vx_v").passed


@pytest.mark.xfail(strict=True, reason="X and E sit within a millivolt of each other by design (X = Vbe), so no relative "
                                       "limit on vx_v tells them apart; a swap of the two is not caught")
def test_ctat_x_and_e_swapped_fails(ctat_corners, ctat_simulated):
    run = ctat_simulated["ctat"]["sf"]
    run["vx_v"], run["ve_v"] = run["ve_v"], run["vx_v"]
    assert not only(judge_ctat(ctat_corners, ctat_simulated), "sf", "vx_v").passed


@pytest.mark.parametrize(("first", "second", "worst"), [("ff", "sf", "ff"), ("sf", "ff", "sf")])
def test_worst_ctat_corner_in_both_orders(ctat_corners, ctat_simulated, first, second, worst):
    ctat_corners[first]["ctat_ua"] = ctat_simulated["ctat"][first]["ctat_ua"] * 1.08
    ctat_corners[second]["ctat_ua"] = ctat_simulated["ctat"][second]["ctat_ua"] * 1.06
    comparisons = judge_ctat(ctat_corners, ctat_simulated)
    assert worst_corners(comparisons)["ctat_ua"].corner == worst
    assert f"| ctat_ua | {worst} | 8.00 | 10 | pass |" in render(comparisons, ("sizing.json", "runs"))


def test_ctat_failure_is_reported(ctat_corners, ctat_simulated):
    ctat_corners["tt"]["ctat_ua"] = 1.2638 * 2
    comparisons = judge_ctat(ctat_corners, ctat_simulated)
    text = render(comparisons, ("sizing.json", "runs"))
    assert "| tt | ctat_ua | 2.5276 | 1.2638 | 100.00 | 10 | FAIL |" in text
    assert "| tt | vx_v | 0.6859 | 0.68593 | 0.00 | 10 | pass |" in text
    assert "| ctat_ua | tt | 100.00 | 10 | FAIL |" in text
    assert "ctat_ua, vx_v, vstar_m5_v, vstar_m6_v are the ctat_op bench's operating point" in text
    assert f"{len(comparisons) - 1} of {len(comparisons)} comparisons are within their limits." in text


@pytest.mark.parametrize("figure", list(CTAT_LIMITS_PCT))
def test_missing_ctat_prediction_fails(ctat_corners, ctat_simulated, figure):
    del ctat_corners["ff_rhigh"][figure]
    with pytest.raises(PredictInputError, match=rf"^sizing.json: corners\.ff_rhigh\.{figure} is missing; .* run size again"):
        judge_ctat(ctat_corners, ctat_simulated)


@pytest.mark.parametrize("corners", ["no corner", None])
def test_sizing_without_a_corner_fails(ctat_corners, ctat_simulated, corners):
    if corners:
        del ctat_corners["fs"]
    else:
        ctat_corners = None
    corner = "fs" if corners else "tt"
    with pytest.raises(PredictInputError, match=rf"^sizing.json: corners\.{corner} is missing; .* run size again"):
        judge_ctat(ctat_corners, ctat_simulated)


@pytest.mark.parametrize("value", ["0.6859", None, True, math.nan, -math.inf, [0.6859]])
def test_garbled_ctat_prediction_fails(ctat_corners, ctat_simulated, value):
    ctat_corners["ss"]["vx_v"] = value
    with pytest.raises(PredictInputError, match=r"^sizing.json: corners\.ss\.vx_v = .* is not a finite number"):
        judge_ctat(ctat_corners, ctat_simulated)


@pytest.mark.parametrize("remove", ["figure", "corner"])
def test_missing_ctat_run_fails(ctat_corners, ctat_simulated, remove):
    if remove == "figure":
        del ctat_simulated["ctat"]["ff"]["vstar_m6_v"]
    else:
        del ctat_simulated["ctat"]["ff"]
    path = r"ctat\.ff\.vstar_m6_v" if remove == "figure" else r"ctat\.ff"
    with pytest.raises(PredictInputError, match=rf"^runs: {path} is missing; every corner .* needs the ctat_op bench's"):
        judge_ctat(ctat_corners, ctat_simulated)


def test_zero_simulated_ctat_current_fails(ctat_corners, ctat_simulated):
    ctat_simulated["ctat"]["tt"]["ctat_ua"] = 0.0
    with pytest.raises(PredictInputError, match=r"runs: ctat\.tt\.ctat_ua is 0"):
        judge_ctat(ctat_corners, ctat_simulated)


def test_codes_of_the_sizing(ctat_corners):
    assert ctat_codes(ctat_corners, "sizing.json") == {
        "tt": 9, "ss": 9, "ff": 9, "sf": 9, "fs": 9, "ff_rhigh": 14, "ss_rlow": 3}


@pytest.mark.parametrize("value", [16, -1, 8.5, True, None, "9"])
def test_garbled_code_fails(ctat_corners, value):
    ctat_corners["ss_rlow"]["code"] = value
    with pytest.raises(PredictInputError, match=r"^sizing.json: corners\.ss_rlow\.code = .* is not a trim code"):
        ctat_codes(ctat_corners, "sizing.json")


@pytest.mark.parametrize("counts", [{}, {"m6": 0}, {"m6": 2.0}, {"m6": True}, {"m6": "2"}, None])
def test_garbled_follower_count_fails(counts):
    with pytest.raises(PredictInputError, match=r"^sizing.json: counts\.m6 = .* is not a count of M6 units"):
        follower_units(counts, "sizing.json")


def place_ctat_log(runs: Path, corner: str, code: int, name: str) -> None:
    log = runs / f"ctat_op_{corner}" / "spec" / "ctat_op" / ctat_point(corner, code) / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text((CASES / name).read_text())


def test_ctat_figures_of_a_real_run(tmp_path):
    place_ctat_log(tmp_path, "tt", 9, "run_ctat_op.txt")
    assert read_ctat(tmp_path, "tt", 9, 2) == {"ctat_ua": 1.2638, "vx_v": 0.685932, "vstar_m5_v": 0.10949,
                                               "vstar_m6_v": 0.109444, "ve_v": 0.685757, "vy_v": 1.75201}


@pytest.mark.parametrize(
    ("name", "message"),
    [
        ("run_ctat_op_nan.txt", "run.log: vstar_m6_v = nan is not a finite number"),
        ("run_ctat_op_no_vx.txt", "run.log: the bench printed vx_v 0 times"),
        ("run_ctat_op_twice.txt", "run.log: the bench printed ctat_ua 2 times"),
        ("run_ctat_op_code4.txt", "run.log: the ctat_op bench ran at code 4, not at the predicted code 9; "
                                  "run it with --at default_code=9"),
        ("run_ctat_op_hot.txt", "run.log: the ctat_op bench ran at 125 C, not at 27 C"),
        ("run_ctat_op_three_units.txt", "run.log: the ctat_op bench adds up 3 units of M6 where the sizing has 2; "
                                        "set M6_UNITS = 2 in benches/make_benches.py"),
    ],
)
def test_garbled_ctat_log_fails(tmp_path, name, message):
    place_ctat_log(tmp_path, "tt", 9, name)
    with pytest.raises(PredictInputError, match=message):
        read_ctat(tmp_path, "tt", 9, 2)


def test_ctat_log_of_another_code_is_not_read(tmp_path):
    place_ctat_log(tmp_path, "tt", 8, "run_ctat_op.txt")
    with pytest.raises(PredictInputError, match=r"tt_default_code_9\.0/run\.log: run log not found"):
        read_ctat(tmp_path, "tt", 9, 2)


def test_ctat_calls_pass_each_corner_its_code(tmp_path, ctat_corners):
    codes = ctat_codes(ctat_corners, "sizing.json")
    calls = ctat_calls(tmp_path, "signoff/ref.toml", codes)
    assert len(calls) == len(CORNERS)
    for (command, log), corner in zip(calls, CORNERS):
        assert command[:4] == ["signoff", "sim", "signoff/ref.toml", "ctat_op"]
        assert command[command.index("--corner") + 1] == corner
        assert command[command.index("--at") + 1] == f"default_code={codes[corner]}"
        assert command[command.index("--out") + 1] == str(tmp_path / f"ctat_op_{corner}")
        assert log == tmp_path / f"ctat_op_{corner}.log"
        assert "--schematic" in command and command[command.index("-j") + 1] == "1"


# CTAT LOOP RUN

def ctat_run(runs: Path, config: str, code: int) -> dict[str, float]:
    out = runs / "ctat_op_tt"
    done = subprocess.run(["signoff", "sim", config, "ctat_op", "--corner", "tt", "--schematic", "-j", "1",
                           "--at", f"default_code={code}", "--out", str(out)], cwd=REPOSITORY, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"}, check=False)
    assert done.returncode == 0, done.stdout + done.stderr
    log = out / "spec" / "ctat_op" / ctat_point("tt", code) / "run.log"
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())}


def test_ctat_current_is_the_current_of_the_string_top(tmp_path):
    # The probe reads the top head of res_xhigh_po in the combined models, which only X and the M6 sources reach.
    sizing = REPOSITORY / "build" / "ref" / "sizing.json"
    if not sizing.is_file():
        pytest.fail("build/ref/sizing.json is missing; run `make size` first")
    top = json.loads(sizing.read_text())["strings"]["rc"]["pieces"][0]["model"]
    assert "res_xhigh_po" in top, f"the top piece of R_C is {top}; probe its own head resistor in this test"
    deck = (REPOSITORY / "benches" / "ctat_op.sp").read_text().replace(
        ".endc", 'let string_ua = @r.xdut.xrc_1.x0.rend1[i] * 1e6\necho "string_ua = $&string_ua"\n.endc')
    (tmp_path / "ctat_probe.sp").write_text(deck)
    config = (REPOSITORY / "signoff" / "ref.toml").read_text().replace(
        'deck = "benches/ctat_op.sp"', f'deck = "{tmp_path / "ctat_probe.sp"}"')
    (tmp_path / "probe.toml").write_text(config)
    printed = ctat_run(tmp_path, str(tmp_path / "probe.toml"), 4)
    assert printed["code"] == 4
    assert printed["ctat_ua"] == pytest.approx(printed["string_ua"], rel=1e-4)


def test_ctat_run_takes_its_code_from_the_command_line(tmp_path):
    printed = {code: ctat_run(tmp_path / str(code), "signoff/ref.toml", code) for code in (0, 15)}
    assert (printed[0]["code"], printed[15]["code"]) == (0, 15)
    # The trim moves IREF by about 50 % from code 0 to 15, mostly through R_C, so a code left unset reads near 1
    assert printed[15]["ctat_ua"] > printed[0]["ctat_ua"] * 1.2
    assert read_ctat(tmp_path / "15", "tt", 15, 2)["ctat_ua"] == printed[15]["ctat_ua"]


# VALUES FILE

def test_values_of_a_real_sim():
    path = FIXTURES / "values_core_tt.csv"
    records = read_values(path)
    assert records == [{"row": "core_supply", "where": "tt", "value": 14.4761, "unit": "uA", "netlist": "schematic"}]
    assert supply_at(records, "tt", path) == 14.4761


def test_values_of_a_real_run_are_on_the_layout():
    path = FIXTURES / "values_signoff_run.csv"
    records = read_values(path)
    assert [record["where"] for record in records] == list(CORNERS)
    with pytest.raises(PredictInputError, match="ran on the layout netlist"):
        supply_at(records, "ss_rlow", path)


def test_values_without_the_corner_fail():
    path = FIXTURES / "values_core_tt.csv"
    with pytest.raises(PredictInputError, match="0 lines of row core_supply at ss"):
        supply_at(read_values(path), "ss", path)


@pytest.mark.parametrize(
    ("name", "message"),
    [
        ("values_old_header.csv", "the first line must be row,where,value,unit,netlist"),
        ("values_bad_number.csv", r"values_bad_number.csv:2: value '14.47.61' is not a number"),
        ("values_short_line.csv", r"values_short_line.csv:2: 4 fields where 5 are expected"),
        ("values_nan.csv", r"values_nan.csv:2: value = nan is not a finite number"),
    ],
)
def test_garbled_values_fail(name, message):
    with pytest.raises(PredictInputError, match=message):
        read_values(CASES / name)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(PredictInputError, match="values.csv: values file not found"):
        read_values(tmp_path / "values.csv")


# RUN LOG

def test_printed_figures():
    assert read_printed(CASES / "run_core.txt", CORE) == {"iref_ua": 4.84995, "noise_pct": 0.0749689}


@pytest.mark.parametrize(
    ("name", "message"),
    [
        ("run_core_empty_value.txt", "noise_pct = '' is not a number"),
        ("run_core_twice.txt", "printed iref_ua 2 times"),
        ("run_core_no_noise.txt", "printed noise_pct 0 times"),
    ],
)
def test_garbled_log_fails(name, message):
    with pytest.raises(PredictInputError, match=message):
        read_printed(CASES / name, CORE)


def test_missing_log_fails(tmp_path):
    with pytest.raises(PredictInputError, match="run log not found"):
        read_printed(tmp_path / "run.log", CORE)


def place_trim_log(runs: Path, corner: str, name: str) -> None:
    log = runs / f"trim_{corner}" / "spec" / "trim" / corner / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text((CASES / name).read_text())


def test_trim_figures_of_a_real_run(tmp_path):
    place_trim_log(tmp_path, "tt", "run_trim.txt")
    trim = read_trim(tmp_path, "tt")
    assert trim["code"] == 9
    assert len(trim["iref_ua"]) == 16
    assert (trim["iref_ua"][0], trim["iref_ua"][9], trim["iref_ua"][15]) == (3.94367, 5.03718, 6.17551)


@pytest.mark.parametrize(
    ("name", "message"),
    [
        ("run_trim_no_code15.txt", "printed iref_code_ua_15 0 times"),
        ("run_trim_nan.txt", "iref_code_ua_7 = nan is not a finite number"),
        ("run_trim_half_code.txt", "run.log: code = 9.5 is not a trim code from 0 to 15"),
    ],
)
def test_garbled_trim_log_fails(tmp_path, name, message):
    place_trim_log(tmp_path, "tt", name)
    with pytest.raises(PredictInputError, match=message):
        read_trim(tmp_path, "tt")


# MONTE CARLO

def write_samples(folder: Path, currents: list[float]) -> None:
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ncore_supply,tt,14.4761,uA,schematic\n")
    for sample, current in enumerate(currents, start=1):
        log = folder / "spec" / "core" / f"tt_sample_{sample}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"iref_ua = {current}\nidd_ua = 14.5\nnoise_pct = 0.075\n")


def spread(count: int) -> list[float]:
    return [5.0 + (0.1 if sample % 2 else -0.1) for sample in range(count)]


def test_sigma_of_samples():
    assert sigma_pct([4.0, 5.0, 6.0]) == pytest.approx(20.0)


def test_samples_without_current_fail():
    with pytest.raises(PredictInputError, match="the mean IREF of the 3 samples is 0 uA"):
        sigma_pct([0.0, 0.0, 0.0])


def test_samples_read(tmp_path):
    write_samples(tmp_path / "mc", spread(SAMPLES))
    samples = read_samples(tmp_path / "mc")
    assert len(samples) == SAMPLES
    assert sigma_pct(samples) == pytest.approx(2 * math.sqrt(SAMPLES / (SAMPLES - 1)))


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path / "mc", spread(SAMPLES - 1))
    with pytest.raises(PredictInputError, match="29 sample runs where tt_sample_1 to tt_sample_30 are expected"):
        read_samples(tmp_path / "mc")


# OUTPUT RATIOS

RATIO_FIGURES = ("ratio_out1_sigma_pct", "ratio_out2_sigma_pct")


def test_ratio_base_case_passes(matching, simulated):
    comparisons = judge_ratios(matching, simulated)
    assert [one.figure for one in comparisons] == list(RATIO_FIGURES)
    assert all(one.passed and one.corner == "tt" and one.predicted == 0.29 for one in comparisons)
    assert comparisons[0].error_pct == pytest.approx((0.31 - 0.29) / 0.31 * 100)


@pytest.mark.parametrize("figure", RATIO_FIGURES)
@pytest.mark.parametrize(("offset", "passed"), [(0.01, False), (-0.01, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_ratio_sigma_just_past_its_limit(matching, simulated, figure, offset, passed, sign):
    simulated[figure] = 0.3
    matching["ratio_sigma_pct"] = 0.3 * (1 + sign * (SIGMA_LIMIT_PCT + offset) / 100)
    comparison = only(judge_ratios(matching, simulated), "tt", figure)
    assert comparison.error_pct == pytest.approx(SIGMA_LIMIT_PCT + offset)
    assert comparison.passed is passed


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_ratio_sigma_off_by_two_fails(matching, simulated, factor):
    matching["ratio_sigma_pct"] = simulated["ratio_out2_sigma_pct"] * factor
    assert not only(judge_ratios(matching, simulated), "tt", "ratio_out2_sigma_pct").passed


def test_ratio_failure_is_reported(matching, simulated):
    simulated["ratio_out1_sigma_pct"] = 0.58
    text = render(judge_ratios(matching, simulated), ("sizing.json", "runs"))
    assert "| tt | ratio_out1_sigma_pct | 0.29 | 0.58 | 50.00 | 35 | FAIL |" in text
    assert "| tt | ratio_out2_sigma_pct | 0.29 | 0.28 | 3.57 | 35 | pass |" in text
    assert "1 of 2 comparisons are within their limits." in text


def test_missing_ratio_prediction_fails(simulated):
    with pytest.raises(PredictInputError, match=r"^sizing.json: matching is missing; the production mode of size"):
        compare_ratios({"predictions": {}}, simulated, "sizing.json", "runs")
    with pytest.raises(PredictInputError, match=r"^sizing.json: matching\.ratio_sigma_pct is missing; .* run size again"):
        judge_ratios({"iref_sigma_pct": 1.0}, simulated)


@pytest.mark.parametrize("value", ["0.29", None, math.nan, -math.inf])
def test_garbled_ratio_prediction_fails(matching, simulated, value):
    matching["ratio_sigma_pct"] = value
    with pytest.raises(PredictInputError, match=r"^sizing.json: matching\.ratio_sigma_pct = .* is not a finite number"):
        judge_ratios(matching, simulated)


def test_missing_simulated_ratio_fails(matching, simulated):
    del simulated["ratio_out2_sigma_pct"]
    with pytest.raises(PredictInputError, match=r"^runs: ratio_out2_sigma_pct is missing; the match bench's 30 samples"):
        judge_ratios(matching, simulated)


def test_zero_simulated_ratio_sigma_fails(matching, simulated):
    simulated["ratio_out1_sigma_pct"] = 0.0
    with pytest.raises(PredictInputError, match=r"runs: ratio_out1_sigma_pct is 0"):
        judge_ratios(matching, simulated)


def write_match_samples(folder: Path, ratios: list[float], values: Path = FIXTURES / "values_match_tt.csv") -> None:
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values.read_text())
    for sample, ratio in enumerate(ratios, start=1):
        log = folder / "spec" / "match" / f"tt_sample_{sample}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"code = 9\niref_ua = 5.0\nratio_out1 = {ratio}\nratio_out2 = {2 - ratio}\n")


def ratio_spread(count: int) -> list[float]:
    return [1.0 + (0.003 if sample % 2 else -0.003) for sample in range(count)]


def test_sigma_of_ratios():
    assert ratio_sigma_pct([0.99, 1.0, 1.01]) == pytest.approx(1.0)


def test_ratio_samples_read(tmp_path):
    write_match_samples(tmp_path / "match", ratio_spread(SAMPLES))
    ratios = read_ratio_samples(tmp_path / "match")
    assert list(ratios) == ["ratio_out1", "ratio_out2"]
    assert [len(samples) for samples in ratios.values()] == [SAMPLES, SAMPLES]
    expected = 0.3 * math.sqrt(SAMPLES / (SAMPLES - 1))
    assert [ratio_sigma_pct(samples) for samples in ratios.values()] == pytest.approx([expected, expected])


def test_ratio_log_of_a_real_run():
    assert read_printed(CASES / "run_match.txt", ("ratio_out1", "ratio_out2")) == {
        "ratio_out1": 0.997583, "ratio_out2": 0.999672}


@pytest.mark.parametrize(
    ("name", "message"),
    [
        ("run_match_nan.txt", "tt_sample_7/run.log: ratio_out2 = nan is not a finite number"),
        ("run_match_no_out1.txt", "tt_sample_7/run.log: the bench printed ratio_out1 0 times"),
    ],
)
def test_garbled_ratio_log_fails(tmp_path, name, message):
    write_match_samples(tmp_path / "match", ratio_spread(SAMPLES))
    (tmp_path / "match" / "spec" / "match" / "tt_sample_7" / "run.log").write_text((CASES / name).read_text())
    with pytest.raises(PredictInputError, match=message):
        read_ratio_samples(tmp_path / "match")


def test_missing_ratio_sample_fails(tmp_path):
    write_match_samples(tmp_path / "match", ratio_spread(SAMPLES + 1))
    with pytest.raises(PredictInputError, match="31 sample runs where tt_sample_1 to tt_sample_30 are expected"):
        read_ratio_samples(tmp_path / "match")


@pytest.mark.parametrize(
    ("text", "message"),
    [
        ("ratio_sigma_out1,\"tt, sigma of 30 samples\",0.0037,,layout\n"
         "ratio_sigma_out2,\"tt, sigma of 30 samples\",0.0029,,layout\n",
         "row ratio_sigma_out1 at tt, sigma of 30 samples ran on the layout netlist"),
        ("ratio_sigma_out1,\"tt, sigma of 10 samples\",0.0037,,schematic\n"
         "ratio_sigma_out2,\"tt, sigma of 10 samples\",0.0029,,schematic\n",
         "0 lines of row ratio_sigma_out1 at tt, sigma of 30 samples"),
        ("ratio_sigma_out1,\"tt, sigma of 30 samples\",0.0037,,schematic\n",
         "0 lines of row ratio_sigma_out2 at tt, sigma of 30 samples"),
    ],
)
def test_ratio_values_off_the_schematic_or_short_fail(tmp_path, text, message):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + text)
    write_match_samples(tmp_path / "match", ratio_spread(SAMPLES), values)
    with pytest.raises(PredictInputError, match=message):
        read_ratio_samples(tmp_path / "match")


def test_missing_ratio_values_fail(tmp_path):
    write_match_samples(tmp_path / "match", ratio_spread(SAMPLES))
    (tmp_path / "match" / "spec" / "values.csv").unlink()
    with pytest.raises(PredictInputError, match="match/spec/values.csv: values file not found"):
        read_ratio_samples(tmp_path / "match")


# SIMULATION CALLS

def test_every_call_has_its_own_folder(tmp_path):
    calls = corner_calls(tmp_path / "predict", "signoff/ref.toml")
    outs = [Path(command[command.index("--out") + 1]) for command, _ in calls]
    assert len(calls) == 3 * len(CORNERS)
    assert {command[3] for command, _ in calls} == {"core", "core_op", "trim"}
    assert len(set(outs)) == len(outs)
    assert all(out.parent == tmp_path / "predict" for out in outs)
    assert all("--schematic" in command and command[command.index("-j") + 1] == "1" for command, _ in calls)


# COMMAND

def write_ctat_runs(runs: Path, corners: dict, simulated: dict) -> None:
    for corner, figures in simulated["ctat"].items():
        code = corners[corner]["code"]
        log = runs / f"ctat_op_{corner}" / "spec" / "ctat_op" / ctat_point(corner, code) / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"code = {code}\ntemp_c = 27\nm6_units = 2\n" + "".join(
            f"{name} = {value}\n" for name, value in figures.items()))


def write_runs(runs: Path, simulated: dict) -> None:
    for corner, figures in simulated["core"].items():
        core = runs / f"core_{corner}" / "spec"
        (core / "core" / corner).mkdir(parents=True)
        (core / "values.csv").write_text(
            f"row,where,value,unit,netlist\ncore_supply,{corner},{figures['idd_ua']},uA,schematic\n")
        (core / "core" / corner / "run.log").write_text(
            f"iref_ua = {figures['iref_ua']}\nidd_ua = {figures['idd_ua']}\nnoise_pct = {figures['noise_pct']}\n")
        log = runs / f"core_op_{corner}" / "spec" / "core_op" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("".join(f"{name} = {figures[name]}\n" for name in ("vstar_m1_v", "vstar_m2_v", "vstar_mp_v")))
    for corner, trim in simulated["trim"].items():
        log = runs / f"trim_{corner}" / "spec" / "trim" / corner / "run.log"
        log.parent.mkdir(parents=True)
        currents = "".join(f"iref_code_ua_{code} = {value}\n" for code, value in enumerate(trim["iref_ua"]))
        log.write_text(f"{currents}code = {trim['code']}\nerror_pct = 0.7436\n")
    write_samples(runs / "mc", spread(SAMPLES))
    write_match_samples(runs / "match", ratio_spread(SAMPLES))
    place_noise_log(runs, "run_noise.txt")


@pytest.fixture
def build(tmp_path, predicted, simulated, corners, ctat_corners, ctat_simulated):
    (tmp_path / "ref").mkdir()
    predicted["core_sigma_pct"] = sigma_pct(spread(SAMPLES)) * 1.1
    matching = {"ratio_sigma_pct": 0.29}
    for corner, entry in corners.items():
        entry |= {figure: ctat_corners[corner][figure] for figure in CTAT_LIMITS_PCT}
    (tmp_path / "ref" / "sizing.json").write_text(json.dumps({
        "design": "ref", "counts": CTAT["counts"], "corners": corners, "predictions": predicted, "matching": matching}))
    write_runs(tmp_path / "predict", simulated)
    write_ctat_runs(tmp_path / "predict", corners, ctat_simulated)
    return tmp_path


def predict(*arguments):
    return subprocess.run([sys.executable, "-m", "simbiasarray.predict", *map(str, arguments)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False)


def test_reused_runs_pass(build):
    result = predict("--build", build, "--reuse")
    assert result.returncode == 0, result.stderr
    report = (build / "predict" / "report.md").read_text()
    assert result.stdout == report
    assert "| tt | core_sigma_pct |" in report
    assert "| tt | ratio_out1_sigma_pct | 0.29 | 0.30513 | 4.96 | 35 | pass |" in report
    assert "| tt | ratio_out2_sigma_pct | 0.29 | 0.30513 | 4.96 | 35 | pass |" in report
    assert "| fs | 9 | 8 | 3.9436 | 3.9437 | 0.00 | 6.1643 | 6.1755 | 0.18 | 5.0329 | 5.0372 | 0.08 | pass |" in report
    simulated = json.loads((build / "predict" / "simulated.json").read_text())
    assert simulated["core"]["ss"]["idd_ua"] == 15.0
    assert simulated["trim"]["fs"] == BASE["simulated"]["trim"]["fs"]
    assert simulated["ratio_out1_sigma_pct"] == pytest.approx(0.3 * math.sqrt(SAMPLES / (SAMPLES - 1)))
    assert simulated["block_noise_pct"] == 0.0198180986
    assert "| tt | block_noise_pct | 0.02328 | 0.019818 | 17.47 | 20 | pass |" in report
    assert "| ff_rhigh | vstar_m6_v | 0.1203 | 0.10938 | 9.98 | 20 | pass |" in report
    assert simulated["ctat"]["ss"] == CTAT["simulated"]["ctat"]["ss"]


def test_prediction_off_exits_1(build):
    sizing = build / "ref" / "sizing.json"
    data = json.loads(sizing.read_text())
    data["predictions"]["core"]["ss_rlow"]["idd_ua"] = 15.0 * 1.2
    sizing.write_text(json.dumps(data))
    result = predict("--build", build, "--reuse")
    assert result.returncode == 1
    assert "| ss_rlow | idd_ua | 18 | 15 | 20.00 | 10 | FAIL |" in result.stdout


def test_trim_prediction_off_exits_1(build):
    sizing = build / "ref" / "sizing.json"
    data = json.loads(sizing.read_text())
    data["corners"]["ff_rhigh"]["trim"]["iref_ua"][9] = 5.03718 * 0.9899
    sizing.write_text(json.dumps(data))
    result = predict("--build", build, "--reuse")
    assert result.returncode == 1
    assert "| 4.9863 | 5.0372 | 1.01 | FAIL |" in result.stdout
    assert "| iref_trimmed_ua | ff_rhigh | 1.01 | 1 | FAIL |" in result.stdout


def test_ratio_prediction_off_exits_1(build):
    sizing = build / "ref" / "sizing.json"
    data = json.loads(sizing.read_text())
    data["matching"]["ratio_sigma_pct"] = 0.61
    sizing.write_text(json.dumps(data))
    result = predict("--build", build, "--reuse")
    assert result.returncode == 1
    assert "| tt | ratio_out1_sigma_pct | 0.61 | 0.30513 | 99.92 | 35 | FAIL |" in result.stdout


def test_ctat_prediction_off_exits_1(build):
    sizing = build / "ref" / "sizing.json"
    data = json.loads(sizing.read_text())
    data["corners"]["sf"]["vx_v"] = 0.683903 / 2
    sizing.write_text(json.dumps(data))
    result = predict("--build", build, "--reuse")
    assert result.returncode == 1
    assert "| sf | vx_v | 0.34195 | 0.6839 | 50.00 | 10 | FAIL |" in result.stdout
    assert "| vx_v | sf | 50.00 | 10 | FAIL |" in result.stdout


def test_ctat_run_at_another_code_exits_2(build):
    log = build / "predict" / "ctat_op_tt" / "spec" / "ctat_op" / ctat_point("tt", 9) / "run.log"
    log.write_text((CASES / "run_ctat_op_code4.txt").read_text())
    result = predict("--build", build, "--reuse")
    assert result.returncode == 2
    assert "the ctat_op bench ran at code 4, not at the predicted code 9" in result.stderr
    assert not (build / "predict" / "report.md").exists()


@pytest.mark.parametrize(("remove", "message"), [
    ("figure", "sizing.json: corners.tt.vstar_m6_v is missing; the production mode of size writes"),
    ("counts", "sizing.json: counts.m6 = None is not a count of M6 units; run size again"),
])
def test_stale_sizing_exits_2_before_any_simulation(build, remove, message):
    sizing = build / "ref" / "sizing.json"
    data = json.loads(sizing.read_text())
    if remove == "figure":
        del data["corners"]["tt"]["vstar_m6_v"]
    else:
        del data["counts"]
    sizing.write_text(json.dumps(data))
    empty = build / "bin"
    empty.mkdir()
    result = subprocess.run([sys.executable, "-m", "simbiasarray.predict", "--build", str(build)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False,
                            env={"PATH": str(empty)})
    assert result.returncode == 2
    assert message in result.stderr
    assert "signoff is not on PATH" not in result.stderr


def test_missing_match_run_exits_2(build):
    (build / "predict" / "match" / "spec" / "match" / "tt_sample_30" / "run.log").unlink()
    result = predict("--build", build, "--reuse")
    assert result.returncode == 2
    assert "match/spec/match/tt_sample_30/run.log: run log not found" in result.stderr
    assert not (build / "predict" / "report.md").exists()


def test_sizing_without_matching_exits_2(build):
    sizing = build / "ref" / "sizing.json"
    data = json.loads(sizing.read_text())
    del data["matching"]
    sizing.write_text(json.dumps(data))
    result = predict("--build", build, "--reuse")
    assert result.returncode == 2
    assert "sizing.json: matching is missing; the production mode of size writes" in result.stderr


def test_command_line_of_the_tool(build):
    result = subprocess.run([sys.executable, "-m", "simbiasarray", "predict", "ref", "--build", build, "--reuse"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False)
    assert result.returncode == 0, result.stderr
    assert "95 of 95 comparisons are within their limits." in result.stdout


def test_missing_values_file_exits_2(build):
    (build / "predict" / "core_fs" / "spec" / "values.csv").unlink()
    (build / "predict" / "report.md").write_text("an old report\n")
    result = predict("--build", build, "--reuse")
    assert result.returncode == 2
    assert "core_fs/spec/values.csv: values file not found" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (build / "predict" / "report.md").exists()


@pytest.mark.parametrize(
    ("name", "message"),
    [
        ("run_trim_no_code15.txt", "trim_ss/spec/trim/ss/run.log: the bench printed iref_code_ua_15 0 times"),
        ("run_trim_nan.txt", "trim_ss/spec/trim/ss/run.log: iref_code_ua_7 = nan is not a finite number"),
        ("run_trim_half_code.txt", "trim_ss/spec/trim/ss/run.log: code = 9.5 is not a trim code from 0 to 15"),
    ],
)
def test_garbled_trim_log_exits_2(build, name, message):
    place_trim_log(build / "predict", "ss", name)
    result = predict("--build", build, "--reuse")
    assert result.returncode == 2
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert not (build / "predict" / "report.md").exists()


def test_sizing_without_trim_exits_2(build):
    sizing = build / "ref" / "sizing.json"
    data = json.loads(sizing.read_text())
    del data["corners"]["fs"]["trim"]
    sizing.write_text(json.dumps(data))
    result = predict("--build", build, "--reuse")
    assert result.returncode == 2
    assert "sizing.json: corners.fs.trim is missing; the production mode of size writes" in result.stderr


def test_sizing_without_predictions_exits_2(build):
    (build / "ref" / "sizing.json").write_text(json.dumps({"design": "ref"}))
    result = predict("--build", build, "--reuse")
    assert result.returncode == 2
    assert "sizing.json: no predictions block" in result.stderr


def test_garbled_sizing_exits_2(build):
    (build / "ref" / "sizing.json").write_text('{"predictions": ')
    result = predict("--build", build, "--reuse")
    assert result.returncode == 2
    assert "sizing.json: not valid JSON" in result.stderr


def test_missing_sizing_exits_2(tmp_path):
    result = predict("--build", tmp_path, "--reuse")
    assert result.returncode == 2
    assert "sizing.json: sizing file not found; run `make tile` first" in result.stderr


def test_no_signoff_exits_2(build):
    empty = build / "bin"
    empty.mkdir()
    result = subprocess.run([sys.executable, "-m", "simbiasarray.predict", "--build", str(build)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False,
                            env={"PATH": str(empty)})
    assert result.returncode == 2
    assert "signoff is not on PATH" in result.stderr


@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_bad_job_count_exits_2(build, jobs):
    result = predict("--build", build, "--reuse", "--jobs", jobs)
    assert result.returncode == 2
    assert "--jobs" in result.stderr
