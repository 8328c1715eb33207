import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots as plots  # noqa: E402


def test_figures_reads_printed_lines(tmp_path):
    (tmp_path / "command.log").write_text("trim_code = 3\nnote: a line of text\nwanted_gain_db = -23.5\nirr_db=4.2e1\n")
    assert plots.run_figures(tmp_path) == {"trim_code": 3.0, "wanted_gain_db": -23.5, "irr_db": 42.0}


def test_figures_fail_on_garbled_or_missing_input(tmp_path):
    (tmp_path / "post.log").write_text("wake_ns = 2O5\n")
    with pytest.raises(plots.RunError):
        plots.run_figures(tmp_path)
    (tmp_path / "post.log").write_text("wake_ns = nan\n")
    with pytest.raises(plots.RunError):
        plots.run_figures(tmp_path)
    with pytest.raises(plots.RunError):
        plots.run_figures(tmp_path / "absent")
    with pytest.raises(plots.RunError):
        plots.need({"wake_ns": 205.0}, "ready_ns", "function/tt")


def test_corner_of_run_folders():
    assert plots.corner_of("ss_hot") == "ss_hot"
    assert plots.corner_of("tt_f_if_5000000.0") == "tt"
    assert plots.corner_of("ff_hot_f_if_1.5e7") == "ff_hot"
    with pytest.raises(plots.RunError):
        plots.corner_of("warm")


def test_corner_logs_keep_corner_order(tmp_path):
    for name, value in (("tt", 1), ("ff_hot", 4), ("ss_cold", 2)):
        (tmp_path / "spec/model" / name).mkdir(parents=True)
        (tmp_path / "spec/model" / name / "command.log").write_text(f"gain_db = {value}\n")
    assert list(plots.corner_logs(tmp_path, "model")) == ["tt", "ss_cold", "ff_hot"]
    with pytest.raises(plots.RunError):
        plots.corner_logs(tmp_path, "noise")


def test_failed_runs_only_when_named(tmp_path):
    for name, text in (("tt_f_if_5000000.0", "wanted_gain_db = 20\n"), ("tt_f_if_11000000.0", "if_response: the fit window\n")):
        (tmp_path / "spec/if_response" / name).mkdir(parents=True)
        (tmp_path / "spec/if_response" / name / "command.log").write_text(text)
    with pytest.raises(plots.RunError):
        plots.corner_logs(tmp_path, "if_response")
    assert list(plots.corner_logs(tmp_path, "if_response", {tmp_path / "spec/if_response/tt_f_if_11000000.0"})) == ["tt_f_if_5000000.0"]
    with pytest.raises(plots.RunError):
        plots.corner_logs(tmp_path, "if_response", {tmp_path / "other/spec/if_response/tt_f_if_11000000.0"})
