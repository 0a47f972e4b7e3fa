import argparse
import os
import subprocess
import sys
import tempfile
import time

CORNER = "vccd=1.62,vddio=2.97,temp=-40"


def run_once(out):
    command = [sys.executable, "-m", "upvt", "predict", "--corner", CORNER, "--out", out]
    start = time.perf_counter()
    process = subprocess.Popen(command, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE)
    _, status, usage = os.wait4(process.pid, 0)
    wall = time.perf_counter() - start
    error = process.stderr.read().decode()
    process.stderr.close()
    if os.waitstatus_to_exitcode(status) != 0:
        raise SystemExit(f"bench: upvt predict failed: {error.strip()}")
    return wall, usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024.0


def main():
    parser = argparse.ArgumentParser(prog="python bench/predict.py")
    parser.add_argument("--runs", type=int, default=3)
    args = parser.parse_args()
    rows = []
    with tempfile.TemporaryDirectory() as out:
        for number in range(1, args.runs + 1):
            rows.append((number,) + run_once(out + "/"))
    print(f"{'run':>3} {'wall_s':>7} {'cpu_s':>6} {'peak_MiB':>9}")
    for number, wall, cpu, peak in rows:
        print(f"{number:>3} {wall:7.2f} {cpu:6.2f} {peak:9.1f}")
    best = min(rows, key=lambda r: r[1])
    print(f"best of {len(rows)}: {best[1]:.2f} s wall, {best[3]:.1f} MiB peak")


if __name__ == "__main__":
    main()
