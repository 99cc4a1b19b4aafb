import argparse
import pathlib
import sys


def run_seconds(folder):
    """From the deck or command's start file to the last file the run wrote, in seconds.

    A folder with neither (a command bench's) counts from its oldest file."""
    files = [path for path in folder.rglob("*") if path.is_file()]
    if not files:
        raise ValueError(f"{folder} holds no file")
    starts = [path.stat().st_mtime for path in files if path.name in ("run.sp", "run.log.cmd")]
    if not starts:
        starts = [path.stat().st_mtime for path in files]
    return max(path.stat().st_mtime for path in files) - min(starts)


def bench_seconds(spec):
    """Summed run time and run count of every bench folder under a signoff spec folder."""
    totals = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [folder for folder in bench.iterdir() if folder.is_dir()]
        if runs:
            totals[bench.name] = (sum(run_seconds(folder) for folder in runs), len(runs))
    return totals


def main():
    parser = argparse.ArgumentParser(description="Sum the run times of signoff's run folders.")
    parser.add_argument("spec", nargs="+", type=pathlib.Path, help="spec folders, as build/signoff/bucor/spec")
    options = parser.parse_args()
    grand = 0.0
    for spec in options.spec:
        if not spec.is_dir():
            sys.exit(f"{spec} is not a folder")
        for bench, (seconds, count) in sorted(bench_seconds(spec).items(), key=lambda item: -item[1][0]):
            print(f"{spec}  {bench:<12} {count:5d} runs {seconds:9.0f} s")
            grand += seconds
    print(f"total {grand:.0f} core-seconds")


if __name__ == "__main__":
    main()
