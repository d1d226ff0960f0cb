import argparse
import re
import sys
from pathlib import Path

FIGURES = re.compile(r"^(?P<bench>\S+) (?P<where>[^:]+): (?P<figures>\S+=.*)$")
ROW = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+): (?P<value>\S+) (?P<rest>.*)$")
CELL = re.compile(r"^\* (?P<cell>laibex_\w+)(?P<extracted>, extracted by)?")


def ota_netlist(folder, bench, corner):
    """OTA's netlist in every simulation of one run, or None where unstated."""
    kinds = set()
    cell_files = sorted((folder / "runs" / f"{bench}.{corner}" / "spec" / bench).glob("*/cells.spice"))
    for cell_file in cell_files:
        cells = {}
        for line in cell_file.read_text().splitlines():
            cell = CELL.match(line)
            if cell:
                cells[cell["cell"]] = "extracted" if cell["extracted"] else "schematic"
        kinds.add(cells.get("laibex_ota", "no OTA"))
    if len(kinds) != 1:
        return None
    return kinds.pop()


def read_run(folder, bench, corner):
    """Figures, row lines and netlist of one bench at one corner."""
    status_file = folder / "status" / f"{bench}.{corner}"
    log_file = folder / "logs" / f"{bench}.{corner}.log"
    run = {"bench": bench, "corner": corner, "figures": {}, "rows": [], "problems": [],
           "netlist": ota_netlist(folder, bench, corner)}

    if not status_file.is_file():
        run["problems"].append("no exit status")
        run["exit"] = None
    else:
        text = status_file.read_text().strip()
        run["exit"] = int(text) if text.isdigit() else None
        if run["exit"] is None:
            run["problems"].append(f"unreadable exit status {text!r}")
    if not log_file.is_file():
        run["problems"].append("no log")
        return run

    for line in log_file.read_text().splitlines():
        figures = FIGURES.match(line)
        if figures and figures["bench"] == bench and figures["where"].split()[0] == corner:
            pairs = [item.split("=", 1) for item in figures["figures"].split(", ")]
            if any(len(pair) != 2 for pair in pairs):
                run["problems"].append(f"unparsed figures: {line}")
                continue
            run["figures"][figures["where"]] = dict(pairs)
            continue
        row = ROW.match(line)
        if row:
            run["rows"].append(row.groupdict())

    if not run["figures"]:
        run["problems"].append("no figures printed")
    if not run["rows"]:
        run["problems"].append("no rows judged")
    if run["netlist"] is None:
        run["problems"].append("OTA netlist not stated or not the same in every simulation")
    return run


def misses(run):
    return [row for row in run["rows"] if not row["status"].startswith("met")]


def bench_table(runs):
    names = []
    for run in runs:
        for figures in run["figures"].values():
            names += [name for name in figures if name not in names]

    lines = ["| where | OTA | " + " | ".join(names) + " | rows missed |",
             "|---" * (len(names) + 3) + "|"]
    for run in runs:
        missed = ", ".join(row["row"] for row in misses(run)) or "none"
        if run["problems"] or (run["exit"] != 0 and not misses(run)):
            missed += f" (run failed, exit {run['exit']}: {'; '.join(run['problems']) or 'see log'})"
        if not run["figures"]:
            lines.append(f"| {run['corner']} | {run['netlist'] or '?'} | "
                         + " | ".join("" for _ in names) + f" | {missed} |")
        for where, figures in run["figures"].items():
            cells = [figures.get(name, "") for name in names]
            lines.append(f"| {where} | {run['netlist']} | " + " | ".join(cells) + f" | {missed} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of the crossing runs, one a bench")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", type=Path)
    arguments = parser.parse_args(argv)

    sections = []
    missed = []
    failed = []
    for bench in arguments.benches:
        runs = [read_run(arguments.folder, bench, corner) for corner in arguments.corners]
        sections.append(f"## {bench}\n\n{bench_table(runs)}\n")
        for run in runs:
            for row in misses(run):
                missed.append(f"| {bench} | {run['corner']} | {row['row']} | {row['value']} "
                              f"| {row['rest']} | {row['status']} |")
            if run["problems"] or (run["exit"] != 0 and not misses(run)):
                failed.append(f"{bench} at {run['corner']}: exit {run['exit']}, "
                              + ("; ".join(run["problems"]) or "see its log"))

    summary = ["## Misses", ""]
    if missed:
        summary += ["| bench | corner | row | value | limit and where | status |",
                    "|---|---|---|---|---|---|"] + missed
    else:
        summary.append("No row missed.")
    if failed:
        summary += ["", "Runs that failed:", ""] + [f"- {line}" for line in failed]
    text = "\n".join(summary) + "\n\n" + "\n".join(sections)

    print(text)
    if arguments.out:
        arguments.out.write_text(text)
    return 1 if missed or failed else 0


if __name__ == "__main__":
    sys.exit(main())
