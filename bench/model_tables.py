import json
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import spicerun  # noqa: E402

sys.path.insert(0, str(spicerun.ROOT))
import mode_model  # noqa: E402
from model import pump as pumpfit, ring as ringfit  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def main(folder, output):
    """Ring fit and pump currents at each corner, and each band's frequency at the three taps, into one JSON file."""
    tables = {"generated": "by make model-tables from the model bench's ring and pump runs; do not edit"}
    for name in CORNERS:
        spicerun.standalone(name, Path(folder) / name)
        cor = spicerun.corner()
        # The logic bench needs the ring and the pump's currents, not its reset charge
        ring_path, pump_path = mode_model.measure(cor, with_charge=False)
        ring, record = ringfit.read_ring(ring_path), json.loads(ring_path.read_text())
        pumpfit.read_pump(pump_path)
        taps = {f"{int(tap * 100)}": [ring.frequency(band, tap * cor.vdd) for band in range(64)] for tap in ringfit.TAPS}
        tables[name] = {"vdd": cor.vdd, "temperature": cor.temp, "rscale": cor.rscale, "cscale": cor.cscale,
                        "ring": record, "pump": json.loads(pump_path.read_text()), "band_hz_at_tap": taps}
    Path(output).write_text(json.dumps(tables, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(f"usage: {sys.argv[0]} FOLDER OUTPUT")
    try:
        main(*sys.argv[1:])
    except (spicerun.BenchError, ringfit.FitError) as error:
        sys.exit(f"tables failed: {error}")
