import sys

import sweeps


def runs():
    """bench.corner of every run of the sweep: each bench that has corners, at the corners of its rows."""
    return [f"{bench}.{corner}" for bench in sweeps.cornered_benches() for corner in sweeps.bench_corners(bench)]


if __name__ == "__main__":
    if sys.argv[1:] == ["runs"]:
        print(" ".join(runs()))
