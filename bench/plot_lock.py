import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import spicerun  # noqa: E402

# The model package sits beside bench/
sys.path.insert(0, str(spicerun.ROOT))
import mode_loop  # noqa: E402


def sequence(path):
    """Ratios of the d_state file that the settling run replayed, one a state."""
    lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    return np.array([int("".join(word[0] for word in line[1:6]), 2) for line in lines[0::2]])


def main(run_folder, output):
    run_folder = Path(run_folder)
    table = spicerun.read_table(run_folder / "wave.txt")
    record = mode_loop.read_record(run_folder)
    ref_paired = record["ref_edges"]
    raw = record["fb_edges"] - ref_paired
    loop = record["phase_error"]

    # PLOT
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(table[:, 0] * 1e9, table[:, 3] * 1e3, linewidth=0.8, label="VCTRL")
    top.plot(table[:, 0] * 1e9, table[:, 4] * 1e3, linewidth=0.8, label="C1 node")
    top.set_ylabel("mV")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(ref_paired * 1e9, raw * 1e12, ".", markersize=2, color="0.7", label="at the PFD")
    bottom.plot(ref_paired * 1e9, loop * 1e12, linewidth=0.9, label="modulator's quantization removed")
    bottom.axvspan(ref_paired[-mode_loop.LAST_CYCLES] * 1e9, ref_paired[-1] * 1e9, color="0.9")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper right", fontsize=8)
    figure.suptitle("Settling run at tt (schematic, behavioural ring and divider)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(f"usage: {sys.argv[0]} RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
