# ============================================================================
# test_chopped_runs.py  run folders of make chopped and their keys
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import chopped_runs  # noqa: E402


def test_sample_is_a_seed_not_a_setting():
    assert chopped_runs.run_key("tt_offset_1m_sample_6") == ("tt", "1m", None, 6)
    assert chopped_runs.run_key("ss_cold_offset_5m_sample_2") == ("ss_cold", "5m", None, 2)


def test_run_without_mismatch_is_seed_zero():
    assert chopped_runs.run_key("ff_hot_offset_1m") == ("ff_hot", "1m", None, 0)


def test_field_written_as_a_float():
    assert chopped_runs.run_key("tt_field_-100.0_offset_0.0") == ("tt", "0.0", "-100", 0)
    assert chopped_runs.run_key("tt_field_100.0_offset_0.0") == ("tt", "0.0", "100", 0)


def test_other_folders_are_skipped():
    assert chopped_runs.run_key("nominal") is None
    assert chopped_runs.run_key("tt_offset_1m_sample_x") is None
