import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import mode_ring  # noqa: E402
import sweeps  # noqa: E402
from sweeps import SweepError  # noqa: E402

COLUMNS = ["run", "band", "vctrl_v", "temp_c", "frequency_hz", "power_w"]
COVER = (3.2, 4.8)


def read_tuning(path, temp):
    """{band: [(vctrl, GHz)]} at one temperature from a ring tuning table, sorted by VCTRL."""
    curves = {}
    for number, line in sweeps.read_csv(path, COLUMNS, "run the ring bench or make tuning"):
        try:
            band, vctrl, heat, frequency = int(line[1]), float(line[2]), float(line[3]), float(line[4])
        except (IndexError, ValueError):
            raise SweepError(f"{path} is garbled at line {number}: {','.join(line)}") from None
        if len(line) != len(COLUMNS) or not (math.isfinite(vctrl) and frequency > 0):
            raise SweepError(f"{path} is garbled at line {number}: {','.join(line)}")
        if abs(heat - temp) < 0.01:
            curves.setdefault(band, {})[vctrl] = frequency / 1e9
    return {band: sorted(points.items()) for band, points in curves.items()}


def at(curves, band, vctrl):
    """A band's measured frequency at one VCTRL, in GHz."""
    found = [frequency for point, frequency in curves.get(band, []) if abs(point - vctrl) < 1e-6]
    if not found:
        raise SweepError(f"band {band} was not measured at {vctrl:.4g} V")
    return found[0]


def cover(folder, vdd, temp):
    """fmin and fmax in GHz at the 0.50 tap from the tuning table of a ring bench's run folder."""
    curves = read_tuning(Path(folder) / mode_ring.TABLE, temp)
    middle = round(mode_ring.TAPS[1] * vdd, 6)
    return at(curves, mode_ring.SLOWEST, middle), at(curves, 0, middle)


def main(table, signoff_run, run_name, base_name, output):
    vdds, temps = sweeps.supplies(), sweeps.temperatures()
    curves = read_tuning(table, temps["tt"])
    missing = [band for band in mode_ring.TUNING_BANDS if len(curves.get(band, [])) < 3]
    if missing:
        raise SweepError(f"{table} lacks curves of bands {missing}")
    covers = {"tt": (at(curves, mode_ring.SLOWEST, round(mode_ring.TAPS[1] * vdds["tt"], 6)),
                     at(curves, 0, round(mode_ring.TAPS[1] * vdds["tt"], 6)))}
    covers |= {corner: cover(Path(signoff_run) / "spec" / "ring" / corner, vdds[corner], temps[corner]) for corner in ("ss", "ff")}

    # PLOT
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.8), dpi=100, gridspec_kw={"width_ratios": [4, 1]},
                                         sharey=True)
    for band in mode_ring.TUNING_BANDS:
        vctrls, frequencies = zip(*curves[band])
        left.plot(vctrls, frequencies, linewidth=0.9, marker=".", markersize=3, label=f"{band}")
    for tap in mode_ring.TAPS:
        left.axvline(tap * vdds["tt"], color="0.5", linestyle=":", linewidth=0.8)
        left.text(tap * vdds["tt"], 0.99, f"{tap:.2f}", transform=left.get_xaxis_transform(), fontsize=7,
                  ha="center", va="top", color="0.3")
    for axis in (left, right):
        for limit in COVER:
            axis.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
    left.set_xlabel("VCTRL (V) at tt, taps in VDD")
    left.set_ylabel("frequency (GHz)")
    left.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="upper left")
    names = list(covers)
    right.bar(names, [high - low for low, high in covers.values()], bottom=[low for low, _ in covers.values()],
              color="0.75", edgecolor="0.3", width=0.6)
    right.set_title("cover at the 0.50 tap", fontsize=7)
    right.tick_params(labelsize=7)
    figure.suptitle(f"Ring tuning at tt, {run_name}; ss and ff from {base_name}\n"
                    "schematic with estimated wire loads", fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit(f"usage: {sys.argv[0]} TUNING_TABLE SIGNOFF_RUN RUN_NAME BASE_NAME OUTPUT.png")
    try:
        main(*sys.argv[1:])
    except SweepError as error:
        sys.exit(f"plot_tuning: {error}")
