import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from omelock import runcache, spice, waves

F_REF = 125e6
CYCLES = 30
TV = 1 / (F_REF * CYCLES)
SPACING = 40 * TV  # an even number of clock periods, so the realignments keep their offsets to the half-rate phases
FIRST_REALIGN = 8.5e-9
FREF_LOW = 0.5 / F_REF
ARM_RISE = 5.5e-9
COUNT_PERIODS = 2
BISECTIONS = 2
START_PHASES = 6  # the four jumps are a quarter of SWEEP_PERIOD apart, so no sixth of it holds two
SWEEP_PERIOD = 2 * TV  # the counter runs on one of four half-rate phases, which repeat every two clock periods
STEP = 5e-12  # the residual moved by 0.7 ps from 2.5 ps at tt; the clock edges keep six points or more

# Worst state of the bit-level check among those with the counter clock low and no flush: c0 c1 = 01,
# a0 a1 a2 = 111 (outside the divide-by-five cycle), h, fi and fj high. The select latch is forced to
# code 1, so the counter runs on ph0, and the phase stages to the levels they hold while I is low and
# Ib high, where ph0 is low. The counter stages then float and hold their forced levels until the
# first rising edge of ph0. The xen nodes are inside the kit flop en.
ILLEGAL_STATE = (0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1)
ILLEGAL_LEVELS = {
    "nc0": 1, "c1": 1, "na0": 0, "a1": 1, "na2": 0,
    "hfslv": 1, "hn": 0, "fomst": 1, "fomstb": 0, "foslv": 0, "fi": 1, "fpslv": 0, "fj": 1,
    "faslv": 1, "rel1": 0, "fcslv": 1, "flush": 0, "flushn": 1,
    "l0": 1, "l0n": 0, "l0p": 1, "l1": 0, "l1n": 1, "l1p": 0,
    "ta": 0, "tc": 1, "td": 0, "tb": 1,
    "xen.net5": 0, "xen.net2": 1, "xen.net4": 0, "xen.net6": 1,
}
RECOVERY_RUN = 84 * TV + 3e-9  # the clocks start up to 2.2 ns late at ss
CLOCK = "v(ck_i)"
COUNTER_CLOCK = "v(xdiv30.tclk)"
FLUSH = "v(xdiv30.flush)"


# DIVIDER LOGIC
# Bit-level copy of div30, one step a clock period. The counter clock t toggles at every step. On its
# rising edges the counter (c0 c1, a0 a1 a2) and h take the flush as it stands, fj takes fi, and then
# the release flops, clocked a quarter of a t period later, shift the request into rel1 and the
# flush. fi takes h on the falling edges of t, and fdiv is fi and fj. The flush forces the counter to
# 000/00 and h high.

def counter_step(state, flush):
    """Next (c0, c1, a0, a1, a2, h) on a rising edge of t."""
    c0, c1, a0, a1, a2, h = state
    set_h = c1 and a1 and not a0
    reset_h = c0 and a0 and not a1
    h = int((set_h or h or flush) and not reset_h)
    if flush:
        return (0, 0, 0, 0, 0, h)
    return (int(not (c0 or c1)), c0, int(not (a1 or a2)), a0, a1, h)


def divider_step(state, request=0):
    """Next (rel1, flush, t, c0, c1, a0, a1, a2, h, fi, fj) after one clock period with the release request given."""
    rel1, flush, t, *count, fi, fj = state
    if not t:
        fj = fi
        count = list(counter_step(tuple(count), flush))
        rel1, flush = request, rel1
    else:
        fi = count[-1]
    return (rel1, flush, 1 - t, *count, fi, fj)


def fdiv_of(state):
    return state[-2] & state[-1]


def fdiv_sequence(state, cycles, flush_cycles=0):
    """fdiv after each of cycles steps, the first flush_cycles of them with the request on."""
    values = []
    for cycle in range(cycles):
        state = divider_step(state, 1 if cycle < flush_cycles else 0)
        values.append(fdiv_of(state))
    return values


def rising_edges(values):
    return [index for index in range(1, len(values)) if values[index] and not values[index - 1]]


def recovery_edge(state, cycles=200):
    """Steps until fdiv rises at the start of a period of exactly 30 steps, 15 of them high."""
    values = fdiv_sequence(state, cycles)
    rises = rising_edges(values)
    for start, end in zip(rises, rises[1:]):
        if end - start == CYCLES and sum(values[start:end]) == CYCLES // 2:
            return start + 1
    raise ValueError(f"no legal FDIV period within {cycles} cycles")


# NETLIST NODES

def subcircuit(text, name):
    """Nets of subcircuit name in a SPICE text, and its X instances with the subcircuit or model each uses."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    nets, instances, inside = set(), {}, False
    for line in lines:
        tokens = line.lower().split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name.lower():
            nets.update(token for token in tokens[2:] if "=" not in token)
            inside = True
        elif not inside:
            continue
        elif tokens[0] == ".ends":
            return nets, instances
        elif tokens[0][0] == "x":
            positional = [token for token in tokens[1:] if "=" not in token]
            if len(positional) < 2:
                raise ValueError(f"unparsed instance in {name}: {line}")
            nets.update(positional[:-1])
            instances[tokens[0]] = positional[-1]
        elif tokens[0][0] in "crlvi":
            nets.update(tokens[1:3])
        elif not tokens[0].startswith("."):
            raise ValueError(f"unparsed line in {name}: {line}")
    raise ValueError(f"no subcircuit {name}")


def inverters(cell_text, name="div30"):
    """Output and input of every static inverter in the cell: its only PMOS from vdd and only NMOS from vss share a gate."""
    _, instances = subcircuit(cell_text, name)
    rails = {"sg13_lv_pmos": "vdd", "sg13_lv_nmos": "vss"}
    pulls = {}
    for line in cell_text.lower().splitlines():
        tokens = line.split(";")[0].split()
        if len(tokens) > 4 and instances.get(tokens[0]) in rails and tokens[3] == rails[instances[tokens[0]]]:
            pulls.setdefault(tokens[1], []).append((instances[tokens[0]], tokens[2]))
    found = {}
    for node, devices in pulls.items():
        if len(devices) == 2 and {model for model, _ in devices} == set(rails) and devices[0][1] == devices[1][1]:
            found[node] = devices[0][1]
    return found


def missing_nodes(levels, cell_text, library_text):
    """Forced nodes that div30 in cell_text lacks; instance.net names are looked up in the library's cell."""
    nets, instances = subcircuit(cell_text, "div30")
    missing = []
    for node in levels:
        instance, _, net = node.lower().rpartition(".")
        if not instance:
            if net not in nets:
                missing.append(node)
        elif instance not in instances or net not in subcircuit(library_text, instances[instance])[0]:
            missing.append(node)
    return missing


# SCHEDULE
# Each realignment: arm high, a FREF falling edge starts the flush, the FREF rising edge at the
# realignment time releases it. arm is low over the next FREF pulse, which clears the arm control.

def schedule(offsets, tail):
    """PWL FREF and arm sources for realignments at FIRST_REALIGN + k SPACING + offsets[k]."""
    if not offsets:
        raise ValueError("no realignments to schedule")
    edge = 30e-12
    fref = [(1.0e-9, 1), (2.0e-9, 0), (3.0e-9, 1)]
    # arm rises 3.5 ns after the FREF fall at 2 ns, after the trigger has followed that fall through
    # three synchroniser stages, and before it follows the FREF fall half a FREF period before the
    # first realignment (about 2 ns after that fall), so en is set on that fall, as in the loop.
    arm = [(ARM_RISE, 1)]
    times = []
    for index, offset in enumerate(offsets):
        if not 0 <= offset < SPACING - 9e-9:
            raise ValueError(f"offset {offset} outside the schedule")
        realign = FIRST_REALIGN + index * SPACING + offset
        times.append(realign)
        # FREF is low for half its period before the realigning edge, as it is in the loop.
        fref += [(realign - FREF_LOW, 0), (realign, 1), (realign + 2.0e-9, 0), (realign + 3.5e-9, 1)]
        arm += [(realign + 1.5e-9, 0)]
        if index + 1 < len(offsets):
            # FREF reaches trig up to about 2.6 ns late at ss, and arm must still be low then.
            arm += [(realign + 6.5e-9, 1)]
    stop = times[-1] + 8.5e-9 + tail

    def pwl(points, start):
        text = [f"0 {start}"]
        level = start
        for when, value in points:
            text.append(f"{when:.6e} {{{level}*vdd}} {when + edge:.6e} {{{value}*vdd}}")
            level = value
        text.append(f"{stop:.6e} {{{level}*vdd}}")
        return "pwl(" + " ".join(text) + ")"

    lines = [f"vfref frefsrc 0 {pwl(fref, 0)}", f"varm armsrc 0 {pwl(arm, 0)}"]
    return "\n".join(lines) + "\n", times, stop


# MEASUREMENT

def residuals(data, level, realigns):
    """First FDIV rising edge after each realignment, less the FREF edge 30 clock periods on.

    Both edges are taken at the pins the TDC sees, FREF where the driver has switched.
    """
    for name in ("time", "v(fdiv)", "v(ck_i)", "v(fref)"):
        if name not in data:
            raise waves.WaveError(f"no vector {name}")
    rises = waves.crossings(data["time"], data["v(fdiv)"], level, "rise")
    fref = waves.crossings(data["time"], data["v(fref)"], level, "rise")
    result = []
    for scheduled in realigns:
        near = fref[np.abs(fref - scheduled) < 0.5e-9]
        if near.size != 1:
            raise waves.WaveError(f"no FREF edge at the realignment at {scheduled:.4e}")
        realign = near[0]
        # The flush holds fdiv high, so the first rising edge after half a FREF period is the realigned one.
        later = rises[rises > realign + 4e-9]
        if later.size == 0 or later[0] > realign + 12e-9:
            raise waves.WaveError(f"no FDIV edge within a FREF period of the realignment at {realign:.4e}")
        result.append(later[0] - (realign + CYCLES * TV))
    return result


def periods(data, level, after):
    """Clock cycles in, and high fraction of, each FDIV period that starts after after."""
    time = data["time"]
    rises = waves.crossings(time, data["v(fdiv)"], level, "rise")
    falls = waves.crossings(time, data["v(fdiv)"], level, "fall")
    clock = waves.crossings(time, data["v(ck_i)"], level, "rise")
    rises = rises[rises > after]
    if rises.size < COUNT_PERIODS + 1:
        raise waves.WaveError(f"fewer than {COUNT_PERIODS} FDIV periods after {after:.4e}")
    counts, duty = [], []
    for start, end in zip(rises[:-1], rises[1:]):
        counts.append(int(np.count_nonzero((clock >= start) & (clock < end))))
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise waves.WaveError(f"{inside.size} falling edges in the FDIV period from {start:.4e}")
        duty.append((inside[0] - start) / (end - start))
    return counts, duty


def recovery(data, level):
    """Clock rising edges from the last one before the counter clock first rises to the first FDIV
    rising edge that starts a period of 30 cycles, 15 of them high.

    Counting from the first rise of the counter clock leaves out the edges made while the clocks start.
    """
    for name in ("time", "v(fdiv)", CLOCK, COUNTER_CLOCK, FLUSH):
        if name not in data:
            raise waves.WaveError(f"no vector {name}")
    time = data["time"]
    if np.max(data[FLUSH]) > level:
        raise waves.WaveError("the counter was flushed in the illegal-state run")
    rises = waves.crossings(time, data["v(fdiv)"], level, "rise")
    falls = waves.crossings(time, data["v(fdiv)"], level, "fall")
    clock = waves.crossings(time, data[CLOCK], level, "rise")
    toggles = waves.crossings(time, data[COUNTER_CLOCK], level, "rise")
    if toggles.size == 0 or clock.size == 0:
        raise waves.WaveError("no clock or counter clock edge in the illegal-state run")
    # While the clocks start, the phase ring can take its first step on an edge of I that does not
    # yet cross mid-rail. The count then starts at the counter clock's first rise, one clock period
    # after that edge, and the step it made is added.
    before = clock[clock < toggles[0]]
    first, extra = (before[-1], 0) if before.size else (toggles[0], 1)
    for start, end in zip(rises[:-1], rises[1:]):
        cycles = np.count_nonzero((clock >= start) & (clock < end))
        inside = falls[(falls > start) & (falls < end)]
        if cycles != CYCLES or inside.size != 1:
            continue
        # Rise and fall come from different edges of the counter clock, so the high time is judged to half a cycle.
        if abs((inside[0] - start) / (end - start) * CYCLES - CYCLES / 2) < 0.5:
            return int(np.count_nonzero((clock >= first) & (clock < start))) + extra
    raise waves.WaveError("no FDIV period of 30 cycles with 15 high in the illegal-state run")


def jumps(phases, values):
    """Pairs of neighbouring phases (cyclic over SWEEP_PERIOD) between which the residual jumps up.

    The FDIV edge stays on its clock edge while FREF moves later, so between jumps the residual falls
    with unit slope as the phase offset grows, and it rises by about half a clock period at each jump.
    """
    order = np.argsort(phases)
    phases = np.asarray(phases, dtype=float)[order]
    values = np.asarray(values, dtype=float)[order]
    found = []
    for index in range(len(phases)):
        following = (index + 1) % len(phases)
        upper = phases[following] + (SWEEP_PERIOD if following == 0 else 0.0)
        expected = values[index] - (upper - phases[index])
        if values[following] > expected + TV / 8:
            found.append((phases[index], values[index], upper, values[following]))
    return found


def worst(samples, brackets):
    """Largest residual magnitude: every sample, and each jump's ends extended along the unit slope."""
    if not samples:
        raise waves.WaveError("no residuals")
    figure = max(abs(value) for value in samples)
    for low_phase, low_value, high_phase, high_value in brackets:
        width = high_phase - low_phase
        figure = max(figure, abs(low_value - width), abs(high_value + width))
    return figure


class Bench:
    """Runs the div30 deck in a run folder with a given set of realignments."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.vdd = vdd
        body = (spice.ROOT / "benches" / "div30.sp").read_text().split("\n", 1)
        self.deck = "\n".join([body[0], f".include {header}", f".include {netlist}", f".param vdd={vdd}",
                               body[1]])
        self.runs = 0
        self.sweeps = 0
        self.cpu = 0.0
        self.lock = threading.Lock()

    def simulate(self, name, sources, stop, vectors, extra=(), folder=None, favoured=False):
        """Run the deck with sources and control; favoured runs get a larger share of the cores."""
        # The deck includes its schedule and control by name, so a run beside another needs a folder of its own.
        folder = self.folder if folder is None else Path(folder)
        (folder / "realign_schedule.spice").write_text(sources)
        control = [*extra, f".save {vectors}", f".tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}", ".control",
                   "set num_threads=1", "run",
                   "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {vectors}", "quit 0", ".endc"]
        (folder / "realign_control.spice").write_text("\n".join(control) + "\n")
        deck = folder / f"{name}.sp"
        deck.write_text(self.deck)
        _, seconds = spice.run(deck, folder, outputs=[f"{name}.txt"], started=self.favour if favoured else None)
        with self.lock:
            self.runs += 1
            self.cpu += seconds
        return waves.read_wrdata(folder / f"{name}.txt")

    def favour(self, process):
        if not spice.raise_priority(pid=process.pid):
            print("realign: a sweep run keeps its normal priority, which the system would not raise", file=sys.stderr)

    def run(self, offsets, tail=0.0):
        sources, realigns, stop = schedule(offsets, tail)
        self.sweeps += 1
        # At tt, ss and ff both gmin steppings fail on the sweep decks before source stepping finds the
        # operating point, so the sweep runs go straight to source stepping, which saves about 20 s a run.
        # The sweep's runs come one after another, and both this bench and the model bench wait for
        # them (they share the runs through omelock.runcache), so they run at raised priority, as the
        # loop bench's transistor run does.
        data = self.simulate(f"realign_{self.sweeps}", sources, stop, "v(fdiv) v(ck_i) v(fref) i(vmdiv) i(vmret)",
                             extra=[".options gminsteps=0"], favoured=True)
        return data, realigns

    def run_illegal(self):
        """Free run from ILLEGAL_STATE, FREF and arm low throughout, in the subfolder illegal."""
        folder = self.folder / "illegal"
        folder.mkdir(exist_ok=True)
        spice.write_spiceinit(folder)
        sources = f"vfref frefsrc 0 0\nvarm armsrc 0 0\n"
        levels = " ".join(f"v(xdiv30.{node})={{{level}*vdd}}" for node, level in ILLEGAL_LEVELS.items())
        return self.simulate("illegal", sources, RECOVERY_RUN, f"v(fdiv) {CLOCK} {COUNTER_CLOCK} {FLUSH}",
                             extra=[f".ic {levels}"], folder=folder)


def narrow(brackets, middles, values):
    """Each jump's bracket halved to the side of its middle that still holds the jump."""
    narrowed = []
    for (low, low_value, high, high_value), middle, value in zip(brackets, middles, values):
        if value > low_value - (middle - low) + TV / 8:
            narrowed.append((low, low_value, middle, value))
        else:
            narrowed.append((middle, value, high, high_value))
    return narrowed


def extremes(samples, brackets):
    """Least and greatest residual: every sample, and each jump's ends extended along the unit slope."""
    if not samples:
        raise waves.WaveError("no residuals")
    least = min(samples + [low_value - (high - low) for low, low_value, high, _ in brackets])
    greatest = max(samples + [high_value + (high - low) for low, _, high, high_value in brackets])
    return least, greatest


def bisect_jumps(offsets, values, measure, bisections):
    """Every residual read and the brackets left after halving each jump bisections times.

    measure takes a list of phase offsets and returns the residual at each.
    """
    samples = list(values)
    brackets = jumps(offsets, values)
    if not brackets:
        raise waves.WaveError("no jump found in the residual over the sweep period")
    for _ in range(bisections):
        middles = [(low + high) / 2 for low, _, high, _ in brackets]
        values = measure([middle % SWEEP_PERIOD for middle in middles])
        samples += values
        brackets = narrow(brackets, middles, values)
    return samples, brackets


def sweep(bench):
    """Residual over a continuous phase: START_PHASES even phases, then bisection at each jump."""
    offsets = [index * SWEEP_PERIOD / START_PHASES for index in range(START_PHASES)]
    data, realigns = bench.run(offsets, tail=COUNT_PERIODS * CYCLES * TV + 1e-9)
    values = residuals(data, bench.vdd / 2, realigns)
    counts, duty = periods(data, bench.vdd / 2, realigns[-1] + 4e-9)
    inside = data["time"] > realigns[-1] + 4e-9
    current = {name: float(np.mean(data[name][inside])) for name in ("i(vmdiv)", "i(vmret)")}

    def measure(middles):
        data, realigns = bench.run(middles)
        return residuals(data, bench.vdd / 2, realigns)

    samples, brackets = bisect_jumps(offsets, values, measure, BISECTIONS)
    least, greatest = extremes(samples, brackets)
    return {
        "first_edge_ps": worst(samples, brackets) * 1e12,
        "first_edge_min_ps": least * 1e12,
        "first_edge_max_ps": greatest * 1e12,
        "jump_bracket_ps": max(high - low for low, _, high, _ in brackets) * 1e12,
        "count_ok": int(all(count == CYCLES for count in counts)),
        "duty_pct": max(duty, key=lambda value: abs(value - 0.5)) * 100,
        "current_ua": abs(current["i(vmdiv)"]) * 1e6,
        "retime_current_ua": abs(current["i(vmret)"]) * 1e6,
        "runs": bench.runs,
        "cpu_s": bench.cpu,
    }


def main():
    needed = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print("realign: not run by signoff: " + ", ".join(missing) + " unset", file=sys.stderr)
        return 1
    spice.write_spiceinit(os.environ["SIGNOFF_DIR"])
    bench = Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  float(os.environ["SIGNOFF_VDD"]))
    started = time.time()
    try:
        # The illegal-state run goes beside the sweep, and its figure is printed even where the sweep fails.
        with ThreadPoolExecutor(max_workers=1) as pool:
            illegal = pool.submit(bench.run_illegal)
            try:
                figures = sweep(bench)
                failure = None
            except (waves.WaveError, spice.SpiceError, ValueError) as error:
                failure = error
            print(f"illegal_recovery_cycles = {recovery(illegal.result(), bench.vdd / 2)}", flush=True)
        if failure is not None:
            raise failure
    except (waves.WaveError, spice.SpiceError, ValueError) as error:
        print(f"realign: {error}", file=sys.stderr)
        return 1
    figures["runs"] = bench.runs
    figures["runs_reused"] = runcache.reused()
    figures["cpu_s"] = bench.cpu
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
