import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
BAND_GHZ = (2.40, 2.48)
SIZE_IN, DPI = (6.4, 4.0), 100  # 640 x 400 px
P_REF_DBM = -50.0  # the p1db deck's small-signal reference level

FIGURE_RE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
LEVEL_START_RE = re.compile(r"^level\b")
LEVEL_RE = re.compile(r"^level (\d+): pin_dbm (\S+) gain_db (\S+) ")


class PlotError(Exception):
    """A missing or garbled input: the message names it."""


def number(text, where):
    try:
        x = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(x):
        raise PlotError(f"{where}: '{text}' is not a finite number")
    return x


def need_file(path):
    if not path.is_file():
        raise PlotError(f"{path}: file missing")
    return path


def read_table(path, columns, span=None):
    """A wrdata table: header `columns`, then rows of numbers; the first column strictly rising
    and, if span = (lo, hi) is given, reaching from lo to hi. Lines starting with # are comments."""
    rows = []
    header = None
    for n, line in enumerate(need_file(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if header is None:
            header = words
            if header != list(columns):
                raise PlotError(f"{path}: line {n}: header {' '.join(header)!r}, expected "
                                f"{' '.join(columns)!r}")
            continue
        if len(words) != len(columns):
            raise PlotError(f"{path}: line {n}: {len(words)} values, expected {len(columns)}")
        rows.append([number(w, f"{path}: line {n}") for w in words])
    if header is None:
        raise PlotError(f"{path}: empty (no header line)")
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: column {columns[0]} does not rise strictly")
    if span is not None:
        lo, hi = span
        tol = 1e-6 * (hi - lo)
        if data[0, 0] > lo + tol or data[-1, 0] < hi - tol:
            raise PlotError(f"{path}: {columns[0]} runs {data[0, 0]:g} to {data[-1, 0]:g}, "
                            f"expected {lo:g} to {hi:g}")
    return {c: data[:, i] for i, c in enumerate(columns)}


def read_figures(path, names):
    """The figures `names` printed as "name = number" in a run.log (the last one printed wins,
    as in signoff)."""
    found = {}
    for n, line in enumerate(need_file(path).read_text().splitlines(), 1):
        m = FIGURE_RE.match(line)
        if m and m.group(1) in names:
            found[m.group(1)] = number(m.group(2), f"{path}: line {n}")
    missing = [x for x in names if x not in found]
    if missing:
        raise PlotError(f"{path}: figure(s) {', '.join(missing)} not printed")
    return found


def read_levels(path):
    """The p1db deck's per-level lines: (pin_dbm, gain_db) arrays in rising pin_dbm."""
    levels = {}
    for n, line in enumerate(need_file(path).read_text().splitlines(), 1):
        if not LEVEL_START_RE.match(line):
            continue
        m = LEVEL_RE.match(line)
        if not m:
            raise PlotError(f"{path}: line {n}: garbled level line: {line.strip()[:80]!r}")
        k = int(m.group(1))
        if k in levels:
            raise PlotError(f"{path}: line {n}: level {k} printed twice")
        pin = number(m.group(2), f"{path}: line {n}")
        gain = number(m.group(3), f"{path}: line {n}")
        if gain < -900:
            raise PlotError(f"{path}: line {n}: level {k} has no gain (its transient failed)")
        levels[k] = (pin, gain)
    if not levels:
        raise PlotError(f"{path}: no 'level k: pin_dbm X gain_db Y' lines")
    if sorted(levels) != list(range(len(levels))):
        raise PlotError(f"{path}: levels {sorted(levels)} are not 0 to {len(levels) - 1}")
    if not any(FIGURE_RE.match(x) and x.startswith("g_ss_db ")
               for x in path.read_text().splitlines()):
        raise PlotError(f"{path}: no 'g_ss_db = ' line: the deck prints it only when every "
                        "level was measured, so the sweep was voided")
    # bisected levels run out of order
    order = sorted(levels, key=lambda k: levels[k][0])
    pin = np.array([levels[k][0] for k in order])
    gain = np.array([levels[k][1] for k in order])
    ref = np.flatnonzero(np.abs(pin - P_REF_DBM) < 1e-9)
    if ref.size != 1:
        raise PlotError(f"{path}: no single level at {P_REF_DBM:g} dBm, the gain reference")
    return pin, gain, gain[ref[0]]


def corners_of(run, bench):
    """The corners of `bench` present in the run; the bench's folder must exist and hold one."""
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: bench folder missing (was {bench} run?)")
    present = [c for c in CORNERS if (folder / c).is_dir()]
    if not present:
        raise PlotError(f"{folder}: none of the corners {', '.join(CORNERS)}")
    return present


def new_figure(label):
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    fig.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.2)
    fig.text(0.01, 0.01, f"run: {label}", fontsize=7, color="0.35", ha="left", va="bottom")
    ax.grid(True, color="0.88", linewidth=0.6)
    return fig, ax


def two_legends(ax, corner_handles, style_handles, loc=("lower left", "lower right")):
    leg = ax.legend(handles=corner_handles, loc=loc[0], fontsize=7, title="corner",
                    title_fontsize=7)
    ax.add_artist(leg)
    ax.legend(handles=style_handles, loc=loc[1], fontsize=7)


def shade_band(ax):
    ax.axvspan(*BAND_GHZ, color="0.85", alpha=0.6, linewidth=0, label="2.40-2.48 GHz")


def save(fig, path):
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


def load(run):
    """Reads every input first, so that a bad file stops the script before anything is written."""
    data, read = {}, {}

    def rel(p):
        return p.relative_to(run).as_posix()

    spc = data["sparams"] = {}
    for c in corners_of(run, "sp"):
        p = run / "spec" / "sp" / c / "sp_1_4ghz.txt"
        spc[c] = read_table(p, ["frequency", "s21db", "s11db", "s22db"], span=(1e9, 4e9))
        read.setdefault("sparams", []).append(rel(p))

    nfc = data["nf"] = {}
    for c in corners_of(run, "noise"):
        p = run / "spec" / "noise" / c / "nf_band.txt"
        nfc[c] = read_table(p, ["frequency", "nf_db"], span=(2.30e9, 2.60e9))
        read.setdefault("nf", []).append(rel(p))

    gpc = data["gain_vs_pin"] = {}
    for c in corners_of(run, "p1db"):
        p = run / "spec" / "p1db" / c / "run.log"
        gpc[c] = read_levels(p)
        read.setdefault("gain_vs_pin", []).append(rel(p))

    # The settle bench runs where its row is judged (ss_cold); the model_ext bench runs the same deck
    # at every corner in its own folder (spec/model_ext/<corner>/settle/), which fills the others.
    enc = data["enable"] = {}
    own = corners_of(run, "settle")
    model = run / "spec" / "model_ext"
    extra = [c for c in CORNERS if c not in own and (model / c / "settle").is_dir()]
    for c in CORNERS:
        if c in own:
            folder = run / "spec" / "settle" / c
        elif c in extra:
            folder = model / c / "settle"
        else:
            continue
        p = folder / "settle.txt"
        q = folder / "run.log"
        tab = read_table(p, ["time", "t_en", "i_ld1", "i_ld2"])
        fig = read_figures(q, ["i1_final_ua", "i2_final_ua", "t95_us"])
        for name in ("i1_final_ua", "i2_final_ua"):
            if fig[name] <= 0:
                raise PlotError(f"{q}: {name} = {fig[name]:g}, not a positive final current")
        enc[c] = (tab, fig)
        read.setdefault("enable", []).extend([rel(p), rel(q)])
    return data, read


def plot_sparams(d, label, out):
    fig, ax = new_figure(label)
    shade_band(ax)
    styles = (("s21db", "-", "S21"), ("s11db", "--", "S11"), ("s22db", ":", "S22"))
    for c, t in d.items():
        for col, ls, _ in styles:
            ax.plot(t["frequency"] / 1e9, t[col], ls, color=COLOURS[c], linewidth=1.1)
    ax.set_xlim(1, 4)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB (50 ohm ports)")
    ax.set_title("S-parameters", fontsize=10)
    corner_handles = [plt.Line2D([], [], color=COLOURS[c], label=c) for c in d]
    style_handles = [plt.Line2D([], [], color="0.3", linestyle=ls, label=n) for _, ls, n in styles]
    style_handles.append(matplotlib.patches.Patch(color="0.85", alpha=0.6, label="2.40-2.48 GHz"))
    two_legends(ax, corner_handles, style_handles)
    save(fig, out)


def plot_nf(d, label, out):
    fig, ax = new_figure(label)
    shade_band(ax)
    for c, t in d.items():
        ax.plot(t["frequency"] / 1e9, t["nf_db"], "-", color=COLOURS[c], linewidth=1.3, label=c)
    ax.set_xlim(2.30, 2.60)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("NF (dB, 290 K source)")
    ax.set_title("Noise figure", fontsize=10)
    ax.legend(fontsize=7, loc="best")
    save(fig, out)


def plot_gain(d, label, out):
    fig, ax = new_figure(label)
    for c, (pin, gain, g_ref) in d.items():
        col = COLOURS[c]
        ax.plot(pin, gain, "o-", color=col, markersize=3, linewidth=1.1, label=c)
        for s in (-1, 1):
            ax.axhline(g_ref + s, color=col, linestyle="--", linewidth=0.7, alpha=0.7)
    ax.plot([], [], "--", color="0.3", linewidth=0.7, label="+/-1 dB about the -50 dBm gain")
    ax.set_xlabel("available input power (dBm), 2.44 GHz")
    ax.set_ylabel("gain 2 V(rfout)/E (dB)")
    ax.set_title("Gain against input level", fontsize=10)
    ax.legend(fontsize=7, loc="best")
    save(fig, out)


def plot_enable(d, label, out):
    fig, ax = new_figure(label)
    t_end = 0.0
    for c, (t, f) in d.items():
        col = COLOURS[c]
        t_us = t["t_en"] * 1e6
        t_end = max(t_end, t_us[-1])
        ax.plot(t_us, t["i_ld1"] / (f["i1_final_ua"] * 1e-6), "-", color=col, linewidth=1.1)
        ax.plot(t_us, t["i_ld2"] / (f["i2_final_ua"] * 1e-6), "--", color=col, linewidth=1.1)
    ax.axhline(0.95, color="0.3", linestyle=":", linewidth=0.9)
    ax.text(0.02, 0.95, "95%", transform=ax.get_yaxis_transform(), fontsize=7, va="bottom")
    ax.set_xlim(-0.2, t_end)
    ax.set_xlabel("time after the en step (us)")
    ax.set_ylabel("stage current / final")
    ax.set_title("Enable settling", fontsize=10)
    corner_handles = [plt.Line2D([], [], color=COLOURS[c], label=f"{c}, t95 {f['t95_us']:.2f} us")
                      for c, (_, f) in d.items()]
    style_handles = [plt.Line2D([], [], color="0.3", linestyle="-", label="stage 1 (LD1)"),
                     plt.Line2D([], [], color="0.3", linestyle="--", label="stage 2 (LD2)")]
    two_legends(ax, corner_handles, style_handles, loc=("center right", "lower right"))
    save(fig, out)


PLOTS = (
    ("sparams", "sparams.png", plot_sparams, "S21, S11 and S22 in dB over 1-4 GHz"),
    ("nf", "nf.png", plot_nf, "NF over 2.30-2.60 GHz"),
    ("gain_vs_pin", "gain_vs_pin.png", plot_gain,
     "gain against available input power at 2.44 GHz, +/-1 dB about the -50 dBm gain"),
    ("enable", "enable.png", plot_enable,
     "stage currents over their final values after the en step, the 95% line"),
)


def main(argv=None):
    ap = argparse.ArgumentParser(description="datasheet plots from one sign-off run")
    ap.add_argument("--run", required=True, type=Path, help="the run folder (holds spec/)")
    ap.add_argument("--label", required=True, help="the run, as printed in each plot's footer")
    ap.add_argument("--out", required=True, type=Path, help="folder for the PNGs and README.md")
    a = ap.parse_args(argv)
    if not a.label.strip():
        print("plots: --label is empty: name the run the plots read", file=sys.stderr)
        return 2
    try:
        if not a.run.is_dir():
            raise PlotError(f"{a.run}: run folder missing")
        data, read = load(a.run)
    except PlotError as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1

    a.out.mkdir(parents=True, exist_ok=True)
    lines = [
        "# The datasheet's plots",
        "",
        f"Drawn by doc/plots.py from the run folder `{a.run.as_posix()}`, labelled: {a.label}",
        "",
        "| PNG | shows | corners drawn | files read (under the run folder) |",
        "|---|---|---|---|",
    ]
    for key, name, draw, what in PLOTS:
        draw(data[key], a.label, a.out / name)
        lines.append(f"| {name} | {what} | {', '.join(data[key])} | "
                     f"{'<br>'.join(read[key])} |")
        print(f"plots: wrote {a.out / name} ({', '.join(data[key])})")
    lines += ["", "Corners not in the run folder are not drawn. The tables are written by "
              "benches/sp.sp, noise.sp and settle.sp in their run folders; gain_vs_pin.png is "
              "read from the p1db deck's per-level lines. enable.png reads the settle bench's "
              "run where signoff ran it and, at the other corners, the run of the same deck "
              "(benches/settle.sp) inside the model_ext bench (spec/model_ext/<corner>/settle/).", ""]
    (a.out / "README.md").write_text("\n".join(lines))
    print(f"plots: wrote {a.out / 'README.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
