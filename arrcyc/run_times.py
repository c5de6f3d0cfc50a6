import os
import sys


class RunTimesError(Exception):
    pass


def corner_of(run):
    return run.split("_sample")[0].split("_temp")[0]


def run_times(spec_folder):
    if not os.path.isdir(spec_folder):
        raise RunTimesError(f"{spec_folder} is not a folder of runs")
    times = {}
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            folder = os.path.join(bench_folder, run)
            # a deck's run starts with run.log.cmd, a command's with command.log.cmd
            starts = [os.path.join(folder, name) for name in ("run.log.cmd", "command.log.cmd")]
            starts = [path for path in starts if os.path.exists(path)]
            if not starts:
                continue
            start = os.path.getmtime(starts[0])
            end = max(os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder))
            times.setdefault((bench, corner_of(run)), []).append(end - start)
    if not times:
        raise RunTimesError(f"{spec_folder} holds no runs")
    return times


def table(times):
    lines = ["| bench | corner | runs | longest run (min) | all runs (min) |", "|---|---|---|---|---|"]
    for (bench, corner), values in sorted(times.items()):
        lines.append(f"| {bench} | {corner} | {len(values)} | {max(values) / 60:.1f} | {sum(values) / 60:.1f} |")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m arrcyc.run_times SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        print("\n".join(table(run_times(argv[1]))))
    except RunTimesError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
