import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import model_records  # noqa: E402

SWEEP_LOG = """erdrive_model: comparator offset -0.004 V
sweep -15.286568 0 1 1 997.0 -3.514785 -9.742594
sweep -14.286568 12 1 0 997.0 1.945366 -4.223181
end
"""


def test_log_lines_are_read_by_their_first_word():
    found = model_records.parse_log(SWEEP_LOG, -4.0)
    assert found["sweep"][0] == (-15.286568, 0, 1, 1, 997.0, -3.514785, -9.742594)
    assert len(found["sweep"]) == 2 and found["end"] == [()]


def test_log_with_an_unread_line_or_no_end_fails():
    garbled_logs = [
        SWEEP_LOG.replace("end\n", ""),
        SWEEP_LOG + "FATAL: model_records: code 16 never reaches 6.00 dBm\n",
        SWEEP_LOG.replace(" 997.0 -3.514785", " 997.0"),
        SWEEP_LOG.replace("-9.742594", "nan"),
        SWEEP_LOG.replace("12 1 0", "12.5 1 0"),
        SWEEP_LOG + "\n",
    ]
    for log in garbled_logs:
        with pytest.raises(model_records.BenchError):
            model_records.parse_log(log, -4.0)


def test_log_must_confirm_the_comparator_offset():
    with pytest.raises(model_records.BenchError):
        model_records.parse_log(SWEEP_LOG, -2.0)
    with pytest.raises(model_records.BenchError):
        model_records.parse_log(SWEEP_LOG.split("\n", 1)[1], -4.0)
