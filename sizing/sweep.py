import math
import os
from concurrent.futures import ProcessPoolExecutor
from typing import NamedTuple

import numpy as np

from . import kit, rf, spice

M_INT = "m.xm1.msky130_fd_pr__nfet_01v8"   # the BSIM instance inside the kit's subcircuit
VDS = 1.8
N_SRC = 8


class Bias(NamedTuple):
    """DC conditions of a swept device: drain-source and bulk-source voltages, and whether its
    fingers are separate instances. prefix names its run folders."""
    vds: float = VDS
    vbs: float = 0.0
    separate: bool = False
    prefix: str = ""


CASCADE = Bias()


def fet_lines(name, d, g, s, b, wf, nf, separate=False):
    """nf fingers of wf um as one instance, or as nf instances of one finger each (as extraction
    gives them)."""
    if not separate:
        return kit.nfet_line(name, d, g, s, b, wf, nf)
    return "\n".join(kit.nfet_line(f"{name}_{k + 1}", d, g, s, b, wf, 1) for k in range(nf))


def op_path(bias):
    """The BSIM instance whose operating point is read: the device, or its first finger."""
    return "m.xm1_1.msky130_fd_pr__nfet_01v8" if bias.separate else M_INT


def _bulk(bias):
    return (f"Vb bk 0 dc {bias.vbs:g}\n", "bk") if bias.vbs else ("", "0")


def _bias_tees(gate_port, drain_port, bias=CASCADE):
    """Ideal bias tees (1 H feeds, 1 F blocks: noiseless, open and short at 2.44 GHz). A gate
    port of None leaves the gate's DC block to the source network."""
    block = f"Cbg {gate_port} g 1\n" if gate_port else ""
    return (f"Vg vg 0 dc 0.5\nVd vd 0 dc {bias.vds:g}\n{_bulk(bias)[0]}"
            f"Lbg vg g 1\nLbd vd d 1\n{block}Cbd {drain_port} d 1\n")


def _dut(wf, nf, rg, bias=CASCADE):
    return (f"RG g gi {rg:.6g}\n"
            + fet_lines("M1", "d", "gi", "0", _bulk(bias)[1], wf, nf, bias.separate) + "\n")


def dc_bias(folder, wf, nfs, targets, vmin=0.2, vmax=1.8, step=0.001, bias=CASCADE):
    """Gate bias for each (nf, current) in targets, at the bias's Vds (1.8 V by default), from one
    .dc sweep of all nfs in parallel. Returns {(nf, i): vg}. A current outside the sweep raises
    SpiceError. Separate fingers share the current evenly, so one finger is swept for them."""
    if bias.separate:
        targets = [(nf, i, 1, i / nf) for nf, i in targets]
        nfs = [1]
    else:
        targets = [(nf, i, nf, i) for nf, i in targets]
        nfs = sorted(set(nfs))
    bulk_src, bulk = _bulk(bias)
    body = f"Vg g 0 dc 0.5\n" + bulk_src
    for k, nf in enumerate(nfs):
        body += f"Vd{k} d{k} 0 dc {bias.vds:g}\n" + kit.nfet_line(f"M{k}", f"d{k}", "g", "0",
                                                                  bulk, wf, nf) + "\n"
    cur = " ".join(f"i{k}" for k in range(len(nfs)))
    lets = "\n".join(f"let i{k} = -i(vd{k})" for k in range(len(nfs)))
    body += (f".control\ndc vg {vmin} {vmax} {step}\n{lets}\nwrdata dc.txt {cur}\n"
             f"echo \"@@ done\"\n.endc\n.end\n")
    name = f"dc_wf{wf:g}"
    res = spice.run_deck(folder, name, body)
    spice.need(res, "done", [], name)
    vg, ids = spice.read_wrdata(os.path.join(folder, name, "dc.txt"), len(nfs))
    out = {}
    for nf, i, nf_run, i_tgt in targets:
        idv = ids[nfs.index(nf_run)]
        if not (idv.min() < i_tgt < idv.max()):
            raise spice.SpiceError(f"run {folder}/{name}: {i_tgt * 1e6:g} uA outside the sweep "
                                   f"of wf={wf} nf={nf_run}")
        ok = np.where(np.diff(idv) > 0)[0]
        out[(nf, i)] = float(np.interp(math.log(i_tgt), np.log(idv[ok + 1]), vg[ok + 1]))
    return out


SP_PORTS = "V1 p1 0 dc 0 ac 1 portnum 1 z0 50\nV2 p2 0 dc 0 ac 0 portnum 2 z0 50\n"


def _op_names(bias):
    p = op_path(bias)
    names = [f"@{p}[{q}]" for q in ("gm", "gds", "cgg", "cgs", "cgd")]
    return names + ([f"@{p}[vdsat]"] if bias != CASCADE else [])


def sp_deck(wf, nf, rg, vgs, bias=CASCADE):
    body = _bias_tees("p1", "p2", bias) + _dut(wf, nf, rg, bias)
    # the RG of the DUT sits inside port 1; Y's capacitances therefore see RG in series (small)
    body += "V1 p1 0 dc 0 ac 1 portnum 1 z0 50\nV2 p2 0 dc 0 ac 0 portnum 2 z0 50\n.control\n"
    for k, vg in enumerate(vgs):
        body += (f"alter vg dc = {vg:.6f}\nop\nlet idd = -i(vd)\necho \"@@ op{k}\"\n"
                 f"print idd {' '.join(_op_names(bias))}\n"
                 f"sp lin 1 {kit.F0:g} {kit.F0:g} 1\necho \"@@ sp{k}\"\n"
                 "print S_1_1 S_1_2 S_2_1 S_2_2 nfmin rn sopt\n")
    return body + ".endc\n.end\n"


def noise_body(dut, zss, bias_alters=None, temp_c=kit.TEMP_C):
    """The .noise deck body for any two-port `dut` netlist from node g (input) to node d
    (output): a source Rsrc + jXs held at 290 K (dtemp), the output through a 1 F block into a
    noiseless 50 ohm. zss[k] lists the source impedances at bias k; bias_alters[k] holds the
    alter lines that set bias k (none for a passive two-port). Prints @@ nz{k}_{j}."""
    bias_alters = bias_alters or [""] * len(zss)
    body = dut + (f"Vsrc src 0 dc 0 ac 1\nRsrc src a 50 dtemp={kit.dtemp_290(temp_c):.4f}\n"
                  "Ls a b 1e-18\nCs b g 1\nCbd out d 1\nRL out 0 50 noisy=0\n.control\n")
    for k, zs_k in enumerate(zss):
        body += bias_alters[k]
        for j, zs in enumerate(zs_k):
            x = zs.imag
            ls = x / kit.W0 if x > 0 else 1e-18
            cs = -1 / (kit.W0 * x) if x < 0 else 1.0
            body += (f"alter rsrc = {zs.real:.8g}\nalter ls = {ls:.8g}\nalter cs = {cs:.8g}\n"
                     f"noise v(out) vsrc lin 1 {kit.F0:g} {kit.F0:g} 1\n"
                     f"echo \"@@ nz{k}_{j}\"\nprint onoise_spectrum onoise_rsrc\n")
    return body + ".endc\n.end\n"


def fit_from_noise(res, name, k, zs_k):
    """Fitted noise parameters of bias k from a noise_body run's output."""
    fs = []
    for j in range(len(zs_k)):
        tot, src = spice.need(res, f"nz{k}_{j}", ["onoise_spectrum", "onoise_rsrc"], name)
        fs.append(rf.f_from_noise(tot, src))
    return rf.fit_noise_params([1 / z for z in zs_k], fs)


def noise_deck(wf, nf, rg, vgs, zss, bias=CASCADE):
    """zss[k] is the list of source impedances for bias k."""
    dut = (f"Vg vg 0 dc 0.5\nVd vd 0 dc {bias.vds:g}\n{_bulk(bias)[0]}Lbg vg g 1\nLbd vd d 1\n"
           + _dut(wf, nf, rg, bias))
    return noise_body(dut, zss, [f"alter vg dc = {vg:.6f}\n" for vg in vgs])


def device_points(folder, wf, nf, biases, rg=None, bias=CASCADE):
    """Run .sp and the noise fit at each bias of one device. biases: list of (vg, tag).
    Returns one dict per bias."""
    rg = kit.rg_estimate(wf, nf) if rg is None else rg
    vgs = [b[0] for b in biases]
    name = f"sp_wf{wf:g}_nf{nf}"
    res = spice.run_deck(folder, name, sp_deck(wf, nf, rg, vgs, bias))
    rows, zss = [], []
    scale = nf if bias.separate else 1
    for k, (vg, tag) in enumerate(biases):
        op = spice.need(res, f"op{k}", ["idd"] + _op_names(bias), name)
        idd = op[0]
        gm, gds = op[1] * scale, op[2] * scale
        s11, s12, s21, s22, nfmin_sp, rn_sp, sopt = spice.need(
            res, f"sp{k}", ["s_1_1", "s_1_2", "s_2_1", "s_2_2", "nfmin", "rn", "sopt"], name)
        nfmin_sp, rn_sp = complex(nfmin_sp).real, complex(rn_sp).real
        s = np.array([[s11, s12], [s21, s22]], dtype=complex)
        path = os.path.join(folder, f"wf{wf:g}_nf{nf}_b{k}.s2p")
        shape = " as separate fingers" if bias.separate else ""
        rf.write_s2p(path, [kit.F0], s[None], comment=f"nfet_01v8 wf={wf} nf={nf}{shape} "
                     f"vg={vg:.4f} with RG={rg:.4g} ohm; written by sizing/sweep.py")
        net = rf.read_s2p(path)
        s = net.s[0]
        g, k_st, kind = rf.gmax(s)
        _, dmag = rf.rollett(s)
        sopt = complex(sopt)
        zopt_sp = 50 * (1 + sopt) / (1 - sopt) if abs(sopt) < 1 else None
        z11 = net.z[0, 0, 0]
        y = net.y[0]
        # capacitances from the Y matrix (source grounded, drain AC-grounded by its port's
        # view): they include the overlaps and Cgb that the model's op values leave out
        c_gs = (y[0, 0] + y[0, 1]).imag / kit.W0
        c_gd = -y[0, 1].imag / kit.W0
        centre = zopt_sp if zopt_sp is not None and zopt_sp.real > 0 else z11.conjugate()
        zss.append(rf.source_points(centre, N_SRC))
        w = wf * nf
        rows.append(dict(tag=tag, wf=wf, nf=nf, w=w, vg=vg, id=idd, j=idd / w * 1e6, gm=gm,
                         gm_id=gm / idd, gds=gds, cgs=c_gs, cgd=c_gd,
                         ft=gm / (2 * math.pi * (c_gs + c_gd)), rg=rg, k=k_st, delta=dmag,
                         g_db=rf.db(g), gkind=kind, s2p=path,
                         nfmin_sp_db=rf.db(rf.sp_f_to_290(rf.undb(nfmin_sp))),
                         rn_sp=rf.sp_rn_to_290(rn_sp),
                         zopt_sp=zopt_sp))
        if bias != CASCADE:
            rows[-1].update(vds=bias.vds, vbs=bias.vbs, separate=bias.separate, vdsat=op[6])
    name = f"nz_wf{wf:g}_nf{nf}"
    res = spice.run_deck(folder, name, noise_deck(wf, nf, rg, vgs, zss, bias))
    for k, row in enumerate(rows):
        fit = fit_from_noise(res, name, k, zss[k])
        row.update(fmin=fit["fmin"], nfmin_db=rf.db(fit["fmin"]), rn=fit["rn"],
                   zopt=1 / fit["yopt"], fit_rms=fit["rms"])
        row["m"] = rf.noise_measure(row["nfmin_db"], row["g_db"])
        if bias == CASCADE:
            row["sigma_i"] = sigma_i_dr1(row["gm_id"], row["w"])
    return rows


def sigma_i_dr1(gm_id, w, l=kit.L_NM, replica_share=0.5):
    """Estimate of the stage current's relative sigma from DR-1's figures (not a mismatch run):
    sigma_Vt = 3.356 mV*um * 1.42 / sqrt(W*L) for the stage and for a replica of replica_share of
    its width at the same density; sigma_I/I = gm/Id * sqrt(sigma_Vt,stage^2 + sigma_Vt,rep^2)."""
    a = 3.356e-3 * 1.42 / math.sqrt(l)
    return gm_id * a * math.sqrt(1 / w + 1 / (replica_share * w))


def _device_job(args):
    folder, wf, nf, biases, bias = args
    return device_points(folder, wf, nf, biases, bias=bias)


def plan(currents=(450e-6, 500e-6), wfs=(1, 2, 3, 4),
         densities=(1.5, 2, 3, 4.5, 6, 8, 11, 15, 20, 30, 45, 70, 100, 150, 225),
         fixed_w=162.0, bias_densities=(1, 2, 3, 4.6, 7, 10, 15, 22, 33, 50, 75, 110, 160, 230),
         extra=((2, 81, 450e-6), (2, 90, 500e-6))):
    """The sweep's points: {wf: [(nf, current, tag)]}. 'stage' points sweep the finger count at
    each stage current (density = I/(wf*nf)); 'bias' points sweep the gate bias of a device of
    about fixed_w total width; 'extra' points are the current design's M1 and M2."""
    pts = {wf: [] for wf in wfs}
    for wf in wfs:
        for i in currents:
            for jd in densities:
                nf = max(1, round(i / (jd * 1e-6 * wf)))
                pts[wf].append((nf, i, "stage"))
        nf_b = max(1, round(fixed_w / wf))
        for jd in bias_densities:
            pts[wf].append((nf_b, jd * 1e-6 * wf * nf_b, "bias"))
    for wf, nf, i in extra:
        pts.setdefault(wf, []).append((nf, i, "stage"))
    return _unique(pts)


def _unique(pts):
    """One point per (tag's bias conditions, nf, current): the cascade's two tags share theirs."""
    for wf in pts:
        seen, uniq = set(), []
        for p in pts[wf]:
            key = (p[0], round(p[1] * 1e9)) + ((p[2],) if p[2] not in ("stage", "bias") else ())
            if key not in seen:
                seen.add(key)
                uniq.append(p)
        pts[wf] = uniq
    return pts


def plan_stack(current, stages=("M1", "M2"), wfs=(5, 6, 8, 10),
               densities=(0.75, 1, 1.25, 1.5, 2, 2.5, 3, 4, 5, 6, 8, 10, 13, 17, 22, 30, 40, 60),
               extra=()):
    """Points of the stacked stages, all at one current: {wf: [(nf, current, stage)]}. Each
    stage sweeps the finger count at every finger width; 'extra' adds (stage, wf, nf) points."""
    pts = {wf: [] for wf in wfs}
    for stage in stages:
        for wf in wfs:
            for jd in densities:
                pts[wf].append((max(1, round(current / (jd * 1e-6 * wf))), current, stage))
    for stage, wf, nf in extra:
        pts.setdefault(wf, []).append((nf, current, stage))
    return _unique(pts)


def run_sweep(build, pts, workers=3, conds=None):
    """Run the plan under build/ with at most `workers` ngspice processes. conds maps a tag to
    its Bias (the cascade's by default). Returns all rows."""
    conds = conds or {}
    groups = {}
    for wf, pl in pts.items():
        for p in pl:
            groups.setdefault((wf, conds.get(p[2], CASCADE)), []).append(p)
    os.makedirs(build, exist_ok=True)
    with ProcessPoolExecutor(max_workers=workers) as ex:
        dc_jobs = {key: ex.submit(dc_bias, os.path.join(build, f"{key[1].prefix}dc_wf{key[0]:g}"),
                                  key[0], [p[0] for p in pl], [(p[0], p[1]) for p in pl],
                                  bias=key[1])
                   for key, pl in groups.items()}
        vgmap = {key: j.result() for key, j in dc_jobs.items()}
        jobs = []
        for (wf, bias), pl in groups.items():
            by_nf = {}
            for nf, i, tag in pl:
                by_nf.setdefault(nf, []).append((vgmap[(wf, bias)][(nf, i)], tag))
            for nf, biases in sorted(by_nf.items()):
                folder = os.path.join(build, f"{bias.prefix}wf{wf:g}_nf{nf}")
                jobs.append(ex.submit(_device_job, (folder, wf, nf, biases, bias)))
        rows = []
        for j in jobs:
            rows.extend(j.result())
    return rows
