#!/usr/bin/env python3
"""imagquad model bench"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import fit  # noqa: E402
import measure  # noqa: E402
from fit import BadInput  # noqa: E402

ROOT = HERE.parent.parent
CODES = 64
SWEEP_V = 0.15
SWEEP_STEP_V = 0.01
AC_FREQUENCIES = (50e3, 75e3, 100e3, 125e3, 150e3, 175e3)
CHECKED_CODES = (0, 32, 63)
BIAS_OUTPUTS = ("ibx", "ibl", "ibp", "ibn", "iba", "ibc")

# transistor and model timing, the same in both
EN_S = 5e-6
RUN_S = 40e-6
WINDOW_S = (RUN_S + 15e-6, RUN_S + 95e-6)
TRANSIENT_STOP_S = RUN_S + 100e-6
SETTLED_S = (0.7e-3, 1.2e-3)
MODEL_STEP_NS = 20.0

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such vector|Unable to open|is not a valid|^Undefined parameter", re.M)


START = time.monotonic()


def log(text):
    print(f"model: {text}", flush=True)


def done(text):
    log(f"{text} done, {time.monotonic() - START:.0f} s")


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Running the simulators

class Simulation:
    """One deck running in the folder; every output file must be new."""

    def __init__(self, folder, name, body, outputs):
        self.folder, self.name, self.outputs = folder, name, outputs
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(body)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=self.log,
                                        stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

    def wait(self):
        """Wait for the run and return its log, or raise BadInput if it failed."""
        code = self.process.wait()
        self.log.close()
        text = (self.folder / f"{self.name}.log").read_text(errors="replace")
        errors = [line.strip()[:120] for line in text.splitlines() if ERROR.search(line)]
        if code != 0 or errors:
            raise BadInput(f"ngspice {self.name}: exit {code}; {'; '.join(errors[:3]) or 'no message'}")
        missing = [output for output in self.outputs if not (self.folder / output).exists()]
        if missing:
            raise BadInput(f"ngspice {self.name} wrote no {', '.join(missing[:3])}")
        return text


def ngspice(folder, name, body, outputs):
    return Simulation(folder, name, body, outputs).wait()


def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def buffered_inputs(code_sources=True):
    """en and run high and the code bits, each from a source through 1 kOhm and a kit buffer."""
    lines = ["vlogic vddl 0 {vdd}",
             "ven en_s 0 {vdd}", "ren en_s en_p 1k",
             "xben en_p 0 0 vddl vddl en sky130_fd_sc_hd__buf_2",
             "vrun run_s 0 {vdd}", "rrun run_s run_p 1k",
             "xbrun run_p 0 0 vddl vddl run sky130_fd_sc_hd__buf_2"]
    for bit in range(6):
        if code_sources:
            lines.append(f"vc{bit} c{bit}_s 0 0")
        lines += [f"rc{bit} c{bit}_s c{bit}_p 1k",
                  f"xbc{bit} c{bit}_p 0 0 vddl vddl code{bit} sky130_fd_sc_hd__buf_2"]
    return lines


def set_code(code, vdd):
    return [f"alter vc{bit} dc = {vdd * value}" for bit, value in enumerate(bits(code))]


def head(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}", ""]


def control(*lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "option numdgt=10", *lines, ".endc", ".end", ""]


# DAC currents and the ladder

def dac_deck(header, netlist, vdd):
    lines = head("model bench: DAC current at every code, and the ladder", header, netlist)
    lines += ["* supply and the reference current with its source resistance",
              "vsup vdd 0 {vdd}", "iiref vdd iref 1u", "riref vdd iref 1g", ""]
    lines += buffered_inputs(code_sources=False) + [""]
    lines += ["* code bits from one swept source, so that a DC sweep steps the code",
              "vcode code_v 0 0", "rcode code_v 0 1meg",
              *[f"bcode{bit} c{bit}_s 0 v = {{vdd}} * (floor(v(code_v) / {2 ** bit} + 0.01) - 2 * floor(v(code_v) / {2 ** (bit + 1)} + 0.01))"
                for bit in range(6)], ""]
    lines += ["* bias chain, read by ammeters",
              "xgen vdd 0 iref en idac ibx ibl ibp ibn iba ibc bias_gen",
              "xdac vdd 0 idac code0 code1 code2 code3 code4 code5 en ibf ibs bias_dac",
              "vmf ibf ibfc 0", "vms ibs ibsc 0", "",
              "* copies of the core's bias inputs, seven long lvt diodes each"]
    for side in ("f", "s"):
        lines += [f"xd{side}{unit} ib{side}c ib{side}c 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 "
                  "ad=1.16 as=1.16 pd=8.58 ps=8.58" for unit in range(7)]
    lines += ["",
              "* the other bias outputs into resistors, read by ammeters",
              *[line for name in BIAS_OUTPUTS for line in (f"vm{name} {name} {name}_r 0", f"rl{name} {name}_r 0 100k")], "",
              "* ladder with run high",
              "xladder vdd 0 en run vcm vamp vaml ref_ladder", ""]
    steps = ["dc vcode 0 63 1", "wrdata dac.dat i(vmf) i(vms)", "echo step: 64 codes done", "destroy all",
              "op", "let op_amp = v(vamp) - v(vcm)", "let op_low = v(vcm) - v(vaml)", "let op_cm = v(vcm)",
              "wrdata ladder.dat op_cm op_amp op_low " + " ".join(f"i(vm{name})" for name in BIAS_OUTPUTS),
              "echo step: ladder and bias outputs done"]
    return "\n".join(lines + control(*steps))


# Transfer curves of both transconductors

def transfer_deck(header, netlist, currents, vcm):
    lines = head("model bench: current against input voltage of gmF and gmS at every DAC current", header, netlist)
    lines += ["* supply, and vcm from a stiff source at the ladder's value",
              "vsup vdd 0 {vdd}", f"vmid mid 0 {vcm:.9g}", "rmid mid vcm 10", "",
              "* gmF input offset from vcm through 1 kOhm, both outputs held at vcm",
              "vfin fin vcm 0", "rfin fin vif 1k", "vqo vq vcm 0", "vio vi vcm 0", "",
              "* bias currents at the DAC's values, with their source resistance",
              "ibf vdd ibf 1u", "rbf vdd ibf 1g", "ibs vdd ibs 1u", "rbs vdd ibs 1g", "",
              "ven en_s 0 {vdd}", "ren en_s en 1k",
              "xcore vdd 0 vi vq vif vcm ibf ibs en vdta_core", ""]
    steps = ["save i(vqo) i(vio)"]
    sweep = f"{-SWEEP_V} {SWEEP_V} {SWEEP_STEP_V}"
    for code, (forward, feedback) in enumerate(currents):
        steps += [f"alter ibf dc = {forward:.9g}", f"alter ibs dc = {feedback:.9g}",
                  f"dc vfin {sweep}", f"wrdata curves/forward_{code}.dat i(vqo)",
                  f"dc vqo {sweep}", f"wrdata curves/feedback_{code}.dat i(vio)", "destroy all"]
    steps.append("echo step: 64 transfer curves done")
    return "\n".join(lines + control(*steps))


# Excess, loss and the amplitude loop's gains

def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BadInput(f"no subcircuit {name} in the netlist")
    return match.group(0)


def geometry(line):
    words = dict(word.split("=", 1) for word in line.split() if "=" in word)
    try:
        return float(words["w"]), float(words["l"])
    except KeyError:
        raise BadInput(f"a MIM device without w and l: {line[:60]}") from None


def mim_devices(netlist_text, cell):
    """Terminals and geometry of each MIM capacitor in a subcircuit."""
    devices = []
    for line in subcircuit(netlist_text, cell).splitlines():
        words = line.split()
        if len(words) > 3 and words[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            devices.append((words[1], words[2], geometry(line)))
    return devices


def loss_deck(header, netlist, geometries, vdd, bias, ladder, vstep=0.01):
    lines = head("model bench: excess and loss conductance, the loop's gains and the MIM units", header, netlist)
    lines += ["vsup vdd 0 {vdd}", "ven en_s 0 {vdd}", "ren en_s en 1k",
              "vrunl run_low 0 0", "vrunh run_high 0 {vdd}", "",
              "* Each bias is a source at bias_gen's own output current with 1 GOhm across it. bias_gen",
              "* itself makes every point of a DC sweep fall back to gmin stepping."]
    for name in ("ibx", "ibl", "iba"):
        for copy in (1, 2):
            lines += [f"i{name}{copy} vdd {name}{copy} {bias[name]:.9g}", f"r{name}{copy} vdd {name}{copy} 1g"]
    lines += ["", "* The ladder's taps are sources at its own values through 1 kOhm. The ladder itself, or its",
              "* 220 kOhm, also sends every point of a sweep to gmin stepping.",
              *[f"v{name}_s {name}_s 0 {value:.9g}" for name, value in zip(("vcm", "vamp", "vaml"), ladder)],
              *[f"r{name} {name}_s {name} 1k" for name in ("vcm", "vamp", "vaml")], "",
              "* vi held either side of vcm through 1 kOhm",
              f"vsp vp vcm {vstep}", f"vsm vm vcm {-vstep}",
              "vixp vp vixp_s 0", "rxp vixp_s vixp 1k", "vixm vm vixm_s 0", "rxm vixm_s vixm 1k",
              "vilp vp vilp_s 0", "rlp vilp_s vilp 1k", "vilm vm vilm_s 0", "rlm vilm_s vilm 1k", "",
              "* excess pairs and loss pairs at both points, the loss on a swept vctrl",
              "xexp vdd 0 vixp vcm ibx1 en excess_gm", "xexm vdd 0 vixm vcm ibx2 en excess_gm",
              "vctl vctl 0 0.8",
              "xlpp vdd 0 vilp vcm vctl ibl1 en loss_pair", "xlpm vdd 0 vilm vcm vctl ibl2 en loss_pair", "",
              "* agc_ota in preset gives vctrl0",
              "xpre vdd 0 vamp vaml vamp vaml vctrl0 iba1 en run_low agc_ota", "cvc vctrl0 0 1p", "",
              "* agc_ota running, vctrl held, the amplitude error e on both detector outputs",
              "ve e 0 0", "epk vpk_s vamp e 0 1", "rpk vpk_s vpk 1k",
              "epn vpn_s vaml e 0 -1", "rpn vpn_s vpn 1k",
              "vhold vctrl_h 0 0.8",
              "xrun vdd 0 vpk vpn vamp vaml vctrl_h iba2 en run_high agc_ota", ""]
    lines.append("* one MIM capacitor of each size in the netlist")
    for index, (width, length) in enumerate(geometries):
        lines += [f"vcap{index} cap{index} 0 dc 0 ac 1",
                  f"xcap{index} cap{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}"]
    lines.append("")

    # At slow, under signoff's ngspice settings, every point of a sweep of the loss pair's control
    # falls back to gmin stepping, so the sweep is coarse except around vctrl0.
    steps = ["op", "let op_vc0 = v(vctrl0)", "let op_gx = -(i(vixp) - i(vixm)) / " + f"{2 * vstep}",
             "wrdata preset.dat op_vc0 op_gx", "set vc0 = $&op_vc0", "echo step: preset done",
             f"dc vctl 0 {vdd} 0.1", f"let gl = (i(vilp) - i(vilm)) / {2 * vstep}", "wrdata loss.dat gl",
             "destroy all", "let low = $vc0 - 0.02", "let high = $vc0 + 0.0201", "set low = $&low",
             "set high = $&high", "dc vctl $low $high 0.005", f"let gl = (i(vilp) - i(vilm)) / {2 * vstep}",
             "wrdata loss_preset.dat gl", "echo step: loss sweeps done",
             "alter vhold dc = $vc0", "dc ve -0.02 0.02 0.002", "let iout = i(vhold)", "let vbp = v(xrun.vb)",
             "wrdata loop.dat iout vbp", "echo step: loop gains done",
             "ac lin 1 100k 100k",
             *[f"let ccap{index} = -imag(i(vcap{index})) / (2 * pi * 1e5)" for index in range(len(geometries))],
             "wrdata mim.dat " + " ".join(f"ccap{index}" for index in range(len(geometries))),
             "echo step: MIM units done"]
    return "\n".join(lines + control(*steps))


# Admittances of the assembled IP

def assembly(top_text):
    """imagquad_analog with the loss pair's control brought out as a port."""
    body = subcircuit(top_text, "imagquad_analog")
    lines = body.splitlines()
    found = False
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] == "xloss":
            if words.count("vctrl") != 1:
                raise BadInput("the loss pair's vctrl is not one of its nodes")
            words[words.index("vctrl")] = "vloss"
            lines[index] = " ".join(words)
            found = True
    if not found:
        raise BadInput("no xloss in imagquad_analog")
    lines[0] = lines[0].replace("imagquad_analog", "imagquad_admittance", 1) + " vloss"
    lines[-1] = ".ends imagquad_admittance"
    return "\n".join(lines)


def admittance_deck(header, netlist, top_text, vdd, vctrl0):
    lines = head("model bench: admittances between vi and vq of the running IP", header, netlist)
    lines += [assembly(top_text), "",
              "vsup vdd 0 {vdd}", "iref vdd iref_n 1u", "rref iref_n 0 200meg", "vref iref_n iref 0", ""]
    lines += buffered_inputs() + [""]
    lines += ["* loss pair's control, off or at the preset",
              "vloss vloss_s 0 0", "rloss vloss_s vloss 1k", "",
              "* vi and vq held at vcm, each the drive of one AC run",
              "vsi vi 0 dc {vdd/2} ac 0", "vsq vq 0 dc {vdd/2} ac 0", "",
              "xdut vdd 0 iref en run code0 code1 code2 code3 code4 code5 vi vq sq vloss imagquad_admittance", "",
              "* next stages: 2 pF of gate at vi, 1 pF at vq",
              "xload_vi1 0 vi 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58",
              "xload_vi2 0 vi 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58",
              "xload_vq1 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58", ""]
    sweep = f"ac lin {len(AC_FREQUENCIES)} {AC_FREQUENCIES[0]} {AC_FREQUENCIES[-1]}"
    steps = []
    for code in CHECKED_CODES:
        steps += set_code(code, vdd)
        for state, vctrl in (("off", 0), ("preset", vctrl0)):
            steps += [f"alter vloss dc = {vctrl:.9g}", f"alter vsi dc = {vdd / 2}",
                      f"alter vsq dc = {vdd / 2}", "op", "let op_cm = v(xdut.vcm)", "set vcm_now = $&op_cm",
                      "destroy all", "alter vsi dc = $vcm_now", "alter vsq dc = $vcm_now",
                      "alter vsi ac = 1", sweep,
                      "let y11 = -i(vsi)", "let y21 = -i(vsq)", f"wrdata drive_vi_{state}_{code}.dat y11 y21",
                      "alter vsi ac = 0", "alter vsq ac = 1", sweep,
                      "let y12 = -i(vsi)", "let y22 = -i(vsq)", f"wrdata drive_vq_{state}_{code}.dat y12 y22",
                      "alter vsq ac = 0", "destroy all", f"echo step: admittances at code {code}, loss {state}, done"]
    return "\n".join(lines + control(*steps))


# Transistor runs from the preset

def transient_deck(header, netlist, top_file, code, vdd):
    lines = [f"* model bench: the IP at code {code} from the preset",
             f".include {header}", f".include {netlist}", f".include {top_file}", "",
             "* supplies ramp from zero, so each run starts with no initial conditions",
             f"vsup vdd 0 pwl(0 0 4u {vdd})", f"vlogic vddl 0 pwl(0 0 4u {vdd})", "",
             "* reference current from the chip's bias, with its output resistance",
             "iref vdd iref_n 1u", "rref iref_n 0 200meg", "vref iref_n iref 0", "",
             "* enable, run and code through kit buffers",
             f"ven en_s 0 pwl(0 0 {EN_S} 0 {EN_S + 20e-9} {vdd})", "ren en_s en_p 1k",
             "xben en_p 0 0 vddl vddl en sky130_fd_sc_hd__buf_2",
             f"vrun run_s 0 pwl(0 0 {RUN_S} 0 {RUN_S + 20e-9} {vdd})", "rrun run_s run_p 1k",
             "xbrun run_p 0 0 vddl vddl run sky130_fd_sc_hd__buf_2"]
    for bit, value in enumerate(bits(code)):
        lines += [f"vc{bit} c{bit}_s 0 {vdd * value}", f"rc{bit} c{bit}_s c{bit}_p 1k",
                  f"xbc{bit} c{bit}_p 0 0 vddl vddl code{bit} sky130_fd_sc_hd__buf_2"]
    lines += ["xbsq sq 0 0 vddl vddl sq_b sky130_fd_sc_hd__buf_2", "",
              "xdut vdd 0 iref en run code0 code1 code2 code3 code4 code5 vi vq sq imagquad_analog", "",
              "* next stages: 2 pF of gate at vi, 1 pF at vq",
              "xload_vi1 0 vi 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58",
              "xload_vi2 0 vi 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58",
              "xload_vq1 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58", "",
              "* reltol 3e-3 as in the system bench, which moved the frequency of a copy at code 32, tt by 0.08%",
              ".options reltol=3e-3", ""]
    steps = ["save v(vi) v(xdut.vcm)", f"tran 50n {TRANSIENT_STOP_S} 0 100n",
             "let vd = v(vi) - v(xdut.vcm)", "set wr_vecnames", f"wrdata transient_{code}.dat vd",
             f"echo step: transient at code {code} done"]
    return "\n".join(lines + control(*steps))


# Parameters

def dac_currents(folder):
    table = fit.read_table(folder / "dac.dat", 3, rows=CODES)
    if not np.allclose(table[:, 0], np.arange(CODES)):
        raise BadInput("dac.dat: the codes are not 0 to 63 in order")
    return table[:, 1:]


def interpolate_codes(currents, checked, values):
    """A quantity known at the checked codes, carried to every code by a polynomial in ln(current)."""
    x = np.log([currents[code] for code in checked])
    coefficients = np.polyfit(x, values, len(checked) - 1)
    return np.polyval(coefficients, np.log(currents))


def derive(folder, netlist_text):
    currents = dac_currents(folder)
    if np.any(currents <= 0):
        raise BadInput("dac.dat: a DAC current is not positive")
    vcm, amplitude, amplitude_low = fit.read_table(folder / "ladder.dat", 4 + len(BIAS_OUTPUTS), rows=1)[0, 1:4]
    mean_current = currents.mean(axis=1)

    # read the transfer curves
    curves = []
    for code in range(CODES):
        forward = fit.read_sweep(folder / "curves" / f"forward_{code}.dat")
        feedback = fit.read_sweep(folder / "curves" / f"feedback_{code}.dat", negate=True)
        curves.append((forward, feedback))

    # settle each checked code's frequency with its AC figures
    checked = {code: checked_code(folder, code, curves[code], amplitude) for code in CHECKED_CODES}
    middle = checked[CHECKED_CODES[1]]
    c1, c2 = middle["c1"], middle["c2"]
    share_f, share_s, growth = (interpolate_codes(mean_current, CHECKED_CODES,
                                                  [checked[code][name] for code in CHECKED_CODES])
                                for name in ("share_f", "share_s", "growth"))

    # fit the cubics of every code
    rows = []
    for code, ((vf, i_f), (vs, i_s)) in enumerate(curves):
        g1f = fit.small_signal_gm(vf, i_f)
        g1s = fit.small_signal_gm(vs, i_s)
        gm_f = fit.describing_gm(vf, i_f, amplitude)
        amplitude_q = amplitude * math.sqrt(gm_f * c1 / (fit.describing_gm(vs, i_s, amplitude) * c2))
        gm_s = fit.describing_gm(vs, i_s, amplitude_q)
        g3f = fit.cubic(g1f, gm_f, amplitude)
        g3s = fit.cubic(g1s, gm_s, amplitude_q)
        rows.append((code, mean_current[code], g1f * share_f[code], g3f * share_f[code],
                     g1s * share_s[code], g3s * share_s[code], growth[code]))

    # read the loss at the preset and its slope
    vctrl0, gx_excess = fit.read_table(folder / "preset.dat", 3, rows=1)[0, 1:]
    loss = fit.read_table(folder / "loss.dat", 2)
    if abs(loss[0, 0]) > 1e-9:
        raise BadInput("loss.dat does not start with the tail off")
    gl_off = loss[0, 1]
    near = fit.read_table(folder / "loss_preset.dat", 2)
    if not near[0, 0] < vctrl0 < near[-1, 0]:
        raise BadInput("loss_preset.dat does not hold vctrl0")
    gl_preset = float(np.interp(vctrl0, near[:, 0], near[:, 1])) - gl_off
    slope = float(np.polyfit(near[:, 0], near[:, 1], 1)[0])

    # read the loop's gains
    loop = fit.read_table(folder / "loop.dat", 3)
    error, drive, bottom = loop[:, 0], loop[:, 1], loop[:, 2]
    middle_index = int(np.argmin(np.abs(error)))
    integrator_gm = float(np.gradient(drive, error)[middle_index])
    proportional_gain = float(np.gradient(bottom, error)[middle_index])
    geometries, capacitance = mim_values(folder, netlist_text)
    agc = [size for first, second, size in mim_devices(netlist_text, "agc_ota") if {first, second} == {"vctrl", "vb"}]
    if len(agc) != 1:
        raise BadInput("agc_ota: expected one MIM capacitor between vctrl and vb")
    integrator_c = capacitance[geometries.index(agc[0])]

    names = {
        "vcm_v": vcm, "amp_v": amplitude, "c1_f": c1, "c2_f": c2,
        "gx_s": middle["growth"], "gl_preset_s": gl_preset, "gl_max_s": float(loss[:, 1].max() - gl_off),
        "loop_kp_s_v": slope * proportional_gain, "loop_ki_s_vs": slope * integrator_gm / integrator_c,
        "hysteresis_v": 0.01,
    }
    parts = netlist_capacitance(netlist_text, geometries, capacitance)
    extra = {"gx_excess_dc_s": gx_excess, "vctrl0_v": vctrl0, "loss_slope_s_v": slope,
             "integrator_gm_s": integrator_gm, "proportional_gain": proportional_gain,
             "integrator_c_f": integrator_c, "amp_low_v": amplitude_low,
             **{f"netlist_{name}_f": value for name, value in parts.items()}}
    for code, figures in checked.items():
        extra.update({f"{name}_code{code}": value for name, value in figures.items()})
    return names, rows, extra


def checked_code(folder, code, curves, amplitude):
    """Capacitances, AC shares of each gm and the growth at a checked code, at its own frequency."""
    off = read_two_port(folder, "off", code)
    preset = read_two_port(folder, "preset", code)

    # The loss pair's lag lowers the capacitance at vi as its tail grows. Take the figures where
    # the loss cancels the growth, at which the loop settles.
    balance = off["growth"] / (off["growth"] - preset["growth"])
    port = {name: off[name] + balance * (preset[name] - off[name])
            for name in ("c1", "c2", "gm_forward", "gm_feedback")}
    port["growth"] = off["growth"]
    port["loss_preset"] = off["growth"] - preset["growth"]

    (vf, i_f), (vs, i_s) = curves

    def at(frequency):
        figures = {name: fit.at_frequency(AC_FREQUENCIES, values, frequency) for name, values in port.items()}
        figures["share_f"] = figures.pop("gm_forward") / fit.small_signal_gm(vf, i_f)
        figures["share_s"] = figures.pop("gm_feedback") / fit.small_signal_gm(vs, i_s)
        return figures

    # iterate the frequency, since the figures depend on it
    frequency = 100e3
    for _ in range(4):
        figures = at(frequency)
        gm_f = fit.describing_gm(vf, i_f, amplitude) * figures["share_f"]
        gm_s_guess = fit.describing_gm(vs, i_s, amplitude) * figures["share_s"]
        amplitude_q = amplitude * math.sqrt(gm_f * figures["c1"] / (gm_s_guess * figures["c2"]))
        gm_s = fit.describing_gm(vs, i_s, amplitude_q) * figures["share_s"]
        frequency = math.sqrt(gm_f * gm_s / (figures["c1"] * figures["c2"])) / (2 * math.pi)
    return {"frequency": frequency, **at(frequency)}


def read_two_port(folder, state, code):
    drive_vi = fit.read_table(folder / f"drive_vi_{state}_{code}.dat", 5, rows=len(AC_FREQUENCIES))
    drive_vq = fit.read_table(folder / f"drive_vq_{state}_{code}.dat", 5, rows=len(AC_FREQUENCIES))
    frequency = drive_vi[:, 0]
    if not np.allclose(frequency, AC_FREQUENCIES) or not np.allclose(drive_vq[:, 0], AC_FREQUENCIES):
        raise BadInput(f"admittances at code {code}: unexpected frequencies")
    y11 = drive_vi[:, 1] + 1j * drive_vi[:, 2]
    y21 = drive_vi[:, 3] + 1j * drive_vi[:, 4]
    y12 = drive_vq[:, 1] + 1j * drive_vq[:, 2]
    y22 = drive_vq[:, 3] + 1j * drive_vq[:, 4]
    return fit.two_port(frequency, y11, y12, y21, y22)


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    if not match or match.group(2).lower() not in scale:
        raise BadInput(f"not a capacitance: {text}")
    return float(match.group(1)) * scale[match.group(2).lower()]


def netlist_capacitance(netlist_text, geometries, values):
    """The core's own capacitors at vi and vq, from the netlist: MIM devices and wiring."""
    parts = dict.fromkeys(("c1_units", "c2_units", "bridge", "leads", "wiring_vi", "wiring_vq", "wiring_bridge"), 0.0)
    for first, second, size in mim_devices(netlist_text, "vdta_core"):
        nodes = {first, second}
        value = values[geometries.index(size)]
        if nodes == {"vi", "vss"}:
            parts["c1_units"] += value
        elif nodes == {"vq", "vss"}:
            parts["c2_units"] += value
        elif nodes == {"vi", "vq"}:
            parts["bridge"] += value
        elif "vq" in nodes:
            parts["leads"] += value
    for line in subcircuit(netlist_text, "vdta_core").splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0] in "cC":
            nodes = set(words[1:3])
            key = ("wiring_bridge" if nodes == {"vi", "vq"} else "wiring_vi" if "vi" in nodes
                   else "wiring_vq" if "vq" in nodes else None)
            if key:
                parts[key] += spice_number(words[3])
    parts["c11"] = parts["c1_units"] + parts["bridge"] + parts["wiring_vi"] + parts["wiring_bridge"]
    parts["c22"] = (parts["c2_units"] + parts["bridge"] + parts["leads"] + parts["wiring_vq"]
                    + parts["wiring_bridge"])
    if parts["c1_units"] <= 0 or parts["c2_units"] <= 0:
        raise BadInput("vdta_core holds no MIM capacitor from vi or vq to vss")
    return parts


def mim_values(folder, netlist_text):
    geometries = mim_geometries(netlist_text)
    values = fit.read_table(folder / "mim.dat", 1 + len(geometries), rows=1)[0, 1:]
    if np.any(values <= 0):
        raise BadInput("mim.dat: a MIM capacitance is not positive")
    return geometries, list(values)


def mim_geometries(netlist_text):
    found = []
    for cell in ("vdta_core", "agc_ota"):
        for _, _, size in mim_devices(netlist_text, cell):
            if size not in found:
                found.append(size)
    return found


# Model runs

def run_model(folder, parameters, stop_s):
    folder = Path(folder).resolve()
    edges = folder / "edges.txt"
    build = folder / "model_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(build),
                       f'-DMODEL_PARAMS="{parameters}"', f'-DMODEL_EDGES="{edges}"',
                       f"-Pmodel_tb.EN_NS={EN_S * 1e9}", f"-Pmodel_tb.RUN_NS={RUN_S * 1e9}",
                       f"-Pmodel_tb.STOP_NS={stop_s * 1e9}", f"-Pmodel_tb.TIME_STEP_NS={MODEL_STEP_NS}",
                       str(ROOT / "model" / "imagquad.sv"), str(HERE / "model_tb.sv")]
    for command in (compile_command, ["vvp", "-n", str(build)]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / "model_tb.log").open("a").write(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise BadInput(f"{command[0]}: exit {result.returncode}: {(result.stdout + result.stderr).strip()[-300:]}")
    return measure.read_edges(edges)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set; run the bench through signoff")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    netlist_text = Path(netlist).read_text()
    top_file = ROOT / "spice" / "imagquad_analog.spice"
    transistors = {}
    try:
        log(f"corner {corner}, vdd {vdd} V, in {folder}")

        # Start the transistor runs first. They need nothing that the fits give, and running them
        # beside the block runs halves the bench's time.
        for code in CHECKED_CODES:
            transistors[code] = Simulation(folder, f"transient_{code}", transient_deck(header, netlist, top_file, code, vdd),
                                           [f"transient_{code}.dat"])

        # simulate the DAC and the ladder
        ngspice(folder, "dac", dac_deck(header, netlist, vdd), ["dac.dat", "ladder.dat"])
        currents = dac_currents(folder)
        ladder = fit.read_table(folder / "ladder.dat", 4 + len(BIAS_OUTPUTS), rows=1)[0]
        vcm = ladder[1]
        bias = dict(zip(BIAS_OUTPUTS, ladder[4:]))
        done("DAC currents and ladder")

        # sweep both transconductors at every code
        (folder / "curves").mkdir(exist_ok=True)
        ngspice(folder, "transfer", transfer_deck(header, netlist, currents, vcm),
                [f"curves/{side}_{code}.dat" for code in range(CODES) for side in ("forward", "feedback")])
        done("transfer curves")

        # simulate the loss, the excess and the loop
        ngspice(folder, "loss", loss_deck(header, netlist, mim_geometries(netlist_text), vdd, bias,
                                          (vcm, vcm + ladder[2], vcm - ladder[3])),
                ["preset.dat", "loss.dat", "loss_preset.dat", "loop.dat", "mim.dat"])
        done("loss, excess and loop gains")

        # measure the admittances of the running IP
        vctrl0 = fit.read_table(folder / "preset.dat", 3, rows=1)[0, 1]
        ngspice(folder, "admittance", admittance_deck(header, netlist, top_file.read_text(), vdd, vctrl0),
                [f"drive_{node}_{state}_{code}.dat" for code in CHECKED_CODES
                 for node in ("vi", "vq") for state in ("off", "preset")])
        done("admittances")

        # write the parameter file
        names, rows, extra = derive(folder, netlist_text)
        parameters = folder / "imagquad.params"
        fit.write_parameters(parameters, names, rows, notes=[f"corner {corner}, made by the model bench"])
        for name, value in {**names, **extra}.items():
            log(f"{name} {value:.6g}")
        figure("amp_mv", names["amp_v"] * 1e3)
        figure("c1_pf", names["c1_f"] * 1e12)
        figure("c2_pf", names["c2_f"] * 1e12)
        figure("c1_netlist_pf", extra["netlist_c11_f"] * 1e12)
        figure("c2_netlist_pf", extra["netlist_c22_f"] * 1e12)
        figure("gx_us", names["gx_s"] * 1e6)
        figure("gl_preset_us", names["gl_preset_s"] * 1e6)

        # run the model at every code and pick the largest step
        edges = run_model(folder, parameters, SETTLED_S[1])
        done("model run")
        settled = [measure.frequency_in(edges[code], *SETTLED_S) for code in range(CODES)]
        step, step_code = measure.largest_step(settled)
        with open(folder / "frequency.csv", "w") as handle:
            handle.write("code,dac_current_ua,frequency_khz\n")
            for code, frequency in enumerate(settled):
                handle.write(f"{code},{rows[code][1] * 1e6:.5f},{frequency / 1e3:.4f}\n")
        figure("step_max_pct", step)
        figure("step_max_code", step_code)

        # compare with the transistors over the same window
        errors = []
        envelopes = measure.read_edges(folder / "edges.txt", envelope=True)
        for code in CHECKED_CODES:
            transistors[code].wait()
            done(f"transistor run at code {code}")
            waves = measure.read_waves(folder / f"transient_{code}.dat", ["vd"])
            transistor = measure.frequency_in(measure.rising_crossings(waves["time"], waves["vd"]), *WINDOW_S)
            model = measure.frequency_in(edges[code], *WINDOW_S)
            errors.append(abs(model / transistor - 1) * 100)
            time_model, envelope = envelopes[code]
            inside = (time_model >= WINDOW_S[0]) & (time_model <= WINDOW_S[1])
            figure(f"f_transistor_code{code}_khz", transistor / 1e3)
            figure(f"f_model_code{code}_khz", model / 1e3)
            figure(f"amp_transistor_code{code}_mv", measure.amplitude_in(waves["time"], waves["vd"], *WINDOW_S) * 1e3)
            figure(f"amp_model_code{code}_mv", envelope[inside].mean() * 1e3)
        figure("error_pct", max(errors))
    except BadInput as error:
        sys.exit(f"model: {error}")
    finally:
        for run in transistors.values():
            if run.process.poll() is None:
                run.process.kill()
                run.process.wait()
            run.log.close()


if __name__ == "__main__":
    main()
