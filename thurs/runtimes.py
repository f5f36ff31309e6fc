# ---------------------------------------------------------------
# runtimes.py   time of each sign-off run from its files
# ---------------------------------------------------------------
"""Each run folder under build/signoff/CONFIG/spec/BENCH/RUN holds the files
of one single-threaded simulation. The time from its first file to its last
is the run's wall time, which equals its CPU time on an idle core.

    python3 -m thurs.runtimes build/signoff/thurs
"""
import sys
from pathlib import Path


def run_seconds(folder):
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(stamps) < 2:
        raise ValueError(f"{folder}: fewer than two files")
    return max(stamps) - min(stamps)


def bench_times(config_folder):
    spec = Path(config_folder) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{spec} is missing")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = {run.name: run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()}
        if not runs:
            raise ValueError(f"{bench}: no runs")
        times[bench.name] = runs
    return times


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m thurs.runtimes build/signoff/CONFIG", file=sys.stderr)
        return 2
    try:
        times = bench_times(argv[1])
    except ValueError as problem:
        print(f"runtimes: {problem}", file=sys.stderr)
        return 1
    total = 0.0
    for bench, runs in times.items():
        seconds = sum(runs.values())
        total += seconds
        longest = max(runs, key=runs.get)
        print(f"{bench:12s} {len(runs):3d} runs {seconds / 60:7.1f} min, longest {longest} {runs[longest] / 60:.1f} min")
    print(f"{'total':12s} {total / 60:16.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
