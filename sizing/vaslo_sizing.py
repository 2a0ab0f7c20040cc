#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vaslo_sizing.py : comparator slice sizing from ngspice sweeps
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "sizing")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = os.path.join(PDK, "sky130A", "libs.tech", "combined")

# ----------------------------------------------------------------------------
# Corners and fixed facts
# ----------------------------------------------------------------------------
# name: (fet section, res/cap section, vdd, temperature)
CORNERS = {
    "tt_1v80_27":   ("tt", "nom",  1.80,  27),
    "ss_1v62_m40":  ("ss", "high", 1.62, -40),
    "ss_1v62_125":  ("ss", "high", 1.62, 125),
    "ff_1v98_125":  ("ff", "low",  1.98, 125),
}

TAIL_UNIT_CURRENT = 10e-6
TAIL_UNITS        = 6
BRANCH_CURRENT    = TAIL_UNIT_CURRENT * TAIL_UNITS / 2
TAPS              = (0.925, 1.275)
LSB               = 0.025
DROP_MAX_TT       = 0.45
GAIN_MIN_FF       = 6.0
POLE_MIN          = 200e6
TAU_TARGET        = 60e-12
SA_OFFSET_MAX     = 15e-3

# Pelgrom constants of the kit (mV um a device) and the size factor that its
# delvto expression applies on top, which at short L adds 20 to 60 percent.
MISMATCH = {
    "nfet_01v8":     (3.356e-3, lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)),
    "nfet_01v8_lvt": (5.456e-3, lambda w, l: (0.020 * 8 / l + 0.980) * (0.017 * 7 / w + 0.983) * (0.0007 * 56 / (w * l) + 0.9993)),
}

PAIR_LENGTH      = 0.5
PAIR_FINGER      = 5.0
PAIR_WIDTHS      = (20, 30, 40, 50, 60)
GMID_MIN_FF      = 15.0
RES_GRID         = 0.5
SA_INPUT_WIDTH   = 2
SA_INPUT_FINGERS = 1
SA_INPUT_LENGTHS = (0.15, 0.25, 0.3)
SA_COMMON_MODE   = 1.57
SA_TAIL          = (8, 0.15, 4)
RESET_WIDTH      = 0.42
SA_SAMPLES       = 10

# latch inverter candidates: (name, nfet, n w, n l, pfet, p w, p l)
LATCH = [
    ("standard",   "nfet_01v8",     2, 0.15, "pfet_01v8",     2, 0.15),
    ("low vth",    "nfet_01v8_lvt", 2, 0.15, "pfet_01v8_lvt", 2, 0.35),
    ("low vth 3u", "nfet_01v8_lvt", 3, 0.15, "pfet_01v8_lvt", 2, 0.35),
]
# fixed load on each latch output besides the other inverter: buffer input,
# two reset drains and wire (fF)
LATCH_LOAD = 6e-15


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
def header(corner, mismatch=False):
    fets, rescap, vdd, temp = CORNERS[corner]
    lines = [f".lib {COMBINED}/sky130.lib.spice {fets}{'_mm' if mismatch else ''}"]
    if rescap != "nom":
        lines.append(f".include {COMBINED}/continuous/parameters_res_{rescap}.spice")
        lines.append(f".include {COMBINED}/continuous/parameters_cap_{rescap}.spice")
    lines.append(f".temp {temp}")
    return "\n".join(lines), vdd


def run(name, body, control):
    path = os.path.join(WORK, name + ".sp")
    with open(path, "w") as deck:
        deck.write(f"{name}\n{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=WORK)
    log = result.stdout + result.stderr
    with open(path[:-3] + ".log", "w") as out:
        out.write(log)
    if result.returncode != 0 or re.search(r"(?i)fatal|aborted|no such vector|failed", log):
        raise RuntimeError(f"ngspice failed in {path}")
    return log


def values(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.()]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def mos(name, drain, gate, source, body, model, w, l, nf=1):
    finger = w / nf
    drains = (nf + 1) // 2
    sources = (nf + 2) // 2
    geometry = (f"ad={drains * finger * 0.29:.4g} as={sources * finger * 0.29:.4g} "
                f"pd={2 * drains * (finger + 0.29):.4g} ps={2 * sources * (finger + 0.29):.4g}")
    fingers = f" nf={nf}" if nf > 1 else ""
    return f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={w:g} l={l:g}{fingers} {geometry}"


def parallel(jobs):
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda job: job[0](*job[1:]), jobs))


# ----------------------------------------------------------------------------
# gm/ID tables
# ----------------------------------------------------------------------------
# Each device is swept in VGS at a fixed VDS and VSB close to its use.
DEVICES = [
    # label, model, w, l, nf, vds, vsb, polarity
    ("pair",      "nfet_01v8_lvt", 40, 0.5,  8, 0.5, 0.55, 1),
    ("tail",      "nfet_01v8",     4,  1.0,  1, 0.5, 0.0,  1),
    ("sa input",  "nfet_01v8",     4,  0.3,  2, 0.5, 0.0,  1),
    ("latch n",   "nfet_01v8_lvt", 3,  0.15, 2, 0.4, 0.0,  1),
    ("latch p",   "pfet_01v8_lvt", 2,  0.35, 2, 0.4, 0.0, -1),
    ("p 0.15",    "pfet_01v8",     2,  0.15, 1, 0.4, 0.0, -1),
]


def gmid_sweep(corner):
    head, vdd = header(corner)
    body = [head]
    control = ["dc vsweep 0 1.2 0.005"]
    for k, (label, model, w, l, nf, vds, vsb, pol) in enumerate(DEVICES):
        body.append(f"vd{k} d{k} 0 {pol * (vds + vsb)}")
        body.append(f"vs{k} s{k} 0 {pol * vsb}")
        body.append(f"bg{k} g{k} 0 v={pol}*(v(sweep)+{vsb})")
        body.append(mos(f"xm{k}", f"d{k}", f"g{k}", f"s{k}", "0", model, w, l, nf))
    body.append("vsweep sweep 0 0")
    for k in range(len(DEVICES)):
        control.append(f"wrdata gmid_{corner}_{k}.dat abs(i(vd{k})) "
                       f"abs(deriv(i(vd{k}))) ")
    run(f"gmid_{corner}", "\n".join(body), "\n".join(control))
    tables = {}
    for k, device in enumerate(DEVICES):
        data = np.loadtxt(os.path.join(WORK, f"gmid_{corner}_{k}.dat"))
        vgs, current, gm = data[:, 0], data[:, 1], data[:, 3]
        keep = current > 1e-9
        tables[device[0]] = (vgs[keep], current[keep], gm[keep] / current[keep])
    return corner, tables


def gmid_at(table, current):
    vgs, ids, gmid = table
    return float(np.interp(math.log(current), np.log(ids), gmid)), float(np.interp(math.log(current), np.log(ids), vgs))


# ----------------------------------------------------------------------------
# Load resistor
# ----------------------------------------------------------------------------
def resistor_sweep(corner):
    head, _ = header(corner)
    lengths = (10, 20, 30, 40)
    body = [head]
    for k, length in enumerate(lengths):
        body.append(f"v{k} a{k} 0 1")
        body.append(f"xr{k} a{k} 0 0 sky130_fd_pr__res_high_po_0p69 l={length}")
    control = ["op"] + [f"print 1/abs(i(v{k}))" for k in range(len(lengths))]
    log = run(f"res_{corner}", "\n".join(body), "\n".join(control))
    ohms = [float(v) for v in re.findall(r"1/abs\(i\(v\d\)\)\s*=\s*([-+0-9.eE]+)", log)]
    if len(ohms) != len(lengths):
        raise RuntimeError(f"resistor sweep incomplete at {corner}")
    slope, head_ohms = np.polyfit(lengths, ohms, 1)
    return corner, (slope, head_ohms)


# ----------------------------------------------------------------------------
# Latch inverter at its metastable point
# ----------------------------------------------------------------------------
# The inverter's input is tied to its output, which puts it at the point where
# a cross-coupled pair hangs. Tau is the node capacitance (the other side's
# gates, own drain junctions and overlap, the fixed load) over gm_n + gm_p.
def latch_tau(corner):
    head, vdd = header(corner)
    body = [head, f"vdd vdd 0 {vdd}"]
    control = ["op"]
    for k, (_, nmodel, nw, nl, pmodel, pw, pl) in enumerate(LATCH):
        body.append(mos(f"xn{k}", f"m{k}", f"m{k}", "0", "0", nmodel, nw, nl, 2))
        body.append(mos(f"xp{k}", f"m{k}", f"m{k}", "vdd", "vdd", pmodel, pw, pl, 2))
        for side, model in (("n", nmodel), ("p", pmodel)):
            device = f"@m.x{side}{k}.msky130_fd_pr__{model}"
            control.append(f"print {device}[gm]")
            control.append(f"print {device}[cgg]")
            control.append(f"print {device}[capbd]")
            control.append(f"print {device}[cgdo]")
        control.append(f"print v(m{k})")
    log = run(f"latch_{corner}", "\n".join(body), "\n".join(control))
    found = values(log.replace("@m.", "m_").replace("[", "_").replace("]", ""))
    result = []
    for k, (label, nmodel, *_rest) in enumerate(LATCH):
        pmodel = LATCH[k][4]
        get = lambda side, model, what: found[f"m_x{side}{k}.msky130_fd_pr__{model}_{what}"]
        gm = get("n", nmodel, "gm") + get("p", pmodel, "gm")
        cnode = LATCH_LOAD + sum(get(side, model, what) for side, model in (("n", nmodel), ("p", pmodel))
                                 for what in ("cgg", "capbd", "cgdo"))
        result.append((label, found[f"v(m{k})"], gm, cnode, cnode / gm))
    return corner, result


# ----------------------------------------------------------------------------
# Preamp checks with the chosen sizes
# ----------------------------------------------------------------------------
def preamp_netlist(sizes):
    lines = [
        ".subckt pre vin vref outp outn vbn vdd vss",
        mos("xm1", "outn", "vin", "tail", "vss", "nfet_01v8_lvt", sizes["pair_w"], PAIR_LENGTH, sizes["pair_nf"]),
        mos("xm2", "outp", "vref", "tail", "vss", "nfet_01v8_lvt", sizes["pair_w"], PAIR_LENGTH, sizes["pair_nf"]),
    ]
    # each load as drawn, two strips of half the length in series
    for load, output in (("1", "outn"), ("2", "outp")):
        lines.append(f"xr{load}a vdd join{load} vss sky130_fd_pr__res_high_po_0p69 l={sizes['res_l'] / 2:g}")
        lines.append(f"xr{load}b join{load} {output} vss sky130_fd_pr__res_high_po_0p69 l={sizes['res_l'] / 2:g}")
    for k in range(TAIL_UNITS):
        lines.append(mos(f"xt{k + 1}", "tail", "vbn", "vss", "vss", "nfet_01v8", 4, 1))
    lines.append(".ends")
    # the latch input pair as the load, source on its reset-phase tail node
    lines.append(mos("xl1", "vdd", "outp", "latchtail", "0", "nfet_01v8", SA_INPUT_WIDTH, sizes["sa_input_l"], SA_INPUT_FINGERS))
    lines.append(mos("xl2", "vdd", "outn", "latchtail", "0", "nfet_01v8", SA_INPUT_WIDTH, sizes["sa_input_l"], SA_INPUT_FINGERS))
    lines.append("vlt latchtail 0 0.6")
    return "\n".join(lines)


def bias_lines(vdd):
    return [f"vdd vdd 0 {vdd}", f"ib vdd vbn {TAIL_UNIT_CURRENT}",
            mos("xdiode", "vbn", "vbn", "0", "0", "nfet_01v8", 4, 1)]


PAIR = "@m.xp.x{0}.msky130_fd_pr__nfet_01v8_lvt"
TAIL = "@m.xp.xt{0}.msky130_fd_pr__nfet_01v8"


def preamp_gain(corner, sizes):
    head, vdd = header(corner)
    body = [head] + bias_lines(vdd) + [preamp_netlist(sizes),
            "vin vin 0 dc 1.1 ac 0.5", "vref vref 0 dc 1.1 ac -0.5",
            "xp vin vref outp outn vbn vdd 0 pre"]
    control = ["op",
               f"print {PAIR.format('m1')}[gm] {PAIR.format('m1')}[id]",
               "print v(outp) v(outn)",
               "ac dec 40 1e6 1e11",
               "let gain = abs(v(outp)-v(outn))",
               "meas ac a0 find gain at=1e6",
               "let third = gain/a0 - 0.7071",
               "meas ac pole when third=0"]
    log = run(f"preamp_{corner}", "\n".join(body), "\n".join(control))
    found = values(log.replace("@m.", "m_").replace("[", "_").replace("]", ""))
    gm = found["m_xp.xm1.msky130_fd_pr__nfet_01v8_lvt_gm"]
    current = found["m_xp.xm1.msky130_fd_pr__nfet_01v8_lvt_id"]
    return corner, {"gm": gm, "id": current, "vout": found["v(outp)"], "drop": vdd - found["v(outp)"],
                    "gain": found["a0"], "pole": found["pole"]}


def preamp_headroom(corner, sizes):
    head, vdd = header(corner)
    body = [head] + bias_lines(vdd) + [preamp_netlist(sizes),
            ".param tap=1.1 step=0", "vin vin 0 {tap+step}", "vref vref 0 {tap}",
            "xp vin vref outp outn vbn vdd 0 pre"]
    control = []
    for tap in TAPS:
        for step in (-2 * LSB, 2 * LSB):
            label = f"{'low' if tap < 1.1 else 'high'}{'m' if step < 0 else 'p'}"
            control += [f"alterparam tap={tap}", f"alterparam step={step}", "reset", "op"]
            for device in ("m1", "m2"):
                control.append(f"let {label}_{device} = {PAIR.format(device)}[vds]-{PAIR.format(device)}[vdsat]")
                control.append(f"print {label}_{device}")
            for k in range(1, TAIL_UNITS + 1):
                control.append(f"let {label}_t{k} = {TAIL.format(k)}[vds]-{TAIL.format(k)}[vdsat]")
                control.append(f"print {label}_t{k}")
    log = run(f"headroom_{corner}", "\n".join(body), "\n".join(control))
    found = values(log)
    pair = min(v for k, v in found.items() if re.match(r".*_m\d$", k))
    tail = min(v for k, v in found.items() if re.match(r".*_t\d$", k))
    return corner, {"pair": pair, "tail": tail}


# ----------------------------------------------------------------------------
# Latch own offset
# ----------------------------------------------------------------------------
# One fixed-seed mismatch sample of the latch alone at the fast hot corner,
# each output loaded by a buffer's first inverter. The input steps through
# +-60 mV in 3 mV, each step after a decision the other way.
def strongarm_netlist(sizes, latch):
    _, nmodel, nw, nl, pmodel, pw, pl = latch
    width, length, fingers = SA_TAIL
    return "\n".join([
        ".subckt sa inp inn ck outp outn vdd vss",
        mos("xmt", "tail", "ck", "vss", "vss", "nfet_01v8", width, length, fingers),
        mos("xmi1", "dn", "inp", "tail", "vss", "nfet_01v8", SA_INPUT_WIDTH, sizes["sa_input_l"], SA_INPUT_FINGERS),
        mos("xmi2", "dp", "inn", "tail", "vss", "nfet_01v8", SA_INPUT_WIDTH, sizes["sa_input_l"], SA_INPUT_FINGERS),
        mos("xmn1", "outn", "outp", "dn", "vss", nmodel, nw, nl, 2),
        mos("xmn2", "outp", "outn", "dp", "vss", nmodel, nw, nl, 2),
        mos("xmp1", "outn", "outp", "vdd", "vdd", pmodel, pw, pl, 2),
        mos("xmp2", "outp", "outn", "vdd", "vdd", pmodel, pw, pl, 2),
        mos("xrs1", "outn", "ck", "vdd", "vdd", "pfet_01v8", RESET_WIDTH, 0.15),
        mos("xrs2", "outp", "ck", "vdd", "vdd", "pfet_01v8", RESET_WIDTH, 0.15),
        mos("xrs3", "dn", "ck", "vdd", "vdd", "pfet_01v8", RESET_WIDTH, 0.15),
        mos("xrs4", "dp", "ck", "vdd", "vdd", "pfet_01v8", RESET_WIDTH, 0.15),
        ".ends",
        mos("xbn1", "b1", "outp", "0", "0", "nfet_01v8_lvt", 2, 0.15),
        mos("xbp1", "b1", "outp", "vdd", "vdd", "pfet_01v8", 0.42, 0.5),
        mos("xbn2", "b2", "outn", "0", "0", "nfet_01v8_lvt", 2, 0.15),
        mos("xbp2", "b2", "outn", "vdd", "vdd", "pfet_01v8", 0.42, 0.5),
    ])


def strongarm_offset(seed, sizes, latch):
    corner = "ff_1v98_125"
    head, vdd = header(corner, mismatch=True)
    steps = np.arange(-60e-3, 60.1e-3, 3e-3)
    period = 4e-9
    levels = []
    for step in steps:
        levels += [-0.2 if step > 0 else 0.2, step]
    points = []
    for k, level in enumerate(levels):
        points += [(k * period + (0.2e-9 if k else 0), level), ((k + 1) * period - 0.01e-9, level)]
    plus = " ".join(f"{t:g} {v / 2:.6f}" for t, v in points)
    minus = " ".join(f"{t:g} {-v / 2:.6f}" for t, v in points)
    body = [head, f".options seed={seed}", strongarm_netlist(sizes, latch),
            f"vdd vdd 0 {vdd}", f"vcm cm 0 {SA_COMMON_MODE}",
            f"vp inp cm pwl({plus})", f"vn inn cm pwl({minus})",
            f"vck ck 0 pulse(0 {vdd} {period / 2} 0.1n 0.1n {period / 2 - 0.1e-9} {period})",
            "xsa inp inn ck outp outn vdd 0 sa"]
    control = ["save v(outp)", f"tran 20p {len(levels) * period}"]
    control += [f"meas tran o{k} find v(outp) at={(2 * k + 2) * period - 0.3e-9:g}" for k in range(len(steps))]
    found = values(run(f"latch_offset_{seed}", "\n".join(body), "\n".join(control)))
    decisions = np.array([found[f"o{k}"] > vdd / 2 for k in range(len(steps))])
    if decisions[0] or not decisions[-1]:
        raise RuntimeError(f"latch offset sample {seed} outside the sweep")
    first = int(np.argmax(decisions))
    return (steps[first] + steps[first - 1]) / 2


# ----------------------------------------------------------------------------
# Choices
# ----------------------------------------------------------------------------
def main():
    os.makedirs(WORK, exist_ok=True)

    # sweeps
    sweeps = parallel([(gmid_sweep, c) for c in ("tt_1v80_27", "ss_1v62_m40", "ff_1v98_125")]
                      + [(resistor_sweep, c) for c in ("tt_1v80_27", "ss_1v62_125", "ff_1v98_125")]
                      + [(latch_tau, c) for c in ("ss_1v62_m40", "ss_1v62_125")])
    gmid = {c: t for c, t in sweeps[:3]}
    res = {c: t for c, t in sweeps[3:6]}
    latch = {c: t for c, t in sweeps[6:]}

    print("1. gm/ID against current density (uA/um)")
    print(f"   {'device':10s} {'corner':12s} " + " ".join(f"{d:>6g}" for d in (0.1, 0.3, 1, 3, 10)))
    for label, model, w, l, nf, *_ in DEVICES:
        for corner, tables in gmid.items():
            row = [gmid_at(tables[label], density * 1e-6 * w)[0] for density in (0.1, 0.3, 1, 3, 10)]
            print(f"   {label:10s} {corner:12s} " + " ".join(f"{v:6.1f}" for v in row))

    # input pair
    print("\n2. Input pair, nfet_01v8_lvt, L = %g um, %g uA a side" % (PAIR_LENGTH, BRANCH_CURRENT * 1e6))
    print(f"   {'W (um)':>7s} {'gm/ID ff':>9s} {'gm/ID tt':>9s} {'W*L':>6s} {'sigma (mV)':>11s}")
    pair_w = None
    # the swept pair is 40 um wide, so each width reads it at 30 uA * 40 / W
    for w in PAIR_WIDTHS:
        hot = gmid_at(gmid["ff_1v98_125"]["pair"], BRANCH_CURRENT * 40 / w)[0]
        typical = gmid_at(gmid["tt_1v80_27"]["pair"], BRANCH_CURRENT * 40 / w)[0]
        constant, factor = MISMATCH["nfet_01v8_lvt"]
        sigma = math.sqrt(2) * constant / math.sqrt(w * PAIR_LENGTH) * factor(w, PAIR_LENGTH)
        print(f"   {w:7g} {hot:9.1f} {typical:9.1f} {w * PAIR_LENGTH:6.0f} {sigma * 1e3:11.2f}")
        if pair_w is None and hot >= GMID_MIN_FF and w * PAIR_LENGTH >= 20:
            pair_w = w
    if pair_w is None:
        raise SystemExit("no pair width meets gm/ID and area")

    # load resistor
    slope, head_ohms = res["tt_1v80_27"]
    length = math.floor((DROP_MAX_TT / BRANCH_CURRENT - head_ohms) / slope / RES_GRID) * RES_GRID
    print("\n3. Load resistor, res_high_po_0p69, R = head + slope * L")
    print(f"   {'corner':12s} {'head (Ohm)':>11s} {'slope (Ohm/um)':>15s} {'R at L (kOhm)':>14s}")
    for corner, (s, h) in res.items():
        print(f"   {corner:12s} {h:11.0f} {s:15.1f} {(h + s * length) / 1e3:14.2f}")
    print(f"   chosen L = {length:g} um (drop at most {DROP_MAX_TT} V at tt with {BRANCH_CURRENT * 1e6:g} uA)")

    # latch input pair
    # The shortest pair has the least gate, and so the least kick through the
    # preamp onto VIN and the taps, which sets the offset in place. Its own
    # offset is then over the latch budget, and the check below says so.
    print(f"\n4. Latch input pair, nfet_01v8 W = {SA_INPUT_WIDTH} um, own sigma of the pair")
    for l in SA_INPUT_LENGTHS:
        constant, factor = MISMATCH["nfet_01v8"]
        sigma = math.sqrt(2) * constant / math.sqrt(SA_INPUT_WIDTH * l) * factor(SA_INPUT_WIDTH, l)
        print(f"   L = {l:4g} um  sigma {sigma * 1e3:5.2f} mV")
    sa_l = min(SA_INPUT_LENGTHS)
    print(f"   chosen L = {sa_l:g} um (least gate, least kick into the preamp)")

    # latch inverters
    print("\n5. Latch inverter at its metastable point (load %g fF)" % (LATCH_LOAD * 1e15))
    print(f"   {'candidate':11s} {'corner':12s} {'Vm (V)':>7s} {'gm (uS)':>8s} {'C (fF)':>7s} {'tau (ps)':>9s}")
    worst_tau = []
    for k, candidate in enumerate(LATCH):
        for corner, rows in latch.items():
            label, vm, gm, cnode, tau = rows[k]
            print(f"   {label:11s} {corner:12s} {vm:7.3f} {gm * 1e6:8.0f} {cnode * 1e15:7.1f} {tau * 1e12:9.1f}")
        worst_tau.append(max(rows[k][4] for rows in latch.values()))
    # least tau at the worse temperature; half of the target is kept for the
    # input phase and the drawn wiring
    best = int(np.argmin(worst_tau))
    chosen_latch = LATCH[best] if worst_tau[best] <= TAU_TARGET / 2 else None
    if chosen_latch is None:
        raise SystemExit("no latch candidate meets tau")
    print(f"   chosen: {chosen_latch[0]} (n {chosen_latch[1]} {chosen_latch[2]}/{chosen_latch[3]}, "
          f"p {chosen_latch[4]} {chosen_latch[5]}/{chosen_latch[6]})")

    sizes = {"pair_w": pair_w, "pair_nf": int(pair_w / PAIR_FINGER), "res_l": length, "sa_input_l": sa_l}

    offsets = parallel([(strongarm_offset, seed, sizes, chosen_latch) for seed in range(1, SA_SAMPLES + 1)])
    latch_sigma = float(np.std(offsets, ddof=1))
    print(f"\n   latch own offset at {SA_COMMON_MODE} V common mode, ff_1v98_125, {SA_SAMPLES} samples: "
          f"sigma {latch_sigma * 1e3:.1f} mV, mean {np.mean(offsets) * 1e3:.1f} mV (3 mV steps)")

    # preamp checks
    checks = parallel([(preamp_gain, c, sizes) for c in ("tt_1v80_27", "ss_1v62_m40", "ff_1v98_125")]
                      + [(preamp_headroom, c, sizes) for c in ("ss_1v62_m40", "ss_1v62_125")])
    print("\n6. Preamp with the chosen sizes, loaded by the latch input pair")
    print(f"   {'corner':12s} {'gm (uS)':>8s} {'drop (V)':>9s} {'gm*R':>6s} {'pole (MHz)':>11s}")
    gains = {}
    for corner, found in checks[:3]:
        gains[corner] = found["gain"]
        print(f"   {corner:12s} {found['gm'] * 1e6:8.0f} {found['drop']:9.3f} {found['gain']:6.2f} {found['pole'] / 1e6:11.0f}")
    print("\n7. Headroom, VIN at tap 1 and tap 15 plus and minus 2 LSB, smallest VDS - VDSAT")
    for corner, found in checks[3:]:
        print(f"   {corner:12s} pair {found['pair'] * 1e3:5.0f} mV   tail {found['tail'] * 1e3:5.0f} mV")

    print("\n8. Sizes")
    table = [
        ("preamp pair",      f"nfet_01v8_lvt w={pair_w} l={PAIR_LENGTH} nf={sizes['pair_nf']}"),
        ("preamp load",      f"2 x res_high_po_0p69 l={length / 2:g} in series"),
        ("preamp tail",      f"{TAIL_UNITS} x nfet_01v8 w=4 l=1"),
        ("latch input pair", f"nfet_01v8 w={SA_INPUT_WIDTH} l={sa_l:g} nf={SA_INPUT_FINGERS}"),
        ("latch nmos",       f"{chosen_latch[1]} w={chosen_latch[2]} l={chosen_latch[3]} nf=2"),
        ("latch pmos",       f"{chosen_latch[4]} w={chosen_latch[5]} l={chosen_latch[6]} nf=2"),
    ]
    for name, value in table:
        print(f"   {name:17s} {value}")

    failures = []
    if latch_sigma > SA_OFFSET_MAX:
        failures.append(f"latch own offset sigma {latch_sigma * 1e3:.1f} mV above {SA_OFFSET_MAX * 1e3:g} mV")
    if gains["ff_1v98_125"] < GAIN_MIN_FF:
        failures.append(f"gain {gains['ff_1v98_125']:.2f} at ff_1v98_125 below {GAIN_MIN_FF}")
    if min(found["pole"] for _, found in checks[:3]) < POLE_MIN:
        failures.append("preamp pole below 200 MHz")
    if min(found["pair"] for _, found in checks[3:]) <= 0 or min(found["tail"] for _, found in checks[3:]) <= 0:
        failures.append("pair or tail leaves saturation")
    failures += compare_cells(sizes, chosen_latch)
    for failure in failures:
        print("   FAIL:", failure)
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# Agreement with cells/
# ----------------------------------------------------------------------------
def device(text, name):
    match = re.search(rf"^{name}\s+.*$", text, re.MULTILINE)
    if not match:
        return None
    fields = dict(re.findall(r"(\w+)=([\d.]+)", match.group(0).split("$")[0]))
    model = re.search(r"sky130_fd_pr__(\w+)", match.group(0)).group(1)
    return model, {k: float(v) for k, v in fields.items()}


def compare_cells(sizes, latch):
    preamp = open(os.path.join(ROOT, "cells", "vaslo_preamp.spice")).read()
    strongarm = open(os.path.join(ROOT, "cells", "vaslo_strongarm.spice")).read()
    expected = [
        (preamp, "xm1", "nfet_01v8_lvt", {"w": sizes["pair_w"], "l": PAIR_LENGTH, "nf": sizes["pair_nf"]}),
        (preamp, "xr1a", "res_high_po_0p69", {"l": sizes["res_l"] / 2}),
        (preamp, "xr1b", "res_high_po_0p69", {"l": sizes["res_l"] / 2}),
        (preamp, "xt6", "nfet_01v8", {"w": 4, "l": 1}),
        (strongarm, "xmi1", "nfet_01v8", {"w": SA_INPUT_WIDTH, "l": sizes["sa_input_l"]}),
        (strongarm, "xmn1", latch[1], {"w": latch[2], "l": latch[3]}),
        (strongarm, "xmp1", latch[4], {"w": latch[5], "l": latch[6]}),
    ]
    problems = []
    print("\n9. Agreement with cells/")
    for text, name, model, fields in expected:
        found = device(text, name)
        good = found is not None and found[0] == model and all(abs(found[1].get(k, -1) - v) < 1e-9 for k, v in fields.items())
        print(f"   {name:5s} {'agrees' if good else 'DIFFERS'}")
        if not good:
            problems.append(f"{name} in cells/ differs from the sizing")
    return problems


if __name__ == "__main__":
    sys.exit(main())
