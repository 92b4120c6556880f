import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "startup.sp"


# The bias is replaced by a current that follows the supply and carries a 5% excess
# decaying with 2 us, so it is within 1% from 2 ln(5) us = 3.22 us after the fast ramp
# (90% of the supply at 0.9 us) and from 99 us in the slow ramp (90% at 90 us).
SETTLING = """
.param vdd=1.8
vsup vdd 0 pwl(0 0 1u {vdd})
vmd ibdac 0 0
bload 0 ibdac i = 1u*v(vdd)/1.8*(1 + 0.05*exp(-time/2u)) + EXTRA
"""


def run_control(tmp_path, extra):
    control = DECK.read_text()
    control = control[control.index(".control"):]
    deck = tmp_path / "startup.sp"
    deck.write_text("startup measure\n" + SETTLING.replace("EXTRA", extra) + control)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        figures[name] = float(value)
    return figures


def test_settling_time_of_a_known_current(tmp_path):
    figures = run_control(tmp_path, "0")
    assert figures["settle_fast_us"] == pytest.approx(3.219 - 0.9, abs=0.02)
    assert figures["settle_slow_us"] == pytest.approx(99.0 - 90.0, abs=0.05)
    assert figures["settle_us"] == figures["settle_slow_us"]
    assert figures["ibdac_ua"] == pytest.approx(1.0, rel=1e-3)


def test_current_off_at_the_end_reads_as_the_whole_run(tmp_path):
    # a current that still rises at the end of each run
    figures = run_control(tmp_path, "(time > 30u)*(time - 30u)*0.02")
    assert figures["settle_fast_us"] == pytest.approx(40.0 - 0.9, abs=0.02)
    assert figures["settle_us"] > 20.0
