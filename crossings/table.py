#!/usr/bin/env python3
"""Crossing figures table"""

import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/crossings.toml")
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(log):
    """Every 'name = number' line of one run's log, keeping the last value of each name."""
    found = {}
    for line in log.read_text(errors="replace").split("\n"):
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def main(folder, netlist):
    folder = Path(folder)
    config = tomllib.loads(CONFIG.read_text())
    corners = [corner["name"] for corner in config["corner"]]
    complete = True

    # collect each bench at each crossing
    lines = ["| bench | figure | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for bench in config["bench"]:
        name = bench["name"]
        log_name = "run.log" if "deck" in bench else "command.log"
        found = {}
        for corner in corners:
            log = folder / "spec" / name / corner / log_name
            if not log.exists():
                print(f"crossings: {name} at {corner} has no log", flush=True)
                complete = False
                continue
            found[corner] = figures(log)
            print(f"crossings: {name} at {corner} printed {len(found[corner])} figures", flush=True)
            if not found[corner]:
                complete = False

        # write one row a figure, in the order the bench prints them
        names = list(dict.fromkeys(figure for corner in corners for figure in found.get(corner, {})))
        if not names:
            lines.append(f"| {name} | none | " + " | ".join(["not run"] * len(corners)) + " |")
        for figure in names:
            cells = []
            for corner in corners:
                value = found.get(corner, {}).get(figure)
                cells.append("missing" if value is None else f"{value:.4g}")
                complete = complete and value is not None
            lines.append(f"| {name} | {figure} | " + " | ".join(cells) + " |")

    # add the rows as signoff judged them
    rows = folder / "spec" / "table.md"
    text = f"# Corner crossings ({netlist})\n\n" + "\n".join(lines) + "\n"
    if rows.exists():
        text += "\n## Rows\n\n" + rows.read_text()
    else:
        print(f"crossings: {rows} is missing", flush=True)
        complete = False
    (folder / "figures.md").write_text(text)
    print(f"crossings: table written to {folder / 'figures.md'}", flush=True)
    if not complete:
        print("crossings: some runs printed no figures or missed some, see the table", flush=True)
    return 0 if complete else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: table.py RUN_FOLDER NETLIST_WORDS")
    sys.exit(main(sys.argv[1], sys.argv[2]))
