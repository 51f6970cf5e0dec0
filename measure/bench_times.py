"""Wall time of each bench of a sign-off run, from its run folders' file times."""

import sys
from pathlib import Path


def bench_times(spec):
    """{bench: (minutes over all its runs, run count)} for the spec folder of a sign-off run.

    A run's time is from its run.sp (or its oldest file) to its newest file, so a bench's time is
    the single-threaded time of its runs, summed.
    """
    spec = Path(spec)
    if not spec.is_dir():
        raise SystemExit(f"bench_times: {spec} is no spec folder")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        total, count = 0.0, 0
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            files = [path for path in run.iterdir() if path.is_file()]
            if not files:
                continue
            times = [path.stat().st_mtime for path in files]
            deck = run / "run.sp"
            start = deck.stat().st_mtime if deck.exists() else min(times)
            total += max(times) - start
            count += 1
        if count:
            found[bench.name] = (total / 60, count)
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m measure.bench_times SPEC_FOLDER")
    found = bench_times(argv[0])
    for name, (minutes, count) in sorted(found.items(), key=lambda item: -item[1][0]):
        print(f"{name} {minutes:.1f} min over {count}")
    print(f"total {sum(minutes for minutes, _ in found.values()):.1f} min")


if __name__ == "__main__":
    main()
