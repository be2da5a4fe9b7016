"""Trim bench: the model's frequency against the code of TRIM at the corner, and its span against the transistors'."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.model import (FIGURE, PRESET_RUN_S, REFERENCE_HZ, characterise, compile_model, make_folder,  # noqa: E402
                           need, ngspice, run_model, settled, write_card)
from measure import MeasureError, error_ppm, read_wrdata, referenced_frequency_hz  # noqa: E402
from measure.trim import (across_pins, bank_change, fit_pulling, pulling_hz, read_bank, span_error_pct,  # noqa: E402
                          trim_figures)

NOMINAL = 155
BANK_DECK = ROOT / "benches" / "blocks" / "xo_load_bank.sp"
STEADY_DECK = ROOT / "benches" / "steady.sp"
STEADY_POST = ROOT / "benches" / "steady.py"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Codes run on the model to the settled amplitude. Every other code comes from the
# crystal's pulling, with the load it meets fitted to these runs as a quadratic in the
# bank's change across the pins (measure/trim.py), the runs denser where it pulls most.
RUN_CODES = (0, 40, 96, NOMINAL, 255)

# motional current of the nominal run's start, 0.45 V peak differential
START_A = 0.45 * 1.544e-6

# the steady bench's runs: the last 50 of 100 cycles, at the bank's two ends
PERIOD = 1 / 32768
WINDOW = (50 * PERIOD, 100 * PERIOD)
ENDS = (0, 255)

# A settled run's frequency over 50 cycles wanders from one window to the next by
# 0.17 ppm rms, and over 0.1 s it holds within 0.002 ppm (model fitted at tt on the
# schematics, code 96, trim bench), so it is taken over the last 0.1 s once the
# envelope holds within 0.1%.
FREQUENCY_WINDOW_S = 0.1
SETTLED = 0.001
RUNS = 3

# the filled curve must pass through the runs it was fitted to
FIT_RESIDUAL_PPM = 0.1


def bank_table(run):
    """xo_load alone at every code, from its own deck with the corner's header and netlist."""
    folder = run / "bank"
    make_folder(folder)
    deck = BANK_DECK.read_text().splitlines()
    text = "\n".join([deck[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      *deck[1:]]) + "\n"
    ngspice(BANK_DECK.name, folder, text)
    return read_bank(folder / "bank.txt")


def model_frequency(folder, osdi, card, bank, code, supply, temp, start):
    """The model at one code, run on from its own end until its envelope holds within SETTLED."""
    make_folder(folder)
    write_card(folder, {**card, **bank_change(bank, code, NOMINAL)}, supply, temp)
    for _ in range(RUNS):
        amplitude, frequency, envelope = run_model(folder, osdi, start, PRESET_RUN_S, FREQUENCY_WINDOW_S)
        start = envelope["envelope"][-1]

        # a window of 0.1 s is over 20 MB, and nothing reads it again
        (folder / "window.txt").unlink()
        if settled(envelope, SETTLED):
            return amplitude, frequency, start
    raise MeasureError(f"{folder}/run.sp: the envelope still moves by {SETTLED:.1%} after {RUNS} runs")


def pins_ppm(path):
    """Frequency error of the pins over the steady window, against the reference crystal on the same steps."""
    wave = read_wrdata(path, ["v(xin)", "v(xout)", "v(refa)", "v(refb)"])
    pins = wave["v(xin)"] - wave["v(xout)"]
    reference = wave["v(refa)"] - wave["v(refb)"]
    return error_ppm(referenced_frequency_hz(wave["time"], pins, reference, REFERENCE_HZ, *WINDOW))


def flattened(path):
    """A deck with its includes written out, each found beside the file that includes it, and without .end."""
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"^\.include\s+[\"']?([^\"'\s]+)", line, re.IGNORECASE)
        if include:
            lines += flattened((path.parent / include.group(1)).resolve())
        elif line.strip().lower() != ".end":
            lines.append(line)
    return lines


def kit_cells(deck, netlist):
    """The standard cells that a deck instantiates and the bench's netlist lacks, from the kit's library."""
    wanted = set(re.findall(r"(?m)^x\S*\s.*\s(sky130_fd_sc_hd__\w+)\s*$", deck, re.IGNORECASE))
    wanted -= set(re.findall(r"(?im)^\.subckt\s+(sky130_fd_sc_hd__\w+)", netlist))
    path = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    library = path.read_text()
    blocks = []
    for name in sorted(wanted):
        block = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", library)
        if not block:
            raise MeasureError(f"{path}: no subcircuit {name}")
        blocks.append(block.group(0))
    return "\n".join(blocks)


def steady_transistors(run, code):
    """The steady deck and its figures at one code, on the bench's netlist."""
    folder = run / f"steady_{code:03d}"
    make_folder(folder)
    deck = "\n".join(flattened(STEADY_DECK))
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # The code is set after the deck's own default, as signoff sets a row's parameters.
    # ngspice can then lose a parameter that follows the redefined one, so unused names
    # come last, as in signoff's own runs.
    text = "\n".join([f"* trim: the steady deck at code {code}",
                      f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}",
                      kit_cells(deck, netlist.read_text()), deck, f".param trim={code}",
                      ".param " + " ".join(f"spare{k}=0" for k in range(100)), ".end"]) + "\n"
    ngspice("steady.sp", folder, text)
    result = subprocess.run([sys.executable, str(STEADY_POST)], cwd=ROOT, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{STEADY_POST} at code {code}: exit {result.returncode}, see {folder / 'post.log'}")
    matches = filter(None, map(FIGURE.match, result.stdout.splitlines()))
    figures = {match.group(1): float(match.group(2)) for match in matches}
    return need(figures, ["freq_low_ppm", "freq_high_ppm"], f"{STEADY_POST} at code {code}")


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    supply = float(os.environ["SIGNOFF_VDD"])
    iref_na = float(os.environ.get("SIGNOFF_IREF_NA", "20"))

    osdi = compile_model(run)
    card, _ = characterise(run / "fit", supply, iref_na, temp)
    bank = bank_table(run)
    change = across_pins(bank, NOMINAL)

    # The model settled at a few codes, outwards from the nominal, each run started from
    # the settled motional current of its neighbour towards the nominal.
    frequencies = {}

    def settle(code, start):
        amplitude, frequencies[code], motional = model_frequency(run / f"code_{code:03d}", osdi, card, bank, code,
                                                                 supply, temp, start)
        print(f"model_code{code}_ppm = {error_ppm(frequencies[code]):.6g}")
        print(f"model_code{code}_amplitude_v = {amplitude:.6g}")
        return motional

    nominal = settle(NOMINAL, START_A)
    below = sorted((code for code in RUN_CODES if code < NOMINAL), reverse=True)
    above = sorted(code for code in RUN_CODES if code > NOMINAL)
    for side in (below, above):
        start = nominal
        for code in side:
            start = settle(code, start)

    # every code from the pulling fit
    codes = sorted(frequencies)
    pulling = fit_pulling(change[codes], [frequencies[code] for code in codes])
    if pulling["residual_ppm"] > FIT_RESIDUAL_PPM:
        raise MeasureError(f"pulling: the fit misses a run by {pulling['residual_ppm']:.3g} ppm")
    frequency_ppm = np.array([error_ppm(value) for value in pulling_hz(pulling, change)])
    figures = trim_figures(frequency_ppm)
    print(f"trim_step_ppm = {figures['step']:.6g}")
    print(f"trim_step_least_ppm = {figures['step_least']:.6g}")
    print(f"trim_range_ppm = {figures['range']:.6g}")
    for code in (0, NOMINAL, 255):
        print(f"freq_code{code}_ppm = {frequency_ppm[code]:.6g}")
    print(f"pulling_load_pf = {pulling['load'] * 1e12:.6g}")
    print(f"pulling_response = {pulling['response']:.6g}")
    print(f"pulling_curvature_per_pf = {pulling['curvature'] * 1e-12:.6g}")
    print(f"pulling_residual_ppm = {pulling['residual_ppm']:.6g}")
    np.savetxt(run / "trim.csv", np.column_stack([bank["code"], frequency_ppm]), delimiter=",",
               header="code,frequency_error_ppm", comments="", fmt=["%d", "%.6g"])

    if os.environ.get("SIGNOFF_CORNER") != "tt":
        return

    # Span from code 0 to 255 at 0.3 and 0.7 V, model against transistors. The model
    # runs in the folders of its settled runs at those codes, which hold their cards.
    model_runs, transistor_runs = {}, {}
    for code in ENDS:
        folder = run / f"code_{code:03d}"
        ngspice("preset.sp", folder)
        model_runs[code] = [pins_ppm(folder / f"steady_{name}.txt") for name in ("low", "high")]
        transistor_runs[code] = steady_transistors(run, code)
    for k, name in enumerate(("low", "high")):
        model_span = model_runs[ENDS[0]][k] - model_runs[ENDS[1]][k]
        transistor_span = transistor_runs[ENDS[0]][k] - transistor_runs[ENDS[1]][k]
        print(f"trim_span_{name}_model_ppm = {model_span:.6g}")
        print(f"trim_span_{name}_transistor_ppm = {transistor_span:.6g}")
        print(f"trim_agreement_{name}_pct = {span_error_pct(model_span, transistor_span):.6g}")


if __name__ == "__main__":
    main()
