import os
import tempfile
from pathlib import Path

from model.blocks import measure

__all__ = ["measure", "offset_response"]


def offset_response(params: dict, period_s: float, coarse: int, fine: int, cycles: int,
                    update_preset: int | None = None, code_settle: float | None = None) -> list[float]:
    """Phase error at the receive leaf against the CKIN pin, one value a CKIN cycle, in seconds.

    The loop starts in TRACK at (coarse, fine): the codes are forced from reset through the register
    port and released, as the loop bench does, and the first value is the CKIN edge of the release.
    The first values are NaN until an edge launched with the forced codes reaches the leaf. code_settle,
    if given, replaces the plant's settle time of the logic's outputs after CKIN edge 4k, for a
    testbench whose logic has timing of its own."""
    from model import sim

    base = Path(os.environ.get("SIGNOFF_DIR", Path(__file__).resolve().parent.parent / "build"))
    base.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="offset_response_", dir=base))
    job = {"kind": "offset", "frequency": 1 / period_s, "blocks": params, "temp": params["temp"],
           "coarse": int(coarse), "fine": int(fine), "cycles": int(cycles), "update_preset": update_preset}
    if code_settle is not None:
        job["code_settle"] = float(code_settle)
    results, _ = sim.run(folder, "model.scenarios", [job])
    result = results[0]
    if "error" in result or result.get("errors") is None:
        raise sim.SimulationError(f"offset response failed: {result.get('error') or result.get('reason')}")
    errors = [float(value) for value in result["errors"]]
    first = next((index for index, value in enumerate(errors) if value == value), None)
    if len(errors) != cycles or first is None or any(value != value for value in errors[first:]):
        raise sim.SimulationError(f"offset response gave {len(errors)} values for {cycles} cycles, or a gap")
    return errors
