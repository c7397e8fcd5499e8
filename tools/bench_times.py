import sys
from pathlib import Path


def main(folder):
    runs = sorted(log for log in Path(folder).glob("*/spec/**/run.log") if ".sim." not in log.parts[len(Path(folder).parts)])
    if not runs:
        raise SystemExit(f"no bench runs under {folder}")
    print("Bench run times (from each run's deck and log):")
    for log in runs:
        deck = log.with_name("run.sp")
        seconds = log.stat().st_mtime - deck.stat().st_mtime if deck.exists() else float("nan")
        print(f"  {log.parent.relative_to(folder)}  {seconds:7.1f} s")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
