import math
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
TROUBLE = re.compile(r"\berror\b|cannot", re.IGNORECASE)


class TimingError(ValueError):
    """An OpenROAD log without a readable worst slack."""


def read_slacks(path):
    """Worst setup and hold slack in one OpenROAD log, in ns."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TimingError(f"{path}: cannot read ({error})") from None

    found = {}
    for number, line in enumerate(lines, 1):
        # OpenROAD can still report a slack after an error, so any error fails the log.
        if TROUBLE.search(line):
            raise TimingError(f"{path}:{number}: {line.strip()}")
        match = SLACK.match(line.strip())
        if not match:
            continue
        try:
            slack = float(match[2])
        except ValueError:
            raise TimingError(f"{path}: slack {match[2]!r} is not a number") from None
        # INF is reported when no path is constrained, as when the SDC was not read.
        if not math.isfinite(slack):
            raise TimingError(f"{path}: worst slack {match[1]} is {match[2]}, so no path was timed")
        found[match[1]] = slack

    if set(found) != {"max", "min"}:
        raise TimingError(f"{path}: no worst setup and hold slack")
    return found["max"], found["min"]


def worst_slacks(paths):
    """Worst setup and hold slack over the logs of every corner, in ns."""
    if not paths:
        raise TimingError("no timing log given")
    slacks = [read_slacks(Path(path)) for path in paths]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        setup, hold = worst_slacks(arguments)
    except TimingError as error:
        print(f"shelter.timing: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
