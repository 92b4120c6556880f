import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
spec = importlib.util.spec_from_file_location("flow_bench", BENCHES / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

RULE = "=" * 74
DASHES = "-" * 74
SETUP = "finish setup slack at corner slow"
HOLD = "finish hold slack at corner fast"


def slack_report(setup_rows, hold_rows):
    def block(title, rows):
        table = "\n".join(f"{group:<40}{slack}" for group, slack in rows)
        return f"\n{RULE}\n{title}\n{DASHES}\nGroup{'Slack':>41}\n{'-' * 46}\n{table}\n"

    return block(SETUP, setup_rows) + block(HOLD, hold_rows)


def power_report(totals):
    text = f"\n{RULE}\nfinish report_power\n{DASHES}\n"
    for corner, total in totals:
        text += (
            f"Corner: {corner}\n"
            "Group                  Internal  Switching    Leakage      Total\n"
            "----------------------------------------------------------------\n"
            "Sequential             7.11e-05   8.93e-06   7.26e-07   8.07e-05  38.2%\n"
            "----------------------------------------------------------------\n"
            f"Total                  1.52e-04   5.75e-05   1.77e-06   {total} 100.0%\n"
        )
    return text + f"\n{RULE}\nfinish report_design_area\n{DASHES}\n"


# known answers

def test_known_report():
    text = slack_report([("asynchronous", "4.1302"), ("clk", "3.0312")],
                        [("asynchronous", "0.0912"), ("clk", "0.1011")])
    assert flow.worst_slack(text, SETUP) == pytest.approx(3.0312)
    assert flow.worst_slack(text, HOLD) == pytest.approx(0.0912)


def test_route_count_is_the_last_pass():
    log = ("[INFO DRT-0199]   Number of violations = 11.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.route_violations(log) == 0


def test_power_is_the_highest_corner():
    text = power_report([("slow", "2.11e-04"), ("fast", "3.05e-04")])
    assert flow.total_power(text) == pytest.approx(3.05e-4)


def test_metric():
    assert flow.metric('{"a": 1, "finish__design__core__area": 7136.84}',
                       "finish__design__core__area") == pytest.approx(7136.84)


# worst of two

@pytest.mark.parametrize("rows", [
    [("asynchronous", "0.5000"), ("clk", "-0.2500")],
    [("asynchronous", "-0.2500"), ("clk", "0.5000")],
])
def test_worst_slack_wins_in_either_order(rows):
    text = slack_report(rows, rows)
    assert flow.worst_slack(text, SETUP) == pytest.approx(-0.25)
    assert flow.worst_slack(text, HOLD) == pytest.approx(-0.25)


# missing or garbled

def test_missing_section_raises():
    text = slack_report([("clk", "3.0")], [("clk", "0.1")]).split(HOLD)[0]
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text, HOLD)


def test_empty_table_raises():
    with pytest.raises(flow.ReportError):
        flow.worst_slack(slack_report([], [("clk", "0.1")]), SETUP)


@pytest.mark.parametrize("slack", ["INF", "nan", "3.0x", "3.0 (MET)"])
def test_garbled_slack_raises(slack):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(slack_report([("clk", slack)], [("clk", "0.1")]), SETUP)


def test_missing_route_count_raises():
    with pytest.raises(flow.ReportError):
        flow.route_violations("Completing 100% with 0 violations.\n")


def test_corner_without_power_total_raises():
    text = power_report([("slow", "2.11e-04")]).replace("Corner: slow", "Corner: fast\nCorner: slow")
    with pytest.raises(flow.ReportError):
        flow.total_power(text)


@pytest.mark.parametrize("text", ["{", '{"other": 1}', '{"k": 1, "k": 2}', '{"k": "big"}'])
def test_bad_metric_raises(text):
    with pytest.raises(flow.ReportError):
        flow.metric(text, "k")


def test_missing_report_raises(tmp_path):
    with pytest.raises(OSError):
        flow.figures(tmp_path)


def carrier_report(slow, fast):
    text = ""
    for corner, total in (("slow", slow), ("fast", fast)):
        text += ("\n==========================================================================\n"
                 f"carrier report_power at corner {corner}\n"
                 "--------------------------------------------------------------------------\n"
                 "Group                  Internal  Switching    Leakage      Total\n"
                 "Sequential             1.00e-06   2.00e-07   1.00e-09   1.20e-06  40.0%\n"
                 f"Total                  2.00e-06   9.00e-07   2.00e-09   {total} 100.0%\n")
    return text


def test_carrier_power_is_the_higher_corner_in_either_order():
    assert flow.carrier_power(carrier_report("4.22e-06", "6.10e-06")) == pytest.approx(6.10e-6)
    assert flow.carrier_power(carrier_report("6.10e-06", "4.22e-06")) == pytest.approx(6.10e-6)


def test_carrier_power_refuses_a_missing_corner_or_total():
    text = carrier_report("4.22e-06", "6.10e-06")
    with pytest.raises(flow.ReportError):
        flow.carrier_power(text.split("carrier report_power at corner fast")[0])
    with pytest.raises(flow.ReportError):
        flow.carrier_power(text.replace("Total                  2.00e-06   9.00e-07   2.00e-09   6.10e-06", "Total"))
    with pytest.raises(flow.ReportError):
        flow.carrier_power(text.replace("6.10e-06 100.0%", "n/a 100.0%"))
