import json
import pathlib
import sys


class Unreadable(Exception):
    pass


def times(path):
    """(configuration, [(check, seconds)]) from one of signoff's report.json files."""
    path = pathlib.Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise Unreadable(f"{path} is missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise Unreadable(f"{path} is no JSON: {error}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise Unreadable(f"{path} lists no checks")
    found = []
    for name, result in checks.items():
        seconds = result.get("seconds") if isinstance(result, dict) else None
        if not isinstance(seconds, (int, float)) or isinstance(seconds, bool) or seconds < 0:
            raise Unreadable(f"{path} gives check {name} no time")
        found.append((name, float(seconds)))
    return str(report.get("name") or path.parent.name), found


def table(reports):
    lines = ["| configuration | check | seconds |", "|---|---|---|"]
    for name, found in reports:
        lines += [f"| {name} | {check} | {seconds:.0f} |" for check, seconds in found]
    return "\n".join(lines)


def main(paths):
    if not paths:
        print("signoff_times: name the report.json files to read", file=sys.stderr)
        return 2
    try:
        reports = [times(path) for path in paths]
    except Unreadable as error:
        print(f"signoff_times: {error}", file=sys.stderr)
        return 1
    print("== time of each signoff check, waits for a core included")
    print(table(reports))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
