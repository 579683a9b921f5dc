import json
import shutil
from pathlib import Path

import pytest

from knit import flow

CASES = Path(__file__).parent / "cases" / "counter_flow"


def work_folder(tmp_path: Path, route="route.json", slow="sta_slow.log", fast="sta_fast.log") -> Path:
    logs = tmp_path / flow.LOGS
    logs.mkdir(parents=True)
    for name, target in ((route, "5_2_route.json"), (slow, "counter_sta_slow.log"), (fast, "counter_sta_fast.log")):
        if name:
            shutil.copy(CASES / name, logs / target)
    return tmp_path


# KNOWN ANSWERS
def test_violations_add_final_drc_and_antenna_nets():
    # final DRC 3 (not the first iteration's 37) and 2 antenna nets (not 5 pins)
    assert flow.violations(json.loads((CASES / "route.json").read_text())) == 5


def test_corner_slacks_known():
    assert flow.corner_slacks((CASES / "sta_slow.log").read_text(), "slow") == (4.092, 0.302)
    assert flow.corner_slacks((CASES / "sta_fast.log").read_text(), "fast") == (4.622, 0.128)


def test_negative_slack_keeps_its_sign():
    text = "corner: slow\nworst slack max -0.215\nworst slack min -0.031\n"
    assert flow.corner_slacks(text, "slow") == (-0.215, -0.031)


def test_figures_from_a_work_folder(tmp_path):
    slacks, result = flow.figures(work_folder(tmp_path))
    assert slacks == {"slow": (4.092, 0.302), "fast": (4.622, 0.128)}
    assert result == {"violations": 5, "setup_slack_ns": 4.092, "hold_slack_ns": 0.128}


# WORST OVER CORNERS
def test_worst_setup_at_slow_hold_at_fast():
    assert flow.worst({"slow": (4.0, 0.3), "fast": (4.6, 0.1)}) == (4.0, 0.1)
    assert flow.worst({"fast": (4.6, 0.1), "slow": (4.0, 0.3)}) == (4.0, 0.1)


def test_worst_setup_at_fast_hold_at_slow():
    assert flow.worst({"slow": (4.6, -0.2), "fast": (-0.5, 0.1)}) == (-0.5, -0.2)
    assert flow.worst({"fast": (-0.5, 0.1), "slow": (4.6, -0.2)}) == (-0.5, -0.2)


def test_worst_needs_both_corners():
    with pytest.raises(ValueError):
        flow.worst({"slow": (4.0, 0.3)})


# MISSING AND GARBLED
def test_garbled_slack_fails():
    with pytest.raises(ValueError, match="4.o92"):
        flow.corner_slacks((CASES / "sta_garbled.log").read_text(), "slow")


def test_missing_hold_line_fails():
    with pytest.raises(ValueError, match="min"):
        flow.corner_slacks((CASES / "sta_no_hold.log").read_text(), "slow")


def test_log_of_the_wrong_corner_fails():
    with pytest.raises(ValueError, match="corner"):
        flow.corner_slacks((CASES / "sta_fast.log").read_text(), "slow")


def test_infinite_slack_fails():
    with pytest.raises(ValueError, match="nothing was timed"):
        flow.corner_slacks("corner: slow\nworst slack max INF\nworst slack min INF\n", "slow")


def test_missing_route_count_fails():
    with pytest.raises(ValueError, match="antenna"):
        flow.violations({"detailedroute__route__drc_errors": 0})


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError, match="counter_sta_fast.log is missing"):
        flow.figures(work_folder(tmp_path, fast=None))


def test_truncated_route_metrics_fail(tmp_path):
    with pytest.raises(ValueError):
        flow.figures(work_folder(tmp_path, route="route_truncated.json"))


def test_main_prints_nothing_for_a_missing_report(tmp_path, capsys):
    assert flow.main(["flow", str(work_folder(tmp_path, slow=None))]) == 1
    assert "=" not in capsys.readouterr().out
