import argparse
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path[0] = str(Path(__file__).resolve().parents[1])

from meas import wave
from meas.startup import START_FRACTION as FRACTION, logic

# ENVELOPE TIMING OF benches/envelope.sp
HOLD = (350e-6, 355e-6)
FADE_START = 360e-6
RETURN_START = 470e-6
RETURN_END = 480e-6
END = 560e-6
BINS = 1400


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="plot_envelopes.py",
        description="Event figures and plots of the envelope runs, read from signoff run folders.")
    parser.add_argument("folders", nargs="+", help="signoff --out folders of the envelope bench")
    parser.add_argument("--out", default="runs/envelopes", help="folder for the PNG files")
    parser.add_argument("--no-plots", action="store_true")
    return parser.parse_args(argv)


# RUN FOLDERS

def find_runs(folders):
    found = []
    for folder in folders:
        for data in sorted(Path(folder).glob("spec/envelope/*/envelope.dat")):
            deck = (data.parent / "run.sp").read_text(errors="replace")
            settings = re.findall(r"(?im)^\.param\s+range_high\s*=\s*(\S+)", deck)
            if not settings:
                raise wave.MeasureError(f"{data.parent / 'run.sp'}: no range_high setting")
            high = float(settings[-1]) > 0.5
            corner = re.sub(r"_range_high_.*$", "", data.parent.name)
            found.append({"corner": corner, "range": "high" if high else "low",
                          "data": data, "log": data.parent / "run.log", "folder": folder})
    return found


def printed(log):
    if not log.exists():
        raise wave.MeasureError(f"{log}: no such file")
    figures = {name: float(value) for name, value in
               re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"))}
    if not figures:
        raise wave.MeasureError(f"{log}: no figures printed by the deck")
    return figures


# EVENTS

def first_after(times, start, stop=np.inf):
    later = times[(times >= start) & (times < stop)]
    return float(later[0]) if len(later) else None


def at(time, values, moment):
    return None if moment is None else float(np.interp(moment, time, values))


def events(time, vout, vref, pgood, ready_b, ampset):
    # Allow 1 ns for the last time point as written by wrdata
    if time[-1] < END - 1e-9:
        raise wave.MeasureError(f"run ends at {1e6 * time[-1]:.1f} us, before {1e6 * END:.0f} us")
    rail_hold = wave.window_mean(time, vout, *HOLD)
    vref_hold = wave.window_mean(time, vref, *HOLD)
    good = logic(pgood, vout)
    hold = logic(ready_b, vout)
    rail_up = wave.crossings(time, vout, FRACTION * rail_hold, rising=True)
    vref_up = wave.crossings(time, vref, FRACTION * vref_hold, rising=True)
    good_up = wave.crossings(time, good, 0.0, rising=True)
    good_down = wave.crossings(time, good, 0.0, rising=False)
    hold_up = wave.crossings(time, hold, 0.0, rising=True)
    hold_down = wave.crossings(time, hold, 0.0, rising=False)

    result = {"rail_hold": rail_hold, "vref_hold": vref_hold}

    # SLOW RISE
    moment = first_after(rail_up, 0.0, FADE_START)
    result["rise_rail_us"] = None if moment is None else 1e6 * moment
    result["rise_rail_amp_mv"] = None if moment is None else 1e3 * at(time, ampset, moment)
    moment = first_after(vref_up, 0.0, FADE_START)
    result["rise_vref_us"] = None if moment is None else 1e6 * moment
    moment = first_after(hold_down, 0.0, FADE_START)
    result["rise_ready_us"] = None if moment is None else 1e6 * moment
    result["rise_ready_rail"] = at(time, vout, moment)
    moment = first_after(good_up, 0.0, FADE_START)
    result["rise_pgood_us"] = None if moment is None else 1e6 * moment
    result["rise_pgood_rail"] = at(time, vout, moment)
    result["rise_peak"] = float(vout[time < FADE_START].max())

    # FADE
    moment = first_after(good_down, FADE_START)
    result["fade_pgood_rail"] = None if moment is None or moment > RETURN_START else at(time, vout, moment)
    moment = first_after(hold_up, FADE_START)
    result["fade_ready_rail"] = None if moment is None or moment > RETURN_START else at(time, vout, moment)

    # RETURN
    moment = first_after(hold_up, RETURN_START)
    result["back_hold_us"] = None if moment is None else 1e6 * (moment - RETURN_START)
    result["back_hold_rail"] = at(time, vout, moment)
    moment = first_after(rail_up, RETURN_START)
    result["back_rail_us"] = None if moment is None else 1e6 * (moment - RETURN_START)
    moment = first_after(vref_up, RETURN_START)
    result["back_vref_us"] = None if moment is None else 1e6 * (moment - RETURN_START)
    moment = first_after(hold_down, RETURN_START)
    result["back_ready_us"] = None if moment is None else 1e6 * (moment - RETURN_START)
    result["back_ready_rail"] = at(time, vout, moment)
    moment = first_after(good_up, RETURN_START)
    result["back_pgood_rail"] = at(time, vout, moment)
    after = time >= RETURN_START
    result["back_peak"] = float(vout[after].max())
    last = (time[-1] - 5e-6, time[-1])
    result["end_rail"] = wave.window_mean(time, vout, *last)
    result["end_vref"] = wave.window_mean(time, vref, *last)
    result["end_pgood"] = wave.window_mean(time, pgood, *last)
    result["end_ready_b"] = wave.window_mean(time, ready_b, *last)
    return result


# PLOTS

def bins(time, values, count=BINS):
    edges = np.linspace(time[0], time[-1], count + 1)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, count - 1)
    low = np.full(count, np.nan)
    high = np.full(count, np.nan)
    np.fmin.at(low, index, values)
    np.fmax.at(high, index, values)
    return 0.5 * (edges[1:] + edges[:-1]), low, high


def plot(run, time, columns, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    micro = 1e6 * time
    axis.axvspan(1e6 * FADE_START, 1e6 * RETURN_END, color="0.92", lw=0)
    centre, low, high = bins(micro, columns["vout"])
    axis.fill_between(centre, low, high, color="tab:blue", lw=0.6, label="vout")
    for key, colour, label in (("vref", "tab:green", "vref"), ("pgood", "tab:orange", "pgood"),
                               ("ready_b", "tab:red", "ready_b")):
        centre, low, high = bins(micro, columns[key])
        axis.plot(centre, high, color=colour, lw=0.8, label=label)
    centre, low, high = bins(micro, columns["ampset"])
    axis.plot(centre, high, color="0.4", lw=0.8, ls="--", label="ampset")
    axis.set_xlim(0, 1e6 * END)
    axis.set_ylim(-0.05, 1.5)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"envelope, {run['range']} range, {run['corner']}", fontsize=10)
    axis.legend(loc="upper left", fontsize=7, ncol=5, frameon=False)
    axis.grid(color="0.85", lw=0.5)
    figure.text(0.99, 0.01, f"generated by runs/plot_envelopes.py from {run['folder']}",
                ha="right", va="bottom", fontsize=6, color="0.5")
    figure.tight_layout()
    path = Path(out) / f"envelope_{run['range']}_{run['corner']}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": "runs/plot_envelopes.py (generated)"})
    plt.close(figure)
    return path


# REPORT

def show(value, digits=3):
    return "none" if value is None else f"{value:.{digits}f}"


def main(argv=None):
    args = parse(argv)
    found = find_runs(args.folders)
    if not found:
        raise wave.MeasureError("no envelope.dat in the given folders")
    for run in found:
        data = wave.load(str(run["data"]))
        time = data.time()
        columns = {"vout": data.column("v(vout)"), "vref": data.column("v(xdut.vref)"),
                   "pgood": data.column("v(pgood)"), "ready_b": data.column("v(xdut.ready_b)"),
                   "ampset": data.column("v(ampset)")}
        figures = events(time, **columns)
        logged = printed(run["log"])
        print(f"== {run['range']} range, {run['corner']} ({run['folder']})")
        for name, value in logged.items():
            print(f"  {name} = {value:.6g}")
        for name, value in figures.items():
            print(f"  {name}: {show(value)}")
        if not args.no_plots:
            print(f"  plot: {plot(run, time, columns, args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(wave.run(main))
