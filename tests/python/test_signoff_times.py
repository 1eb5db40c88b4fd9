import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "checks/signoff_times.py"


def report(folder, name, checks):
    path = folder / name / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"name": name, "verdict": "PASS", "checks": checks}))
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True, timeout=60)


def test_every_check_of_every_report_in_the_order_given(tmp_path):
    cells = report(tmp_path, "cells", {"drc": {"seconds": 60.2}, "pex": {"seconds": 41}})
    sizes = report(tmp_path, "sizes", {"lvs": {"seconds": 0.4}})
    for order in ((cells, sizes), (sizes, cells)):
        result = run(*order)
        assert result.returncode == 0, result.stderr
        rows = [line for line in result.stdout.splitlines() if line.startswith("| ") and "seconds" not in line]
        expected = {cells: ["| cells | drc | 60 |", "| cells | pex | 41 |"], sizes: ["| sizes | lvs | 0 |"]}
        assert rows == expected[order[0]] + expected[order[1]]


def test_a_missing_or_garbled_report_fails(tmp_path):
    good = report(tmp_path, "cells", {"drc": {"seconds": 1}})
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"checks": {"drc": ')
    for bad, words in (
        (tmp_path / "absent.json", "missing"),
        (garbled, "no JSON"),
        (report(tmp_path, "empty", {}), "lists no checks"),
        (report(tmp_path, "untimed", {"drc": {"status": "pass"}}), "no time"),
        (report(tmp_path, "negative", {"drc": {"seconds": -1}}), "no time"),
        (report(tmp_path, "text", {"drc": {"seconds": "12"}}), "no time"),
    ):
        result = run(good, bad)
        assert result.returncode == 1, bad
        assert words in result.stderr, result.stderr


def test_no_report_named_fails():
    assert run().returncode == 2
