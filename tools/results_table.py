"""Copies the specification table of a signoff run into the README, naming the run."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

START = "<!-- results: written by tools/results_table.py -->"
END = "<!-- end of results -->"


def block(run_dir: Path, command: str) -> str:
    table = (run_dir / "spec" / "table.md").read_text().strip()
    report = json.loads((run_dir / "report.json").read_text())
    verdict = report.get("verdict")
    if not verdict:
        raise ValueError(f"{run_dir}/report.json has no verdict")
    # the commit of the checkout that made the run, not of this one
    commit = subprocess.run(
        ["git", "-C", str(run_dir), "rev-parse", "--short", "HEAD"],
        capture_output=True, text=True, check=True,
    ).stdout.strip()
    return (
        f"{START}\n"
        f"From `{command}` at commit {commit}, verdict {verdict}.\n\n"
        f"{table}\n"
        f"{END}"
    )


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/khabit"))
    parser.add_argument("--command", default="signoff run signoff/khabit.toml")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    args = parser.parse_args(argv)
    try:
        text = args.readme.read_text()
        new = block(args.run, args.command)
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    pattern = re.compile(re.escape(START) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        print(f"results_table: no results block in {args.readme}", file=sys.stderr)
        return 1
    args.readme.write_text(pattern.sub(lambda _: new, text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
