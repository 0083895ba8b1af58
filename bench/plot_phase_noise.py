import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import spicerun  # noqa: E402

# The model package sits beside bench/
sys.path.insert(0, str(spicerun.ROOT))
import mode_noise  # noqa: E402

LABELS = {"ring": "ring", "pump": "pump and bias", "filter": "R1", "pfd_div": "PFD and divider",
          "buffer": "d2s and output buffer", "total": "total"}


def jitter_ps(offset, total):
    """rms jitter over the table's band from its total L(f): S_tau = 2 L / (2 pi f0)^2."""
    timing = 2 * 10 ** (total / 10) / (2 * np.pi * mode_noise.TARGET) ** 2
    return np.sqrt(mode_noise.band_power(offset, timing, offset[0], offset[-1])) * 1e12


def main(run_folder, output):
    run_folder = Path(run_folder)
    offset, table = mode_noise.read_phase_noise(run_folder / mode_noise.TABLE)
    if "total" not in table:
        raise spicerun.BenchError(f"{run_folder / mode_noise.TABLE} has no total column")

    # PLOT
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, values in table.items():
        width, color = (1.6, "black") if name == "total" else (0.9, None)
        axes.semilogx(offset, values, linewidth=width, color=color, label=LABELS.get(name, name))
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title(f"Noise bench at {run_folder.name}, run {run_folder}\n"
                   f"{jitter_ps(offset, table['total']):.2f} ps rms over {offset[0] / 1e3:.0f} kHz to "
                   f"{offset[-1] / 1e6:.0f} MHz, schematic\nestimate from simulated sensitivities and device noise",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(f"usage: {sys.argv[0]} RUN_FOLDER OUTPUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except spicerun.BenchError as error:
        sys.exit(f"plot failed: {error}")
