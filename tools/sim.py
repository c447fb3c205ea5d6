import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/bolsplit.toml"


def benches(config):
    return [bench["name"] for bench in tomllib.loads(Path(config).read_text()).get("bench", [])]


def main():
    parser = argparse.ArgumentParser(description="run every bench of the configuration at one corner and print its figures")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--temp", help="temperature in C, default the corner's own")
    parser.add_argument("--config", default=CONFIG)
    arguments = parser.parse_args()

    failed = []
    for bench in benches(arguments.config):
        command = ["signoff", "sim", arguments.config, bench, "--corner", arguments.corner, "--samples", "0"]
        if arguments.temp is not None:
            command += ["--at", f"temp={arguments.temp}"]
        result = subprocess.run(command, capture_output=True, text=True)
        lines = result.stdout.splitlines()
        print(f"## {bench}\n")
        print("\n".join(line for line in lines if line.startswith(f"{bench} ")) or "(no figures)")
        table = Path("build/signoff") / f"{Path(arguments.config).stem}.sim.{bench}" / "spec" / "table.md"
        if table.exists():
            print("\n" + table.read_text())
        if result.returncode != 0 or not table.exists():
            failed.append(bench)
            print(result.stdout[-2000:] + result.stderr[-2000:])
    if failed:
        print(f"benches that did not run: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
