import sys
from pathlib import Path


def main(folder):
    runs = sorted(log for log in Path(folder).glob("*/spec/**/run.log") if ".sim." not in log.parts[len(Path(folder).parts)])
    if not runs:
        raise SystemExit(f"no bench runs under {folder}")
    print("Bench run times (from each run's deck and log):")
    total = 0.0
    for log in runs:
        deck = log.with_name("run.sp")
        if not deck.exists():
            raise SystemExit(f"{log}: no deck beside the log, so its run time is unknown")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        total += seconds
        print(f"  {log.parent.relative_to(folder)}  {seconds:7.1f} s")
    print(f"Summed bench time: {total / 60:.1f} CPU-minutes over {len(runs)} runs")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
