"""Clezta crossing summary

    python3 crossings/summary.py FOLDER CORNER...

Reads what crossings/run.sh left in FOLDER for each corner (CORNER.log, the output of `signoff
sim`; CORNER.benches, the benches it ran; CORNER.time, its run time) and prints a Markdown summary:
every row's worst figure at each corner as signoff judged it, the whole-channel benches' figures,
and the run times. It exits 1 when a bench gave no figures, a row line can't be read or a corner's
files are missing, after printing what it could.
"""

import re
import sys
from pathlib import Path

# figures of these benches are printed beside the rows, the split decks' under the same name
WHOLE_CHANNEL = ("function", "window", "recovery", "lin")

ROW = re.compile(r"^row (?P<name>[^,\s]+), (?P<status>met|missed)(?P<how>[^:]*): (?P<value>\S+)"
                 r"(?: (?P<unit>.*?))? \((?P<limit>at (?:least|most)[^)]*)\) at (?P<where>[^;]+)")
BENCH = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<rest>.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class Corner:
    def __init__(self, name):
        self.name = name
        self.benches = []
        self.rows = {}
        self.figures = {}
        self.swept = {}
        self.problems = []
        self.time = None


def parse_figures(text):
    """'a=1, b=2.5e-3' as a dict of the numbers as printed, or None when any part is not a name and a number."""
    figures = {}
    for part in text.split(", "):
        name, equals, value = part.partition("=")
        if not equals or not re.fullmatch(r"\w+", name) or not NUMBER.match(value):
            return None
        figures[name] = value
    return figures


def read_corner(folder, name):
    corner = Corner(name)
    folder = Path(folder)
    benches = folder / f"{name}.benches"
    log = folder / f"{name}.log"
    for path in (benches, log):
        if not path.is_file():
            corner.problems.append(f"{path}: no such file")
    if corner.problems:
        return corner
    corner.benches = benches.read_text().split()

    for line in log.read_text().splitlines():
        if line.startswith("row "):
            found = ROW.match(line)
            if not found:
                corner.problems.append(f"unread row line: {line}")
                continue
            corner.rows[found["name"]] = found.groupdict()
            continue
        found = BENCH.match(line)
        if not found or found["bench"] not in corner.benches or found["corner"] != name:
            continue
        figures = parse_figures(found["rest"])
        if figures is None:
            corner.problems.append(f"{found['bench']}: {found['rest']}")
        elif found["at"]:
            # a bench swept with `at` (temp=0, temp=70) prints one line a point; its rows carry the worst
            corner.swept.setdefault(found["bench"], {})[found["at"].strip()] = figures
        else:
            corner.figures.setdefault(found["bench"], {}).update(figures)

    for bench in corner.benches:
        if bench not in corner.figures and bench not in corner.swept and not any(problem.startswith(f"{bench}: ") for problem in corner.problems):
            corner.problems.append(f"{bench}: no figures")

    timing = folder / f"{name}.time"
    # /usr/bin/time puts "Command exited with non-zero status N" above its figures when a row missed
    lines = timing.read_text().splitlines() if timing.is_file() else []
    words = lines[-1].split() if lines else []
    if len(words) == 3 and all(NUMBER.match(word) for word in words):
        wall, user, system = (float(word) for word in words)
        corner.time = (wall / 60, (user + system) / 60)
    return corner


def summary(corners):
    lines = ["# Crossing runs", "",
             "Written by crossings/summary.py from the `signoff sim` logs of crossings/run.sh. Each row gives "
             "the worst figure at each corner as signoff printed it; a missed row is in bold.", ""]
    names = [corner.name for corner in corners]

    # rows, in the order in which they first appear
    order = []
    for corner in corners:
        order += [name for name in corner.rows if name not in order]
    if order:
        lines += ["| row | limit | unit | " + " | ".join(names) + " |", "|---" * (len(names) + 3) + "|"]
        for name in order:
            first = next(corner.rows[name] for corner in corners if name in corner.rows)
            cells = []
            for corner in corners:
                row = corner.rows.get(name)
                if row is None:
                    cells.append("")
                elif row["status"] == "missed":
                    cells.append(f"**{row['value']} missed**")
                else:
                    cells.append(row["value"])
            lines.append(f"| {name} | {first['limit']} | {first['unit'] or ''} | " + " | ".join(cells) + " |")
        lines.append("")

    # whole-channel figures, split decks beside the others
    keys = []
    for corner in corners:
        for bench, figures in corner.figures.items():
            base = bench.removesuffix("_split")
            if base in WHOLE_CHANNEL:
                keys += [(base, figure) for figure in figures if (base, figure) not in keys]
    if keys:
        lines += ["Whole-channel benches (at the VDDP corners, their decks with VDDP set apart):", "",
                  "| figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        for base, figure in keys:
            cells = []
            for corner in corners:
                figures = corner.figures.get(base, corner.figures.get(f"{base}_split", {}))
                cells.append(figures.get(figure, ""))
            lines.append(f"| {base}.{figure} | " + " | ".join(cells) + " |")
        lines.append("")

    lines += ["| corner | benches | wall, min | core-minutes |", "|---|---|---|---|"]
    for corner in corners:
        wall, core = (f"{corner.time[0]:.1f}", f"{corner.time[1]:.1f}") if corner.time else ("not recorded", "")
        lines.append(f"| {corner.name} | {' '.join(corner.benches)} | {wall} | {core} |")
    lines.append("")

    problems = [f"- {corner.name}: {problem}" for corner in corners for problem in corner.problems]
    missed = [f"- {corner.name}: {name}" for corner in corners for name, row in corner.rows.items()
              if row["status"] == "missed"]
    lines += ["Missed rows:", ""] + (missed or ["- none"]) + [""]
    lines += ["Runs that gave no figures or could not be read:", ""] + (problems or ["- none"])
    return "\n".join(lines) + "\n", not problems


def main(argv):
    if len(argv) < 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    corners = [read_corner(argv[1], name) for name in argv[2:]]
    text, complete = summary(corners)
    sys.stdout.write(text)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
