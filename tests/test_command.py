import time

import pytest

from pentac.command import Ngspice
from pentac.table import MeasureError

GOOD = "divider\nV1 a 0 1.8\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"


def test_ngspice_result(tmp_path):
    text = Ngspice(GOOD, tmp_path, "good").result()
    assert "v(b) = 1.35" in text
    assert (tmp_path / "good.sp").read_text() == GOOD and (tmp_path / "good.log").exists()


def test_ngspice_error_fails(tmp_path):
    deck = GOOD.replace("R2 b 0 3k", "X2 b 0 no_such_cell")
    with pytest.raises(MeasureError, match="bad.sp"):
        Ngspice(deck, tmp_path, "bad").result()


def test_ngspice_stop_ends_a_run(tmp_path):
    deck = "long\nV1 a 0 sin(0 1 1g)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1p 1m\n.endc\n.end\n"
    run = Ngspice(deck, tmp_path, "long")
    time.sleep(0.5)
    run.stop()
    assert run.process.poll() is not None
