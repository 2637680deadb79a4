"""CPU time of every run that the last `signoff run` left, rerun one at a time.

Prints the longest run of each bench and the sum over all runs.
"""
import argparse
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def cpu_seconds(run_dir, spiceinit):
    (run_dir / ".spiceinit").write_text(spiceinit)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir,
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {run_dir}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/jalon_clamp")
    parser.add_argument("--only", default="*/*", help="runs to time, as BENCH/RUN globs under spec/")
    args = parser.parse_args()

    top = ROOT / args.runs
    spec = top / "spec"
    spiceinit_file = top / "spice" / ".spiceinit"
    if not spec.is_dir() or not spiceinit_file.is_file():
        sys.exit(f"no signoff run in {top}: run `make test` first")
    spiceinit = spiceinit_file.read_text()

    longest = {}
    total = 0.0
    runs = sorted(spec.glob(f"{args.only}/run.sp"))
    for run_sp in runs:
        bench, run = run_sp.parent.parent.name, run_sp.parent.name
        seconds = cpu_seconds(run_sp.parent, spiceinit)
        total += seconds
        if seconds > longest.get(bench, ("", -1.0))[1]:
            longest[bench] = (run, seconds)
    if not longest:
        sys.exit(f"no runs found under {spec}")

    print("| bench | longest run | CPU (s) |")
    print("|---|---|---|")
    for bench, (run, seconds) in sorted(longest.items()):
        print(f"| {bench} | {run} | {seconds:.1f} |")
    print(f"\nall {len(runs)} runs: {total:.0f} s of CPU")


if __name__ == "__main__":
    main()
