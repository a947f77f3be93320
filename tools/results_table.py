"""Copies the specification table of a signoff run into the README, naming the run."""

import argparse
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

START = "<!-- results: written by tools/results_table.py -->"
END = "<!-- end of results -->"


# Rows of the model bench are the model's figures, and the flow and logic benches run at no
# SPICE corner, though signoff's table files them under schematic and tt.
WHERE = {
    "flow": "slow and fast Liberty (sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C)",
    "logic": "Icarus, no corner",
}


def benches_by_row(*configs: Path) -> dict[str, str]:
    """The bench behind each row's text, from the locked limits and the project's own rows."""
    benches = {}
    for config in configs:
        for spec in tomllib.loads(config.read_text()).get("spec", []):
            benches[spec["about"]] = spec["figure"].split(".")[0]
    return benches


def relabel(table: str, benches: dict[str, str]) -> str:
    lines = table.splitlines()
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    row_at, where_at, status_at = header.index("Row"), header.index("Where"), header.index("Status")
    out = lines[:2]
    for line in lines[2:]:
        cells = line.strip().strip("|").split("|")
        bench = benches.get(cells[row_at].strip())
        if bench is None:
            raise ValueError(f"row not in the limits: {cells[row_at].strip()!r}")
        if bench == "model":
            cells[status_at] = cells[status_at].replace("on the schematic", "on the model")
        if bench in WHERE and cells[where_at].strip():
            cells[where_at] = f" {WHERE[bench]} "
            cells[status_at] = cells[status_at].replace(" on the schematic", "")
        out.append("|" + "|".join(cells) + "|")
    return "\n".join(out)


def block(run_dir: Path, command: str, configs: list[Path]) -> str:
    table = relabel((run_dir / "spec" / "table.md").read_text().strip(), benches_by_row(*configs))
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
    parser.add_argument("--limits", type=Path, action="append",
                        help="a file of [[spec]] rows; default the locked limits and signoff/khabit.toml")
    args = parser.parse_args(argv)
    try:
        text = args.readme.read_text()
        configs = args.limits or [Path("signoff/khabit.limits.toml"), Path("signoff/khabit.toml")]
        new = block(args.run, args.command, configs)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError, subprocess.CalledProcessError) as error:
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
