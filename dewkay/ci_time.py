"""Minutes of one thread that each testbench of a signoff run took, and the run's wall time, from its folders."""

import argparse
import pathlib
import sys

LOGS = ("run.log", "command.log")


class TimeError(Exception):
    """A run folder without a readable log, or a folder that is no signoff run."""


def run_minutes(folder):
    """Minutes from the first to the last file of one run folder, which holds one ngspice thread or command."""
    files = [path for path in folder.iterdir() if path.is_file()]
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise TimeError(f"{folder} has no run.log or command.log")
    for log in logs:
        try:
            text = log.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise TimeError(f"{log} cannot be read: {error}") from None
        if not text.strip():
            raise TimeError(f"{log} is empty")
    times = [path.stat().st_mtime for path in files]
    return (max(times) - min(times)) / 60


def bench_of(folder, top):
    """spec/BENCH/POINT gives BENCH; anything under faults/NAME counts as that fault."""
    parts = folder.relative_to(top).parts
    if parts[0] == "faults" and len(parts) > 1:
        return f"faults/{parts[1]}"
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        return parts[parts.index("spec") + 1]
    raise TimeError(f"{folder} is no spec or fault run folder")


def table(top):
    """{bench: (runs, thread minutes, longest run)} and the wall minutes of the whole run folder."""
    top = pathlib.Path(top)
    if not (top / ".signoff").is_file():
        raise TimeError(f"{top} is not a signoff run folder")
    benches = {}
    for cells in sorted(top.rglob("cells.spice")):
        folder = cells.parent
        minutes = run_minutes(folder)
        runs, total, longest = benches.get(bench_of(folder, top), (0, 0.0, 0.0))
        benches[bench_of(folder, top)] = (runs + 1, total + minutes, max(longest, minutes))
    if not benches:
        raise TimeError(f"{top} holds no bench runs")
    times = [path.stat().st_mtime for path in top.rglob("*") if path.is_file()]
    return benches, (max(times) - min(times)) / 60


def report(top):
    benches, wall = table(top)
    lines = [f"{top}", f"{'bench':<28}{'runs':>6}{'thread min':>12}{'longest':>10}"]
    for name, (runs, total, longest) in sorted(benches.items(), key=lambda item: -item[1][1]):
        lines.append(f"{name:<28}{runs:>6}{total:>12.1f}{longest:>10.1f}")
    total = sum(minutes for _, minutes, _ in benches.values())
    lines.append(f"{'all':<28}{sum(runs for runs, _, _ in benches.values()):>6}{total:>12.1f}")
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
