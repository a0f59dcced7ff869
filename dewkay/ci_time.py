"""Minutes that each testbench of a signoff run took, and the run's wall time, from its folders."""

import argparse
import math
import pathlib
import re
import sys

LOGS = ("run.log", "command.log")
CPU = re.compile(r"^cpu_total_s = (.*)$", re.M)


class TimeError(Exception):
    """A run folder without a readable log, or a folder that is no signoff run."""


def run_minutes(folder):
    """Minutes from the first to the last file of one run folder, and the CPU minutes its command printed.

    A run holds one ngspice thread or command, so the span is its CPU time while it had a core to itself.
    A command bench that prints cpu_total_s gives its own CPU time, None otherwise.
    """
    files = [path for path in folder.iterdir() if path.is_file()]
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise TimeError(f"{folder} has no run.log or command.log")
    cpu = None
    for log in logs:
        try:
            text = log.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise TimeError(f"{log} cannot be read: {error}") from None
        if not text.strip():
            raise TimeError(f"{log} is empty")
        printed = CPU.findall(text)
        if printed:
            try:
                cpu = float(printed[-1]) / 60
            except ValueError:
                raise TimeError(f"{log}: cannot read cpu_total_s = {printed[-1]}") from None
            if not math.isfinite(cpu) or cpu < 0:
                raise TimeError(f"{log}: cpu_total_s is {printed[-1]}")
    times = [path.stat().st_mtime for path in files]
    return (max(times) - min(times)) / 60, cpu


def bench_of(folder, top):
    """spec/BENCH/POINT gives BENCH; anything under faults/NAME counts as that fault."""
    parts = folder.relative_to(top).parts
    if parts[0] == "faults" and len(parts) > 1:
        return f"faults/{parts[1]}"
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        return parts[parts.index("spec") + 1]
    raise TimeError(f"{folder} is no spec or fault run folder")


def table(top):
    """{bench: (runs, span minutes, longest span, CPU minutes or None)} and the wall minutes of the run folder."""
    top = pathlib.Path(top)
    if not (top / ".signoff").is_file():
        raise TimeError(f"{top} is not a signoff run folder")
    benches = {}
    for cells in sorted(top.rglob("cells.spice")):
        folder = cells.parent
        span, cpu = run_minutes(folder)
        name = bench_of(folder, top)
        runs, total, longest, used = benches.get(name, (0, 0.0, 0.0, 0.0))
        used = None if cpu is None or (runs and used is None) else used + cpu
        benches[name] = (runs + 1, total + span, max(longest, span), used)
    if not benches:
        raise TimeError(f"{top} holds no bench runs")
    times = [path.stat().st_mtime for path in top.rglob("*") if path.is_file()]
    return benches, (max(times) - min(times)) / 60


def report(top):
    benches, wall = table(top)
    lines = [f"{top}", f"{'bench':<28}{'runs':>6}{'span min':>10}{'longest':>10}{'cpu min':>10}"]
    for name, (runs, total, longest, cpu) in sorted(benches.items(), key=lambda item: -item[1][1]):
        used = f"{cpu:>10.1f}" if cpu is not None else f"{'-':>10}"
        lines.append(f"{name:<28}{runs:>6}{total:>10.1f}{longest:>10.1f}{used}")
    total = sum(span for _, span, _, _ in benches.values())
    lines.append(f"{'all':<28}{sum(runs for runs, _, _, _ in benches.values()):>6}{total:>10.1f}")
    lines.append(f"wall minutes = {wall:.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dewkay.ci_time")
    parser.add_argument("runs", nargs="+", help="signoff run folders, for example build/signoff/dewkay")
    args = parser.parse_args(argv)
    try:
        print("\n\n".join(report(run) for run in args.runs))
    except (TimeError, OSError) as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
