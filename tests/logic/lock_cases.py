import os
from pathlib import Path

from logic_cases import LOCK_LIMIT, LOOP, Bench, case, check

RESULTS = Path(os.environ.get("LOCK_RESULTS", "lock_times.tsv"))


def _periods():
    periods = []
    for entry in os.environ.get("LOCK_PERIODS", "").split(";"):
        if entry:
            label, period = entry.split("=")
            periods.append((label, float(period)))
    return periods


def _lock_case(label, period):
    async def case_body(dut):
        """Lock from reset, the band search included."""
        bench = Bench(dut, period)
        await bench.reset()
        await bench.until_locked(LOCK_LIMIT)
        search, chosen = LOOP.line.choose(period)
        band = int(dut.band.value)
        check(band in (chosen, search), f"locked in band {band}, the rule gives {chosen} (b* {search})")
        bench.finish()
        with open(RESULTS, "a") as file:
            file.write(f"{label}\t{period!r}\t{bench.locked_at * 2 * period!r}\t{band}\n")
    case_body.__name__ = f"lock_{label}"
    return case(case_body)


for _label, _period in _periods():
    globals()[f"lock_{_label}"] = _lock_case(_label, _period)
