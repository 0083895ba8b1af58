import numpy as np

from spicerun import BenchError


def pair_edges(ref_edges, fb_edges):
    """Each reference edge with the feedback edge nearest to it: (ref, fb) arrays of equal length.

    A feedback edge serves one reference edge at most, so a lost or extra count shows as a gap, not a
    repeated pair.
    """
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise BenchError(f"{ref_edges.size} reference and {fb_edges.size} feedback edges: too few to pair")
    period = np.median(np.diff(ref_edges))
    nearest = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    nearest -= (ref_edges - fb_edges[nearest - 1]) < (fb_edges[nearest] - ref_edges)
    kept = np.abs(fb_edges[nearest] - ref_edges) < period / 2
    if np.unique(nearest[kept]).size != np.count_nonzero(kept):
        raise BenchError("one feedback edge is nearest to two reference edges")
    return ref_edges[kept], fb_edges[nearest[kept]]


def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference edge time for each paired cycle; positive when the feedback is late."""
    ref, fb = pair_edges(ref_edges, fb_edges)
    return ref, fb - ref


def quantization_phase(counts, ratio):
    """Divider edge offsets, in oscillator periods, that the modulator's quantization alone gives.

    Edge k of a fractional divider with these counts lies sum(counts[:k]) - k * ratio periods from where an ideal
    divider by the mean ratio puts it. The offsets are returned about their own mean, which the loop cannot see.
    """
    counts = np.asarray(counts, float)
    if counts.size < 2:
        raise BenchError("a quantization phase needs at least two counts")
    offset = np.concatenate([[0.0], np.cumsum(counts - ratio)])
    return offset - offset.mean()


def lock_phase(ref_edges, fb_edges, last, quantization=None, period=0.0):
    """Mean phase error over the last cycles, in seconds (signed).

    quantization gives each feedback edge's offset in oscillator periods of the given length; it is taken out, so
    that what remains is the loop's own error.
    """
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if quantization is not None:
        quantization = np.asarray(quantization, float)
        if quantization.shape != fb_edges.shape:
            raise BenchError(f"{quantization.size} quantization offsets against {fb_edges.size} feedback edges")
        fb_edges = fb_edges - quantization * period
    ref, error = phase_errors(ref_edges, fb_edges)
    if error.size < last:
        raise BenchError(f"only {error.size} paired cycles, {last} wanted")
    return float(np.mean(error[-last:]))


def lock_frequency(fb_edges, counts, target):
    """Relative frequency error of the oscillator over whole divider periods.

    counts[i] is the number of oscillator cycles from fb_edges[i] to fb_edges[i + 1], so the mean frequency is
    exact whatever the modulator does inside the window.
    """
    fb_edges, counts = np.asarray(fb_edges, float), np.asarray(counts, float)
    if fb_edges.size < 2 or counts.size != fb_edges.size - 1:
        raise BenchError(f"{fb_edges.size} divider edges against {counts.size} counts")
    if np.any(counts <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise BenchError("counts and divider edges must rise")
    return float(np.sum(counts) / (fb_edges[-1] - fb_edges[0]) / target - 1.0)


def agreement_pct(model, measured, step, cycles):
    """Largest gap between two phase-error responses over their first cycles, as a share of the step, in %."""
    model, measured = np.asarray(model, float), np.asarray(measured, float)
    if model.size < cycles or measured.size < cycles:
        raise BenchError(f"{model.size} model and {measured.size} measured cycles, {cycles} wanted")
    gap = np.abs(model[:cycles] - measured[:cycles])
    if not np.all(np.isfinite(gap)) or not np.isfinite(step) or step == 0:
        raise BenchError("the responses or the step are not finite, or the step is zero")
    return float(gap.max() / abs(step) * 100)


def counts(fin_edges, divclk_edges):
    """Input cycles in each divider output period: the input edges after one divider edge, up to the next."""
    fin_edges, divclk_edges = np.asarray(fin_edges, float), np.asarray(divclk_edges, float)
    if divclk_edges.size < 2 or fin_edges.size < 2:
        raise BenchError(f"{divclk_edges.size} divider and {fin_edges.size} input edges: nothing to count")
    if fin_edges[0] > divclk_edges[0] or fin_edges[-1] < divclk_edges[-1]:
        raise BenchError("the input edges do not span the divider edges")
    return np.diff(np.searchsorted(fin_edges, divclk_edges))


def count_errors(found, asked):
    """Cycles whose count differs from the ratio asked; both sequences must be the same length."""
    found, asked = np.asarray(found, int), np.asarray(asked, int)
    if found.shape != asked.shape or found.size == 0:
        raise BenchError(f"{found.size} counts against {asked.size} ratios asked")
    return int(np.count_nonzero(found != asked))


def sign_errors(errors, charges, dead_zone):
    """Cycles whose pump charge has the wrong sign for their phase error.

    A late feedback edge (positive error) must give positive charge, which raises VCTRL and the frequency.
    Errors inside the dead zone have no required sign and are not judged.
    """
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if errors.shape != charges.shape or errors.size == 0:
        raise BenchError(f"{errors.size} phase errors against {charges.size} charges")
    judged = np.abs(errors) > dead_zone
    return int(np.count_nonzero(judged & (np.sign(errors) != np.sign(charges))))
