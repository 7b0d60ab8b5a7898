# ============================================================================
# overstress.py                Overstress bench over every MOS terminal pair
# ============================================================================

import argparse
import itertools
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import corners

PORTS = ("rfp", "rfn", "vl", "vss", "vdrv", "sw0", "sw1", "sw2")

# Nets of the bench that the block's ports are tied to
BENCH_NETS = {"vss": "0"}

# Pins read against vss, and the gates that mark a switch device
RF_PINS      = ("rfp", "rfn")
SWITCH_GATES = ("sw0", "sw1", "sw2")

# Budget of each pin against vss. A pin over it is noted on stderr and fails
# nothing, because the rows hold VL and the pairs.
PIN_VSS_BUDGET_V = 1.90

# A run stops once VL passes this, which fails the row at once. VL is the
# pair that an inverted or stuck controller drives first, and a watch over
# every pair in the deck cost four times the run.
STOP_V = 2.2

# Stimulus of run 1 (architecture section 4.2), times in s and powers in dBm
RAMP_FROM_DBM  = -16
RAMP_TO_DBM    = 5
RAMP_DB_PER_S  = 6e6
HOLD_S         = 2e-6
GAP_S          = 4e-6
RETURN_S       = 2e-6
LOW_DBM        = -15
LOW_S          = 6e-6
SETTLE_AFTER_S = 1e-6

# Run 2 starts above every threshold
RUN2_VL_V = 1.90
RUN2_S    = 2e-6

# Runs 3 and 4 hold +5 dBm until the release reaches low codes, at the
# release clock's nominal frequency, then a carrier gap and its return
RELEASE_VL_V     = 1.75
RELEASE_ON_S     = 60e-9
RELEASE_GAP_S    = 2.5e-6
RELEASE_RETURN_S = 5.5e-6
RELEASE_END_S    = 7.5e-6

# The power-on run switches +5 dBm on with every node at 0 V. VL rises at
# about 1.5 V/us there, not 5 V/us, and the first attack came between 1.1 and
# 1.5 us. 6 us holds the release that follows it at every corner, and a run
# without an attack prints no figure.
POWERON = "poweron"
POWERON_S = 6e-6

# Offset of the comparator's rising and falling decisions, in units of
# det_offset. Run 1 takes the worse sign of each decision, for the attack
# and for regulation. That pair acts as a hysteresis, which the comparator
# lacks, so the release at +5 dBm is held at +det_offset at both decisions,
# where its low codes come with VL and vdrv highest, and run 4 holds
# -det_offset at both for regulation.
OFFSETS = {1: (1, -1), 2: (1, 1), 3: (1, 1), 4: (-1, -1), POWERON: (1, 1)}
RUNS = tuple(OFFSETS)

# Both runs start with the controller at code 0. The reset lets go in the
# first picosecond, so an attack comes one comparator delay and one driver
# edge after the detector decides, as in the block.
RESET_S = 1e-12

# The step is 1/40 of a carrier period where the carrier's own error control
# asks for it, and may grow to 1.5 times that. The deck leaves out the period
# edges of edges.sp, whose time points it does not need. At tt_27
# a step of up to twice 1/40 had 14 % of run 2's time points rejected and
# read its greatest pair 6.8 mV under that of a fixed 1/40, and 1.5 times
# had 0.1 % rejected and read it 0.2 mV under.
STEPS_A_PERIOD = 40
LONGEST_STEPS  = 1.5

# A step can stall at the vss tap nodes of the pin junctions and the switch
# bodies in the rc extraction. Their voltage jitters by about 5 uV from one
# iteration to the next, past ngspice's vntol of 1 uV, so a time point never
# converges and the step shrinks until ngspice gives up. A growing step that
# stalls is run again at the fixed step of 1/40 with a vntol of 10 uV, as
# the power-on run needed at ff_m20 with the 0.45 um junction.
STALL = "Timestep too small"
FIXED_VNTOL_V = 1e-5

# The step of 1/40 reads sw0's gate stress 20 mV or more low at ss_m20,
# where the release passes code 1 at +5 dBm. At the corners that the bench
# names, run 3 runs at a fixed step of 10 ps, and the power-on run once more,
# with the release clock at its nominal frequency and at the fast end, and
# with the vntol of 10 uV. Such a run still stalls now and then, at a time
# that moves with the step, so a stalled run is run again at the next step
# of the list and only a run that stalls at each of them fails.
FIXED_STEPS_S = (10e-12, 11e-12, 9e-12)
SPREAD_CLOCKS = ("nominal", "fast")
CLOCKS = {"slow": "{f_slow}", "nominal": None, "fast": "{f_fast}"}


class OverstressError(RuntimeError):
    pass


def stall_words(line):
    """A stall in the bench's own words. signoff voids a run whose output
    holds ngspice's message, which is right for a stall that ends a run and
    wrong for one that the bench ran again, so a note never quotes it."""
    time = re.search(r"time = (\S+?),", line)
    node = re.search(r'node "([^"]+)"', line)
    where = f" at {float(time[1]) * 1e9:.4g} ns" if time else ""
    return f"the step stalled{where}" + (f" on {node[1]}" if node else "")


# ----------------------------------------------------------------------------
# MOS terminal pairs of a netlist
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:      str
    terminals: tuple
    model:     str


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def devices(text, cell="harvester"):
    """MOS instances of the cell's subcircuit, with drain, gate, source and
    body nets."""
    found, inside, seen_cell = [], False, False
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen_cell |= inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] not in "xm":
            continue
        models = [word for word in words[1:] if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", word)]
        if not models:
            continue
        position = words.index(models[0])
        if position != 5:
            raise OverstressError(f"overstress: cannot read the terminals of {words[0]}: "
                                  f"{line[:80]}")
        found.append(Device(words[0], tuple(words[1:5]), models[0]))
    if not seen_cell:
        raise OverstressError(f"overstress: the netlist holds no subcircuit {cell}")
    if not found:
        raise OverstressError(f"overstress: the subcircuit {cell} holds no MOS device")
    return found


def pairs(found):
    """Every pair of distinct nets that share a MOS device, each once."""
    unique = set()
    for device in found:
        for first, second in itertools.combinations(device.terminals, 2):
            if first != second:
                unique.add(tuple(sorted((first, second))))
    return sorted(unique)


def port_net(net):
    """The block's net of a node. The rc extraction splits a net into nodes
    named net__node (rfp__label0xt7), and every switch terminal sits on such
    a node, so pins and gates are found by the name before the double
    underscore."""
    return net.split("__", 1)[0]


def pin_pairs(pair_list):
    """Index of every pair of an RF pin against vss, with its pin."""
    found = []
    for index, pair in enumerate(pair_list):
        nets = {port_net(net) for net in pair}
        for pin in RF_PINS:
            if nets == {pin, "vss"}:
                found.append((index, pin))
    seen = {pin for _, pin in found}
    missing = [pin for pin in RF_PINS if pin not in seen]
    if missing:
        raise OverstressError(f"overstress: no MOS device joins {' or '.join(missing)} to vss, "
                              f"so the pins cannot be read against vss")
    return found


def gate_pairs(found, pair_list):
    """Index of every gate-to-drain and gate-to-source pair of the switch
    devices, with its name gate first."""
    position = {pair: index for index, pair in enumerate(pair_list)}
    listed = {}
    for device in found:
        drain, gate, source, _ = device.terminals
        if port_net(gate) not in SWITCH_GATES:
            continue
        for other in (drain, source):
            if other != gate:
                index = position[tuple(sorted((gate, other)))]
                listed[index] = f"{port_net(gate)} {port_net(other)}"
    if not listed:
        raise OverstressError(f"overstress: no MOS device has its gate on "
                              f"{', '.join(SWITCH_GATES)}, so the switch's gate stress "
                              f"cannot be read")
    return sorted(listed.items())


def probe(net, ports=PORTS):
    """The bench's name for a net of the block placed as xdut."""
    if net in ports:
        return BENCH_NETS.get(net, net)
    return f"xdut.{net}"


def voltage(net):
    name = probe(net)
    return "0" if name == "0" else f"v({name})"


def difference(pair):
    first, second = (voltage(net) for net in pair)
    if second == "0":
        return f"abs({first})"
    if first == "0":
        return f"abs({second})"
    return f"abs({first} - {second})"


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def run1_times():
    ramp = (RAMP_TO_DBM - RAMP_FROM_DBM) / RAMP_DB_PER_S
    gap_start = ramp + HOLD_S
    gap_end = gap_start + GAP_S
    fall = gap_end + RETURN_S
    return {"ramp_end": ramp, "gap_start": gap_start, "gap_end": gap_end, "fall": fall,
            "end": fall + LOW_S}


EDGE_S = 1e-9


def _gap(on, start, end, stop):
    """Carrier presence as pwl points: on from on, off from start to end."""
    points = [(0, 0), (on, 0), (on + EDGE_S, 1)] if on > 0 else [(0, 1)]
    return points + [(start, 1), (start + EDGE_S, 0), (end, 0), (end + EDGE_S, 1), (stop, 1)]


def run_power(run, stop=None):
    """Power in dBm and carrier presence of a run as pwl points."""
    stop = stop or run_length(run)
    if run == 1:
        times = run1_times()
        power = [(0, RAMP_FROM_DBM), (times["ramp_end"], RAMP_TO_DBM),
                 (times["fall"], RAMP_TO_DBM), (times["fall"] + EDGE_S, LOW_DBM),
                 (times["end"], LOW_DBM)]
        return power, _gap(0, times["gap_start"], times["gap_end"], stop)
    power = [(0, RAMP_TO_DBM), (stop, RAMP_TO_DBM)]
    if run in (3, 4):
        return power, _gap(RELEASE_ON_S, RELEASE_GAP_S, RELEASE_RETURN_S, stop)
    return power, [(0, 1), (stop, 1)]


def run_length(run):
    """Stop time of a run."""
    lengths = {1: run1_times()["end"], 2: RUN2_S, 3: RELEASE_END_S, 4: RELEASE_END_S,
               POWERON: POWERON_S}
    if run not in lengths:
        raise OverstressError(f"overstress: no run {run!r}; the runs are "
                              f"{', '.join(str(name) for name in RUNS)}")
    return lengths[run]


def carrier_return(run):
    """Time at which the carrier returns after the gap of runs 1, 3 and 4."""
    return run1_times()["gap_end"] if run == 1 else RELEASE_RETURN_S


def counted_windows(run=1):
    """Spans in which Pav is at least -15 dBm and VL counts for the
    regulation row: from -15 dBm on the ramp of run 1, or from the carrier's
    start in runs 3 and 4, to the gap, and from 1 us after the carrier
    returns to the end."""
    if run == 1:
        times = run1_times()
        first = ((LOW_DBM - RAMP_FROM_DBM) / RAMP_DB_PER_S, times["gap_start"])
    else:
        first = (RELEASE_ON_S, RELEASE_GAP_S)
    return [first, (carrier_return(run) + SETTLE_AFTER_S, run_length(run))]


def _pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(header, netlist, root, pair_list, run, stop_s=None, clock=None, step_s=None):
    """One run of the bench: 1 from VL = 1.2 V over the stimulus of section
    4.2, 2 from VL = 1.90 V at +5 dBm, 3 and 4 from VL = 1.75 V at +5 dBm
    with a carrier gap, or the power-on run from every node at 0 V at
    +5 dBm. stop_s ends a run of constant power earlier than the bench.
    clock sets the release clock (slow, nominal or fast) in place of the
    run's own, and step_s a fixed step in place of 1/40 period."""
    benches = Path(root).resolve() / "benches"
    stop = stop_s or run_length(run)
    power, present = run_power(run, stop)
    rise, fall = OFFSETS[run]
    title = "power-on run" if run == POWERON else f"overstress run {run}"
    lines = [
        f"{title} of the harvester",
        f".include {header}",
        f".include {netlist}",
        f".include {benches / 'harness.sp'}",
        f".include {benches / 'limiter.sp'}",
        f".include {benches / 'detector.sp'}",
        f'.model controller d_cosim(simulation="{Path(root).resolve()}/build/rtl/limiter_controller.so")',
        "",
        *clock_lines(run, clock),
        f".param t_reset   = {RESET_S:g}",
        "",
        "* offset of the comparator's decisions",
        f".param det_rise_offset = {{{rise}*det_offset}}",
        f".param det_fall_offset = {{{fall}*det_offset}}",
        "",
        "* source of stepped power, its centre floating as in source.sp",
        f"Vpower pdbm    0 pwl({_pwl(power)})",
        f"Vpresent present 0 pwl({_pwl(present)})",
        "Benv  envelope 0 V = v(present)*sqrt(8*r_source*1e-3*pow(10, v(pdbm)/10))",
        "Bsrcp src_p src_c V = v(envelope)/2*sin(two_pi*f_carrier*time)",
        "Bsrcn src_c src_n V = v(envelope)/2*sin(two_pi*f_carrier*time)",
        "Rsrcp src_p port_p {r_source/2}",
        "Rsrcn src_n port_n {r_source/2}",
        "",
        "* block, 100 pF and 1 uA on VL",
        "Xdut  rfp rfn vl 0 vdrv sw0 sw1 sw2 harvester",
        "Cvl   vl  0 100p",
        "Iload vl  0 1u",
    ]
    nets = sorted({probe(net) for pair in pair_list for net in pair} - {"0"} | {"vl"})
    lines.append(".save " + " ".join(f"v({net})" for net in nets)
                 + " v(code0) v(code1) v(code2)")
    # Run 1 starts as a tag running at VL = 1.2 V, its detector enabled with
    # the reference settled. Runs 2 to 4 switch the carrier on with the
    # detector disabled, so it decides once the carrier sense sees the
    # carrier. The power-on run sets no initial condition and skips the
    # operating point, so every node starts at 0 V.
    if run == 1:
        lines.append(".ic v(vl)=1.2 v(det_sense)=1")
    elif run == 2:
        lines.append(f".ic v(vl)={RUN2_VL_V}")
    elif run in (3, 4):
        lines.append(f".ic v(vl)={RELEASE_VL_V}")
    if step_s is not None:
        lines.append(f".option vntol={FIXED_VNTOL_V:g}")
    uic = " uic" if run == POWERON else ""
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"let step = 1/({STEPS_A_PERIOD}*f_carrier)",
        f"let longest = {LONGEST_STEPS}*step",
        f"stop when v(vl) > {STOP_V}",
        (f"tran $&step {stop:g} 0 $&longest{uic}" if step_s is None
         else f"tran {step_s:g} {stop:g} 0 {step_s:g}{uic}"),
        "let t_last = time[length(time) - 1]",
        'echo "@overstress t_last $&t_last"',
    ]
    for index, pair in enumerate(pair_list):
        lines.append(f"let pair_v = vecmax({difference(pair)})")
        lines.append(f'echo "@overstress pair {index} $&pair_v"')
    lines.append("let vl_v = vecmax(abs(v(vl)))")
    lines.append('echo "@overstress pair vl $&vl_v"')
    # The echo keeps six digits, so ngspice itself says whether VL passed
    # the stop
    lines += [
        "let past_stop = 0",
        f"if vl_v gt {STOP_V}",
        "  let past_stop = 1",
        "end",
        'echo "@overstress past_stop $&past_stop"',
    ]
    if run in (1, 3, 4):
        for index, (start, end) in enumerate(counted_windows(run)):
            lines.append(f"if t_last gt {end * (1 - 1e-6):.9g}")
            lines.append(f"  meas tran vl_least_{index} min v(vl) from={start:g} to={end:g}")
            lines.append(f'  echo "@overstress vl_least {index} $&vl_least_{index}"')
            lines.append("end")
        return_time = carrier_return(run)
        lines += [
            f"if t_last gt {return_time:g}",
            "  let code = v(code0) + 2*v(code1) + 4*v(code2)",
            f"  meas tran code_return find code at={return_time:g}",
            '  echo "@overstress code_at_return $&code_return"',
            "end",
        ]
    else:
        lines += [
            "let code_top = vecmax(v(code2))",
            "if code_top gt 0.5",
            "  meas tran t_attack when v(code2)=0.5 rise=1",
            '  echo "@overstress attack $&t_attack"',
            "end",
        ]
    if run == 2:
        lines += [
            "meas tran vl_least_2 min v(vl) from=0 to=$&t_last",
            'echo "@overstress vl_least 2 $&vl_least_2"',
        ]
    lines += ["rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_lines(run, clock=None):
    """The release clock of a run. Runs 3 and 4 keep its nominal frequency
    and the others take the slow end of its spread, unless clock names
    another. Every run draws the clock's current as at the fast end."""
    clock = clock or ("nominal" if run in (3, 4) else "slow")
    if clock not in CLOCKS:
        raise OverstressError(f"overstress: no release clock {clock!r}; the clocks are "
                              f"{', '.join(CLOCKS)}")
    frequency = "its nominal frequency" if clock == "nominal" else f"the {clock} end"
    lines = [f"* release clock at {frequency}, its current drawn as at the fast end"]
    if CLOCKS[clock]:
        lines.append(f".param f_release = {CLOCKS[clock]}")
    return lines + [".param f_drawn   = {f_fast}"]


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

@dataclass
class Run:
    stopped:        bool
    pair_v:         dict
    vl_least:       dict
    code_at_return: float | None
    attack_s:       float | None = None


def _number(text, what):
    try:
        return float(text)
    except ValueError:
        raise OverstressError(f"overstress: {what} is {text!r}, not a number") from None


def read_run(text, pair_count, stop_s):
    marks = [line.split()[1:] for line in text.splitlines() if line.startswith("@overstress ")]
    if not marks:
        raise OverstressError("overstress: the run printed no figure")
    values = {}
    pair_v, vl_least, code, attack = {}, {}, None, None
    for words in marks:
        if len(words) < 2:
            raise OverstressError(f"overstress: unreadable line @overstress {' '.join(words)}")
        key = words[0]
        if key == "pair" and len(words) == 3:
            pair_v[words[1]] = _number(words[2], f"pair {words[1]}")
        elif key == "vl_least" and len(words) == 3:
            vl_least[words[1]] = _number(words[2], "the least VL")
        elif key == "code_at_return" and len(words) == 2:
            code = _number(words[1], "the code at the carrier's return")
        elif key == "attack" and len(words) == 2:
            attack = _number(words[1], "the time of the first attack")
        elif key in ("t_last", "past_stop") and len(words) == 2:
            values[key] = _number(words[1], key)
        else:
            raise OverstressError(f"overstress: unreadable line @overstress {' '.join(words)}")
    for key in ("t_last", "past_stop"):
        if key not in values:
            raise OverstressError(f"overstress: the run printed no {key}")
    missing = [str(index) for index in range(pair_count) if str(index) not in pair_v]
    if missing or "vl" not in pair_v:
        raise OverstressError(f"overstress: no figure for pairs {', '.join(missing) or 'vl'}")
    stopped = values["t_last"] < stop_s * (1 - 1e-6)
    if stopped and values["past_stop"] != 1:
        raise OverstressError(f"overstress: the run ended at {values['t_last']:.4g} s, before "
                              f"{stop_s:.4g} s, with VL under {STOP_V} V")
    return Run(stopped, pair_v, vl_least, code, attack)


@dataclass
class Result:
    vmax_v:           float
    worst_pair:       str
    pin_vss_v:        float
    pin_vss:          str
    gate_source_v:    float
    gate_source_pair: str
    vl_min_v:         float | None
    code_at_return:   float | None
    stopped:          bool
    attack_s:         float | None = None


def greatest(runs, names):
    """The greatest figure of the named pairs over the runs, with its name.
    Of equal figures the first is kept."""
    greatest, name = None, None
    for run in runs:
        for key, value in run.pair_v.items():
            if key in names and (greatest is None or value > greatest):
                greatest, name = value, names[key]
    return greatest, name


def pair_names(pair_list):
    """Name of every pair that a run prints, by its key, VL among them."""
    names = {str(index): f"{first} {second}" for index, (first, second) in enumerate(pair_list)}
    names["vl"] = "vl 0"
    return names


def combine(runs, pair_list, found):
    """The greatest difference over the runs with its pair, the greatest
    pin against vss and gate stress of the switch, the least VL of the
    counted spans and the greatest code at a carrier's return. A run that
    stopped early leaves the spans it did not reach uncounted."""
    worst_value, worst_name = greatest(runs, pair_names(pair_list))
    pin_value, pin = greatest(runs, {str(index): pin for index, pin in pin_pairs(pair_list)})
    gate_value, gate_name = greatest(runs, {str(index): name for index, name
                                             in gate_pairs(found, pair_list)})

    least = [value for run in runs for value in run.vl_least.values()]
    codes = [run.code_at_return for run in runs if run.code_at_return is not None]
    attacks = [run.attack_s for run in runs if run.attack_s is not None]
    return Result(worst_value, worst_name, pin_value, pin, gate_value, gate_name,
                  min(least) if least else None, max(codes) if codes else None,
                  any(run.stopped for run in runs), attacks[0] if attacks else None)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def verdict(result, poweron=False):
    """The lines the bench prints and its exit code. In the overstress
    bench a code other than 0 when the carrier returns fails the run, naming
    the code. The power-on run reads no code. A pin over its budget against
    vss is noted and fails nothing."""
    lines = [f"vmax_v = {result.vmax_v:.6g}",
             f"worst_pair: {result.worst_pair}",
             f"pin_vss_v = {result.pin_vss_v:.6g}",
             f"pin_vss: {result.pin_vss}",
             f"gate_source_v = {result.gate_source_v:.6g}",
             f"gate_source_pair: {result.gate_source_pair}"]
    if result.pin_vss_v > PIN_VSS_BUDGET_V:
        lines.append(f"overstress: {result.pin_vss} reached {result.pin_vss_v:.4g} V against "
                     f"vss, over its budget of {PIN_VSS_BUDGET_V:.2f} V")
    if poweron:
        if result.attack_s is not None:
            return lines + [f"t_attack_us = {result.attack_s * 1e6:.6g}"], 0
        if result.stopped:
            return lines, 0
        return [f"overstress: no attack within {POWERON_S * 1e6:g} us of power-on, so the "
                f"run ended before the limiter acted and vmax_v is not the worst"], 1
    if result.vl_min_v is not None:
        lines.append(f"vl_min_v = {result.vl_min_v:.6g}")
    if result.code_at_return is not None:
        lines.append(f"code_at_return = {result.code_at_return:.0f}")
        if round(result.code_at_return) != 0:
            lines.append(f"overstress: the code was {result.code_at_return:.0f}, not 0, when "
                         f"the carrier returned")
            return lines, 1
    elif not result.stopped:
        lines.append("overstress: no code was read at the carrier's return")
        return lines, 1
    return lines, 0


def _ngspice(deck_text, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b", line, re.I) and not line.startswith("@overstress")]
    stalls = [line.strip() for line in output.splitlines() if STALL in line]
    return output, result.returncode, errors, stalls


def check_ended(name, code, errors, stalls):
    """Fails a run that stalled, printed an error or exited non-zero."""
    if code != 0 or errors or stalls:
        detail = stalls[0] if stalls else errors[-1] if errors else f"exit {code}"
        raise OverstressError(f"overstress: {name} failed ({detail})")


def simulate(deck_text, folder, name, note=None):
    """Output of one run. A run whose step stalls is run once more at the
    fixed step of 1/40 period with the looser vntol, and note hears of it."""
    output, code, errors, stalls = _ngspice(deck_text, folder, name)
    if stalls:
        fixed = deck_text.replace(f"let longest = {LONGEST_STEPS}*step", "let longest = step")
        if fixed != deck_text:
            fixed = fixed.replace("\n.control\n", f"\n.option vntol={FIXED_VNTOL_V:g}\n.control\n", 1)
            if note:
                note(f"overstress: in {name} {stall_words(stalls[0])}; run again at a fixed "
                     f"step of 1/{STEPS_A_PERIOD} period and a vntol of "
                     f"{FIXED_VNTOL_V * 1e6:g} uV")
            output, code, errors, stalls = _ngspice(fixed, folder, f"{name}_fixed")
    check_ended(name, code, errors, stalls)
    return output


def simulate_fixed(make_deck, folder, name, note=None):
    """Output of one run at the first fixed step of FIXED_STEPS_S that runs
    through, with that step. make_deck gives the deck at a step."""
    for index, step in enumerate(FIXED_STEPS_S):
        label = name if index == 0 else f"{name}_{step * 1e12:g}ps"
        output, code, errors, stalls = _ngspice(make_deck(step), folder, label)
        if not stalls:
            break
        if index + 1 < len(FIXED_STEPS_S) and note:
            note(f"overstress: in {label} {stall_words(stalls[0])}; run again at a fixed "
                 f"step of {FIXED_STEPS_S[index + 1] * 1e12:g} ps")
    check_ended(label, code, errors, stalls)
    return output, step


@dataclass(frozen=True)
class Case:
    name:   str
    run:    object
    clock:  str | None = None
    fixed:  bool = False


def cases(poweron, converged):
    """Runs of the bench in order. Run 2 goes first: an inverted or stuck
    controller lets VL pass 2.2 V within about 100 ns of it, which ends the
    bench before the 32.5 us of the other runs. At a corner that the bench
    names, run 3 or the power-on run follows at each clock of SPREAD_CLOCKS
    at a fixed step. There run 3 at the growing step is left out, because
    the fixed step at the same clock reads the same case more closely."""
    if poweron:
        found = [Case(POWERON, POWERON)]
    else:
        found = [Case(f"run{run}", run) for run in (2, 1, 3, 4)
                 if not (converged and run == 3)]
    if converged:
        run = POWERON if poweron else 3
        found += [Case(f"{'poweron' if poweron else 'run3'}_{clock}", run, clock, True)
                  for clock in SPREAD_CLOCKS]
    return found


def corner_names(limits):
    try:
        return [corner.name for corner in corners.read_corners(limits)]
    except corners.CornerError as error:
        raise OverstressError(f"overstress: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m pumpsizer.overstress",
        description="Overstress bench (runs 1 and 2 of architecture section 4.2, and runs 3 "
                    "and 4 of the release at +5 dBm with the comparator's offset at each "
                    "sign), or with "
                    "--poweron the power-on bench, over every MOS terminal pair of the "
                    "extracted block. Run from signoff, which sets SIGNOFF_HEADER, "
                    "SIGNOFF_NETLIST and SIGNOFF_DIR.")
    parser.add_argument("--poweron", action="store_true",
                        help=f"switch +5 dBm on for {POWERON_S * 1e6:g} us with every node "
                             f"at 0 V")
    parser.add_argument("--converged", action="append", default=[], metavar="CORNER",
                        help="at this corner, run 3 in place of its growing step, or the "
                             "power-on run once more, at a fixed step of "
                             f"{FIXED_STEPS_S[0] * 1e12:g} ps with the release clock at each of "
                             f"{', '.join(SPREAD_CLOCKS)} (repeatable)")
    parser.add_argument("--limits", default="signoff/harvester.limits.toml",
                        help="limits file whose corners --converged may name")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"] if args.converged else None
    except KeyError as error:
        print(f"overstress: {error.args[0]} is not set; run the bench from signoff",
              file=sys.stderr)
        return 2
    try:
        if args.converged:
            known = corner_names(args.limits)
            unknown = [name for name in args.converged if name not in known]
            if unknown:
                raise OverstressError(f"overstress: --converged names {', '.join(unknown)}, "
                                      f"not a corner of {args.limits}")
        found = devices(Path(netlist).read_text())
        pair_list = pairs(found)
        print(f"overstress: {len(pair_list)} terminal pairs of {len(found)} MOS devices, "
              f"and VL")
        print(f"overstress: {len(pin_pairs(pair_list))} pairs of the pins against vss, "
              f"{len(gate_pairs(found, pair_list))} gate pairs of the switch")
        names = pair_names(pair_list)
        runs = []
        for case in cases(args.poweron, corner in args.converged):
            def make(step=None, case=case):
                return deck(header, netlist, root, pair_list, case.run, clock=case.clock,
                            step_s=step)
            if case.fixed:
                output, step = simulate_fixed(make, folder, case.name, print)
                label = f"{case.name} at {step * 1e12:g} ps"
            else:
                output, label = simulate(make(), folder, case.name, print), case.name
            runs.append(read_run(output, len(pair_list), run_length(case.run)))
            elapsed = re.findall(r"Total elapsed time \(seconds\) = (\S+)", output)
            value, pair = greatest(runs[-1:], names)
            print(f"overstress: {label} took {elapsed[-1] if elapsed else '?'} s, greatest "
                  f"pair {value:.5g} V ({pair})")
            if runs[-1].attack_s is not None:
                print(f"overstress: {label} attacked at {runs[-1].attack_s * 1e9:.4g} ns")
            if runs[-1].stopped:
                print(f"overstress: {label} stopped early, VL passed {STOP_V} V")
                break
        result = combine(runs, pair_list, found)
    except (OverstressError, OSError) as error:
        print(error, file=sys.stderr)
        return 1

    lines, code = verdict(result, poweron=args.poweron)
    for line in lines:
        print(line, file=sys.stderr if line.startswith("overstress:") else sys.stdout)
    return code

if __name__ == "__main__":
    sys.exit(main())
