"""Run the macro's benches once at the crossings of the specification's ranges and write doc/crossings.md."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runs import CONFIG, ROOT, commit_text, drawn_blocks, figures, missed_rows, netlist_text, revision, simulate  # noqa: E402

BUILD = ROOT / "build" / "crossings"
REPORT = ROOT / "doc" / "crossings.md"
BENCHES = ["negres", "stability", "powerup", "steady", "off"]
CORES = sys.argv[1] if len(sys.argv) > 1 else "4"

# res_xhigh_po's body loses the kit's temperature coefficients in ngspice. The kit's
# sheet resistance can't be overridden (a parameter with GAUSS in it keeps its first
# definition), so the true value at temperature is reached by scaling each resistor's
# length in a copy of the schematic netlists. Its own capacitance scales with it.
SHEET = {"low": 1700.0, "typical": 2000.0, "high": 2300.0}
LENGTH = re.compile(r"(sky130_fd_pr__res_xhigh_po_0p35\s.*?\bL=)([0-9.]+)", re.IGNORECASE)
LENGTH_OFFSET = 0.0592


def true_sheet(rescap, temp):
    sheet = SHEET[rescap]
    delta = temp - 25.0
    tc1 = -1.47e-3 - 5e-7 * sheet
    tc2 = 2.7e-6
    return sheet * (1 + tc1 * delta + tc2 * delta**2)


# name, process, supply, temperature, res and cap, reference (nA), true resistors, what it shows
CROSSINGS = [
    ("ss_0C_rc_low", "ss", 1.62, 0, "low", 20, False, "passives against transistors, slow and cold"),
    ("ff_70C_1v62_rc_high", "ff", 1.62, 70, "high", 20, False, "passives against transistors, fast and hot at low supply"),
    ("ss_70C_1v62", "ss", 1.62, 70, "typical", 20, False, "slow and hot, the worst case for the negative resistance with the crystal"),
    ("tt_1v62", "tt", 1.62, 27, "typical", 20, False, "frequency against supply on transistors"),
    ("tt_1v98", "tt", 1.98, 27, "typical", 20, False, "frequency against supply on transistors"),
    ("ss_0C_iref16", "ss", 1.62, 0, "high", 16, False, "reference 20% low"),
    ("ss_0C_iref24", "ss", 1.62, 0, "high", 24, False, "reference 20% high"),
    ("ff_70C_iref16", "ff", 1.98, 70, "low", 16, False, "reference 20% low"),
    ("ff_70C_iref24", "ff", 1.98, 70, "low", 24, False, "reference 20% high"),
    ("ss_0C_true_res", "ss", 1.62, 0, "high", 20, True, "res_xhigh_po at its true value at 0 C"),
    ("ff_70C_true_res", "ff", 1.98, 70, "low", 20, True, "res_xhigh_po at its true value at 70 C"),
]

# figures in the report, by bench
COLUMNS = [
    ("negres", "rneg_kohm", "core impedance (kohm)"),
    ("negres", "rneg_with_crystal_kohm", "with crystal (kohm)"),
    ("stability", "residual_pct", "residual (%)"),
    ("stability", "cm_ringing_pct", "cm overshoot (%)"),
    ("powerup", "growth_pct", "power-up growth (%)"),
    ("steady", "growth_from_low_pct", "growth from 0.3 V (%)"),
    ("steady", "decay_from_high_pct", "decay from 0.7 V (%)"),
    ("steady", "freq_low_ppm", "frequency at 0.3 V (ppm)"),
    ("steady", "freq_high_ppm", "frequency at 0.7 V (ppm)"),
    ("steady", "idd_ua", "supply (uA)"),
    ("steady", "drive_uw", "drive (uW)"),
    ("steady", "duty_pct", "duty (%)"),
    ("steady", "load_margin_v", "load margin (V)"),
    ("off", "idd_off_na", "disabled (nA)"),
]



def corner_block(name, process, supply, temp, rescap, reference, true_res):
    lines = ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {supply}", f"temp = {temp}"]
    if rescap != "typical":
        lines += [f'res = "{rescap}"', f'cap = "{rescap}"']
    lines.append(f"params = {{iref_na = {reference}}}")
    return "\n".join(lines) + "\n"


def scaled_netlists(folder, scale):
    """Copies of the schematic netlists with every res_xhigh_po scaled in value by the given factor."""
    folder.mkdir(parents=True, exist_ok=True)
    count = 0
    for netlist in sorted((ROOT / "build" / "xschem").glob("*.spice")):
        text, found = LENGTH.subn(
            lambda match: match.group(1) + f"{(float(match.group(2)) - LENGTH_OFFSET) * scale + LENGTH_OFFSET:.4f}",
            netlist.read_text())
        (folder / netlist.name).write_text(text)
        count += found
    if count == 0:
        sys.exit(f"crossings: no res_xhigh_po found in build/xschem to scale")
    return count


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    corners = "".join(corner_block(*crossing[:7]) for crossing in CROSSINGS)

    # one run for the crossings at the kit's resistor values, one for each true-value crossing
    runs = []
    config = BUILD / "crossings.toml"
    config.write_text(CONFIG.read_text() + corners)
    plain = [crossing[0] for crossing in CROSSINGS if not crossing[6]]
    runs.append((plain, *simulate("crossings", config, BENCHES, plain, BUILD / "run", cores=CORES), BUILD / "run"))
    for name, process, supply, temp, rescap, reference, true_res, shows in CROSSINGS:
        if not true_res:
            continue
        netlists = BUILD / "netlists" / name
        scaled_netlists(netlists, true_sheet(rescap, temp) / SHEET[rescap])
        text = CONFIG.read_text().replace('"build/xschem/{cell}.spice"', f'"{netlists.relative_to(ROOT)}/{{cell}}.spice"')
        if str(netlists.relative_to(ROOT)) not in text:
            sys.exit("crossings: the configuration's schematic path was not found")
        config = BUILD / f"crossings_{name}.toml"
        config.write_text(text + corners)
        runs.append(([name], *simulate("crossings", config, BENCHES, [name], BUILD / name, ["--schematic"], CORES),
                     BUILD / name))

    values = {}
    missed = []
    for names, command, stdout, out in runs:
        for name in names:
            for bench in BENCHES:
                folder = out / "spec" / bench / name
                try:
                    values[name, bench] = figures(folder)
                except FileNotFoundError:
                    sys.exit(f"crossings: no run of {bench} at {name} in {folder}")
        missed += missed_rows(stdout)
    netlist = netlist_text(drawn_blocks())
    record = revision()

    lines = [
        "# Crossing runs",
        "",
        f"Generated by `make crossings` (scripts/crossings.py) on {record['date']} from commit "
        f"{commit_text(record)}. Do not edit it by hand. The crossings at the "
        f"kit's resistor values ran with {netlist}. The runs were:",
        "",
        *[f"- `{' '.join(command)}`" for names, command, stdout, out in runs],
        "",
        "The true-value crossings run every block on its schematic, with every res_xhigh_po lengthened or shortened to its "
        "value at temperature from the kit's tc1 = -1.47e-3 - 5e-7 x rsheet per K and tc2 = 2.7e-6 per K2. The "
        "resistors' own capacitance scales with the length, so it is 7% high at 0 C and 10% low at 70 C in those two runs.",
        "",
        "| Crossing | Process | VDD (V) | Temp (C) | R and C | IREF (nA) | xhigh sheet (ohm/sq) | Shows |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, process, supply, temp, rescap, reference, true_res, shows in CROSSINGS:
        sheet = f"{true_sheet(rescap, temp):.0f} (true, by length)" if true_res else f"{SHEET[rescap]:.0f}"
        lines.append(f"| {name} | {process} | {supply} | {temp} | {rescap} | {reference} | {sheet} | {shows} |")

    lines += ["", "| Figure | " + " | ".join(crossing[0] for crossing in CROSSINGS) + " |",
              "|---|" + "---|" * len(CROSSINGS)]
    for bench, figure, label in COLUMNS:
        cells = []
        for crossing in CROSSINGS:
            value = values[crossing[0], bench].get(figure)
            cells.append("none" if value is None else f"{value:.4g}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")

    # supply current per nA of reference
    lines += ["", "Supply current per nA of reference, from the IREF crossings:", ""]
    for corner in ("ss_0C", "ff_70C"):
        low = values[f"{corner}_iref16", "steady"].get("idd_ua")
        high = values[f"{corner}_iref24", "steady"].get("idd_ua")
        if low is None or high is None:
            lines.append(f"- {corner}: not measured")
        else:
            lines.append(f"- {corner}: {1000 * (high - low) / 8:.1f} nA per nA ({low:.3f} uA at 16 nA, {high:.3f} uA at 24 nA)")

    lines += ["", "Rows that signoff reported as not met at a crossing:", ""]
    lines += [f"- {line}" for line in missed] or ["- none"]
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
