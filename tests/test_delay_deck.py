# =============================================================================
# test_delay_deck.py  worst-of-two line of the delay bench
# =============================================================================

import re
import subprocess
from pathlib import Path

import pytest


DECK = Path(__file__).resolve().parents[1] / "benches" / "comparator_delay.sp"


def worst(folder, outp, outn):
    """t_decide_ns as the bench's own let line computes it from two delays."""
    line = re.search(r"(?m)^let t_decide_ns = .*$", DECK.read_text())[0]
    deck = folder / "worst.sp"
    deck.write_text(f"* worst of two\n.control\nlet t_rise_outp = {outp}\nlet t_rise_outn = {outn}\n"
                    f"{line}\nprint t_decide_ns\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    found = re.search(r"(?m)^t_decide_ns\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout + done.stderr
    return float(found[1])


@pytest.mark.parametrize("outp, outn", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_the_later_output_sets_the_decision_time(tmp_path, outp, outn):
    assert worst(tmp_path, outp, outn) == pytest.approx(3.0, rel=1e-9)


def test_equal_delays_give_that_delay(tmp_path):
    assert worst(tmp_path, 2.5e-9, 2.5e-9) == pytest.approx(2.5, rel=1e-9)
