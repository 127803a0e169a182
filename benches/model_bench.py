#!/usr/bin/env python3
#---------------------------------------------------------------------
# model_bench.py  FDDTA model fit and filter comparison
#---------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from spar_measure import raw, response, thd
from spar_measure.errors import MeasureError, PolarityError
from ngspice_run import Runner, SimulationError, vector
import held_pair

#---------------------------------------------------------------------
# Settings
#---------------------------------------------------------------------
MODEL_SOURCE  = ROOT / "model" / "fddta.va"

# filter levels copied with every FDDTA on the model, in include order
MODEL_LEVELS  = ("ladder", "tune", "spar_ladder")

TONE_HZ         = 50
THD_TARGET_PCT  = 1.0
BISECTION_RUNS  = 12
BRACKET_MVPP    = (25.0, 800.0)
SWEEP_MVPP      = range(50, 401, 50)
TRANSISTOR_MVPP = (100, 200)
JOBS            = 2

# where the model's even common-mode currents bend over
EVEN_KNEE_V     = 0.3

# the model's own loop settled when VDDL moves less than this over the
# last two windows of the ramp run, and its operating point as close
SETTLED_V       = 1e-3
TUNE_WINDOWS_S  = ((8e-3, 10e-3), (10e-3, 12e-3))

# run folder files that the decks include
MODEL_CARD      = "fddta_model.spice"
MODEL_FILTER    = "filter_model.spice"
MODEL_OSDI      = "fddta.osdi"

def compile_model(folder):
    # OpenVAF compiles for the host CPU unless told otherwise.
    target = Path(folder) / MODEL_OSDI
    target.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", "--target_cpu", "generic", str(MODEL_SOURCE), "-o", str(target)],
                          capture_output=True, text=True)
    if done.returncode or not target.is_file():
        raise SimulationError(f"openvaf failed on {MODEL_SOURCE.relative_to(ROOT)}: {(done.stderr or done.stdout).strip()[-300:]}")


def write_model_filter(folder):
    """The filter's levels with every FDDTA instance naming the model.

    Each subcircuit NAME becomes NAME_model and so does every instance of
    one; the unit inverters of the VCM bank and the replica guards, the
    bias and the OTA stay transistors.
    """
    texts = []
    for level in MODEL_LEVELS:
        source = ROOT / "spice" / f"{level}.spice"
        text = source.read_text()
        names = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
        text = re.sub(r"(?im)^(\.subckt\s+)(\S+)", r"\1\2_model", text)
        text, models = re.subn(r"(?im)^(x\S+)(\s.*\s)fddta[ \t]*$", r"n\1\2fddta_model", text)
        text = re.sub(rf"(?im)^(x.*\s)({'|'.join(MODEL_LEVELS + tuple(names))})[ \t]*$", r"\1\2_model", text)
        if not names or (level != "spar_ladder" and models == 0):
            raise SimulationError(f"{source.relative_to(ROOT)} has no subcircuit with FDDTA instances")
        texts.append(text)
    banner = "* filter_model.spice  written by benches/model_bench.py from the filter's levels in spice/\n"
    (Path(folder) / MODEL_FILTER).write_text(banner + "\n".join(texts))


CARD_KEYS = ("gm", "n", "vos", "kcm", "ilim", "vddl0", "vg", "idd0", "vgd",
             "go", "gcm", "vcm", "dvcm", "gmc", "e2", "e2o", "veven", "cin", "cout")


def write_model_card(folder, fit, corner):
    values = " ".join(f"{key}={fit[key]:.9g}" for key in CARD_KEYS)
    (Path(folder) / MODEL_CARD).write_text(
        f"* fddta_model.spice  written by benches/model_bench.py, fitted at {corner}\n"
        f".model fddta_model fddta_va {values}\n")


#---------------------------------------------------------------------
# Tuning loop and block fit
#---------------------------------------------------------------------
def tune_levels(runner, hold):
    """Rail and VCM of the tuning loop with the ladder on its rail, in either mode.

    How far they still move over the ramp run's last windows is a figure
    of its own, so that a filter whose rail does not settle fails a row
    rather than leaving the bench without figures.
    """
    plot = runner.run("model_tune.sp", "tune", **hold)["model_tune.raw"]
    time = vector(plot, "time")
    levels, drift = {}, 0.0
    for node in ("vddl", "vcm"):
        wave = vector(plot, node)
        means = [window_mean(time, wave, start, stop) for start, stop in TUNE_WINDOWS_S]
        drift = max(drift, abs(means[1] - means[0]))
        levels[node] = means[1]
    levels["drift"] = drift
    return levels


def window_mean(time, wave, start, stop):
    """Mean of the piecewise-linear record over [start, stop]."""
    time, wave = np.asarray(time, dtype=float), np.real(np.asarray(wave))
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, wave)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1])) / (2 * (stop - start)))


def slope(x, y):
    return float(np.polyfit(x, y, 1)[0])


def fit_block(runner, vddl, temperature):
    raws = runner.run("model_block.sp", "block", vddl_loop=vddl)
    fit = {"vddl0": vddl, "veven": EVEN_KNEE_V}

    # Gm and offset near the origin
    small = raws["model_block_gm.raw"]
    gm, intercept = np.polyfit(vector(small, "vin"), vector(small, "iod"), 1)
    fit["gm"] = float(gm)
    fit["vos"] = float(-intercept / gm)

    # The model's output level is the trip point of the self-connected
    # copy, where the loads hold an FDDTA's outputs, not the VCM pin.
    fit["vcm"] = float(np.mean(vector(small, "vcm_block")))

    # odd cubic of the wide sweep about its centre sets the sinh scale,
    # sinh(x/Vs) = x/Vs + (x/Vs)^3/6 gives c3/c1 = 1/(6 Vs^2), and
    # Vs = 2 n UT gives the slope factor
    wide = raws["model_block_wide.raw"]
    x = vector(wide, "vin")
    centre = np.argmin(np.abs(x))
    y = vector(wide, "iod") - vector(wide, "iod")[centre]
    (c1, c3), *_ = np.linalg.lstsq(np.column_stack([x, x ** 3]), y, rcond=None)
    fit["c3_c1"] = float(c3 / c1)
    if fit["c3_c1"] <= 0:
        raise MeasureError(f"c3/c1 is {fit['c3_c1']:.3g} /V2, a sinh law needs it positive")
    fit["vs"] = 1 / math.sqrt(6 * fit["c3_c1"])
    fit["n"] = fit["vs"] / (2 * thermal_voltage(temperature))

    # even output current of the port, ioc = e2 vd^2, and of the loads
    # against the output pair, ioc = e2o vod^2
    fit["e2"] = even_coefficient(x, vector(wide, "ioc"))
    loads = raws["model_block_outwide.raw"]
    fit["e2o"] = even_coefficient(vector(loads, "vout"), vector(loads, "ioc"))

    # Overload: the limit that makes law/(1 + (law/ilim)^4)^(1/4) meet the
    # strings' current at the sweep's ends. No limit is fitted when the
    # strings carry more than the sinh law there.
    overload = raws["model_block_overload.raw"]
    current = float(np.mean(np.abs(vector(overload, "iod")[[0, -1]])))
    law = float(np.mean(fit["gm"] * fit["vs"] * np.sinh(np.abs(vector(overload, "vin")[[0, -1]]) / fit["vs"])))
    fit["ilim"] = law / ((law / current) ** 4 - 1) ** 0.25 if current < law else 1e3 * law

    # Gm and common-mode current against the input common mode
    common = raws["model_block_cm.raw"]
    levels = np.unique(np.round(vector(common, "vcmin"), 9))
    gms = [slope(vector(common, "vin")[vector(common, "vcmin").round(9) == level],
                 vector(common, "iod")[vector(common, "vcmin").round(9) == level]) for level in levels]
    fit["kcm"] = slope(levels, gms) / fit["gm"]
    centred = np.abs(vector(common, "vin")) < 1e-9
    fit["gmc"] = slope(vector(common, "vcmin")[centred], vector(common, "ioc")[centred])

    # rail: Isc, the rail current and the trip point against VDDL
    rail = raws["model_block_rail.raw"]
    rails = np.unique(np.round(vector(rail, "vrail"), 9))
    gms, idds, trips = [], [], []
    for level in rails:
        chosen = vector(rail, "vrail").round(9) == level
        gms.append(slope(vector(rail, "vin")[chosen], vector(rail, "iod")[chosen]))
        middle = chosen & (np.abs(vector(rail, "vin")) < 1e-9)
        idds.append(float(vector(rail, "idd")[middle][0]))
        trips.append(float(vector(rail, "vcm_block")[middle][0]))
    fit["vg"] = 1 / slope(rails, np.log(gms))
    fit["idd0"] = float(np.interp(vddl, rails, idds))
    fit["vgd"] = 1 / slope(rails, np.log(idds))
    fit["dvcm"] = slope(rails, trips)

    # output conductances, differential and common mode
    out = raws["model_block_go.raw"]
    fit["go"] = float(-np.polyfit(vector(out, "vout"), vector(out, "iod"), 1)[0])
    common = raws["model_block_gcm.raw"]
    fit["gcm"] = float(-0.5 * np.polyfit(vector(common, "vout"), vector(common, "ioc"), 1)[0])

    # port capacitances
    for port, file, name in (("cin", "model_block_cin.raw", "yin"), ("cout", "model_block_cout.raw", "yout")):
        plot = raws[file]
        fit[port] = float(np.imag(vector(plot, name)[0]) / (2 * math.pi * vector(plot, "frequency")[0]))

    if (fit["gm"] <= 0 or fit["gcm"] <= 0 or fit["cin"] < 0 or fit["cout"] < 0 or fit["vg"] <= 0
            or fit["vgd"] <= 0 or fit["idd0"] <= 0):
        raise MeasureError("fit out of range: " + ", ".join(f"{key} {fit[key]:.3g}" for key in
                                                            ("gm", "gcm", "cin", "cout", "vg", "vgd", "idd0")))
    return fit


def even_coefficient(x, current):
    """a in current - current(0) = a x^2/(1 + (x/veven)^2), by least squares."""
    even = current - current[np.argmin(np.abs(x))]
    shape = x ** 2 / (1 + (x / EVEN_KNEE_V) ** 2)
    return float(np.sum(even * shape) / np.sum(shape ** 2))


def thermal_voltage(temperature):
    return 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19


#---------------------------------------------------------------------
# Filter runs
#---------------------------------------------------------------------
def corner_of(plot):
    frequency, h = vector(plot, "frequency"), vector(plot, "h")
    response.check_polarity(frequency, h)
    return response.corner_hz(frequency, h)


def polarity_and_corner(plot):
    """+1 or -1 for the output pair's sign at low frequency, and the corner of |h|."""
    frequency, h = vector(plot, "frequency"), vector(plot, "h")
    try:
        response.check_polarity(frequency, h)
        sign = 1
    except PolarityError:
        sign = -1
    return sign, response.corner_hz(frequency, h)


def own_loop(runner, hold):
    """The model filter with model FDDTAs in the replica too: rail and cutoff."""
    ramp = runner.run("model_loop.sp", "model_loop", **hold)["model_loop.raw"]
    time = vector(ramp, "time")
    means = [window_mean(time, vector(ramp, "vddl"), start, stop) for start, stop in TUNE_WINDOWS_S]
    if abs(means[1] - means[0]) > SETTLED_V:
        raise MeasureError(f"the model loop's VDDL still moves {1e3 * (means[1] - means[0]):.2f} mV at the end of the ramp run")

    raws = runner.run("model_loop_ac.sp", "model_loop_ac", vddl_ramp=means[1], **hold)
    operating = float(np.real(vector(raws["model_loop_op.raw"], "vddl_op")[0]))
    if abs(operating - means[1]) > SETTLED_V:
        raise MeasureError(f"the model loop's operating point ({operating:.4f} V) is not the rail it "
                           f"settles to from the ramp ({means[1]:.4f} V)")
    return {"vddl_own_loop_v": means[1], "fc_own_loop_hz": corner_of(raws["model_loop_ac.raw"])}


def transistor_response(runner, hold):
    plot = runner.run("model_transistor_ac.sp", "transistor_ac", **hold)["model_transistor_ac.raw"]
    sign, corner = polarity_and_corner(plot)
    return {"polarity_transistor": sign, "fc_transistor_hz": corner}


def transistor_noise(runner, hold):
    total = vector(runner.run("model_noise.sp", "noise", **hold)["model_noise.raw"], "inoise_total")
    return {"noise_uvrms": 1e6 * float(np.real(total[0]))}


def transistor_thd(runner, mvpp):
    plot = runner.run("model_transistor_tran.sp", f"transistor_tran_{mvpp:03d}mvpp",
                      apeak=0.5e-3 * mvpp)["model_transistor_tran.raw"]
    return {f"thd_transistor_{mvpp:03d}mvpp_pct": tone_thd_pct(plot)}


def tone_thd_pct(plot):
    return thd.thd_pct(vector(plot, "time"), vector(plot, "vo"), TONE_HZ, periods=2, harmonics=9)


def model_thd_pct(runner, levels, mvpp, name="tran"):
    return tone_thd_pct(runner.run("model_tran.sp", name, apeak=0.5e-3 * mvpp, **levels)["model_tran.raw"])


def thd_amplitude_mvpp(runner, levels):
    """Differential amplitude of 1 % THD, by bisection in log amplitude."""
    low, high = BRACKET_MVPP
    thd_low, thd_high = model_thd_pct(runner, levels, low), model_thd_pct(runner, levels, high)
    if not thd_low < THD_TARGET_PCT < thd_high:
        raise MeasureError(f"THD is {thd_low:.3g} % at {low:g} mVpp and {thd_high:.3g} % at {high:g} mVpp, "
                           f"which does not bracket {THD_TARGET_PCT:g} %")
    for _ in range(BISECTION_RUNS - 2):
        middle = math.sqrt(low * high)
        thd_middle = model_thd_pct(runner, levels, middle)
        if thd_middle < THD_TARGET_PCT:
            low, thd_low = middle, thd_middle
        else:
            high, thd_high = middle, thd_middle

    # log-log interpolation inside the last bracket
    share = math.log(THD_TARGET_PCT / thd_low) / math.log(thd_high / thd_low)
    return low * (high / low) ** share


#---------------------------------------------------------------------
# Bench
#---------------------------------------------------------------------
def model_runs(runner, corner, typical, sweep, hold):
    """Tuning loop, block fit and the model ladder."""
    folder = runner.folder
    compile_model(folder)
    write_model_filter(folder)
    levels = tune_levels(runner, hold)
    fit = fit_block(runner, levels["vddl"], float(os.environ.get("SIGNOFF_TEMP", "27")))
    write_model_card(folder, fit, corner)
    loop = {"vddl_loop": levels["vddl"], "vcm_loop": levels["vcm"]}

    figures = {"vddl_v": levels["vddl"], "vcm_v": levels["vcm"], "tune_drift_mv": 1e3 * levels["drift"],
               "gm_ns": 1e9 * fit["gm"], "vs_mv": 1e3 * fit["vs"], "n": fit["n"], "c3_c1": fit["c3_c1"],
               "vos_mv": 1e3 * fit["vos"], "go_ns": 1e9 * fit["go"], "gcm_ns": 1e9 * fit["gcm"],
               "vcm_model_v": fit["vcm"], "cin_ff": 1e15 * fit["cin"], "cout_ff": 1e15 * fit["cout"],
               "kcm_pct_per_10mv": fit["kcm"], "gmc_ns": 1e9 * fit["gmc"], "e2_na_per_v2": 1e9 * fit["e2"],
               "e2o_na_per_v2": 1e9 * fit["e2o"],
               "ilim_na": 1e9 * fit["ilim"], "vg_mv": 1e3 * fit["vg"], "idd_na": 1e9 * fit["idd0"],
               "vgd_mv": 1e3 * fit["vgd"], "dvcm": fit["dvcm"]}
    figures["fc_model_hz"] = corner_of(runner.run("model_ac.sp", "model_ac", **loop)["model_ac.raw"])
    figures |= own_loop(runner, hold)
    if typical:
        figures["thd1_amplitude_mvpp"] = thd_amplitude_mvpp(runner, loop)
    if sweep:
        for mvpp in SWEEP_MVPP:
            figures[f"thd_model_{mvpp:03d}mvpp_pct"] = model_thd_pct(runner, loop, mvpp, f"tran_{mvpp:03d}mvpp")
    return figures


def main():
    parser = argparse.ArgumentParser(description="FDDTA model fit and filter comparison")
    parser.add_argument("--held", action="store_true",
                        help="clock mode on a held pair: the clock path runs alone first, and both the "
                             "tuning run and the transistor filter hold its levels with the clock stopped")
    held = parser.parse_args().held
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set, the bench runs under signoff")
    corner = os.environ["SIGNOFF_CORNER"]
    typical = corner == "tt"
    sweep = os.environ.get("SIGNOFF_THD_SWEEP", "0") not in ("", "0")
    runner = Runner(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    # The model chain is queued first, since it is the longest. Every
    # task holds one ngspice run at a time.
    # In clock mode the clock path runs first, because every filter run
    # holds its levels.
    if held and sweep:
        raise SimulationError("the THD sweep compares with the resistor mode's transistors only")
    hold, figures = {}, {}
    if held:
        hold = held_pair.hold_params(held_pair.clock_path_levels(runner))
        figures |= held_pair.hold_figures(hold)
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        tasks = [pool.submit(model_runs, runner, corner, typical, sweep, hold),
                 pool.submit(transistor_response, runner, hold)]
        if typical:
            tasks.append(pool.submit(transistor_noise, runner, hold))
        if sweep:
            tasks += [pool.submit(transistor_thd, runner, mvpp) for mvpp in TRANSISTOR_MVPP]
        try:
            for task in tasks:
                figures |= task.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    figures["fc_error_pct"] = 100 * (figures["fc_model_hz"] - figures["fc_transistor_hz"]) / figures["fc_transistor_hz"]
    figures["fc_own_loop_error_pct"] = (100 * (figures["fc_own_loop_hz"] - figures["fc_transistor_hz"])
                                        / figures["fc_transistor_hz"])
    if typical:
        amplitude_rms = 1e-3 * figures["thd1_amplitude_mvpp"] / (2 * math.sqrt(2))
        figures["dr_db"] = 20 * math.log10(amplitude_rms / (1e-6 * figures["noise_uvrms"]))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, raw.RawError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
