import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]


def dry_run(*args):
    result = subprocess.run(["make", "-n", "-B", *args], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first(lines, text):
    return next((index for index, line in enumerate(lines) if text in line), None)


def test_every_check_builds_what_it_reads_first():
    for target, command in [
        ("gradient", "checks/gradient.py"),
        ("rings", "checks/ring_continuity.py"),
        ("pcell-check", "mode=check"),
        ("python-test", "pytest"),
        ("signoff", "signoff run"),
    ]:
        lines = dry_run(target)
        views = first(lines, "gaugecells build --cells cells")
        check = first(lines, command)
        assert views is not None and check is not None, f"{target}: {lines}"
        assert views < check, f"{target} runs before the views are built"


def test_the_python_environment_is_made_from_the_pinned_requirements(tmp_path):
    venv = tmp_path / "venv"
    lines = dry_run(f"VENV={venv}", "python-test")
    made = first(lines, f"-m venv {venv}")
    installed = first(lines, f"{venv}/bin/pip install -q -r requirements.txt")
    tests = first(lines, f"{venv}/bin/python -m pytest")
    assert made is not None and installed is not None and tests is not None, lines
    assert made < installed < tests
    pins = (ROOT / "requirements.txt").read_text().split()
    assert pins and all("==" in pin for pin in pins), pins
    assert {pin.split("==")[0].lower() for pin in pins} >= {"pytest", "numpy", "klayout"}


def test_ci_calls_the_same_target():
    ci = (ROOT / ".ci" / "run").read_text()
    assert "make test\n" in ci
    assert "pip install" not in ci
