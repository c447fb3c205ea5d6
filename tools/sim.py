import argparse
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

CONFIG = "signoff/bolsplit.toml"


def benches(config):
    return [bench["name"] for bench in tomllib.loads(Path(config).read_text()).get("bench", [])]


def run(bench, arguments, out):
    command = ["signoff", "sim", arguments.config, bench, "--corner", arguments.corner, "--samples", "0",
               "--out", str(out), "-j", "1"]
    if arguments.temp is not None:
        command += ["--at", f"temp={arguments.temp}"]
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    figures = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} ")]
    return result, figures, time.monotonic() - start


def main():
    parser = argparse.ArgumentParser(description="run every bench of the configuration at one corner and print its figures")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--temp", help="temperature in C, default the corner's own")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="benches run at once, each on one core")
    arguments = parser.parse_args()
    folder = Path("build/sim") / (arguments.corner + (f"_{arguments.temp}" if arguments.temp is not None else ""))

    outcomes, rows, header = {}, {}, []
    with ThreadPoolExecutor(arguments.jobs) as pool:
        runs = {pool.submit(run, bench, arguments, folder / bench): bench for bench in benches(arguments.config)}
        for done in as_completed(runs):
            bench = runs[done]
            result, figures, seconds = done.result()
            table = folder / bench / "spec" / "table.md"
            lines = table.read_text().splitlines() if table.exists() else []
            header, rows[bench] = header or lines[:2], lines[2:]
            print(f"## {bench} ({seconds:.0f} s)\n")
            print("\n".join(figures) or "(no figures)", flush=True)
            failed = result.returncode != 0 or not figures
            outcomes[bench] = (seconds, len(figures), f"failed, exit {result.returncode}" if failed else "ran")
            if failed:
                print(result.stdout[-2000:] + result.stderr[-2000:])
            print(flush=True)

    print(f"## summary, {folder}\n")
    print("| Bench | Wall time (s) | Figure lines | Rows | Outcome |\n|---|---|---|---|---|")
    for bench in runs.values():
        seconds, lines, outcome = outcomes[bench]
        print(f"| {bench} | {seconds:.0f} | {lines} | {len(rows[bench])} | {outcome} |")
    if header:
        print(f"\n| Bench {header[0]}\n|---{header[1]}")
    for bench in runs.values():
        for row in rows[bench]:
            print(f"| {bench} {row}")
    failed = [bench for bench in runs.values() if outcomes[bench][2] != "ran"]
    if failed:
        print(f"\nbenches that failed or printed no figures: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
