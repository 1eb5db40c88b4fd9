import math
import os
import pathlib
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
DC_DECK = HERE / "sigcopy.sp"
STEP_DECK = HERE / "sigsteps.sp"
DC_TABLE = "sigsteps_dc.txt"
TRAN_TABLE = "sigsteps_tran.txt"

# One LSB is 1 uA, and a copy has settled within a quarter of it.
BAND = 0.25e-6
# The decks add the pedestal to I_OUT at the input source, and the report names I_OUT alone.
PEDESTAL = 2e-6
# Input levels closer than this are the same level.
LEVEL_TOLERANCE = 1e-9


class Failure(Exception):
    pass


# TABLES
def read_table(path, names):
    """Columns of a table that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise Failure(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise Failure(f"{path.name} holds {max(len(lines) - 1, 0)} rows, too few for a waveform")
    header = lines[0]
    if absent := [name for name in names if name not in header]:
        raise Failure(f"{path.name} has no column {', '.join(absent)} (only {' '.join(header)})")
    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise Failure(f"{path.name} line {number} has {len(words)} values where the header names {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Failure(f"{path.name} line {number} is not a row of numbers: {' '.join(words)[:60]}") from None
        if not all(map(math.isfinite, values)):
            raise Failure(f"{path.name} line {number} holds a value that is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    return columns


# STEPS
def edges(time, level):
    """The index of the last sample before each step."""
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise Failure("the waveform's time does not rise from row to row")
    found, index = [], 1
    while index < len(level):
        if abs(level[index] - level[index - 1]) > LEVEL_TOLERANCE:
            found.append(index - 1)
            while index + 1 < len(level) and abs(level[index + 1] - level[index]) > LEVEL_TOLERANCE:
                index += 1
        index += 1
    return found


def signal(current):
    """I_OUT in uA of an input current in A."""
    return round((current - PEDESTAL) * 1e6, 6)


def operating_point(table, current):
    """The copy at the operating point of the given input current."""
    for value, copy in zip(table["input"], table["copy"]):
        if abs(value - current) <= LEVEL_TOLERANCE:
            return copy
    raise Failure(f"no operating point at I_OUT of {signal(current):g} uA")


def measure(dc, tran):
    """Each step's input levels, start, settling time and overshoot past its final value."""
    time, level, copy = tran["time"], tran["input"], tran["copy"]
    found = edges(time, level)
    if not found:
        raise Failure("the input takes no step")
    results = []
    for number, before in enumerate(found):
        end = found[number + 1] if number + 1 < len(found) else len(time) - 1
        start, final = operating_point(dc, level[before]), operating_point(dc, level[end])
        size = final - start
        if abs(size) < BAND:
            raise Failure(f"the copy moves {size * 1e6:.3g} uA between the operating points at {signal(level[before]):g} uA and {signal(level[end]):g} uA")
        error = [value - final for value in copy[before:end + 1]]
        if abs(error[-1]) > BAND:
            raise Failure(f"the step from {signal(level[before]):g} uA to {signal(level[end]):g} uA at {time[before] * 1e9:g} ns is "
                          f"{error[-1] * 1e6:.3g} uA from its operating point when its window ends at {time[end] * 1e9:g} ns")
        outside = [offset for offset, value in enumerate(error) if abs(value) > BAND]
        settled = time[before]
        if outside:
            last = outside[-1]
            # The band is crossed between the last sample outside it and the next one.
            share = (abs(error[last]) - BAND) / (abs(error[last]) - abs(error[last + 1]))
            settled = time[before + last] + share * (time[before + last + 1] - time[before + last])
        past = max(error) if size > 0 else -min(error)
        results.append({
            "from_ua": signal(level[before]), "to_ua": signal(level[end]), "at_ns": time[before] * 1e9,
            "settle_ns": (settled - time[before]) * 1e9, "overshoot_pct": past / abs(size) * 100,
        })
    return results


def report(results):
    lines = []
    for step in results:
        lines.append(f"step from {step['from_ua']:g} uA to {step['to_ua']:g} uA at {step['at_ns']:g} ns settles in "
                     f"{step['settle_ns']:.2f} ns with {step['overshoot_pct']:.2f} % overshoot")
    for name in ("settle_ns", "overshoot_pct"):
        lines += [f"{name} = {step[name]:.6g}" for step in results]
    return "\n".join(lines)


def steps(folder):
    folder = pathlib.Path(folder)
    return measure(read_table(folder / DC_TABLE, ["input", "copy"]), read_table(folder / TRAN_TABLE, ["time", "input", "copy"]))


# DECKS
def simulate(source, folder, header, netlist):
    """Run one of our decks on the cells and models that signoff gives, and pass its output on."""
    title, body = source.read_text().split("\n", 1)
    deck = folder / source.name
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    sys.stdout.write(done.stdout)
    if done.returncode:
        raise Failure(f"ngspice exited with {done.returncode} on {source.name}")


def main():
    try:
        folder, header, netlist = (pathlib.Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as name:
        print(f"sigcopy: {name.args[0]} is not set, so there is nothing to simulate", file=sys.stderr)
        return 2
    try:
        simulate(DC_DECK, folder, header, netlist)
        # A mismatch sample needs only the DC figures, so the steps run once a corner.
        if os.environ.get("SIGNOFF_SEED"):
            print("steps left out in a mismatch sample")
            return 0
        for stale in (DC_TABLE, TRAN_TABLE):
            (folder / stale).unlink(missing_ok=True)
        simulate(STEP_DECK, folder, header, netlist)
        print(report(steps(folder)))
    except Failure as error:
        print(f"sigcopy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "steps":
        try:
            print(report(steps(sys.argv[2])))
        except Failure as error:
            print(f"sigcopy: {error}", file=sys.stderr)
            sys.exit(1)
    else:
        sys.exit(main())
