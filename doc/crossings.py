import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

SCRIPT = "doc/crossings.py"

BLOCKS = {
    "sp": "the input stage, the interstage with stage 2, and the output section",
    "noise": "the RF chain, input stage first",
    "idle": "the replica bias",
    "settle": "the enable clamp and the bias",
    "off": "the enable clamp",
    "ringdown": "the two RF stages",
    "loop": "the replica's drain loop",
}

VARIANT = "lna_cr"
VARIANT_HEADING = "## Current-reuse variant (lna_cr)"
VARIANT_BLOCKS = dict(
    BLOCKS,
    idle="the stacked replica bias and the mid node m",
    settle="the enable clamp, the bias and the start-up of m",
    ringdown="the two RF stages and the mid node m",
    cr_loop="the replica's drain loop, its joint-node loop and the mid node m",
)
PENDING_PREFIX = "crossing_cr_"
FAILURE_NOTE_RE = re.compile(r"doc/failures/[\w.-]+\.md")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_RE = re.compile(rf"^({NUMBER})(?:\.\.({NUMBER}))?$")
FIGURE_RE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
BENCH_RE = re.compile(r"^(\w+) (\w+): (.*)$")
ROW_RE = re.compile(r"^row (\w+), ([a-z][a-z ()]*?): (.*)$")
JUDGED_RE = re.compile(rf"^({NUMBER})(?: (\S+))? \((.+)\) at (\w+)(?:;.*)?$")
MORE_RE = re.compile(r" and (\d+) more$")
LOG_FIGURE_RE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)")
MEAS_RE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)", re.IGNORECASE | re.MULTILINE)
END = "Not a sign-off."
SCHEMATIC = " on the schematic"


class CrossingError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    return path.read_text()


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as e:
        raise CrossingError(f"{path}: not TOML ({e})")


def read_config(path, root, seen=()):
    if path in seen:
        raise CrossingError(f"{path}: includes itself")
    data = read_toml(path)
    corners, rows = [], {}
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        c, r = read_config(root / name, root, seen + (path,))
        corners += c
        rows.update(r)
    corners += data.get("corner", [])
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec or "." not in spec["figure"]:
            raise CrossingError(f"{path}: a [[spec]] without a name or a BENCH.FIGURE figure")
        rows[spec["name"]] = spec
    return corners, rows


def value(text, where):
    # signoff prints none for a measure that its configuration lets fail (may_fail)
    if text == "none":
        return ()
    m = VALUE_RE.match(text)
    if not m:
        raise CrossingError(f"{where}: '{text}' is not a number")
    return (float(m[1]), float(m[2])) if m[2] else (float(m[1]),)


def shown(v):
    return "..".join(f"{x:.4g}" for x in v) if v else "none"


def read_corner_log(path, corner, benches):
    figures, verdicts, ended = {}, {}, False
    for n, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path}, line {n}"
        line = line.rstrip()
        if line.startswith(END):
            ended = True
            continue
        m = ROW_RE.match(line)
        if m:
            row, verdict, rest = m.groups()
            schematic = verdict.endswith(SCHEMATIC)
            verdict = verdict.removesuffix(SCHEMATIC)
            if verdict != "not measured":
                j = JUDGED_RE.match(rest)
                if not j or j[4] != corner:
                    raise CrossingError(f"{where}: garbled row line '{line}'")
                verdicts[row] = dict(verdict=verdict, value=float(j[1]), unit=j[2] or "",
                                     limit=j[3], schematic=schematic)
            else:
                verdicts[row] = dict(verdict=verdict, value=None, unit="", limit=rest)
            continue
        m = BENCH_RE.match(line)
        if m and m[1] in benches:
            bench, at, rest = m.groups()
            if at != corner:
                raise CrossingError(f"{where}: bench {bench} ran at {at}, not at {corner}")
            if rest.startswith("ngspice:") or " see " in rest:
                raise CrossingError(f"run {bench} at {corner} did not complete "
                                    f"({path.parent / corner / 'spec' / bench / corner}): {rest}")
            figures[bench] = {}
            more = MORE_RE.search(rest)
            if more:
                rest = rest[:more.start()]
            for part in rest.split(", "):
                f = FIGURE_RE.match(part)
                if not f:
                    raise CrossingError(f"{where}: garbled figure '{part}' of bench {bench}")
                figures[bench][f[1]] = value(f[2], where)
            if more:
                run_log = path.parent / corner / "spec" / bench / corner / "run.log"
                figures[bench].update(left_out(run_log, figures[bench], int(more[1])))
    if not ended:
        raise CrossingError(f"{path}: signoff sim did not finish (no '{END}' line)")
    for bench in benches:
        if bench not in figures:
            raise CrossingError(f"{path}: no result line for bench {bench} at {corner}")
    return figures, verdicts


def left_out(run_log, printed, count):
    # signoff shortens a long result line, so the figures it left out are read from the run's own log
    found = {}
    for line in read_text(run_log).splitlines():
        m = LOG_FIGURE_RE.match(line.strip())
        if m and m[1] not in printed:
            found.setdefault(m[1], []).append(float(m[2]))
    if len(found) != count:
        raise CrossingError(f"{run_log}: {len(found)} figures beyond the result line, where signoff "
                            f"left out {count}")
    return {k: (v[0],) if min(v) == max(v) else (min(v), max(v)) for k, v in found.items()}


def read_values(path, corner):
    values = {}
    reader = csv.DictReader(read_text(path).splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise CrossingError(f"{path}: header is not row,where,value,unit,...")
    for n, rec in enumerate(reader, 2):
        if rec["where"] != corner or rec["value"] is None:
            raise CrossingError(f"{path}, line {n}: garbled or not at {corner}")
        values[rec["row"]] = (value(rec["value"], f"{path}, line {n}")[0], rec["unit"])
    return values


def measures(deck):
    # measures that a deck only uses on the way to its own figures
    return {m.lower() for m in MEAS_RE.findall(read_text(deck))}


def crosses(c):
    # against the sign-off's pairing of slow devices with high passives
    words = []
    if c["process"] == "ss" and c["temp"] < 0:
        words.append("slow and cold")
    if c["process"] == "ff" and c["temp"] > 50:
        words.append("fast and hot")
    if c["process"] == "ff" and c["vdd"] < 1.8:
        words.append("fast at low supply")
    if c["process"] == "ss" and c["vdd"] > 1.8:
        words.append("slow at high supply")
    if c["process"] == "ss" and c.get("res") == "low":
        words.append("slow devices with low passives")
    if c["process"] == "ff" and c.get("res") == "high":
        words.append("fast devices with high passives")
    return ", ".join(words) or "none of the named crossings"


def read_run(run, root):
    label_date = read_text(run / "date").strip()
    if not label_date:
        raise CrossingError(f"{run / 'date'}: empty")
    benches = read_text(run / "benches").split()
    if not benches:
        raise CrossingError(f"{run / 'benches'}: no bench listed")
    own = read_toml(run / "crossings.toml")
    crossings = own.get("corner", [])
    if not crossings:
        raise CrossingError(f"{run / 'crossings.toml'}: no [[corner]]")
    for c in crossings:
        missing = {"name", "process", "vdd", "temp", "res", "cap"} - set(c)
        if missing:
            raise CrossingError(f"{run / 'crossings.toml'}: corner {c.get('name', '?')} lacks "
                                f"{', '.join(sorted(missing))}")
    _, rows = read_config(run / "crossings.toml", root)
    results = {}
    for c in crossings:
        name = c["name"]
        figures, verdicts = read_corner_log(run / f"{name}.log", name, benches)
        values = read_values(run / name / "spec" / "values.csv", name)
        for row, v in verdicts.items():
            if row not in rows:
                raise CrossingError(f"{run / (name + '.log')}: row {row} is in no configuration")
            if v["value"] is not None and row not in values:
                raise CrossingError(f"{run / name / 'spec' / 'values.csv'}: no value of row {row}")
        for bench in benches:
            meas = measures(run / name / "spec" / bench / name / "run.sp")
            figures[bench] = {k: x for k, x in figures[bench].items() if k.lower() not in meas}
        results[name] = dict(figures=figures, verdicts=verdicts, values=values)
    views = {v["schematic"] for r in results.values() for v in r["verdicts"].values() if "schematic" in v}
    if len(views) > 1:
        raise CrossingError(f"{run}: some rows ran on the schematic and some on the extracted core")
    return dict(date=label_date, benches=benches, crossings=crossings, rows=rows, results=results,
                schematic=views == {True})


def read_notes(path, top):
    notes = read_toml(path)
    table = ""
    if top == VARIANT:
        notes, table = notes.get(VARIANT, {}), f"{VARIANT}."
        if not isinstance(notes, dict):
            raise CrossingError(f"{path}: [{VARIANT}] must hold a table for each row")
    else:
        notes = {row: v for row, v in notes.items() if row != VARIANT}
    for row, by_crossing in notes.items():
        if not isinstance(by_crossing, dict) or not all(isinstance(t, str) for t in by_crossing.values()):
            raise CrossingError(f"{path}: [{table}{row}] must map crossings to notes")
    return notes


def read_pending(path):
    rows = {}
    for line in read_text(path).splitlines():
        key, _, reason = line.strip().partition(" ")
        if key:
            rows[key] = reason.strip()
    return rows


def check_pending(misses, pending, pending_path, root):
    # every miss needs its own pending row, and that row names a failure note that exists
    wrong = []
    for row, name, _ in misses:
        key = f"{PENDING_PREFIX}{row}_{name}"
        if key not in pending:
            wrong.append(f"no row {key}")
            continue
        notes = FAILURE_NOTE_RE.findall(pending[key])
        if not notes:
            wrong.append(f"row {key} names no doc/failures/*.md")
        wrong += [f"row {key} names {n}, which is missing" for n in notes if not (root / n).is_file()]
    if wrong:
        raise CrossingError(f"{pending_path}: a miss of {VARIANT} at a crossing is not on the list: "
                            + "; ".join(wrong))


def limit_text(verdicts, row):
    limits = {v[row]["limit"] for v in verdicts if row in v and v[row]["value"] is not None}
    return "; ".join(sorted(limits))


def own_corners(spec):
    where = "set at " + ", ".join(spec["corners"]) if "corners" in spec else ""
    if spec.get("stretch"):
        return "stretch row" + (f", {where}" if where else "")
    return where


def crossing_table(data):
    out = ["| crossing | process | supply (V) | temperature (C) | resistors and capacitors | crosses |",
           "|---|---|---|---|---|---|"]
    for c in data["crossings"]:
        out.append(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c['res']} | "
                   f"{crosses(c)} |")
    return out


def write_doc(data, run, label, notes, notes_path):
    if data["schematic"]:
        raise CrossingError(f"{run}: the rows ran on the schematic, and the cascade's crossings are "
                            "read on the extracted core")
    out = ["# Crossings", ""]
    out += [f"Generated by {SCRIPT} from the run {label} (folder {run}, started {data['date']}). "
            "Edit the script, not this file.", ""]
    out += [
        "The sign-off corners pair the slow devices with high resistors and capacitors and the fast "
        "devices with low ones. The crossings take the shortest testbench of each block, once and "
        "outside CI, to other combinations that the specification's ranges allow (1.62 to 1.98 V, "
        "-40 to 85 C, process ss or ff, resistors and capacitors low or high together): slow and "
        "cold, fast and hot at low supply, and the passives against the transistors. Every run is "
        "on the extracted core with the lumped inductors, without mismatch samples.", "",
        "Slow devices are taken with low passives at both ends of temperature, and cold to the top "
        "of the supply. Fast devices are taken hot at low supply with both settings of the "
        "passives, and cold at high supply with high passives, which is the sign-off's stability "
        "edge with the tanks' capacitors high.", "",
        "The verdicts are signoff's own, as `signoff sim` printed them for each crossing. Note that "
        "`--corner` judges every row of a bench at the crossing, including rows that the "
        "specification sets at one corner only or as stretch goals. Those are marked in the "
        "tables and listed apart from the misses.", "",
    ]
    out += crossing_table(data) + [""]
    body, _ = doc_body(data, notes, notes_path, "##", BLOCKS)
    return "\n".join(out + body)


def write_variant(data, run, label, notes, notes_path, cascade, pending, pending_path, root):
    table = crossing_table(data)
    out = [VARIANT_HEADING, ""]
    out += [f"Generated by {SCRIPT} from the run {label} (folder {run}, started {data['date']}).", ""]
    view = ("the schematic of the variant's leaves, which carries no wire loads" if data["schematic"]
            else "the extracted core")
    out += [
        f"The current-reuse variant {VARIANT} is taken to the crossings with the same short "
        "testbenches, its own loop testbench cr_loop in place of loop. Every run is on "
        f"{view}, with the lumped inductors and without mismatch samples. Each miss of a row "
        f"that holds at every corner has its own row in {pending_path} and a failure note.", "",
    ]
    if "\n".join(table) in cascade:
        out += ["The crossings are those of the cascade's table above.", ""]
    else:
        out += table + [""]
    body, misses = doc_body(data, notes, notes_path, "###", VARIANT_BLOCKS, pending_path,
                            PENDING_PREFIX)
    check_pending(misses, pending, pending_path, root)
    return "\n".join(out + body)


def doc_body(data, notes, notes_path, level, blocks, pending_path=None, pending_prefix=None):
    names = [c["name"] for c in data["crossings"]]
    res = data["results"]
    rows = data["rows"]
    out = []
    left = [r for r, spec in rows.items() if spec["figure"].split(".")[0] not in data["benches"]]
    if left:
        out += ["These rows are not judged at the crossings, because no testbench of the "
                "crossings gives their figures: " + ", ".join(left) + ".", ""]
    sampled = [r for r, spec in rows.items() if "samples" in spec and r not in left]
    if sampled:
        out += ["The crossings run without mismatch samples, so these rows are not judged there: "
                + ", ".join(sampled) + ".", ""]

    misses, noted = [], []
    for bench in data["benches"]:
        out += [f"{level} {bench}", ""]
        if bench in blocks:
            out += [f"The {bench} testbench serves {blocks[bench]}.", ""]
        out += ["| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
        judged = [r for r, s in rows.items() if s["figure"].split(".")[0] == bench
                  and any(r in res[n]["verdicts"] for n in names)]
        for row in judged:
            spec = rows[row]
            verdicts = [res[n]["verdicts"] for n in names]
            tag = own_corners(spec)
            head = f"row {row} ({spec['figure']}, {limit_text(verdicts, row)}"
            head += f"; {tag})" if tag else ")"
            cells = []
            for n in names:
                v = res[n]["verdicts"].get(row)
                if v is None:
                    cells.append("not judged")
                    continue
                if v["value"] is None:
                    cells.append(v["verdict"])
                else:
                    val, unit = res[n]["values"][row]
                    cells.append(f"{val:.4g} {unit}".strip() + f", {v['verdict']}")
                if v["verdict"] != "met":
                    (noted if tag else misses).append((row, n, v))
            out.append(f"| {head} | " + " | ".join(cells) + " |")
        figure_names = []
        in_rows = {rows[r]["figure"].split(".", 1)[1] for r in judged}
        for n in names:
            for k in res[n]["figures"][bench]:
                if k not in figure_names and k not in in_rows:
                    figure_names.append(k)
        for k in figure_names:
            cells = [shown(res[n]["figures"][bench][k]) if k in res[n]["figures"][bench] else "not printed"
                     for n in names]
            out.append(f"| {k} | " + " | ".join(cells) + " |")
        out.append("")

    out += [f"{level} Misses", ""]
    if misses:
        out += ["These rows hold at every corner and were missed at a crossing:", ""]
        for row, name, v in misses:
            line = miss_line(row, name, v, rows, res) + note_for(notes, row, name)
            if pending_prefix:
                line += f" It stands in {pending_path} as {pending_prefix}{row}_{name}."
            out.append(line)
    else:
        out.append("No row that holds at every corner was missed at a crossing.")
    out.append("")
    if noted:
        out += ["These rows are set at one corner or as stretch goals, so signoff judges them at the "
                "crossings only because `--corner` asks it to. They were missed at these crossings:", ""]
        for row in dict.fromkeys(r for r, _, _ in noted):
            out.append(set_line(row, [(n, v) for r, n, v in noted if r == row], rows, res))
        out.append("")
    for row, by_crossing in notes.items():
        for name in by_crossing:
            if (row, name) not in {(r, n) for r, n, _ in misses + noted}:
                raise CrossingError(f"{notes_path}: a note on {row} at {name}, which was not missed "
                                    "in this run")
    return out, misses


def split_doc(text):
    # the variant's section follows the cascade's, after one blank line
    at = text.find(f"\n\n{VARIANT_HEADING}\n")
    return (text, "") if at < 0 else (text[:at + 1], text[at + 2:])


def about(spec):
    return f" It judges {spec['about']}." if spec.get("about") else ""


def miss_line(row, name, v, rows, res):
    spec = rows[row]
    if v["value"] is None:
        return f"- {row} at {name}: {v['verdict']} ({v['limit']})." + about(spec)
    val, unit = res[name]["values"][row]
    text = f"- {row} at {name}: {spec['figure']} = {val:.4g} {unit}".rstrip()
    return text + f", {v['verdict']} against {v['limit']}." + about(spec)


def set_line(row, found, rows, res):
    spec = rows[row]
    where = []
    for name, v in found:
        if v["value"] is None:
            where.append(f"{v['verdict']} at {name}")
        else:
            val, unit = res[name]["values"][row]
            where.append(f"{val:.4g} {unit} at {name}".replace("  ", " "))
    limit = limit_text([{row: v} for _, v in found], row)
    text = f"- {row} ({spec['figure']}, {own_corners(spec)}): " + ", ".join(where)
    text += f", against {limit}." if limit else "."
    if "reason" in spec:
        text += f" It is set there because {spec['reason']}."
    return text + about(spec)


def note_for(notes, row, name):
    text = notes.get(row, {}).get(name)
    return f" {text}" if text else ""


def main(argv=None):
    ap = argparse.ArgumentParser(description="doc/crossings.md from a make crossings run folder")
    ap.add_argument("--run", required=True, type=Path)
    ap.add_argument("--label", required=True)
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--root", default=Path("."), type=Path)
    ap.add_argument("--notes", type=Path)
    ap.add_argument("--top", choices=["lna", VARIANT], default="lna",
                    help=f"{VARIANT} rewrites the variant's section of --out and keeps the cascade's")
    ap.add_argument("--pending", type=Path, help=f"with --top {VARIANT}: each miss must have its row here")
    a = ap.parse_args(argv)
    try:
        if not a.run.is_dir():
            raise CrossingError(f"{a.run}: no such run folder")
        notes = read_notes(a.notes, a.top) if a.notes else {}
        if (a.top == VARIANT) != (a.pending is not None):
            raise CrossingError(f"--pending goes with --top {VARIANT}, and only there")
        data = read_run(a.run, a.root)
        cascade, variant = split_doc(a.out.read_text()) if a.out.is_file() else ("", "")
        if a.top == VARIANT:
            if not cascade.startswith("# Crossings\n"):
                raise CrossingError(f"{a.out}: the cascade's crossings must be written first "
                                    "(make crossings-doc)")
            variant = write_variant(data, a.run, a.label, notes, a.notes, cascade,
                                    read_pending(a.pending), a.pending, a.root)
        else:
            cascade = write_doc(data, a.run, a.label, notes, a.notes)
    except CrossingError as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 1
    a.out.write_text(cascade + ("\n" + variant if variant else ""))
    print(f"crossings: wrote {a.out} from {a.run}" + (f" ({VARIANT}'s section)" if a.top == VARIANT else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
