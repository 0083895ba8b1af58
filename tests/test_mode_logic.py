import pytest

import mode_logic
from spicerun import BenchError


def test_clean_reset_reads_zero(tmp_path):
    assert mode_logic.reset_unknown(tmp_path) == 0


def test_missing_reset_values_are_counted(tmp_path):
    """EN and the lock flag lose their reset values: two bits unknown after reset."""
    broken = []
    for path in mode_logic.RTL:
        text = path.read_text()
        if path.name == "mamvo_ctrl.sv":
            text = text.replace("      en          <= 1'b0;\n", "").replace("      lol         <= 1'b0;\n", "", 1)
        copy = tmp_path / path.name
        copy.write_text(text)
        broken.append(copy)
    assert mode_logic.reset_unknown(tmp_path, broken) == 2


@pytest.mark.parametrize("log, count", [("reset_unknown = 0\nBENCH PASS\n", 0),
                                        ("bit 3\nreset_unknown = 7\nBENCH FAIL (7 output bits)\n", 7)])
def test_reset_log_reads(log, count):
    assert mode_logic.read_reset_log(log) == count


@pytest.mark.parametrize("log", ["", "BENCH PASS\n", "reset_unknown = 0\n", "reset_unknown = x\nBENCH PASS\n",
                                 "reset_unknown = 2\nBENCH PASS\n", "reset_unknown = 0\nBENCH FAIL\n",
                                 "reset_unknown = 0\nreset_unknown = 0\nBENCH PASS\n"])
def test_garbled_reset_log_fails(log):
    with pytest.raises(BenchError):
        mode_logic.read_reset_log(log)
