from types import SimpleNamespace

import numpy as np

import mode_loop
import plot_lock


def test_sequence_reads_back_the_states_that_the_loop_writes(tmp_path):
    ratios = np.array([16, 16, 15, 18, 4, 31, 7])
    mode_loop.sequence_states(SimpleNamespace(folder=tmp_path), ratios)
    assert list(plot_lock.sequence(tmp_path / "fits" / "sequence.txt")) == list(ratios)
