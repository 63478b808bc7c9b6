import sys

from pistune import trim
from pistune.measure import MeasureError
from pistune.response import MeasurementError
from pistune.tester import SimulationError, Tester

TRIM_TEMP = 27


def figure(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}", flush=True)


def trimmed():
    """Trims at 27 C in a tester of its own, as every bench that needs codes must."""
    tester = Tester(temp=TRIM_TEMP)
    return trim.trim(tester)


def main(body):
    try:
        body()
    except (trim.TrimError, SimulationError, MeasureError, MeasurementError) as error:
        print(f"{sys.argv[0]}: {error}", file=sys.stderr)
        sys.exit(1)
