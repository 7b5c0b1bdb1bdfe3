import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plots import PlotError, read_figures  # noqa: E402  (the plots' reader of run logs)

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
FOM_KEYS = ("sp.s21_db", "noise.nf_db", "sp.bw_ghz", "idle.p_mw")

# (label, bench.figure, unit, digits, spec row or None, tag)
ROWS = [
    ("S21 at 2.44 GHz", "sp.s21_db", "dB", 2, "s21", "extracted"),
    ("S21 peak frequency (1-4 GHz sweep)", "sp.f_s21_peak_ghz", "GHz", 3, "f_s21_peak", "extracted"),
    ("3 dB band, low edge", "sp.bw_lo_ghz", "GHz", 3, None, "extracted"),
    ("3 dB band, high edge", "sp.bw_hi_ghz", "GHz", 3, None, "extracted"),
    ("3 dB bandwidth BW", "sp.bw_ghz", "GHz", 3, None, "extracted"),
    ("S21 ripple, 2.40-2.48 GHz", "sp.s21_ripple_db", "dB", 2, "s21_ripple", "extracted"),
    ("S11, worst over 2.40-2.48 GHz", "sp.s11_band_db", "dB", 2, "s11", "extracted"),
    ("S22, worst over 2.40-2.48 GHz", "sp.s22_band_db", "dB", 2, "s22", "extracted"),
    ("Rollett K, least over 0.1-20 GHz", "sp.k_min", "", 3, "k_min", "extracted"),
    ("\\|Delta\\|, greatest over 0.1-20 GHz", "sp.delta_max", "", 4, "delta_max", "extracted"),
    ("Stage 1 voltage gain Av1", "sp.av1", "", 2, None, "extracted"),
    ("NF at 2.44 GHz", "noise.nf_db", "dB", 2, "nf", "extracted"),
    ("NF, worst over 2.40-2.48 GHz", "noise.nf_band_max_db", "dB", 2, None, "extracted"),
    ("NF - NFmin at 2.44 GHz (noise-enabled sp)", "noisepar.nf_excess_db", "dB", 3, "nf_excess", "extracted"),
    ("Input P1dB (first +/-1 dB level)", "p1db.ip1db_dbm", "dBm", 2, "ip1db", "extracted"),
    ("  its kind (1 compression, -1 expansion)", "p1db.p1db_kind", "", 0, None, "extracted"),
    ("  largest gain of the sweep", "p1db.g_max_db", "dB", 2, None, "extracted"),
    ("  at input level", "p1db.pin_gmax_dbm", "dBm", 0, None, "extracted"),
    ("Supply power at -20 dBm of available input", "p1db.p_m20_mw", "mW", 2, "power_under_drive", "extracted"),
    ("IIP3 (tones 2.43, 2.45 GHz)", "iip3.iip3_dbm", "dBm", 2, "iip3", "extracted"),
    ("  IM3 slope of the levels used", "iip3.im3_slope", "", 2, None, "extracted"),
    ("Transient gain - S21", "tran.gain_err_db", "dB", 4, "tran_gain", "extracted"),
    ("Total power (supply and reference)", "idle.p_mw", "mW", 3, "power", "extracted"),
    ("  stage 1 current", "idle.i1_ua", "uA", 1, None, "extracted"),
    ("  stage 2 current", "idle.i2_ua", "uA", 1, None, "extracted"),
    ("  bias branches", "idle.i_bias_ua", "uA", 1, None, "extracted"),
    ("Reference pin voltage (en = 1)", "idle.v_iref", "V", 3, "v_iref", "extracted"),
    ("Enable to 95% of the stage currents", "settle.t95_us", "us", 2, "enable_settle", "extracted"),
    ("  the same, from the settle deck's run inside the model_ext bench", "model_ext.t95_us", "us", 2, None,
     "extracted"),
    ("Power-down current (en = 0)", "off.i_off_ua", "uA", 5, "off_current", "extracted"),
    ("Ring-down decay (DR-10)", "ringdown.ring_decay", "", "e", "ringdown", "extracted"),
    ("Model gain (composed from the blocks)", "model.model_s21_db", "dB", 3, None, "model"),
    ("Model S21 - transistors' S21, Icarus", "model.s21_err_icarus_db", "dB", 4, None, "model"),
    ("Model S21 - transistors' S21, Verilator", "model.s21_err_verilator_db", "dB", 4, None, "model"),
    ("Model S21 - transistors' S21 (row)", "model.s21_err_db", "dB", 4, "model_s21", "model"),
    ("Model S21 (gain testbench, lower of both)", "model.gain_db", "dB", 2, "model_gain", "model"),
    ("Model NF from output SNR - its NF", "model_ext.nf_err_db", "dB", 3, "model_nf", "model"),
    ("Model input P1dB - the transistors' (am-am deck)", "model_ext.p1db_err_db", "dB", 3, "model_p1db", "model"),
    ("Model enable time - the settle deck's", "model_ext.t95_err_pct", "%", 2, "model_enable", "model"),
]


class TableError(Exception):
    """A missing or garbled input: the message names it."""


def limits():
    """{row: (min, max, corners)} from the locked limits and the project's own rows."""
    out = {}
    for name in ("signoff/nestmatch_lna.limits.toml", "signoff/nestmatch_lna.toml"):
        path = ROOT / name
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise TableError(f"{path}: cannot read ({err})") from err
        for spec in data.get("spec", []):
            out[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("corners"),
                                 spec.get("stretch", False))
    return out


def limit_text(row, lim):
    if row is None:
        return ""
    if row not in lim:
        raise TableError(f"row {row} is in neither signoff/nestmatch_lna.limits.toml nor "
                         "signoff/nestmatch_lna.toml")
    lo, hi, corners, stretch = lim[row]
    parts = []
    if lo is not None:
        parts.append(f">= {lo:g}")
    if hi is not None:
        parts.append(f"<= {hi:g}")
    text = " and ".join(parts) or "reported"
    if corners:
        text += f" ({', '.join(corners)})"
    if stretch:
        text += ", stretch"
    return f"{text} [{row}]"


def names_of(bench):
    """The figures that the tables read from a bench."""
    keys = [key for _, key, *_ in ROWS] + list(FOM_KEYS)
    return sorted({k.split(".")[1] for k in keys if k.split(".")[0] == bench})


def bench_figures(run, bench, corner):
    """The tables' figures of one bench's run at one corner (doc/plots.py's reader: a missing
    log or figure stops), or None if signoff ran the bench at no such corner."""
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        return None
    log = folder / ("command.log" if bench in ("model", "model_ext") else "run.log")
    try:
        return read_figures(log, names_of(bench))
    except PlotError as err:
        raise TableError(str(err)) from err


def fmt(value, digits):
    """digits after the point, or "e" for three significant digits in exponent form."""
    return f"{value:.2e}" if digits == "e" else f"{value:.{digits}f}"


def results(run, core_run, label):
    if not (run / "spec").is_dir():
        raise TableError(f"{run}/spec: missing (not a sign-off run folder)")
    lim = limits()
    cache = {}

    def fig(key, corner):
        bench, name = key.split(".")
        if (bench, corner) not in cache:
            cache[(bench, corner)] = bench_figures(run, bench, corner)
        figs = cache[(bench, corner)]
        return None if figs is None else figs[name]

    out = [f"Generated by doc/datasheet_tables.py from {label} ({run}). \"not run\": signoff "
           "runs a bench only at the corners that its rows name.", ""]
    out.append("| Figure | Limit [row] | " + " | ".join(CORNERS) + " | Unit | Tag | Bench figure |")
    out.append("|---|---|" + "---|" * len(CORNERS) + "---|---|---|")
    for text, key, unit, digits, row, tag in ROWS:
        cells = []
        for c in CORNERS:
            v = fig(key, c)
            cells.append("not run" if v is None else fmt(v, digits))
        out.append(f"| {text} | {limit_text(row, lim)} | " + " | ".join(cells)
                   + f" | {unit} | {tag} | {key} |")

    # FoM
    out += ["", "FoM = G * BW / ((F - 1) * PDC), with G = |S21|^2 = 10^(S21/10) (linear power gain), "
            "F = 10^(NF/10), BW the sp bench's 3 dB band in GHz and PDC the idle bench's total power "
            "in mW, each at its corner (extracted):", ""]
    out.append("| Corner | S21 (dB) | G | NF (dB) | F - 1 | BW (GHz) | PDC (mW) | FoM |")
    out.append("|---|---|---|---|---|---|---|---|")
    for c in CORNERS:
        s21, nf, bw, p = (fig(k, c) for k in FOM_KEYS)
        if None in (s21, nf, bw, p):
            out.append(f"| {c} | not run | | | | | | |")
            continue
        g, f1 = 10 ** (s21 / 10), 10 ** (nf / 10) - 1
        out.append(f"| {c} | {s21:.2f} | {g:.2f} | {nf:.2f} | {f1:.3f} | {bw:.3f} | {p:.3f} | "
                   f"{g * bw / (f1 * p):.2f} |")

    # mismatch samples from values.csv
    vals = run / "spec" / "values.csv"
    try:
        rows = list(csv.DictReader(vals.open()))
    except OSError as err:
        raise TableError(f"{vals}: cannot read ({err.strerror})") from err
    out += ["", "Stage currents against their designed values (372 and 300 uA), fixed-seed "
            "mismatch samples at tt (extracted; the idle bench, spec/values.csv):", ""]
    out.append("| Row | Samples | Least (%) | Greatest (%) | Mean (%) | Sigma (%) | Limit |")
    out.append("|---|---|---|---|---|---|---|")
    for row in ("stage1_current_mismatch", "stage2_current_mismatch"):
        xs = [float(r["value"]) for r in rows if r["row"] == row and "sample" in r["where"]]
        if len(xs) < 2:
            raise TableError(f"{vals}: fewer than two samples of {row}")
        mean = sum(xs) / len(xs)
        sd = math.sqrt(sum((x - mean) ** 2 for x in xs) / (len(xs) - 1))
        out.append(f"| {row} | {len(xs)} | {min(xs):.2f} | {max(xs):.2f} | {mean:.2f} | "
                   f"{sd:.2f} | {limit_text(row, lim)} |")

    # area
    rep = core_run / "report.json"
    try:
        area = json.loads(rep.read_text())["figures"]["lna_core.area_um2"]
    except (OSError, KeyError, json.JSONDecodeError) as err:
        raise TableError(f"{rep}: no figure lna_core.area_um2 ({err})") from err
    out += ["", f"Core area (drawn, layout/lna_core.py; the core's sign-off run {core_run}): "
            f"{area:.0f} um2 = {area * 1e-6:.4f} mm2."]
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description="datasheet result tables from one sign-off run")
    ap.add_argument("--run", required=True, type=Path)
    ap.add_argument("--core-run", required=True, type=Path)
    ap.add_argument("--label", required=True)
    ap.add_argument("--doc", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = ap.parse_args(argv)
    try:
        text = args.doc.read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
            raise TableError(f"{args.doc}: needs one '{BEGIN}' line before one '{END}' line")
        table = results(args.run, args.core_run, args.label)
    except (TableError, OSError) as err:
        print(f"datasheet_tables: {err}", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    args.doc.write_text(f"{head}{BEGIN}\n{table}\n{END}{tail}")
    print(f"datasheet_tables: wrote the tables of {args.run} into {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
