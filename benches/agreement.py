import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from model.agreement import eye_edge_distances, margin_error_pct, peak_error_pct  # noqa: E402

__all__ = ["sampling_margin_ps", "peak_error_pct", "margin_error_pct"]


def sampling_margin_ps(time, preamp_diff, clock, window, ui, level=None):
    """(margin, before, after) in ps: the pre-amplifier output's zero crossings in the window folded onto the UI
    after each sampling edge, both edges of clock sampling. before is the distance back to the eye's latest
    crossing, after the distance on to its earliest, and margin the smaller. The clock is taken at level, or at
    the middle of its swing in the window when none is given."""
    time, preamp_diff = measure._waveform(time, preamp_diff, "pre-amplifier output")
    time, clock = measure._waveform(time, clock, "clock")
    try:
        start, stop = (float(value) for value in window)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"window must be (start, stop), got {window!r}")
    if not stop > start:
        raise measure.MeasureError(f"window: stop {stop:.6e} s is not after start {start:.6e} s")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise measure.MeasureError(f"window {start:.6e} to {stop:.6e} s holds no sample of the record")
    if level is None:
        level = 0.5 * (clock[inside].max() + clock[inside].min())

    crossings = measure.crossings(time, preamp_diff, 0.0, "both")
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    edges = measure.crossings(time, clock, level, "both")
    edges = edges[(edges >= start) & (edges <= stop)]
    margin, before, after = eye_edge_distances(crossings, edges, ui)
    return margin * 1e12, before * 1e12, after * 1e12


def error_figures(model, transistor):
    """The agreement rows' figures from the model's and the transistors' pulse peak (mV) and margin (ps)."""
    return {"peak_error_pct": peak_error_pct(model.get("peak_mv"), transistor.get("peak_mv")),
            "margin_error_pct": margin_error_pct(model.get("margin_ps"), transistor.get("margin_ps"))}
