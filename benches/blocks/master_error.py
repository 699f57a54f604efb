#!/usr/bin/env python3
"""Master error against Va G T / C, and filter error against G / (2 pi C), split into their causes.

usage: benches/blocks/master_error.py [CASE ...]   (cases: see CASES; default all)

Each case runs one master trial on the whole analog core (master_trial.cir), then the same trial
with one more part made ideal each time, in this order: the ladder at its own common mode, the
ladder centred on VCM, the ladder with no source resistance, selector M settled, the master's
switches, the master's op-amp. The change from each step to the next is that part's share. The
ideal parts exist only in the copies of the cells that this script writes into its run folder.
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
OUT = ROOT / "build" / "master_error"
PERIOD = 1e-6
TARGET = 200e3
STEP = 1.02
SOURCE_OHMS = 36.0
IDEAL_GBW = 1e9

# name: process, vdd, temp, passives
CASES = {
    "tt": ("tt", 1.8, 27, "typical"),
    "tt_1v62": ("tt", 1.62, 27, "typical"),
    "tt_1v98": ("tt", 1.98, 27, "typical"),
    "slow_cold": ("ss", 1.62, -40, "high"),
    "fast_hot": ("ff", 1.98, 125, "low"),
    "ff_1v62_hot": ("ff", 1.62, 125, "low"),
    "ss_low": ("ss", 1.62, -40, "low"),
    "ff_high": ("ff", 1.98, 125, "high"),
}

CELLS = ["quad", "opamp", "cmfb", "bias", "string", "selector", "ladder", "strongarm", "drv",
         "integrator", "integrator1", "biquad", "master", "pontune_core"]

# read once, so that edits made while a run goes on do not mix into it
TEXTS = {name: (ROOT / "cells" / f"{name}.spice").read_text() for name in CELLS}
TRIAL = (ROOT / "benches" / "blocks" / "master_trial.cir").read_text().split("\n", 1)[1]
CORNER_AC = (ROOT / "benches" / "corner_ac.cir").read_text().split("\n", 1)[1]

STEPS = ["real", "ladder_own_cm", "ladder_vcm", "ladder_stiff", "selector_settled", "switches_ideal", "opamp_ideal"]

IDEAL_OPAMP = f"""
.subckt opamp_ideal INP INN OUTP OUTN CMC IB VDD VSS
* one pole, gain 1e5 from 10 kHz; its output common mode comes from the CMC pin, which the
* swap below ties to VCM
gin 0 x INP INN 1m
rx x 0 1e8
cx x 0 {1e-3 / (2 * 3.14159265 * IDEAL_GBW):.6g}
eop op 0 vol='v(CMC)+v(x)/2'
eon on 0 vol='v(CMC)-v(x)/2'
rop op OUTP 10
ron on OUTN 10
.ends opamp_ideal
"""


def header(case):
    process, vdd, temp, passives = CASES[case]
    res = {"typical": "nom", "high": "high", "low": "low"}[passives]
    rescap = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}[passives]
    lines = [f"* {case}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{res}.spice",
             f".include {KIT}/continuous/parameters_cap_{res}.spice"]
    lines += [f".include {KIT}/continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{rescap}.spice", f".include {KIT}/rescap/{rescap}__lin.spice",
              ".option reltol=1e-4", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def cells(step):
    """The cells' text with the parts of every step up to this one made ideal."""
    upto = STEPS.index(step)
    texts = dict(TEXTS)
    if upto >= STEPS.index("switches_ideal"):
        # every MOS switch of the master becomes a charge-free switch on the same gate
        texts["master"] = re.sub(r"^x(s\w+) (\S+) (\S+) (\S+) \S+ sky130_fd_pr__nfet_01v8 .*$",
                                 r"\1 \2 \4 \3 VSS switch_ideal", texts["master"], flags=re.M)
        texts["master"] += "\n.model switch_ideal sw vt={vdd/2} vh=0.01 ron=10 roff=1e12\n"
    if upto >= STEPS.index("opamp_ideal"):
        texts["master"] = texts["master"].replace("xop AP AN DRVP DRVN CMC IBOP VDD VSS opamp", "xop AP AN DRVP DRVN VCM IBOP VDD VSS opamp_ideal")
        texts["master"] += IDEAL_OPAMP
    return "\n".join(texts.values())


def core_changes(step, code, ladder):
    """Lines of pontune_core to swap for this step: the ladder's and selector M's."""
    upto = STEPS.index(step)
    swaps = {}
    if upto >= STEPS.index("ladder_own_cm"):
        own = upto == STEPS.index("ladder_own_cm")
        ohms = 0.01 if upto >= STEPS.index("ladder_stiff") else SOURCE_OHMS
        cm_a = ladder["cm_a"] if own else ladder["vcm"]
        cm_b = ladder["cm_b"] if own else ladder["vcm"]
        swaps["xladder WAKE WAKEB VAP VAN VBP VBN VMID VCM IBM3 IBM4 VDD VSS ladder"] = "\n".join([
            f"vlap lap 0 {cm_a + ladder['va_idle'] / 2:.6f}", f"rlap lap VAP {ohms}",
            f"vlan lan 0 {cm_a - ladder['va_idle'] / 2:.6f}", f"rlan lan VAN {ohms}",
            f"vlbp lbp 0 {cm_b + ladder['vb_idle'] / 2:.6f}", f"rlbp lbp VBP {ohms}",
            f"vlbn lbn 0 {cm_b - ladder['vb_idle'] / 2:.6f}", f"rlbn lbn VBN {ohms}",
            f"vlm lm 0 {cm_a:.6f}", f"rlm lm VMID {ohms / 2}"])
    if upto >= STEPS.index("selector_settled"):
        line = next(text for text in TEXTS["pontune_core"].splitlines() if text.startswith("xselm "))
        swaps[line] = f"evc1m VC1M 0 T{code} 0 1"
    return swaps


def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode or re.search(r"^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", output, re.M):
        raise RuntimeError(f"ngspice failed on {folder / name}.sp")
    return {match[1].lower(): float(match[2]) for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", output, re.M)}


def bits(code, prefix):
    return {f"{prefix}{k}": code >> k & 1 for k in range(6)}


def trial(case, step, code, previous, ladder=None):
    folder = OUT / case / step
    text = header(case) + cells(step)
    for old, new in core_changes(step, code, ladder).items():
        text = text.replace(old, new)
    params = bits(code, "c") | bits(previous, "p")
    text += "".join(f".param {name}={value}\n" for name, value in params.items())
    text += TRIAL.replace("xdut.tcode", f"xdut.t{code}") + "\n.end\n"
    return run(folder, "trial", text)


def conductance(case, vc1, vc2, vcm, va):
    """G = g1 - g2 of a master quad, inputs at VCM +- Va/2 and outputs held at VCM."""
    text = header(case) + TEXTS["quad"] + f"""
vinp inp 0 {vcm + va / 2}
vinn inn 0 {vcm - va / 2}
vop op 0 {vcm}
von on 0 {vcm}
vvc1 vc1 0 {vc1}
vvc2 vc2 0 {vc2}
xq inp inn op on vc1 vc2 0 quad w=20.3
.control
set num_threads=1
op
let g_us = 1e6*(i(vop)-i(von))/{va}
print g_us
quit
.endc
.end
"""
    return run(OUT / case / "conductance", "g", text)["g_us"] * 1e-6


def capacitance(case):
    """The integrating capacitor of one side, four MIM units, from an ac current at 1 MHz."""
    text = header(case) + """
vt t 0 dc 0 ac 1
xc1 t 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 t 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 t 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc4 t 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.control
set num_threads=1
ac lin 1 1meg 1meg
let c_pf = 1e12*abs(imag(i(vt)))/(2*pi*1e6)
print c_pf
quit
.endc
.end
"""
    return run(OUT / case / "capacitance", "c", text)["c_pf"] * 1e-12


def filter_corner(case, code, ideal):
    folder = OUT / case / ("filter_ideal" if ideal else "filter")
    text = header(case) + "\n".join(TEXTS.values())
    if ideal:
        text = text.replace("xop VGP VGN DRVP DRVN CMC IBOP VDD VSS opamp", "xop VGP VGN DRVP DRVN VCM IBOP VDD VSS opamp_ideal")
        text += IDEAL_OPAMP
    text += "".join(f".param fc{k}={code >> k & 1}\n" for k in range(6))
    text += CORNER_AC + "\n.end\n"
    run(folder, "corner_ac", text)
    frequency, gain = measure.read_columns(folder / "corner_ac.txt", 2)
    return measure.corner_hz(frequency, gain)


def settled(case, code):
    """Tap, VB and VCM from the core's operating point with the master asleep, nothing disturbing them."""
    codes = "".join(f"vfc{k} FC{k} 0 {{vdd*{code >> k & 1}}}\nvmc{k} MC{k} 0 {{vdd*{code >> k & 1}}}\n" for k in range(6))
    text = header(case) + "\n".join(TEXTS.values()) + f"""
vsup VDD 0 {{vdd}}
vss VSS 0 0
bref 0 IREF I = 10e-6*(temper+273.15)/300.15
rref IREF 0 10meg
evcm CMREF 0 VCM 0 1
rinp CMREF INP 1k
rinn CMREF INN 1k
{codes}vbusy BUSY 0 0
vrst RST 0 {{vdd}}
vint INT 0 0
vstrobe STROBE 0 0
xdut INP INN OUTP OUTN VCM IREF FC5 FC4 FC3 FC2 FC1 FC0 MC5 MC4 MC3 MC2 MC1 MC0 BUSY RST INT STROBE DECISION OUT1P OUT1N OUT1P OUT1N OUTP OUTN MOP MON MOP MON VDD VSS pontune_core
.control
set num_threads=1
op
let tap = v(xdut.t{code})
let vc2 = v(xdut.vb)
let vcm = v(VCM)
print tap vc2 vcm
quit
.endc
.end
"""
    return run(OUT / case / "settled", "op", text)


def one_case(case):
    # the ideal search's code: the highest whose G/C stays under Vb/Va over T, from a first trial
    first = trial(case, "real", 36, 36)
    capacitor = capacitance(case)
    ratio = first["vb_idle"] / first["va_idle"]

    def corner_of(tap_voltage):
        return conductance(case, tap_voltage, first["vc2"], first["vcm"], first["va_idle"]) / (2 * math.pi * capacitor)

    scale = corner_of(first["tap"]) / (first["tap"] - first["vc2"])
    threshold = ratio / (2 * math.pi * PERIOD)
    # G is close to linear in dV, so the code follows from the taps' 2% steps; checked below
    code = max(0, min(63, 36 + math.floor(math.log(threshold / (scale * (first["tap"] - first["vc2"]))) / math.log(STEP))))
    previous = code ^ 16

    results = {"real": trial(case, "real", code, previous)}
    ladder = results["real"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {step: pool.submit(trial, case, step, code, previous, ladder) for step in STEPS[1:]}
        results |= {step: job.result() for step, job in jobs.items()}

    # G at the operating point of the filter with the master asleep, where nothing disturbs it
    still = settled(case, code)
    tap = still["tap"]
    g = conductance(case, tap, still["vc2"], still["vcm"], ladder["va_idle"])
    g0 = conductance(case, tap, still["vc2"], still["vcm"], 0.01)
    ideal_vo = ladder["va_idle"] * g * PERIOD / capacitor
    f0 = g0 / (2 * math.pi * capacitor)
    errors = {step: 100 * (results[step]["vo_hold"] / ideal_vo - 1) for step in STEPS}
    shares = {STEPS[index]: errors[STEPS[index - 1]] - errors[STEPS[index]] for index in range(1, len(STEPS))}
    filter_real = filter_corner(case, code, False)
    filter_ideal = filter_corner(case, code, True)
    filter_error = 100 * (filter_real / f0 - 1)
    design = ratio / (2 * math.pi * PERIOD)
    quad_va = 100 * (g / g0 - 1)
    master_total = 100 * ((1 + errors["real"] / 100) * (1 + quad_va / 100) - 1)
    tracked = design * (1 + filter_error / 100) / (1 + master_total / 100)

    lines = [f"case = {case}", f"code = {code}", f"vb_over_va = {ratio:.5f}", f"g_us = {g * 1e6:.4f}",
             f"c_pf = {capacitor * 1e12:.4f}", f"f0_khz = {f0 / 1e3:.3f}",
             f"ladder_cm_mv = {1e3 * ladder['cm_a']:.2f}", f"vcm_mv = {1e3 * ladder['vcm']:.2f}",
             f"vcm_disturbed_mv = {1e3 * (ladder['vcm'] - still['vcm']):.3f}", f"vb_disturbed_mv = {1e3 * (ladder['vc2'] - still['vc2']):.3f}",
             f"vc1_settle_mv = {1e3 * (ladder['vc1_start'] - tap):.3f}",
             f"tap_disturbed_mv = {1e3 * (ladder['tap'] - tap):.3f}",
             f"vo_ideal_mv = {1e3 * ideal_vo:.3f}"]
    lines += [f"master_error_{step}_pct = {errors[step]:.3f}" for step in STEPS]
    lines += [f"share_{step}_pct = {value:.3f}" for step, value in shares.items()]
    lines += [f"residual_pct = {errors['opamp_ideal']:.3f}", f"quad_at_va_pct = {quad_va:.3f}",
              f"master_total_pct = {master_total:.3f}",
              f"comparator_kick_vo_mv = {1e3 * (ladder['vo_max'] - ladder['vo_min']):.3f}",
              f"comparator_kick_vb_mv = {1e3 * (ladder['vb_max'] - ladder['vb_min']):.3f}",
              f"decision = {ladder['decision'] > CASES[case][1] / 2:d}",
              f"filter_khz = {filter_real / 1e3:.3f}", f"filter_ideal_opamp_khz = {filter_ideal / 1e3:.3f}",
              f"filter_error_pct = {filter_error:.3f}",
              f"filter_ideal_error_pct = {100 * (filter_ideal / f0 - 1):.3f}", f"filter_opamp_share_pct = {100 * (filter_real - filter_ideal) / f0:.3f}",
              f"design_khz = {design / 1e3:.3f}", f"tracked_khz = {tracked / 1e3:.3f}"]
    (OUT / case / "result.txt").write_text("\n".join(lines) + "\n")
    return "\n".join(lines)


def main(argv):
    chosen = argv or list(CASES)
    unknown = [case for case in chosen if case not in CASES]
    if unknown:
        sys.exit(f"unknown case {unknown[0]}; cases are {', '.join(CASES)}")
    for case in chosen:
        print(one_case(case), flush=True)
        print()


if __name__ == "__main__":
    main(sys.argv[1:])
