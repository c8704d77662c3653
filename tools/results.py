#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results: a signoff run's figures as a table
# ----------------------------------------------------------------------------
"""Prints a Markdown table of a signoff run's figures, row by row and corner by corner.

    tools/results.py [RUN_FOLDER]      default build/signoff/saved_band

It reads RUN_FOLDER/spec/values.csv (written by `signoff run` or `signoff sim`) and, where there is one,
RUN_FOLDER/report.json (signoff run's verdict on each row), and prints one line a row: its figure at tt, ss and ff
(a row with `at` conditions shows them in the corner's column) and signoff's status of the row. The README's table of results is made with it.
"""
import csv
import json
import sys
from collections import OrderedDict
from pathlib import Path


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/saved_band")
    values = folder / "spec" / "values.csv"
    if not values.exists():
        sys.exit(f"tools/results.py: {values} is missing: run signoff first")
    rows = OrderedDict()
    with values.open() as handle:
        for entry in csv.DictReader(handle):
            where = entry["where"].split()
            corner, extra = where[0], " ".join(where[1:])
            rows.setdefault(entry["row"], {"unit": entry["unit"], "by": {}})
            text = entry["value"] + (f" ({extra})" if extra else "")
            rows[entry["row"]]["by"].setdefault(corner, []).append(text)
    status = {}
    if (folder / "report.json").exists():
        report = json.loads((folder / "report.json").read_text())
        for item in report["checks"].get("spec", {}).get("items", []):
            status[item["name"]] = item["status"] + (" (pending)" if item.get("pending") else "")
    print("| row | unit | tt | ss | ff | status |")
    print("|---|---|---|---|---|---|")
    for name, row in rows.items():
        cells = ["; ".join(row["by"].get(corner, ["-"])) for corner in ("tt", "ss", "ff")]
        print(f"| {name} | {row['unit']} | " + " | ".join(cells) + f" | {status.get(name, 'sim only')} |")


if __name__ == "__main__":
    main()
