"""Write the results tables of README.md and doc/datasheet.md from the last `make check` (signoff run of every configuration)."""

import csv
import datetime
import json
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.md"
BEGIN = "<!-- results begin: written by scripts/results.py from the last signoff run, not by hand -->"
END = "<!-- results end -->"
CORNERS = ["tt", "ss_0C", "ff_70C"]


def rows_of(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(ROOT / data["include"])
    return rows + data.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def cell(entries):
    """Values of one row at one corner: plain, over samples, or at each 'at' setting."""
    if not entries:
        return ""
    plain = [value for qualifier, value in entries if not qualifier]
    samples = [value for qualifier, value in entries if qualifier.startswith("sample")]
    settings = [(qualifier, value) for qualifier, value in entries if qualifier and not qualifier.startswith("sample")]
    parts = [f"{value:.4g}" for value in plain]
    if samples:
        parts.append(f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)} samples)")
    parts += [f"{value:.4g} ({qualifier})" for qualifier, value in settings]
    return ", ".join(parts)


def pending_rows(name):
    """Rows of this configuration on signoff/pending."""
    rows = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            rows.add(parts[2])
    return rows


def netlist_text(config):
    data = tomllib.loads(config.read_text())
    library = data.get("library", {})
    drawn = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    if library.get("layout") and len(library.get("cells", [])) > 1:
        return "every leaf extracted, estimated wire loads between the blocks"
    if library.get("layout"):
        return "extracted layout"
    if drawn == library.get("cells"):
        return "the whole macro extracted as one layout"
    if drawn:
        return f"{' and '.join(drawn)} extracted, the other blocks schematic"
    return "schematic"


def source_of(config, row):
    """Where a row's figure comes from."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model, fitted to block simulations of the extracted leaves"
    if bench == "logic":
        return "RTL, and a yosys netlist of the kit's cells, in Icarus"
    if bench == "flow":
        return "routed layout, OpenSTA"
    return f"transistors, {netlist_text(config)}"


def values_of(name):
    """{(row, corner): [(qualifier, value)]} of a configuration's last run."""
    values = defaultdict(list)
    with open(ROOT / "build" / "signoff" / name / "spec" / "values.csv") as source:
        for entry in csv.DictReader(source):
            corner, _, qualifier = entry["where"].partition(" ")
            values[entry["row"], corner].append((qualifier, float(entry["value"])))
    return values


def table(config, with_source=False):
    name = config.stem
    folder = ROOT / "build" / "signoff" / name
    report = json.loads((folder / "report.json").read_text())
    values = values_of(name)
    status = {item["name"]: item["status"] for item in report["checks"].get("spec", {}).get("items", [])}
    pending = pending_rows(name)

    extra = " Source |" if with_source else ""
    lines = [f"**{name}** (verdict {report['verdict']}, {netlist_text(config)})", "",
             "| Row | Limit | " + " | ".join(CORNERS) + " | Status |" + extra,
             "|---|---|" + "---|" * len(CORNERS) + "---|" + ("---|" if with_source else "")]
    for row in rows_of(config):
        cells = [cell(values.get((row["name"], corner), [])) for corner in CORNERS]
        if row["name"] in pending:
            flag = "pending"
        elif row.get("stretch"):
            flag = "stretch, gates nothing" if any(cells) else "stretch, not built"
        else:
            flag = status.get(row["name"], "not reported")
        source = f" {source_of(config, row)} |" if with_source else ""
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {flag} |" + source)
    return lines


def wiring_table():
    """The macro's own rows on the whole extracted layout, beside the same rows with estimated wiring."""
    macro, leaves = values_of("xo32k_macro"), values_of("xo32k")
    rows = [row["name"] for row in rows_of(ROOT / "signoff" / "xo32k_macro.toml")]
    lines = ["**Drawn wiring against the estimate**: each row of xo32k_macro (the whole macro extracted as one) "
             "beside the same row of xo32k (every leaf extracted, estimated wire loads between the blocks).", "",
             "| Row | " + " | ".join(f"{corner} macro | {corner} estimate" for corner in CORNERS) + " |",
             "|---|" + "---|---|" * len(CORNERS)]
    for row in rows:
        cells = []
        for corner in CORNERS:
            cells += [cell(macro.get((row, corner), [])), cell(leaves.get((row, corner), []))]
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    return lines


def write_between(path, lines):
    text = path.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"results: {path.name} has no results markers")
    head, _, rest = text.partition(BEGIN)
    _, _, tail = rest.partition(END)
    path.write_text(head + "\n".join(lines) + tail)
    print(f"results: {path.relative_to(ROOT)} table written")


def main():
    configs = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    # the commit of the run, when its build folder was copied from a clean clone
    commit = sys.argv[1] if len(sys.argv) > 1 else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    preface = (f"From `make check` (`signoff run` on every configuration in signoff/) at commit {commit}, "
               f"written on {datetime.date.today().isoformat()}. Extraction is capacitance only. In xo32k every leaf "
               "is its extracted layout and the nets between the blocks carry estimated wire loads, while "
               "xo32k_macro is the drawn macro extracted as one, wiring and all. An empty cell is a row that is not "
               "run at that corner, and a pending row is on signoff/pending.")
    for config in configs:
        if not (ROOT / "build" / "signoff" / config.stem / "report.json").exists():
            sys.exit(f"results: no signoff run of {config.name}; run make check first")
    for path, with_source in ((README, False), (DATASHEET, True)):
        lines = [BEGIN, "", preface, ""]
        for config in configs:
            lines += table(config, with_source) + [""]
        lines += wiring_table() + ["", END]
        write_between(path, lines)


if __name__ == "__main__":
    main()
