#!/usr/bin/env python3
# ============================================================================
# report.py: crossing results table from signoff's run tables
# ============================================================================
# signoff judges every row, and this script only lays its verdicts side by
# side. A missing table, a garbled line or an unknown status stops it before
# anything is written. A row that signoff could not measure is written down and
# then fails the run. With --section the results make one numbered section of
# an existing report and every other section is kept as it stands, and the
# whole report in turn keeps the sections written that way.

import argparse
import pathlib
import re
import sys
import tomllib

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(met|missed) on the (.+?)( \(stretch\))?$")
NOT_MEASURED = "not measured"
HEADING = re.compile(r"^## (\d+) (.+)$")
MAIN_SECTIONS = [(1, "Conditions"), (2, "Results"), (3, "Misses")]


class ReportError(Exception):
    pass


def split_line(line):
    # signoff escapes a bar inside a cell as \|
    cells = []
    current = ""
    index = 0
    body = line.strip()
    if not (body.startswith("|") and body.endswith("|")):
        raise ReportError(f"not a table line: {line!r}")
    body = body[1:-1]
    while index < len(body):
        if body[index] == "\\" and index + 1 < len(body) and body[index + 1] == "|":
            current += "\\|"
            index += 2
            continue
        if body[index] == "|":
            cells.append(current.strip())
            current = ""
        else:
            current += body[index]
        index += 1
    cells.append(current.strip())
    return cells


def read_table(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ReportError(f"{path}: no rows")
    if split_line(lines[0]) != COLUMNS:
        raise ReportError(f"{path}: unexpected header {lines[0]!r}")
    rows = []
    for line in lines[2:]:
        cells = split_line(line)
        if len(cells) != len(COLUMNS):
            raise ReportError(f"{path}: {len(cells)} cells in {line!r}")
        row = dict(zip(COLUMNS, cells))
        status = row["Status"]
        if status == NOT_MEASURED:
            row["verdict"], row["view"] = NOT_MEASURED, None
        else:
            match = STATUS.match(status)
            if not match:
                raise ReportError(f"{path}: unknown status {status!r}")
            row["verdict"], row["view"] = match.group(1), match.group(2)
            try:
                float(row["Worst"])
            except ValueError:
                raise ReportError(f"{path}: worst figure {row['Worst']!r} is not a number")
        rows.append(row)
    return rows


def read_corners(config_paths):
    corners = {}
    for path in config_paths:
        try:
            data = tomllib.loads(pathlib.Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReportError(f"{path}: {error}")
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
    return corners


def cell(row):
    if row["verdict"] == NOT_MEASURED:
        return "not measured"
    if row["verdict"] == "missed":
        return f"{row['Worst']} (missed)"
    return row["Worst"]


def describe(corner):
    vddl = corner.get("params", {}).get("vddl")
    if vddl is None:
        raise ReportError(f"corner {corner['name']} has no vddl")
    return (f"| {corner['name']} | {corner['process']} | {corner.get('res', 'typical')} "
            f"| {corner['vdd']:.2f} | {vddl:.2f} | {corner['temp']} |")


def collect(root, crossings, parts, corners):
    results = {}
    order = []
    problems = []
    for crossing in crossings:
        if crossing not in corners:
            raise ReportError(f"crossing {crossing} has no [[corner]] in the configuration")
        for part in parts:
            for row in read_table(root / crossing / part / "spec" / "table.md"):
                key = row["Row"]
                if key not in results:
                    results[key] = {"limit": row["Limit"], "unit": row["Unit"]}
                    order.append(key)
                if crossing in results[key]:
                    raise ReportError(f"row {key!r} appears twice at {crossing}")
                results[key][crossing] = row
                if row["verdict"] == NOT_MEASURED:
                    problems.append(f"{key} at {crossing}: not measured")
    return results, order, problems


def conditions(crossings, corners, commands, opening):
    out = []
    out.append(opening + " Resistors")
    out.append("and MIM capacitors take the kit's corner named in the third column.")
    out.append("")
    out.append("| Crossing | MOS | rppd, MIM | VDD (V) | VDDL (V) | Temperature (C) |")
    out.append("|---|---|---|---|---|---|")
    for crossing in crossings:
        out.append(describe(corners[crossing]))
    out.append("")
    out.append("The figures come from the following commands, with CROSSING replaced by each name above.")
    out.append("")
    for command in commands:
        out.append(f"    {command}")
    return out


def results_table(results, order, crossings, parts, problems):
    out = []
    out.append("The following table gives the worst figure of each row at each crossing, over the")
    out.append("row's input levels and loads, as signoff judged it, and the view that signoff names")
    out.append("in its verdict. In a configuration of kind models signoff names the schematic even")
    out.append("where a cell with a layout key is simulated from its extraction, so the amplifier core")
    out.append("is extracted in every bench that holds it (each run's cells.spice says \"extracted by")
    if "offset" in parts:
        out.append("Magic\"). A row marked missed fails its limit there. The offset rows take")
        out.append("abs(mean) + 3 sigma of 5 samples, which spreads more than the 30 samples of sign-off.")
    else:
        out.append("Magic\"). A row marked missed fails its limit there.")
    out.append("")
    out.append("| Row | Limit | Unit | View named | " + " | ".join(crossings) + " |")
    out.append("|---|---|---|---|" + "---|" * len(crossings))
    misses = []
    for key in order:
        entry = results[key]
        cells = []
        for crossing in crossings:
            row = entry.get(crossing)
            if row is None:
                problems.append(f"{key} at {crossing}: no figure")
                cells.append("no figure")
                continue
            cells.append(cell(row))
            if row["verdict"] == "missed":
                misses.append(f"| {key} | {crossing} | {row['Where']} | {row['Worst']} "
                              f"| {entry['limit']} |")
        views = sorted({row["view"] for row in entry.values()
                        if isinstance(row, dict) and row.get("view")})
        view = ", ".join(views) if views else "none"
        out.append(f"| {key} | {entry['limit']} | {entry['unit']} | {view} | "
                   + " | ".join(cells) + " |")
    return out, misses


def misses_list(misses, problems):
    out = []
    if misses:
        out.append("The following table lists every row missed at a crossing, with the case where")
        out.append("signoff found its worst figure.")
        out.append("")
        out.append("| Row | Crossing | Where | Figure | Limit |")
        out.append("|---|---|---|---|---|")
        out.extend(misses)
    else:
        out.append("No row was missed at any crossing.")
    if problems:
        out.append("")
        out.append("The following rows gave no figure, so these crossings are not complete.")
        out.append("")
        for problem in problems:
            out.append(f"- {problem}")
    return out


def heading():
    return [
        "# GOATS crossings",
        "",
        "This file is generated by `crossings/report.py` from the spec/table.md files that",
        "`make crossings` leaves under build/crossings. Edit the configuration or the benches,",
        "never this file.",
    ]


def build(root, crossings, parts, corners, commands):
    results, order, problems = collect(root, crossings, parts, corners)
    table, misses = results_table(results, order, crossings, parts, problems)
    out = heading()
    out.append("")
    out.append("## 1 Conditions")
    out.append("")
    out.extend(conditions(crossings, corners, commands,
                          "Each block's shortest bench runs once, outside CI, at the crossings below."))
    out.append("")
    out.append("## 2 Results")
    out.append("")
    out.extend(table)
    out.append("")
    out.append("## 3 Misses")
    out.append("")
    out.extend(misses_list(misses, problems))
    return "\n".join(out) + "\n", problems


def build_section(number, title, root, crossings, parts, corners, commands):
    results, order, problems = collect(root, crossings, parts, corners)
    table, misses = results_table(results, order, crossings, parts, problems)
    out = [f"## {number} {title}", ""]
    out.append("This section is generated by `crossings/report.py` from the spec/table.md files under")
    out.append(f"{root}. Writing it again leaves the rest of this file as it was.")
    out.append("")
    out.append(f"### {number}.1 Conditions")
    out.append("")
    out.extend(conditions(crossings, corners, commands,
                          "Each bench runs once, outside CI, at the crossings below."))
    out.append("")
    out.append(f"### {number}.2 Results")
    out.append("")
    out.extend(table)
    out.append("")
    out.append(f"### {number}.3 Misses")
    out.append("")
    out.extend(misses_list(misses, problems))
    return out, problems


def read_record(path):
    # The part before the first numbered section, and each section in order.
    if not path.exists():
        return None
    preamble, sections = [], []
    for line in path.read_text().splitlines():
        if line.startswith("## "):
            match = HEADING.match(line)
            if not match:
                raise ReportError(f"{path}: section heading without a number: {line!r}")
            number, title = int(match.group(1)), match.group(2)
            if any(section["title"] == title or section["number"] == number for section in sections):
                raise ReportError(f"{path}: section {line!r} appears twice")
            sections.append({"number": number, "title": title, "lines": [line]})
        elif sections:
            sections[-1]["lines"].append(line)
        else:
            preamble.append(line)
    for section in sections:
        while section["lines"] and not section["lines"][-1].strip():
            section["lines"].pop()
    return preamble, sections


def added_sections(record):
    # Sections that a --section run wrote, which the whole report keeps.
    if record is None:
        return []
    return [section for section in record[1]
            if (section["number"], section["title"]) not in MAIN_SECTIONS]


def join(preamble, sections):
    out = list(preamble)
    while out and not out[-1].strip():
        out.pop()
    for section in sections:
        out.append("")
        out.extend(section["lines"])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="crossing results table")
    parser.add_argument("--root", required=True, help="folder holding one folder a crossing")
    parser.add_argument("--crossings", required=True, help="crossing names, space-separated")
    parser.add_argument("--parts", required=True, help="run folders in each crossing")
    parser.add_argument("--config", action="append", required=True,
                        help="TOML file holding [[corner]] entries; may repeat")
    parser.add_argument("--command", action="append", required=True,
                        help="command that made the figures; may repeat")
    parser.add_argument("--output", required=True)
    parser.add_argument("--section",
                        help="write one numbered section of this title into the output, "
                             "keeping the rest of the file")
    args = parser.parse_args(argv)
    output = pathlib.Path(args.output)
    crossings, parts = args.crossings.split(), args.parts.split()
    try:
        corners = read_corners(args.config)
        record = read_record(output)
        if args.section is None:
            text, problems = build(pathlib.Path(args.root), crossings, parts, corners, args.command)
            if added_sections(record):
                text = join(text.splitlines(), added_sections(record))
        else:
            if args.section in [title for _, title in MAIN_SECTIONS]:
                raise ReportError(f"section {args.section!r} is one of the whole report's own")
            preamble, sections = record if record is not None else (heading(), [])
            kept = [section for section in sections if section["title"] != args.section]
            numbers = [section["number"] for section in sections if section["title"] == args.section]
            number = numbers[0] if numbers else max([3] + [section["number"] for section in sections]) + 1
            lines, problems = build_section(number, args.section, pathlib.Path(args.root),
                                            crossings, parts, corners, args.command)
            kept.append({"number": number, "title": args.section, "lines": lines})
            text = join(preamble, sorted(kept, key=lambda section: section["number"]))
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    for problem in problems:
        print(f"report: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
