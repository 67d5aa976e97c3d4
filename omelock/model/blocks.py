import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from omelock import spice, waves

F_REF = 125e6
DIVIDE = 60
PVT_BITS = 5
ACQ_BITS = 5
TRK_UNITS = 16
PVT_MID = 16
ACQ_MID = 16
TRK_MID = 8
CYCLE = 1 / (F_REF * DIVIDE)
STEP = CYCLE / 50                # trap, 50 steps a DCO cycle for frequency
NOISE_STEP = CYCLE / 200         # and 200 for the kick run

# CODE RUNS
# A 60 ps kick of 7 mA starts the tank near its final swing. Frequency is the mean over a fixed
# window, the same for every code, so the slow drift of the first nanoseconds cancels in the fit.
KICK = "ikick outp outn pulse(0 7m 0 10p 10p 50p 1)"
WINDOW = (1.2e-9, 2.5e-9)
MIN_EDGES = 8

# FIT CODES
# Each bank bit flipped alone from mid-code, both ends, and the tracking bank at 0, 8 and 16.
FIT_CODES = ([(PVT_MID, ACQ_MID, TRK_MID)]
             + [(PVT_MID ^ (1 << bit), ACQ_MID, TRK_MID) for bit in range(PVT_BITS)]
             + [(PVT_MID, ACQ_MID ^ (1 << bit), TRK_MID) for bit in range(ACQ_BITS)]
             + [(PVT_MID - 1, ACQ_MID, TRK_MID), (PVT_MID, ACQ_MID - 1, TRK_MID)]
             + [(0, 0, 0), ((1 << PVT_BITS) - 1, (1 << ACQ_BITS) - 1, TRK_UNITS)]
             + [(PVT_MID, ACQ_MID, 0), (PVT_MID, ACQ_MID, TRK_UNITS)])

# SETTLING RUN
SETTLE_FROM = (PVT_MID - 1, ACQ_MID, TRK_MID)     # every PVT bit moves at the step
SETTLE_TO = (PVT_MID, ACQ_MID, TRK_MID)
TRK_SETTLE_FROM = (PVT_MID, ACQ_MID, 0)           # half the tracking bank moves at the step
TRK_SETTLE_TO = (PVT_MID, ACQ_MID, TRK_MID)
SETTLE_AT = 1.5e-9
SETTLE_STOP = 6.5e-9
EDGE = 30e-12

# KICK RUN
KICK_START = 1.2e-9
KICKS = 16
KICK_SPACING = 1 + 7 / KICKS     # cycles; 7 and 16 are coprime, so the kicks visit every sixteenth of a cycle
KICK_CHARGE = 10e-15
KICK_WIDTH = 3e-12


class BlockError(RuntimeError):
    """A block simulation that failed or gave nothing to measure."""


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    temp: float = None

    @classmethod
    def from_environment(cls):
        keys = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [key for key in keys if not os.environ.get(key)]
        if missing:
            raise BlockError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]))

    def preamble(self, title):
        return "\n".join([title, f".include {self.header}", f".include {self.netlist}",
                          f".param vdd={self.vdd}", ""])


def ports(netlist, cell):
    """Port names of a subcircuit in a netlist file."""
    text = Path(netlist).read_text().splitlines()
    for index, line in enumerate(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            names = fields[2:]
            for following in text[index + 1:]:
                if not following.startswith("+"):
                    break
                names += following[1:].split()
            return [name for name in names if "=" not in name]
    raise BlockError(f"{netlist}: no subcircuit {cell}")


def instance(netlist, cell, name, nets):
    """An instance line of cell with its ports connected by name; every port must be given."""
    names = ports(netlist, cell)
    missing = [port for port in names if port not in nets]
    unknown = [port for port in nets if port not in names]
    if missing or unknown:
        raise BlockError(f"{cell}: ports {missing} not connected, {unknown} not on the cell")
    return f"{name} " + " ".join(nets[port] for port in names) + f" {cell}"


def code_bits(code, width):
    return [(code >> index) & 1 for index in range(width)]


# DCO WITH DIV2, BIAS AND THE BANK DRIVERS
def oscillator_lines(corner, pvt, acq, trk, drive=None):
    """DCO, coil, div2 and bias as in the top level, the banks driven through the kit's cells.

    drive maps a driver input (pvt0, acq3, trk5, ...) to a source text that replaces its DC level.
    """
    drive = drive or {}
    levels = {f"pvt{k}": bit for k, bit in enumerate(code_bits(pvt, PVT_BITS))}
    levels.update({f"acq{k}": bit for k, bit in enumerate(code_bits(acq, ACQ_BITS))})
    levels.update({f"trk{k}": int(k < trk) for k in range(TRK_UNITS)})
    lines = ["vdd vdd 0 {vdd}", "vpd pd 0 0"]
    for source, level in levels.items():
        lines.append(f"v{source} {source} 0 " + drive.get(source, "{vdd}" if level else "0"))
    for k in range(PVT_BITS):
        lines.append(f"xdpvt{k} pvt_n{k} pvt{k} vdd 0 sg13g2_inv_1")
    for k in range(ACQ_BITS):
        lines.append(f"xdacq{k} acq_n{k} acq{k} vdd 0 sg13g2_inv_1")
    for k in range(TRK_UNITS):
        lines.append(f"xdtrk{k} trk_d{k} trk{k} vdd 0 sg13g2_buf_1")
    banks = ([f"pvt_n{k}" for k in range(PVT_BITS)] + [f"acq_n{k}" for k in range(ACQ_BITS)]
             + [f"trk_d{k}" for k in range(TRK_UNITS)])
    dco_nets = {"outp": "outp", "outn": "outn", "itail": "itail", "vdd": "vdd", "vss": "0"}
    dco_nets.update({name: net for name, net in zip(
        [f"pvt{k}" for k in range(PVT_BITS)] + [f"acq{k}" for k in range(ACQ_BITS)]
        + [f"trk{k}" for k in range(TRK_UNITS)], banks)})
    lines += [
        "xbias itail ibias_div2 ibias_i ibias_q spare4 spare5 pd vdd 0 bias",
        "xcoil outp outn vdd coil",
        instance(corner.netlist, "dco", "xdco", dco_nets),
        "xdiv2 outp outn ip in qp qn ibias_div2 vdd 0 div2",
        "cip ip 0 5f",
        "cin in 0 5f",
        "cqp qp 0 5f",
        "cqn qn 0 5f",
    ]
    return lines


def saved_nodes(vectors):
    nodes = []
    for vector in vectors:
        inside = vector[vector.index("(") + 1:vector.rindex(")")]
        nodes += [f"v({node.strip()})" for node in inside.split(",") if f"v({node.strip()})" not in nodes]
    return nodes


def transient(name, stop, step, vectors):
    return [".control", "set num_threads=1", "save " + " ".join(saved_nodes(vectors)),
            f"tran {step / 4:.4e} {stop:.4e} 0 {step:.4e}", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]


def code_deck(corner, pvt, acq, trk, name, stop=WINDOW[1]):
    lines = [corner.preamble(f"dco at pvt {pvt} acq {acq} trk {trk}")]
    lines += oscillator_lines(corner, pvt, acq, trk)
    lines.append(KICK)
    lines += transient(name, stop, STEP, ["v(outp)", "v(outn)"])
    return "\n".join(lines) + "\n"


def window_frequency(time, value, window=WINDOW):
    """Mean frequency of the rising zero crossings inside the window."""
    edges = waves.crossings(time, value, 0.0, "rise")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if edges.size < MIN_EDGES:
        raise BlockError(f"{edges.size} rising edges in the window, need {MIN_EDGES}: the DCO did not oscillate")
    return waves.frequency(edges)


def run_deck(corner, name, text):
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    _, seconds = spice.run(deck, corner.folder, outputs=[f"{name}.txt"])
    return waves.read_wrdata(corner.folder / f"{name}.txt"), seconds


def code_name(pvt, acq, trk):
    return f"code_{pvt}_{acq}_{trk}"


def dco_frequency(corner, pvt, acq, trk, stop=WINDOW[1]):
    """Frequency of the DCO at one code over the window, and the CPU seconds of its run."""
    name = code_name(pvt, acq, trk)
    data, seconds = run_deck(corner, name, code_deck(corner, pvt, acq, trk, name, stop=stop))
    return window_frequency(data["time"], data["v(outp)"] - data["v(outn)"]), seconds


def code_rising(corner, pvt, acq, trk):
    """Rising zero crossings of a code run already made in the corner's folder."""
    return waves.crossings(*code_wave(corner, pvt, acq, trk)[:2], 0.0, "rise")


def code_wave(corner, pvt, acq, trk):
    """Time, differential, outp and outn of a code run already made in the corner's folder."""
    data = waves.read_wrdata(corner.folder / f"{code_name(pvt, acq, trk)}.txt")
    return data["time"], data["v(outp)"] - data["v(outn)"], data["v(outp)"], data["v(outn)"]


# BANK SETTLING
def step_drive(before, after):
    """Driver inputs that change between two codes, each as a PWL with a real edge at SETTLE_AT."""
    old = {f"pvt{k}": bit for k, bit in enumerate(code_bits(before[0], PVT_BITS))}
    old.update({f"acq{k}": bit for k, bit in enumerate(code_bits(before[1], ACQ_BITS))})
    old.update({f"trk{k}": int(k < before[2]) for k in range(TRK_UNITS)})
    new = {f"pvt{k}": bit for k, bit in enumerate(code_bits(after[0], PVT_BITS))}
    new.update({f"acq{k}": bit for k, bit in enumerate(code_bits(after[1], ACQ_BITS))})
    new.update({f"trk{k}": int(k < after[2]) for k in range(TRK_UNITS)})
    drive = {}
    for name in old:
        if old[name] != new[name]:
            start, end = ("{vdd}", "0") if old[name] else ("0", "{vdd}")
            drive[name] = f"pwl(0 {start} {SETTLE_AT:.4e} {start} {SETTLE_AT + EDGE:.4e} {end})"
    return drive


def settling_deck(corner, name, before, after):
    """The DCO at one code, stepped to another at SETTLE_AT through the kit's drivers."""
    lines = [corner.preamble(f"dco settling from {before} to {after}")]
    lines += oscillator_lines(corner, *before, drive=step_drive(before, after))
    lines.append(KICK)
    lines += transient(name, SETTLE_STOP, STEP, ["v(outp,outn)"])
    return "\n".join(lines) + "\n"


def cycle_frequencies(time, value):
    """Time and frequency of every DCO cycle, from successive rising zero crossings."""
    edges = waves.crossings(time, value, 0.0, "rise")
    if edges.size < 3:
        raise BlockError("fewer than three DCO edges")
    return (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)


def settling_trace(corner, name, before, after):
    """Cycle times and frequencies after the step, the CPU seconds of the run."""
    data, seconds = run_deck(corner, name, settling_deck(corner, name, before, after))
    time, frequency = cycle_frequencies(data["time"], data["v(outp,outn)"])
    return time - SETTLE_AT, frequency, seconds


def reference_trace(corner, pvt, acq, trk):
    """Cycle times (from SETTLE_AT) and frequencies of a long code run with no step."""
    time, value = code_wave(corner, pvt, acq, trk)[:2]
    if time[-1] < SETTLE_STOP * 0.99:
        raise BlockError("the reference code run is shorter than the settling runs")
    cycle_time, frequency = cycle_frequencies(time, value)
    return cycle_time - SETTLE_AT, frequency


# IMPULSE SENSITIVITY
def kick_times(rising):
    """Kick instants from the rising zero crossings of the same oscillator without kicks.

    The first follows the first crossing after KICK_START and the rest come every KICK_SPACING
    measured cycles, half a step off the crossings.
    """
    rising = np.asarray(rising, dtype=float)
    after = rising[rising >= KICK_START]
    if after.size < 2:
        raise BlockError("no rising crossing after the kicks' start")
    period = waves.period(after)
    return after[0] + period * (KICK_SPACING * np.arange(KICKS) + 0.5 / KICKS)


def kick_deck(corner, name, times, pvt=PVT_MID, acq=ACQ_MID, trk=TRK_MID):
    amplitude = KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        ramp = KICK_WIDTH / 4
        points += [f"{time - KICK_WIDTH / 2 - ramp:.6e} 0", f"{time - KICK_WIDTH / 2 + ramp:.6e} {amplitude:.6e}",
                   f"{time + KICK_WIDTH / 2 - ramp:.6e} {amplitude:.6e}", f"{time + KICK_WIDTH / 2 + ramp:.6e} 0"]
    lines = [corner.preamble("dco phase response to small charge kicks")]
    lines += oscillator_lines(corner, pvt, acq, trk)
    lines.append(KICK)
    lines.append("iisf outp outn pwl(" + " ".join(points) + ")")
    lines += buffer_lines(corner)
    stop = times[-1] + 4 * CYCLE
    lines += transient(name, stop, NOISE_STEP, ["v(outp)", "v(outn)", "v(ip)", "v(in)", f"v({C2C_STAGE[0]})",
                                                f"v({C2C_STAGE[1]})"])
    return "\n".join(lines) + "\n"


def kick_run(corner, rising):
    times = kick_times(rising)
    data, seconds = run_deck(corner, "kicks", kick_deck(corner, "kicks", times))
    return data, times, seconds


# NOISE AT THE CYCLE'S BIAS POINTS
NOISE_SWEEP = "dec 10 1e3 2e10"


def bias_noise_deck(corner, name, outp, outn, pvt=PVT_MID, acq=ACQ_MID, trk=TRK_MID):
    """Noise current into the tank nodes held at one point of the cycle, the coil left out.

    Two CCVS of one ohm read the currents in the holding sources, so v(sensen, sensep) is the
    difference of the currents into outn and outp.
    """
    lines = [corner.preamble("dco noise at one bias point of the cycle")]
    lines += [line for line in oscillator_lines(corner, pvt, acq, trk) if not line.startswith("xcoil")]
    lines += [f"vholdp outp 0 dc {outp:.6f} ac 1", f"vholdn outn 0 {outn:.6f}",
              "hsensep sensep 0 vholdp 1", "hsensen sensen 0 vholdn 1",
              ".control", "set num_threads=1", f"noise v(sensen,sensep) vholdp {NOISE_SWEEP}",
              "setplot noise1", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def coil_noise_deck(corner, name):
    lines = [corner.preamble("coil noise with both ends held"), "vdd vdd 0 {vdd}",
             "xcoil outp outn vdd coil", "vholdp outp 0 dc {vdd} ac 1", "vholdn outn 0 {vdd}",
             "hsensep sensep 0 vholdp 1", "hsensen sensen 0 vholdn 1",
             ".control", "set num_threads=1", f"noise v(sensen,sensep) vholdp {NOISE_SWEEP}",
             "setplot noise1", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_spectrum(corner, name, text):
    """Frequency and one-sided PSD (A^2/Hz) of the differential current i_d = (i_n - i_p) / 2."""
    data, seconds = run_deck(corner, name, text)
    if "onoise_spectrum" not in data:
        raise BlockError(f"{name}: no noise spectrum written")
    frequency = data[list(data)[0]]
    return frequency, data["onoise_spectrum"] ** 2 / 4, seconds


# DIVIDER AND BUFFER NOISE AT THEIR SWITCHING POINTS
# The c2c is judged at the outputs of its input pair. Its inverters, biased at their trip points,
# have a small-signal gain at the operating point that no edge ever sees.
C2C_STAGE = ("xc2c.an", "xc2c.ap")
def buffer_lines(corner):
    """One c2c on the I outputs of div2, loaded as the div30 clock is in the top level."""
    return ["xc2c ip in ck ckb ibias_i vdd 0 c2c", "cwck ck 0 10f", "cwckb ckb 0 10f"]


def switching_noise_deck(corner, name):
    """div2 and a c2c with the tank held at its crossing, both outputs' noise in one run."""
    lines = [corner.preamble("div2 and c2c noise at the clock crossing")]
    lines += [line for line in oscillator_lines(corner, PVT_MID, ACQ_MID, TRK_MID)
              if not line.startswith(("xcoil", "cip ", "cin "))]
    lines += buffer_lines(corner)
    lines += ["vholdp outp 0 dc {vdd} ac 1", "vholdn outn 0 {vdd}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"noise v(ip,in) vholdp {NOISE_SWEEP}", "setplot noise1", f"wrdata {name}_div2.txt onoise_spectrum",
              f"noise v({C2C_STAGE[0]},{C2C_STAGE[1]}) vholdp {NOISE_SWEEP}", "setplot noise3",
              f"wrdata {name}_c2c.txt onoise_spectrum",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switching_noise(corner):
    """Frequency and output noise density (V^2/Hz) of div2 and of the c2c, and the CPU seconds."""
    name = "switching"
    deck = corner.folder / f"{name}.sp"
    deck.write_text(switching_noise_deck(corner, name))
    _, seconds = spice.run(deck, corner.folder, outputs=[f"{name}_div2.txt", f"{name}_c2c.txt"])
    found = {}
    for block in ("div2", "c2c"):
        data = waves.read_wrdata(corner.folder / f"{name}_{block}.txt")
        if "onoise_spectrum" not in data:
            raise BlockError(f"{name}: no noise spectrum for {block}")
        found[block] = (data[list(data)[0]], data["onoise_spectrum"] ** 2)
    return found, seconds


def edge_slew(time, value, level):
    """Mean slope of the rising crossings of value through level."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    slopes = []
    for edge in waves.crossings(time, value, level, "rise"):
        index = np.searchsorted(time, edge)
        if 1 <= index < time.size:
            slopes.append((value[index] - value[index - 1]) / (time[index] - time[index - 1]))
    if not slopes:
        raise BlockError("no rising edge to take a slew from")
    return float(np.mean(slopes))


# BIAS START-UP
# The bias bench's loads: a diode like the DCO's on iout0 and iout1, five like the c2c's on iout2 and iout3.
BIAS_LOADS = [
    "v0 o0 d0 0",
    "xd0 d0 d0 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u",
    "v1 o1 d1 0",
    "xd1 d1 d1 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u",
    "v2 o2 d2 0",
    "xd2 d2 d2 0 0 sg13_lv_nmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=5",
    "v3 o3 d3 0",
    "xd3 d3 d3 0 0 sg13_lv_nmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=5",
]
BIAS_RELEASE = 20e-9
BIAS_STOP = 420e-9
BIAS_FINAL = 40e-9          # iout0 is averaged over the run's last 40 ns
BIAS_FRACTION = 0.9
BIAS_SETTLED = 0.01         # largest change of iout0 between the last two 40 ns windows, relative


def bias_startup_deck(corner, name):
    lines = [corner.preamble("bias start-up from power-down"), "vdd vdd 0 {vdd}", "vlogic logic 0 {vdd}",
             f"vpd pdin 0 pwl(0 {{vdd}} {BIAS_RELEASE:.4e} {{vdd}} {BIAS_RELEASE + 30e-12:.4e} 0)",
             "xinv1 pdb pdin logic 0 sg13g2_inv_1", "xinv2 pd pdb logic 0 sg13g2_inv_1",
             "xdut o0 o1 o2 o3 o4 o5 pd vdd 0 bias", *BIAS_LOADS,
             ".options method=trap", ".control", "set num_threads=1", "save v(pd) i(v0)",
             f"tran 0.1n {BIAS_STOP:.4e} 0 0.5n", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.txt v(pd) i(v0)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_startup_time(time, pd, current, vdd):
    """From pd falling through vdd/2 to the last rise of iout0 through 0.9 of its final value."""
    release = waves.crossings(time, pd, vdd / 2, "fall")
    if release.size == 0:
        raise BlockError("pd never falls in the bias start-up run")
    final = float(np.mean(current[time >= time[-1] - BIAS_FINAL]))
    if not final > 0:
        raise BlockError("iout0 does not flow at the end of the bias start-up run")
    before = float(np.mean(current[(time >= time[-1] - 2 * BIAS_FINAL) & (time < time[-1] - BIAS_FINAL)]))
    if abs(final - before) > BIAS_SETTLED * final:
        raise BlockError("iout0 is still moving at the end of the bias start-up run")
    settled = waves.crossings(time, current, BIAS_FRACTION * final, "rise")
    settled = settled[settled > release[0]]
    if settled.size == 0:
        raise BlockError("iout0 never reaches 0.9 of its final value after pd falls")
    if settled[-1] >= time[-1] - BIAS_FINAL:
        raise BlockError("iout0 is still rising at the end of the bias start-up run")
    return float(settled[-1] - release[0])


def bias_startup_run(corner):
    """Time from pd low to the bias block's iout0 at 0.9 of its final value, and CPU seconds."""
    name = "bias_startup"
    data, seconds = run_deck(corner, name, bias_startup_deck(corner, name))
    return bias_startup_time(data["time"], data["v(pd)"], data["i(v0)"], corner.vdd), seconds


# START-UP
STARTUP_KICK = "ikick outp outn pulse(0 20u 0 10p 10p 50p 1)"
STARTUP_STOP = 4e-9


def startup_run(corner):
    """The DCO at mid-code started from a small kick; time, differential and CPU seconds."""
    name = "startup"
    text = code_deck(corner, PVT_MID, ACQ_MID, TRK_MID, name).replace(KICK, STARTUP_KICK)
    text = text.replace(f"{WINDOW[1]:.4e} 0 {STEP:.4e}", f"{STARTUP_STOP:.4e} 0 {STEP:.4e}")
    data, seconds = run_deck(corner, name, text)
    return data["time"], data["v(outp)"] - data["v(outn)"], seconds
