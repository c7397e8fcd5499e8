import sys
from pathlib import Path


def runs_under(folder):
    """Each deck run with its deck, and each command run with the command line that signoff wrote first."""
    folder = Path(folder)
    found = []
    for name, start in (("run.log", "run.sp"), ("command.log", "command.log.cmd")):
        for log in folder.glob(f"*/spec/**/{name}"):
            if ".sim." not in log.parts[len(folder.parts)]:
                found.append((log, log.with_name(start)))
    return sorted(found)


def main(folder):
    runs = runs_under(folder)
    if not runs:
        raise SystemExit(f"no bench runs under {folder}")
    print("Bench run times (from each run's deck or command line and its log):")
    total = 0.0
    for log, start in runs:
        if not start.exists():
            raise SystemExit(f"{log}: no {start.name} beside the log, so its run time is unknown")
        seconds = log.stat().st_mtime - start.stat().st_mtime
        total += seconds
        print(f"  {log.parent.relative_to(folder)}  {seconds:7.1f} s")
    print(f"Summed bench time: {total / 60:.1f} CPU-minutes over {len(runs)} runs")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
