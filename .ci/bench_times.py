"""Bench run times of a sign-off run"""

import json
import sys
from pathlib import Path


def run_span(folder):
    """Seconds from the first file written in a run folder to the last."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        return None
    return max(times) - min(times)


def bench_times(report_folder):
    """Wall seconds of every bench, added over its corners and samples."""
    spec = report_folder / "spec"
    totals = {}
    if spec.is_dir():
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            spans = [run_span(run) for run in bench.iterdir() if run.is_dir()]
            spans = [span for span in spans if span is not None]
            totals[bench.name] = (sum(spans), len(spans), max(spans, default=0.0))
    return totals


def main(argv):
    for name in argv[1:]:
        folder = Path(name)
        report = folder / "report.json"
        if not report.exists():
            print("%s: no report.json" % folder)
            return 1
        checks = json.loads(report.read_text()).get("checks", {})
        print("%s: check seconds %s" % (folder.name, ", ".join(
            "%s %.0f" % (check, value.get("seconds", 0)) for check, value in checks.items())))
        for bench, (total, runs, longest) in bench_times(folder).items():
            print("  bench %-10s %6.0f s over %2d runs, longest %5.0f s" % (bench, total, runs, longest))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
