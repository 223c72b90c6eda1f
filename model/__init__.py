import pathlib
import sys

# The measurement package lives under benches/. Make and signoff put it on PYTHONPATH, and
# appending it here keeps `python3 -m model` working from a plain shell without overriding that.
BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
if str(BENCHES) not in sys.path:
    sys.path.append(str(BENCHES))

from meas import MeasurementError  # noqa: E402


class ModelError(MeasurementError):
    """Missing, garbled or inconsistent input to the link model."""
