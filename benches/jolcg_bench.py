#!/usr/bin/env python3
"""Command benches of jolcg: whole, rf and gm. Run by signoff, which sets the SIGNOFF_* variables."""

import argparse
import copy
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

CLOCK_PERIOD = 62.5e-9
EN_RISE = 101.3e-9  # not a multiple of the clock period, so EN is asynchronous to CLK
DONE_BY = EN_RISE + 40 * CLOCK_PERIOD
LAST_STROBE_BY = EN_RISE + 36 * CLOCK_PERIOD
TONE_FREQUENCY = 3.7e9
TONE_DBM = -40.0  # available from 50 ohm, below compression
TONE_CYCLES = 24
TONE_POINTS = 16  # samples of the tone a period
# compression sweep after the small tone, one level every LEVEL_CYCLES, judged over the last LEVEL_WINDOW
SWEEP_LEVELS_DBM = (-26, -22, -19, -16, -13)
LEVEL_CYCLES = 20
LEVEL_WINDOW = 12
MID_SCALE = 16
REXT = 101.6  # precision resistor on RREF, from the coupling ratio k = 0.98 and the step nonlinearity at 6 units

# probe points inside the top, as the schematic names them
PAIR_NFET = "@m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8"
PAIR_PFET = "@m.xdut.xcore.xpair.xm2.msky130_fd_pr__pfet_01v8"
REPLICA_NFET = "@m.xdut.xcore.xreplica.xm1r.msky130_fd_pr__nfet_01v8"
REPLICA_PFET = "@m.xdut.xcore.xreplica.xm2r.msky130_fd_pr__pfet_01v8"
# currents taken outside the core, which extraction flattens and renumbers
PAIR_CURRENT = "@l.xdut.xl1.l1[i]"
BIAS_CURRENTS = ["@m.xdut.xidac.xmv1.msky130_fd_pr__nfet_01v8[id]", "@m.xdut.xbias.xmsink.msky130_fd_pr__nfet_01v8[id]",
                 "@m.xdut.xidac.xm3c.msky130_fd_pr__pfet_01v8[id]", "@m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8[id]"]
ISTEP_TO_RREF = "@m.xdut.xidac.xmrc.msky130_fd_pr__pfet_01v8"
ISTEP_TO_XR = "@m.xdut.xidac.xmxc.msky130_fd_pr__pfet_01v8"
XR_NODE = "v(xdut.xr)"
COMPARATOR_INP = "v(xdut.inp)"
COMPARATOR_INN = "v(xdut.inn)"
NOISE_GROUPS = {"pair": r"xcore\.xpair\.xm[12]\.", "tanks": r"\.xl[24]\.r1$", "later": r"xcore\.x(gain|buffer)\."}
LOGIC_OUTPUTS = ["code4", "code3", "code2", "code1", "code0", "half", "cal", "track", "rst", "step", "strobe", "done"]


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set: this bench runs under signoff")
    return value


class Corner:
    def __init__(self):
        self.folder = Path(setting("DIR"))
        self.header = Path(setting("HEADER"))
        self.netlist = Path(setting("NETLIST"))
        self.vdd = float(setting("VDD"))
        self.temp = float(setting("TEMP"))
        self.name = setting("CORNER")
        self.top = ROOT / "ip" / "jolcg.sp"
        self.core = core_form(self.netlist)
        self.cosim = ROOT / "build" / "cosim" / "cal_cosim.so"
        if not self.cosim.is_file():
            raise BenchError(f"{self.cosim} is missing: run make cosim first")
        # ngspice lowers the case of some paths, so the library is reached through a link here
        link = self.folder / "cal_cosim.so"
        link.unlink(missing_ok=True)
        link.symlink_to(self.cosim)


def run_ngspice(corner, stem, text):
    deck = corner.folder / f"{stem}.sp"
    log = corner.folder / f"{stem}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(error|timestep too small|simulation\(s\) aborted|singular matrix).*$", output)
    trouble = [line for line in trouble if not re.match(r"(?i)\s*(reltol|.*error=|.*errors? *= *0)", line)]
    if done.returncode != 0 or trouble:
        raise BenchError(f"ngspice failed in {deck}: {trouble[:2] or done.returncode}")
    return output


def core_form(netlist):
    """How the netlist holds the core: "extracted" (drawn and flat), "schematic" (its blocks), or "absent"."""
    found = re.search(r"(?ims)^\.subckt core\b(.*?)^\.ends", netlist.read_text(errors="replace"))
    if not found:
        return "absent"
    return "schematic" if re.search(r"(?im)^x\S*\s.*\binput_pair\s*$", found[1]) else "extracted"


def common(corner):
    # the extracted core carries its own capacitance, and a second core.sp would be ignored as a redefinition
    includes = {"absent": [ROOT / "ip" / "core.sp", ROOT / "ip" / "wire_loads.sp"],
                "schematic": [ROOT / "ip" / "wire_loads.sp"], "extracted": []}[corner.core]
    lines = "".join(f'.include "{path}"\n' for path in includes)
    return f"""* jolcg bench at {corner.name}, {corner.core} core
.include "{corner.header}"
.include "{corner.netlist}"
{lines}.include "{corner.top}"

* supplies and bench parts
vdd vdd 0 {corner.vdd}
vss vss 0 0
iiref 0 iref 20u
riref iref 0 1meg
rref rref 0 {REXT}
"""


def logic(corner, ovr=0, trim=0):
    """Clock, EN, OVR and TRIM from the bench, the logic in d_cosim, and bridges into the top's logic ports."""
    vdd = corner.vdd
    trims = "\n".join(f"vtrim{bit} trim{bit}_a 0 {vdd if trim >> bit & 1 else 0}" for bit in range(5))
    return f"""
* clock, enable and override
vclk clk_drive 0 pulse(0 {vdd} 0 200p 200p {CLOCK_PERIOD / 2 - 200e-12} {CLOCK_PERIOD})
rclk clk_drive clk_a 50
cclk clk_a 0 20f
ven en_drive 0 pwl(0 0 {EN_RISE} 0 {EN_RISE + 200e-12} {vdd})
ren en_drive en 50
vovr ovr_a 0 {vdd if ovr else 0}
{trims}

* calibration logic
aadc [clk_a en ovr_a trim4_a trim3_a trim2_a trim1_a trim0_a cmp]
+ [dclk den dovr dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcmp] to_digital
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
afsm [dclk den dovr dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcmp]
+ [{' '.join('d' + name for name in LOGIC_OUTPUTS)}] fsm
.model fsm d_cosim simulation="./cal_cosim.so" delay=10p
adac [{' '.join('d' + name for name in LOGIC_OUTPUTS)}]
+ [{' '.join('lg_' + name for name in LOGIC_OUTPUTS)}] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=100p t_fall=100p
"""


def top():
    ports = " ".join("lg_" + name for name in ["code0", "code1", "code2", "code3", "code4", "half", "cal", "track", "rst", "step", "strobe"])
    return f"xdut vdd vss rfin rfout iref rref en {ports} cmp jolcg\n"


def fixed_logic(corner, code):
    """The logic's outputs while it holds a code, as levels on the top's logic ports."""
    vdd = corner.vdd
    levels = {f"code{bit}": vdd if code >> bit & 1 else 0 for bit in range(5)} | {"half": vdd}
    lines = [f"vlg_{name} lg_{name} 0 {levels.get(name, 0)}" for name in LOGIC_OUTPUTS if name != "done"]
    return "\n".join(["* logic holding its code", "ven en 0 " + str(vdd), *lines, "ccmp cmp 0 5f", ""])


def saved_currents():
    return [PAIR_CURRENT, *BIAS_CURRENTS]


# whole circuit

def available_emf(dbm, ohms=50.0):
    """Source amplitude whose available power into a matched load is dbm."""
    return float(np.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10)))


def tone_segments():
    """The small tone, then the sweep levels, as (amplitude, cycles) in order."""
    return [(available_emf(TONE_DBM), TONE_CYCLES), *((available_emf(level), LEVEL_CYCLES) for level in SWEEP_LEVELS_DBM)]


def search_deck(corner, stem, stop, tone_start=None):
    lines = [common(corner), logic(corner)]
    if tone_start is not None:
        # a sampled sine, so that its corners force ngspice's step to 1/TONE_POINTS of a period.
        # the amplitude steps at whole cycles, where the sine passes zero
        points = [(0.0, 0.0), (tone_start, 0.0)]
        n = 0
        for amplitude, cycles in tone_segments():
            for _ in range(cycles * TONE_POINTS):
                n += 1
                time = tone_start + n / (TONE_POINTS * TONE_FREQUENCY)
                points.append((time, amplitude * np.sin(2 * np.pi * TONE_FREQUENCY * (time - tone_start))))
        table = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
        lines.append(f"vtone tone 0 pwl({table})\nrsource tone rfin 50\n")
    else:
        lines.append("rsource rfin 0 50\n")
    lines.append("rload rfout 0 50\n")
    lines.append(top())
    saves = ["v(en)", "i(vdd)", "v(rfout)", "v(rfin)", XR_NODE, COMPARATOR_INP, COMPARATOR_INN, *(f"v(lg_{name})" for name in LOGIC_OUTPUTS),
             *saved_currents(), f"{PAIR_NFET}[gm]", f"{PAIR_PFET}[gm]", f"{REPLICA_NFET}[gm]", f"{REPLICA_PFET}[gm]",
             f"{ISTEP_TO_RREF}[id]", f"{ISTEP_TO_XR}[id]"]
    if tone_start is not None:
        saves.append("v(tone)")
    if corner.core == "extracted":
        saves = [name for name in saves if ".xcore." not in name]
    lines.append(f"""
.control
save {' '.join(saves)}
* a 5 ns ceiling on the step, since the logic's edges and the tone's samples set the short steps themselves
tran 20p {stop:.6e} 0 5n
wrdata {stem}.txt {' '.join(saves)}
.endc
.end
""")
    return "\n".join(lines), saves


def run_search(corner, stem, stop, tone_start=None):
    text, saves = search_deck(corner, stem, stop, tone_start)
    run_ngspice(corner, stem, text)
    return measure.read_columns(corner.folder / f"{stem}.txt", saves)


def held_code(corner, columns):
    done = columns["v(lg_done)"]
    if done[-1] < corner.vdd / 2:
        raise BenchError("DONE did not rise")
    return measure.code_at_end([columns[f"v(lg_code{bit})"] for bit in range(5)], corner.vdd / 2)


def whole(corner):
    tone_start = 3.0e-6
    # a quarter cycle past the last level, so that its window lies inside the run
    stop = tone_start + (sum(cycles for _, cycles in tone_segments()) + 0.25) / TONE_FREQUENCY
    columns = run_search(corner, "whole", stop, tone_start)
    time = columns["x"]
    code = held_code(corner, columns)
    done_at = time[np.argmax(columns["v(lg_done)"] > corner.vdd / 2)]

    # settling, judged before the tone starts
    before = time <= tone_start
    bits = [columns[f"v(lg_code{bit})"][before] for bit in range(5)]
    code_final = measure.code_final_time(time[before], bits, EN_RISE, corner.vdd / 2)

    def settled(name):
        values = columns[name][before]
        final = measure.average(time, columns[name], tone_start - 200e-9, tone_start)
        return measure.settle_time(time[before], values, EN_RISE, 0.02, final=final)

    pair = settled(PAIR_CURRENT)
    startup = measure.worst([settled(name) for name in saved_currents()], "max")
    power = -corner.vdd * measure.average(time, columns["i(vdd)"], tone_start - 200e-9, tone_start)

    # gain of each level from the end of its segment, the small tone's over its last two thirds
    gains = []
    elapsed = 0
    for number, (amplitude, cycles) in enumerate(tone_segments()):
        elapsed += cycles
        window = TONE_CYCLES * 2 // 3 if number == 0 else LEVEL_WINDOW
        start, end = tone_start + (elapsed - window) / TONE_FREQUENCY, tone_start + elapsed / TONE_FREQUENCY
        # the source's own fundamental, which the sampling of the sine lowers slightly below its amplitude
        source = measure.tone_amplitude(time, columns["v(tone)"], TONE_FREQUENCY, start, end)
        if abs(source / amplitude - 1) > 0.05:
            raise BenchError(f"the source's tone is {source:.4g} V where {amplitude:.4g} V was set")
        output = measure.tone_amplitude(time, columns["v(rfout)"], TONE_FREQUENCY, start, end)
        gains.append(measure.transducer_gain_db(source, output))
    print(f"code = {code}")
    print(f"done_us = {(done_at - EN_RISE) * 1e6:.4f}")
    print(f"settle_us = {max(code_final, pair) * 1e6:.4f}")
    print(f"startup_us = {startup * 1e6:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"gain_db = {gains[0]:.4f}")
    for level, gain in zip(SWEEP_LEVELS_DBM, gains[1:]):
        print(f"gain_m{-level}dbm_db = {gain:.4f}")
    print(f"p1db_dbm = {measure.compression_point([TONE_DBM, *SWEEP_LEVELS_DBM], gains):.4f}")


# rf: the code that the whole circuit reaches, then .sp and .noise

def rf(corner):
    columns = run_search(corner, "search", DONE_BY + 0.1e-6)
    code = held_code(corner, columns)
    text = common(corner) + fixed_logic(corner, code) + f"""
* ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
{top()}
.control
sp lin 400 0.1g 20g
wrdata sp.txt S_1_1 S_1_2 S_2_1 S_2_2
noise v(rfout) vport1 lin 1 {TONE_FREQUENCY:g} {TONE_FREQUENCY:g} 1
setplot noise1
print all
.endc
.end
"""
    log = run_ngspice(corner, "rf", text)
    sp = measure.read_complex_columns(corner.folder / "sp.txt", ["s11", "s12", "s21", "s22"])
    frequency = sp["x"]
    mu = measure.mu_edwards_sinsky(sp["s11"], sp["s12"], sp["s21"], sp["s22"])
    found = re.search(r"(?m)^inoise_spectrum = (\S+)$", log)
    if not found:
        raise BenchError("the noise run printed no inoise_spectrum")
    # the flat extracted core matches no group, so its shares come from a schematic run (make noise-shares)
    groups = measure.noise_shares(log, NOISE_GROUPS) if corner.core != "extracted" else {}
    print(f"code = {code}")
    s21_db = measure.db20(sp["s21"])
    s21_min, s21_max = (measure.band_extreme(frequency, s21_db, 3.2e9, 4.2e9, worst) for worst in ("min", "max"))
    print(f"s21_min_db = {s21_min:.4f}")
    print(f"s11_max_db = {measure.band_extreme(frequency, measure.db20(sp['s11']), 3.2e9, 4.2e9, 'max'):.4f}")
    print(f"s21_mid_db = {float(np.interp(TONE_FREQUENCY, frequency, s21_db)):.4f}")
    print(f"s21_ripple_db = {s21_max - s21_min:.4f}")
    print(f"nf_db = {measure.noise_figure_db(float(found[1])):.4f}")
    print(f"mu_min = {float(mu.min()):.4f}")
    for group, share in groups.items():
        print(f"noise_{group}_pct = {share:.2f}")


# gm: the trimmed gm sum of the core's pair, its neighbours and mid-scale

def gm_sum_at_end(columns):
    return float(columns[f"{PAIR_NFET}[gm]"][-1] + columns[f"{PAIR_PFET}[gm]"][-1])


def trial_edges(corner, columns):
    """Sample indices of the five step rises and the five strobe rises of the search."""
    step = columns["v(lg_step)"] > corner.vdd / 2
    strobe = columns["v(lg_strobe)"] > corner.vdd / 2
    starts = np.nonzero(np.diff(step.astype(int)) == 1)[0] + 1
    decisions = np.nonzero(np.diff(strobe.astype(int)) == 1)[0] + 1
    if starts.size != 5 or decisions.size != 5:
        raise BenchError(f"the search made {starts.size} steps and {decisions.size} strobes, not 5")
    return starts, decisions


def xr_step_per_pct(corner, columns):
    """Change of the X_r step per 1% of replica gm, from the last three trials of the search."""
    starts, decisions = trial_edges(corner, columns)
    xr = columns[XR_NODE]
    replica = columns[f"{REPLICA_NFET}[gm]"] + columns[f"{REPLICA_PFET}[gm]"]
    steps = xr[decisions - 1] - xr[starts - 1]
    return measure.step_per_percent(replica[starts - 1][2:], steps[2:])


def balance_code(corner, columns):
    """Trial code at which the comparator's input difference at the strobe crosses zero."""
    _, decisions = trial_edges(corner, columns)
    sample = decisions - 1
    codes = sum((columns[f"v(lg_code{bit})"][sample] > corner.vdd / 2).astype(int) << bit for bit in range(5))
    inputs = columns[COMPARATOR_INP][sample] - columns[COMPARATOR_INN][sample]
    return measure.balance_point(codes, inputs, reach=2.0)


def with_half_step(corner):
    """A copy of the netlist with both step copies at half their width, for the step nonlinearity."""
    text = corner.netlist.read_text()
    halved = 0

    def halve(found):
        nonlocal halved
        halved += 1
        line = re.sub(r"\b(w|ad|as|pd|ps)=([0-9.eE+-]+)", lambda size: f"{size[1]}={float(size[2]) / 2:g}", found[0])
        return re.sub(r"\bnf=(\d+)", lambda fingers: f"nf={int(fingers[1]) // 2}", line)

    changed = re.sub(r"(?im)^x(mrp|mrc|mxp|mxc) .*$", halve, text)
    if halved != 4:
        raise BenchError(f"found {halved} of the four step copies in the netlist")
    halved_corner = copy.copy(corner)
    halved_corner.netlist = corner.folder / "netlist_half_step.spice"
    halved_corner.netlist.write_text(changed)
    return halved_corner


def gm(corner):
    if corner.core == "extracted":
        raise BenchError("the gm rows are judged on the schematic, and this netlist holds the extracted core")
    columns = run_search(corner, "search", DONE_BY + 0.1e-6)
    code = held_code(corner, columns)
    trimmed = gm_sum_at_end(columns)
    per_pct = xr_step_per_pct(corner, columns)

    # the same circuit held at its code through OVR
    alters = "\n".join(f"alter vtrim{bit} dc = {corner.vdd if code >> bit & 1 else 0}" for bit in range(5))
    text = common(corner) + logic(corner, ovr=1) + "rsource rfin 0 50\nrload rfout 0 50\n" + top() + f"""
.control
save {PAIR_NFET}[gm] {PAIR_PFET}[gm] v(lg_done)
{alters}
tran 20p 0.65u 0 1n
wrdata held_again.txt {PAIR_NFET}[gm] {PAIR_PFET}[gm] v(lg_done)
.endc
.end
"""
    run_ngspice(corner, "held", text)
    table = measure.read_columns(corner.folder / "held_again.txt", ["gm1", "gm2", "done"])
    if table["done"][-1] < corner.vdd / 2:
        raise BenchError(f"DONE did not rise with OVR at code {code}")
    again = float(table["gm1"][-1] + table["gm2"][-1])

    # operating points with the logic's outputs held at other codes
    start = min(max(code - 2, 0), 27)
    codes = {f"code{value}": value for value in range(start, start + 5)} | {"mid": MID_SCALE}
    points = []
    for label, value in codes.items():
        points.append("\n".join(f"alter vlg_code{bit} dc = {corner.vdd if value >> bit & 1 else 0}" for bit in range(5)))
        points.append(f"op\necho gm_{label} = $&{PAIR_NFET}[gm] $&{PAIR_PFET}[gm]")
    text = common(corner) + fixed_logic(corner, code) + "rsource rfin 0 50\nrload rfout 0 50\n" + top() + f"""
.control
{chr(10).join(points)}
.endc
.end
"""
    log = run_ngspice(corner, "held_op", text)
    held = {}
    for label in codes:
        found = re.search(rf"(?m)^gm_{label} = (\S+) (\S+)$", log)
        if not found:
            raise BenchError(f"the operating point at code {codes[label]} printed no gm")
        held[label] = float(found[1]) + float(found[2])

    error = measure.gm_error_pct(trimmed)
    below = measure.gm_error_pct(held[f"code{max(code - 1, 0)}"])
    above = measure.gm_error_pct(held[f"code{min(code + 1, 31)}"])

    print(f"code = {code}")
    print(f"gm_sum_ms = {trimmed * 1e3:.4f}")
    print(f"gm_err_pct = {abs(error):.4f}")
    print(f"gm_err_signed_pct = {error:.4f}")
    print(f"gm_err_precal_pct = {abs(measure.gm_error_pct(held['mid'])):.4f}")
    print(f"gm_err_below_pct = {below:.4f}")
    print(f"gm_err_above_pct = {above:.4f}")
    print(f"gm_nearest_ratio = {measure.nearest_ratio(error, below, above):.4f}")
    print(f"gm_override_check_pct = {100 * (again - trimmed) / trimmed:.4f}")
    print(f"gm_operating_point_check_pct = {100 * (held[f'code{code}'] - trimmed) / trimmed:.4f}")
    print(f"xr_step_mv_per_pct = {per_pct * 1e3:.4f}")
    on = columns["v(lg_step)"] > corner.vdd / 2
    ratio = np.mean(columns[f"{ISTEP_TO_XR}[id]"][on]) / np.mean(columns[f"{ISTEP_TO_RREF}[id]"][on])
    print(f"istep_ratio = {abs(ratio):.5f}")

    # A search that ends at either end of the range has no balance between codes, and gm_err already fails.
    if code in (0, 31):
        print(f"note: code {code} ends the range, so the balance terms are not printed", file=sys.stderr)
        print("balance_found = 0")
        return

    # balance between codes, at the step's design size and at half of it
    # A held code carries the half-step cell, so trial code t has the current of held code t - 0.5.
    # The balance terms are diagnostics, so a sample whose comparator offset keeps them out of reach
    # prints balance_found = 0 and a note, and its gm figures stand.
    neighbours = list(range(start, start + 5))
    gm_held = [held[f"code{value}"] for value in neighbours]
    half_columns = run_search(with_half_step(corner), "search_half", LAST_STROBE_BY)
    try:
        balance = balance_code(corner, columns)
        half_balance = balance_code(corner, half_columns)
        gm_balance = measure.interpolate_code(neighbours, gm_held, balance - 0.5, reach=2.0)
        gm_half_balance = measure.interpolate_code(neighbours, gm_held, half_balance - 0.5, reach=2.0)
    except measure.MeasureError as error:
        print(f"note: no balance between codes: {error}", file=sys.stderr)
        print("balance_found = 0")
        return
    balance_error = measure.gm_error_pct(gm_balance)

    # an ideal comparator keeps every trial below the balance, so it holds the floor of the balance
    ideal = min(max(int(np.floor(balance)), start), start + 4)
    ideal_error = measure.gm_error_pct(held[f"code{ideal}"])
    print("balance_found = 1")
    print(f"balance_code = {balance:.3f}")
    print(f"gm_err_balance_pct = {balance_error:.4f}")
    print(f"gm_err_decision_pct = {error - balance_error:.4f}")
    print(f"gm_err_rounding_pct = {ideal_error - balance_error:.4f}")
    print(f"gm_err_comparator_pct = {error - ideal_error:.4f}")
    print(f"balance_code_half_step = {half_balance:.3f}")
    print(f"gm_step_nonlinearity_pct = {200 * (gm_balance - gm_half_balance) / gm_half_balance:.4f}")


def with_coil_resistance(corner, ohms):
    """A copy of the top with a dc resistance in series with L1 and L3, for the recorded sweep."""
    text = corner.top.read_text()
    changed = text.replace("xl1 s1 vss ind_q8", f"rdc1 l1dc vss {ohms}\nxl1 s1 l1dc ind_q8")
    changed = changed.replace("xl3 vdd s2 ind_q8", f"rdc3 vdd l3dc {ohms}\nxl3 l3dc s2 ind_q8")
    if changed.count("rdc") != 2:
        raise BenchError("L1 and L3 are not where the sweep expects them in the top")
    corner.top = corner.folder / "jolcg_rdc.sp"
    corner.top.write_text(changed)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["whole", "rf", "gm"])
    parser.add_argument("--rdc", type=float, default=0.0, help="dc resistance in series with L1 and L3, ohm")
    arguments = parser.parse_args()
    bench = arguments.bench
    try:
        corner = Corner()
        if arguments.rdc > 0:
            with_coil_resistance(corner, arguments.rdc)
        {"whole": whole, "rf": rf, "gm": gm}[bench](corner)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
