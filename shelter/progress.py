import argparse
import os
import re
import sys
import time
from pathlib import Path

# combiner_progress, compiled into the co-simulation image, prints this line every 32 falls of clk.
CLOCK_LINE = re.compile(r"^combiner: clock (\d+)\s*$", re.MULTILINE)
POLL_SECONDS = 5
QUIET_SECONDS = 300


def clocks_done(text):
    """The highest clock count that the co-simulation printed, 0 before the first."""
    return max(map(int, CLOCK_LINE.findall(text)), default=0)


def run_log(folder, bench):
    """The ngspice log of the bench's one run under a signoff sim --out folder, once it exists."""
    logs = sorted(Path(folder).glob(f"spec/{bench}/*/run.log"))
    return logs[0] if logs else None


def watch(folder, bench, clocks, alive, say=print, clock=time.monotonic, sleep=time.sleep,
          poll=POLL_SECONDS, quiet=QUIET_SECONDS):
    """Report the log's path, each new clock count and, after a quiet spell, that the run goes on."""
    start = last_news = clock()
    log, reported = None, 0
    while alive():
        now = clock()
        minutes = f"{(now - start) / 60:.0f} min"
        if log is None:
            log = run_log(folder, bench)
            if log is not None:
                say(f"{bench}: ngspice log in {log}")
                last_news = now
        if log is not None:
            try:
                count = clocks_done(log.read_text(errors="replace"))
            except OSError:
                count = reported
            if count > reported:
                reported = count
                say(f"{bench}: clock {count} of {clocks}, {minutes}")
                last_news = now
        if now - last_news >= quiet:
            state = f"clock {reported} of {clocks}" if log is not None else "no ngspice log yet"
            say(f"{bench}: still running, {state}, {minutes}")
            last_news = now
        sleep(poll)


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m shelter.progress")
    parser.add_argument("folder", help="--out folder of the signoff sim run")
    parser.add_argument("bench")
    parser.add_argument("--clocks", type=int, required=True, help="clocks in the whole run")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)

    # The recipe's shell starts the watcher in the background and kills it when signoff
    # sim ends. If the shell itself is stopped first, the watcher is handed to another
    # parent and ends there.
    parent = os.getppid()
    watch(options.folder, options.bench, options.clocks, alive=lambda: os.getppid() == parent,
          say=lambda line: print(line, flush=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
