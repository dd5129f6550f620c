#!/usr/bin/env python3
"""Wall time of each bench of a sign-off run, from the files its runs wrote."""

import sys
from pathlib import Path


def run_span(folder):
    """(first, last) modification time of the files that one run wrote into its folder.

    A link is the time it was made, not its target's: a run links the controller's compiled model, built
    before the sign-off started."""
    times = [path.lstat().st_mtime for path in Path(folder).iterdir() if path.is_symlink() or path.is_file()]
    if not times:
        raise ValueError(f"{folder} holds no file")
    return min(times), max(times)


def bench_times(spec_folder):
    """Per bench: number of runs, longest run and span from first start to last end, in seconds."""
    spec_folder = Path(spec_folder)
    benches = sorted(path for path in spec_folder.iterdir() if path.is_dir()) if spec_folder.is_dir() else []
    if not benches:
        raise ValueError(f"{spec_folder} holds no bench folder")
    table = {}
    for bench in benches:
        spans = [run_span(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not spans:
            raise ValueError(f"{bench} holds no run folder")
        longest = max(last - first for first, last in spans)
        span = max(last for _, last in spans) - min(first for first, _ in spans)
        table[bench.name] = (len(spans), longest, span)
    return table


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py build/signoff/NAME/spec", file=sys.stderr)
        return 2
    try:
        table = bench_times(argv[1])
    except (OSError, ValueError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'runs':>4} {'longest run':>12} {'span':>8}")
    for name, (runs, longest, span) in table.items():
        print(f"{name:<12} {runs:>4} {longest / 60:>10.1f} m {span / 60:>6.1f} m")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
