import argparse
import re
import sys
from pathlib import Path

# cascade decks that know the core's inside, replaced by the variant's own cr_loop and cr_core_bias
REPLACED = {"loop", "core_bias"}
BIAS_CELL = "cells/lna_cr_bias.spice"
STACK_STATED = re.compile(r"designed stack current[^:\n]*:\s*([0-9.]+)\s*uA")

TOP = [
    (".include cells/lna_core.spice\n", ".include cells/lna_cr_core.spice\n"),
    (".include cells/lna.spice\n", ".include cells/lna_cr.spice\n"),
    ("Xdut rfin rfout iref en vdd 0 lna\n", "Xdut rfin rfout iref en vdd 0 lna_cr\n"),
]

CASCADE_NAMES = [r"\blna_core\b", r"\blna_bias\b", r"\blna_stage[12]\b", r"\bvbias\b", r"\bxb_dr\b",
                 r"cells/lna\.spice", r"^Xdut .* lna\s*$", r"\b372e-6\b", r"\b300e-6\b"]

IDLE_HEADROOM = """\
* supply 100 mV lower, inductors as designed
let v_sup = @Vdd[dc]
set s_vdd = "$&v_sup"
set s_stack = "$&i1"
set s_vm = "$&vm"
let v_low = v_sup - 0.1
alter @Vdd[dc] = $&v_low
alter @Ven[dc] = $&v_low
tran 5n 3u
meas tran i1_lv avg i(l.xdut.xls1.l1) from=2u to=3u
meas tran vm_lv avg v(xdut.m) from=2u to=3u
meas tran vdd_lv avg v(vdd) from=2u to=3u
let stack_lv_ua = i1_lv*1e6
let d_stack_pct = 100*(i1_lv/$s_stack - 1)
let d_v_m_mv = 1e3*(vm_lv - $s_vm)
echo "vdd_lv = $&vdd_lv"
echo "stack_lv_ua = $&stack_lv_ua"
echo "v_m_lv = $&vm_lv"
echo "d_stack_pct = $&d_stack_pct"
echo "d_v_m_mv = $&d_v_m_mv"
alter @Vdd[dc] = $s_vdd
alter @Ven[dc] = $s_vdd
"""

SETTLE_MID = """\
* mid node from en low
let vmf = -1
let t_vm = -1
meas tran vmf avg v(xdut.m) from=4u to=5u
let v_m = v(xdut.m)
let m_out = (v_m lt 0.35) + (v_m gt 0.50)
meas tran t_vm when m_out=0.5 cross=last
echo "v_m_final = $&vmf"
if vmf < 0.35 or vmf > 0.50
  echo "settle: V(m) ends outside 0.35-0.50 V, t_vm_us not printed"
else
  if t_vm < 0
    echo "settle: V(m) stayed inside 0.35-0.50 V from the start, t_vm_us not printed"
  else
    let t_vm_us = (t_vm - 0.5e-6)*1e6
    echo "t_vm_us = $&t_vm_us"
  end
end
"""

EDITS = {
    "sp": [],
    "noise": [],
    "noisepar": [],
    "p1db": [
        ("let d2n_v = vector(n_max)\n", "let d2n_v = vector(n_max)\nlet mn_v = vector(n_max)\n"),
        ("save rfout xdut.d1 xdut.d2 xdut.xc.g1 xdut.xc.g2 vdd#branch\n",
         "save rfout xdut.d1 xdut.d2 xdut.xc.g1 xdut.xc.g2 xdut.m vdd#branch\n"),
        ("  let d2n = vecmin(v(xdut.d2)*win + 1e3*(1 - win))\n",
         "  let d2n = vecmin(v(xdut.d2)*win + 1e3*(1 - win))\n"
         "  let mn = vecmin(v(xdut.m)*win + 1e3*(1 - win))\n"),
        ("  if d2n < vd_min\n",
         "* m2's source sits at m, so d2 is judged against the lowest v(m) of the window, not vss\n"
         "  if d2n < mn\n"),
        ("d2 $&d2n to $&d2x V;", "d2 $&d2n to $&d2x V, m down to $&mn V;"),
        ('  set s_d2n = "$&d2n"\n', '  set s_d2n = "$&d2n"\n  set s_mn = "$&mn"\n'),
        ("  let d2n_v[k] = $s_d2n\n", "  let d2n_v[k] = $s_d2n\n  let mn_v[k] = $s_mn\n"),
        ("    let d2_min_x_v = d2n_v[k_hi]\n",
         "    let d2_min_x_v = d2n_v[k_hi]\n    let m_min_x_v = mn_v[k_hi]\n"),
        ('    echo "d2_min_x_v = $&d2_min_x_v"\n',
         '    echo "d2_min_x_v = $&d2_min_x_v"\n    echo "m_min_x_v = $&m_min_x_v"\n'),
        ("(a drain below 0 V or a drain peak",
         "(d1 below 0 V, d2 below the lowest V(m), or a drain peak"),
    ],
    "iip3": [],
    "tran": [],
    "idle": [
        ("* designed stage currents, as in cells/lna_bias.spice\n"
         "let i1_nom = 372e-6\nlet i2_nom = 300e-6\n",
         "* designed stack current, as in cells/lna_cr_bias.spice\n"
         "let i1_nom = {stack}e-6\nlet i2_nom = {stack}e-6\n"),
        (".save i(l.xdut.xld1.l1) i(l.xdut.xld2.l1)\n",
         ".save i(l.xdut.xls1.l1) i(l.xdut.xld2.l1) v(xdut.m) v(xdut.xc.vb2)\n"),
        ("i(l.xdut.xld1.l1)", "i(l.xdut.xls1.l1)"),
        ("v(xdut.xc.vbias)", "v(xdut.xc.vb1)"),
        ("meas tran vb avg v(xdut.xc.vb1) from=2u to=3u\n",
         "meas tran vb avg v(xdut.xc.vb1) from=2u to=3u\n"
         "meas tran vb2 avg v(xdut.xc.vb2) from=2u to=3u\n"
         "meas tran vm avg v(xdut.m) from=2u to=3u\n"),
        ("let i_bias_ua = (-idd - i1 - i2)*1e6\n",
         "* the stack leaves vdd through ld2 alone\n"
         "let i_bias_ua = (-idd - i2)*1e6\n"
         "let i_diff_ua = (i1 - i2)*1e6\n"),
        ('echo "v_bias = $&vb"\n',
         'echo "v_bias = $&vb"\necho "v_b2 = $&vb2"\necho "v_m = $&vm"\n'
         'echo "i_diff_ua = $&i_diff_ua"\n'),
        ("* inductors without series resistance (DR-16)\n",
         IDLE_HEADROOM + "* inductors without series resistance (DR-16)\n"),
    ],
    "settle": [
        (".save i(l.xdut.xld1.l1) i(l.xdut.xld2.l1)\n",
         ".save i(l.xdut.xls1.l1) i(l.xdut.xld2.l1) v(xdut.m)\n"),
        ("i(l.xdut.xld1.l1)", "i(l.xdut.xls1.l1)"),
        ('echo "drift_pct = $&drift_pct"\n', 'echo "drift_pct = $&drift_pct"\n' + SETTLE_MID),
        ("let i_ld1 =", "let i_ls1 ="),
        ("wrdata settle.txt t_en i_ld1 i_ld2\n", "wrdata settle.txt t_en i_ls1 i_ld2 v_m\n"),
    ],
    "off": [
        ("v(xdut.xc.vbias)", "v(xdut.xc.vb1)"),
    ],
    "ringdown": [
        ("into g1, d1, g2 and d2\n", "into g1, d1, g2, d2 and m\n"),
        ("Ipd2 0 xdut.d2    dc 0 pulse(0 100u 80n 20p 20p 1n 1)\n",
         "Ipd2 0 xdut.d2    dc 0 pulse(0 100u 80n 20p 20p 1n 1)\n"
         "Ipm  0 xdut.m     dc 0 pulse(0 100u 105n 20p 20p 1n 1)\n"),
        ("save rfout xdut.xc.g1 xdut.d1 xdut.xc.g2 xdut.d2\n",
         "save rfout xdut.xc.g1 xdut.d1 xdut.xc.g2 xdut.d2 xdut.m\n"),
        ("tran $&dt 105n 0 $&dt\n", "tran $&dt 130n 0 $&dt\n"),
        ("let t_p = vector(4)\n", "let t_p = vector(5)\n"),
        ("let t_p[3] = 80\n", "let t_p[3] = 80\nlet t_p[4] = 105\n"),
        ("foreach nd g1 d1 g2 d2\n", "foreach nd g1 d1 g2 d2 m\n"),
        ("    let dv = deriv(v(xdut.d2))\n  end\n",
         "    let dv = deriv(v(xdut.d2))\n  end\n"
         "  if k = 4\n    let dv = deriv(v(xdut.m))\n  end\n"),
    ],
}


class GenerateError(Exception):
    pass


def stack_current_ua(bias_cell):
    path = Path(bias_cell)
    if not path.exists():
        raise GenerateError(f"{bias_cell}: missing, it states the designed stack current")
    found = STACK_STATED.search(path.read_text())
    if not found:
        raise GenerateError(f"{bias_cell}: no line states the designed stack current "
                            "('designed stack current ...: N uA')")
    return found.group(1)


def generate(name, text, stack_ua):
    if name not in EDITS:
        raise GenerateError(f"{name}.sp: no substitutions are known for this deck")
    for old, new in TOP + EDITS[name]:
        if old not in text:
            first = old.splitlines()[0] if old.strip() else old
            raise GenerateError(f"{name}.sp: expected '{first}' and found nothing")
        text = text.replace(old, new.replace("{stack}", stack_ua))
    for pattern in CASCADE_NAMES:
        left = re.search(pattern, text, re.MULTILINE)
        if left:
            raise GenerateError(f"{name}.sp: cascade name left after substitution: '{left.group(0)}'")
    title, _, body = text.partition("\n")
    return f"{title}\n* written by make cr-benches from benches/{name}.sp for the top lna_cr\n{body}"


def cascade_decks(src):
    return sorted(p.stem for p in Path(src).glob("*.sp")
                  if p.stem not in REPLACED and not p.stem.startswith("cr_"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the current-reuse variant's decks from the cascade's")
    parser.add_argument("decks", nargs="*", help="default: every deck of --src that reads ports")
    parser.add_argument("--src", default="benches")
    parser.add_argument("--out", default="build/cr/benches")
    parser.add_argument("--bias", default=BIAS_CELL)
    args = parser.parse_args(argv)

    try:
        stack_ua = stack_current_ua(args.bias)
        decks = {}
        for name in args.decks or cascade_decks(args.src):
            path = Path(args.src) / f"{name}.sp"
            if not path.exists():
                raise GenerateError(f"{path}: missing")
            decks[name] = generate(name, path.read_text(), stack_ua)
    except GenerateError as error:
        print(f"generate_cr: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.sp"):
        old.unlink()
    for name, text in decks.items():
        (out / f"{name}.sp").write_text(text)
    print(f"generate_cr: {len(decks)} decks for lna_cr in {out}, stack current {stack_ua} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
