"""Model bench: block simulations at the corner, their fit, and the Verilog-A macro on the bench crystal."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_wrdata, referenced_frequency_hz  # noqa: E402
from measure.model_fit import (NODES, drain_swing, fit_boost, fit_first_order, fit_hold_rate, fit_network, fit_pair,  # noqa: E402
                               pair_small_signal, read_admittance_column, read_table, thermal_voltage)
from measure.startup import final_spread_pct, overshoot_pct, settle_band_pct, time_to_fraction  # noqa: E402

DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "xo32k_model.va"
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# a measure that finds nothing keeps its old value, so it voids the run
FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+\S+.*failed!", re.IGNORECASE)
SUPPLY_RANGE = (1.62, 1.98)
OMEGA = 2 * math.pi * 32768

# 1 mV peak differential, as motional current
KICK_A = 1.544e-9

# reference crystal of the run deck: bench crystal with ideal 12 pF loads
REFERENCE_HZ = 1 / (2 * math.pi * math.sqrt(7866.7 / (1 / 3e-15 + 1 / (1.5e-12 + 6e-12))))

# the regulator's staircase in reg.sp: peak differential amplitude from each millisecond
STAIRCASE = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]
STOP_FROM, STOP_TIME = 0.5, 10.001e-3

# run.sp's length and its last 50 cycles; a run that has not settled is taken again at LONG_RUN_S.
# The supply runs start from the settled motional current and need only PRESET_RUN_S.
RUN_S, WINDOW_S, LONG_RUN_S, PRESET_RUN_S = 0.8, 0.0015, 4.0, 0.4


def ngspice(deck, folder, text=None):
    """Run one deck in `folder`, as it stands in benches/model or as `text`, and return the figures that it printed."""
    if text is None:
        shutil.copy(DECKS / deck, folder / deck)
    else:
        (folder / deck).write_text(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or FAILED.match(line)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{folder / deck}: ngspice failed: {(errors or [f'exit {result.returncode}'])[0]}")

    # An operating point that only the transient fallback found can leave a node anywhere.
    if "transient op started" in log.lower():
        raise MeasureError(f"{folder / deck}: the operating point converged only by ngspice's transient fallback")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasureError(f"{deck}: no value printed for {', '.join(missing)}")
    return [figures[name] for name in names]


def make_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


def prepare(folder, supply, iref_na):
    make_folder(folder)
    shutil.copy(DECKS / "inputs.sp", folder / "inputs.sp")
    (folder / "corner.spice").write_text(
        f".include {os.environ['SIGNOFF_HEADER']}\n"
        f".include {os.environ['SIGNOFF_NETLIST']}\n"
        f".include {ROOT / 'build' / 'spice' / 'xo32k_wired.spice'}\n"
        f".param supply={supply} iref_na={iref_na}\n")


def characterise(folder, supply, iref_na, temp):
    """Block simulations at one supply, and the model card fitted to them."""
    ut = thermal_voltage(temp)
    prepare(folder, supply, iref_na)

    # operating point at start-up bias
    op = ngspice("op.sp", folder)
    names = ["vd1", "vd2", "vg1", "vg2", "vs1", "vs2", "vcm", "vtail_ref"]
    values = dict(zip(names, need(op, names, "op.sp")))
    drift, = need(op, ["op_drift_mv"], "op.sp")
    if drift > 1:
        raise MeasureError(f"op.sp: the operating point moves {drift:.3g} mV in a transient, so it is false")
    (folder / "op_values.spice").write_text(".param " + " ".join(f"{k}={v:.9g}" for k, v in values.items()) + "\n")

    # core with its nodes held
    held = ngspice("core.sp", folder)
    for name in ("held_d1_na", "held_g1_na", "held_s1_na", "held_cm_na"):
        current, = need(held, [name], "core.sp")
        if abs(current) > 0.05:
            raise MeasureError(f"core.sp: {name} = {current:.3g} nA, the held nodes are off the operating point")
    gate = read_table(folder / "transfer_gate.txt", "v-sweep", ["i(vs1)", "i(vg1)"], min_points=20)
    source = read_table(folder / "transfer_source.txt", "v-sweep", ["i(vs1)"], min_points=20)
    tail_only = read_table(folder / "tail_source.txt", "v-sweep", ["i(vs1)"], min_points=20)
    if not np.allclose(source["v-sweep"], tail_only["v-sweep"]):
        raise MeasureError("core.sp: the source sweeps with and without the pair differ in their points")

    # The lowest gate point leaves M1 off, so its source current is the tail half alone.
    tail_half = -gate["i(vs1)"][0]
    vg = np.concatenate([values["vg1"] + gate["v-sweep"], np.full(source["v-sweep"].size, values["vg1"])])
    vs = np.concatenate([np.full(gate["v-sweep"].size, values["vs1"]), values["vs1"] + source["v-sweep"]])
    drain = np.concatenate([gate["i(vs1)"] + tail_half, source["i(vs1)"] - tail_only["i(vs1)"]])

    # resistors, the pair's drain pull and the load's pull, from steps of 10 mV either side
    def slope(name, column):
        table = read_table(folder / name, "v-sweep", [column], min_points=3)
        return (table[column][-1] - table[column][0]) / (table["v-sweep"][-1] - table["v-sweep"][0])
    # I = I0 (1 + lam Vds), with I the tail half at the operating point
    pull = slope("ravg.txt", "i(vs1)") / tail_half
    lam = pull / (1 - pull * float(drain_swing(values["vd1"] - values["vs1"])))
    pair = fit_pair(vg, vs, values["vd1"], drain, ut, ceiling=10 * tail_half, centre=tail_half, spread=1.0, lam=lam)
    gm, gms, gmd = pair_small_signal(pair, values["vg1"], values["vs1"], values["vd1"], ut)
    rb = -1 / np.polyfit(gate["v-sweep"][:20], gate["i(vg1)"][:20], 1)[0]
    rs = 1 / slope("rs.txt", "i(vs2)")
    ravg = 1 / slope("ravg.txt", "i(vcm)")
    gload = -slope("load.txt", "i(vd1)") + 1 / ravg
    if min(rb, rs, ravg) <= 0 or gload <= 0:
        raise MeasureError(f"core.sp: a resistor or the load's pull is not positive ({rb:.3g}, {rs:.3g}, {ravg:.3g}, {gload:.3g})")

    # admittances at 32.768 kHz
    measured = np.zeros((len(NODES), len(NODES)), complex)
    for column, node in enumerate(NODES):
        frequency, measured[:, column] = read_admittance_column(folder / f"y_v{node}")
        if abs(frequency - 32768) > 1:
            raise MeasureError(f"y_v{node}: at {frequency} Hz, not 32768")
    fixed = {"rb": rb, "rs": rs, "ravg": ravg, "gm": gm, "gms": gms, "gmd": gmd, "gload": gload}
    network = fit_network(measured, OMEGA, fixed)

    # tail filter
    step = read_table(folder / "tail_step.txt", "time", ["i(vs1)"], min_points=100)
    after = step["time"] >= 20e-6
    rise, tau_tail, _ = fit_first_order(step["time"][after] - 20e-6, -(step["i(vs1)"][after] - step["i(vs1)"][0]))

    # regulator: the staircase, then the stop
    ngspice("reg.sp", folder)
    time, current, means = staircase(folder / "boost.txt")
    regulator = fit_boost(np.array(STAIRCASE), np.array(means), ut)
    stopped = time >= STOP_TIME
    hold_rate, _ = fit_hold_rate(time[stopped] - time[stopped][0], current[stopped], regulator, ut, STOP_FROM)

    # DRIVE high touches neither the base nor the detector, so those are held
    _, _, means_drive = staircase(folder / "boost_drive.txt")
    held = {name: regulator[name] for name in ("ibase", "nf")}
    drive = fit_boost(np.array(STAIRCASE), np.array(means_drive), ut, held=held)

    reference_at_rest = means[0]
    card = {
        "is_spec": pair["is_spec"], "vt0": pair["vt0"], "n": pair["n"], "m": pair["m"], "lam": pair["lam"],
        "rb": rb, "rs": rs, "ravg": ravg,
        **{name: network[name] for name in network if name != "rms_relative_error"},
        "vcm0": values["vcm"], "vs0": values["vs1"], "vload": tail_half / gload,
        "iload0": tail_half, "mirror": tail_half / reference_at_rest, "tau_tail": tau_tail,
        "ibase": regulator["ibase"], "iboost": regulator["iboost"], "h0": regulator["h0"],
        "nc": regulator["nc"], "nf": regulator["nf"], "hold_rate": hold_rate, "ven": supply / 2,
        "iboost_drive": drive["iboost"], "h0_drive": drive["h0"], "nc_drive": drive["nc"],
    }
    write_card(folder, card, supply, temp)
    quality = {"pair_rms_log_error": pair["rms_log_error"], "network_rms_error": network["rms_relative_error"],
               "boost_rms_error": regulator["rms_relative_error"], "boost_drive_rms_error": drive["rms_relative_error"],
               "iboost_na": regulator["iboost"] * 1e9, "iboost_drive_na": drive["iboost"] * 1e9,
               "gm_us": gm * 1e6, "gms_us": gms * 1e6,
               "tail_half_na": tail_half * 1e9, "tau_tail_ms": tau_tail * 1e3, "hold_rate_v_per_s": hold_rate,
               "mirror_small_signal": rise / 1e-9}
    return card, quality


def staircase(path):
    """The tail reference current of reg.sp's run, and its mean over the settled part of each step."""
    boost = read_table(path, "time", ["i(vtail_ref)", "v(amplitude)"], min_points=1000)
    time, current = boost["time"], boost["i(vtail_ref)"]
    means = []
    for k, amplitude in enumerate(STAIRCASE):
        window = (time > k * 1e-3 + 0.6e-3) & (time < (k + 1) * 1e-3)
        if window.sum() < 50:
            raise MeasureError(f"{path.name}: too few points at {amplitude} V")
        means.append(current[window].mean())
    return time, current, means


def write_card(folder, card, supply, temp):
    (folder / "model_card.spice").write_text(
        "* fitted by benches/model.py from the block simulations in this folder\n"
        f".param supply={supply}\n"
        f".temp {temp}\n"
        ".model xo32k_fit xo32k_model\n" + "".join(f"+ {name}={value:.9g}\n" for name, value in card.items()))


def compile_model(folder):
    osdi = folder / "xo32k_model.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], check=True, capture_output=True, timeout=300)
    return osdi


def run_model(folder, osdi, ipre, length=RUN_S, window=WINDOW_S):
    """The Verilog-A macro on the bench crystal: amplitude and frequency over the last `window`, and the envelope."""
    shutil.copy(osdi, folder / "xo32k_model.osdi")
    deck = (DECKS / "run.sp").read_text()
    changes = [(".param ipre=1.544n", f".param ipre={ipre:.6g}"),
               (f"tran 30.52u {RUN_S} 0", f"tran 30.52u {length} 0"),
               (f"time lt {RUN_S - WINDOW_S:.6g}", f"time lt {length - window:.6g}")]
    for old, new in changes:
        if old not in deck:
            raise MeasureError(f"{DECKS / 'run.sp'}: no {old!r} to set")
        deck = deck.replace(old, new)
    ngspice("run.sp", folder, deck)
    window = read_wrdata(folder / "window.txt", ["pins", "reference"], min_points=1000)
    amplitude = (window["pins"].max() - window["pins"].min()) / 2
    frequency = referenced_frequency_hz(window["time"], window["pins"], window["reference"], REFERENCE_HZ)
    envelope = read_table(folder / "envelope.txt", "time", ["envelope"], min_points=1000)
    return amplitude, frequency, envelope


def settled(envelope, tolerance=0.01):
    """True once the envelope has moved by less than `tolerance` of itself over its last 0.1 s."""
    late = envelope["envelope"][envelope["time"] >= envelope["time"][-1] - 0.1]
    return (late.max() - late.min()) < tolerance * late.mean()


def run_until_settled(folder, osdi, ipre, length=RUN_S):
    # A core with little margin grows slowly, so its run is taken again, longer.
    result = run_model(folder, osdi, ipre, length)
    if not settled(result[2]):
        result = run_model(folder, osdi, ipre, LONG_RUN_S)
        if not settled(result[2]):
            raise MeasureError(f"{folder}/run.sp: the envelope has not settled after {LONG_RUN_S} s")
    return result


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner_supply = float(os.environ["SIGNOFF_VDD"])
    iref_na = float(os.environ.get("SIGNOFF_IREF_NA", "20"))

    # the specification's 1 mV kick, unless a comparison with a transistor run asks for another
    kick = KICK_A * float(os.environ.get("SIGNOFF_KICK_MV", "1"))

    osdi = compile_model(run)

    supplies = sorted({corner_supply, *SUPPLY_RANGE})
    cards = {}
    for supply in supplies:
        folder = run / f"vdd_{supply:.2f}"
        cards[supply], quality = characterise(folder, supply, iref_na, temp)
        for name, value in quality.items():
            print(f"fit_{name}_{round(supply * 100)} = {value:.6g}")

    # agreement at start-up bias, against the extracted core at the same corner
    folder = run / f"vdd_{corner_supply:.2f}"
    truth = ngspice("truth.sp", folder)
    core_kohm, crystal_kohm = need(truth, ["rneg_kohm", "rneg_with_crystal_kohm"], "truth.sp")
    shutil.copy(osdi, folder / "xo32k_model.osdi")
    model = ngspice("model_ac.sp", folder)
    model_core_kohm, model_crystal_kohm = need(model, ["model_rneg_kohm", "model_rneg_with_crystal_kohm"], "model_ac.sp")
    print(f"rneg_kohm = {core_kohm:.6g}")
    print(f"rneg_with_crystal_kohm = {crystal_kohm:.6g}")
    print(f"model_rneg_kohm = {model_core_kohm:.6g}")
    print(f"model_rneg_with_crystal_kohm = {model_crystal_kohm:.6g}")
    print(f"negres_error_pct = {100 * abs(model_core_kohm / core_kohm - 1):.6g}")
    print(f"negres_with_crystal_error_pct = {100 * abs(model_crystal_kohm / crystal_kohm - 1):.6g}")

    # start-up from enable and the 1 mV kick, at the corner's supply
    amplitude, frequency, envelope = run_until_settled(folder, osdi, kick)
    time, level = envelope["time"], envelope["envelope"]
    t90 = time_to_fraction(time, level, 0.9, final_window=0.05)
    print(f"t90_s = {t90:.6g}")
    print(f"ready_margin_s = {0.5 - t90:.6g}")
    print(f"settle_band_pct = {settle_band_pct(time, level, 0.05, final_window=0.05):.6g}")

    # the band reads its own entry on an approach from below, so these show the approach itself
    print(f"overshoot_pct = {overshoot_pct(time, level, final_window=0.05):.6g}")
    print(f"final_spread_pct = {final_spread_pct(time, level, 0.2, final_window=0.05):.6g}")
    print(f"settled_amplitude_v = {amplitude:.6g}")
    np.savetxt(run / "envelope.csv", np.column_stack([time, level / level[-1] * amplitude]),
               delimiter=",", header="time_s,amplitude_v", comments="", fmt="%.6g")

    # frequency at the ends of the supply range, at the corner's process and temperature
    frequencies = {}
    for supply in SUPPLY_RANGE:
        if supply == corner_supply:
            frequencies[supply] = frequency
            continue
        _, frequencies[supply], _ = run_until_settled(run / f"vdd_{supply:.2f}", osdi, envelope["envelope"][-1],
                                                      PRESET_RUN_S)
    shift = 1e6 * (frequencies[SUPPLY_RANGE[0]] - frequencies[SUPPLY_RANGE[1]]) / 32768
    print(f"freq_low_supply_ppm = {1e6 * (frequencies[SUPPLY_RANGE[0]] / 32768 - 1):.6g}")
    print(f"freq_high_supply_ppm = {1e6 * (frequencies[SUPPLY_RANGE[1]] / 32768 - 1):.6g}")
    print(f"supply_shift_ppm = {abs(shift):.6g}")


if __name__ == "__main__":
    main()
