# ------------------------------------------------------------------
# test_reports.py    shared parts of the comparisons with the kit
# ------------------------------------------------------------------

import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from identicalvoter.studies import reports
from identicalvoter.studies.reports import CompareError

ROOT = Path(__file__).resolve().parent.parent


def test_missing_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(CompareError, match="has no corner ss"):
        reports.chosen_corners(limits, ("tt", "ss"))
    assert [corner.name for corner in reports.chosen_corners(limits, ("tt",))] == ["tt"]


def test_missing_lef_size_fails(tmp_path):
    (tmp_path / "cell.lef").write_text("MACRO cell\n  CLASS CORE ;\nEND cell\n")
    with pytest.raises(CompareError, match="gives no SIZE for cell"):
        reports.lef_size(tmp_path / "cell.lef", "cell")


def test_failed_comparison_writes_no_report(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    report = tmp_path / "report.md"

    def compare(workers):
        raise CompareError("no netlist")

    monkeypatch.setattr(reports, "commit_name", lambda root, path: "0000000")
    assert reports.report_command("identicalvoter.studies.example", report, compare, None, []) == 1
    assert "example: no netlist" in capsys.readouterr().err
    assert not report.exists()


def test_report_names_its_command_and_commit(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    report = tmp_path / "report.md"
    found  = SimpleNamespace(runs=2, cpu_seconds=1.0, workers=1)
    monkeypatch.setattr(reports, "commit_name", lambda root, path: "0000000")

    def render(comparison, command, commit):
        return f"{command} at {commit}, {comparison.runs} runs\n"

    assert reports.report_command("identicalvoter.studies.example", report, lambda workers: found, render,
                                  ["--report", str(report)]) == 0
    assert report.read_text() == f"python -m identicalvoter.studies.example --report {report} at 0000000, 2 runs\n"


# A change outside the folder of reports marks the name, and a report in the folder does not.
# A report in the root leaves out only itself, so a change elsewhere still marks it.
def test_commit_name_sees_changes_outside_the_reports(tmp_path):
    def git(*arguments):
        subprocess.run(["git", *arguments], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    git("-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "--allow-empty", "-m", "start")
    in_root   = tmp_path / "report.md"
    in_folder = tmp_path / "reports" / "report.md"

    in_root.write_text("report\n")
    assert not reports.commit_name(tmp_path, in_root).endswith("+ changes")
    in_root.unlink()

    in_folder.parent.mkdir()
    (in_folder.parent / "other.md").write_text("other\n")
    assert not reports.commit_name(tmp_path, in_folder).endswith("+ changes")
    assert reports.commit_name(tmp_path, in_root).endswith("+ changes")

    (tmp_path / "source.py").write_text("x = 1\n")
    assert reports.commit_name(tmp_path, in_folder).endswith("+ changes")
