import importlib
import os
import sys

# One thread for numpy's BLAS, whose idle workers otherwise spin and count as the bench's CPU time
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import spicerun  # noqa: E402

# The model package sits beside bench/
sys.path.insert(0, str(spicerun.ROOT))


def mode(module):
    return lambda: importlib.import_module(module).run()


def unbuilt(name):
    def run():
        raise spicerun.BenchError(f"the {name} mode is not built yet; signoff/pending lists its rows")
    return run


MODES = {
    "ring": mode("mode_ring"),
    "quad": mode("mode_quad"),
    "div": mode("mode_div"),
    "pfdcp": mode("mode_pfdcp"),
    "noise": mode("mode_noise"),
    "model": mode("mode_model"),
    "loop": mode("mode_loop"),
    "core": mode("mode_core"),
    "loop-full": lambda: importlib.import_module("mode_core").run_full(),
    "loop-preset": lambda: importlib.import_module("mode_loop").run_preset(),
    "tuning": lambda: importlib.import_module("mode_ring").run_tuning(),
    "noise-check": lambda: importlib.import_module("ringnoise").standalone_check(),
    "jitter-spread": lambda: importlib.import_module("mode_model").run_jitter_spread(),
    "power": mode("mode_power"),
    "ffwander": mode("mode_ffwander"),
    "logic": mode("mode_logic"),
    "flow": mode("mode_flow"),
}

if __name__ == "__main__":
    spicerun.main(MODES)
