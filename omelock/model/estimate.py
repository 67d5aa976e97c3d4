import math
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from omelock import dco as dco_bench
from omelock import loopfilter as logic
from omelock import plant, realign, runcache, sequence, spice, tdc, waves
from omelock.model import blocks, drift, fit, lock, margin, noise, response, spur

PARAMETER_FILE = "model_params.json"
NOISE_PHASES = 8
START_PHASES = 4
KICK_GUARD = 5e-12


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


# BLOCK RUNS
def tdc_transfer(corner):
    """The TDC transfer sweep on transistors, as the TDC bench measures it."""
    return tdc.transfer(corner.header, corner.netlist, corner.vdd, corner.folder / "tdc")


def realignment(corner):
    """The div30 bench's residual sweep at this corner, or the reason it gave no residual.

    Its decks are the div30 bench's own at the same corner. Where the store of runs is named
    (omelock.runcache, as in CI), whichever bench asks first makes them, and the other, and the
    faults check's rerun of this bench, take them from the store; elsewhere this bench makes them.
    """
    folder = corner.folder / "realign"
    folder.mkdir(exist_ok=True)
    spice.write_spiceinit(folder)
    bench = realign.Bench(folder, corner.header, corner.netlist, corner.vdd)
    try:
        return realign.sweep(bench), None
    except waves.WaveError as error:
        return None, str(error)


def bias_points(corner, count=NOISE_PHASES):
    """outp and outn at count evenly spaced phases of the last full cycle of the mid-code run."""
    time, value, outp, outn = blocks.code_wave(corner, blocks.PVT_MID, blocks.ACQ_MID, blocks.TRK_MID)
    rising = waves.crossings(time, value, 0.0, "rise")
    if rising.size < 3:
        raise blocks.BlockError("the mid-code run has too few cycles for the bias points")
    start, stop = rising[-2], rising[-1]
    moments = start + (stop - start) * np.arange(count) / count
    return np.interp(moments, time, outp), np.interp(moments, time, outn)


def block_runs(corner):
    """Every block simulation the model needs, four at a time."""
    started = cpu_seconds()
    runs = {}
    mid = (blocks.PVT_MID, blocks.ACQ_MID, blocks.TRK_MID)
    # Four at a time, because the faults check repeats this bench after the spec check on a machine
    # that is otherwise nearly idle. The realignment sweep, three runs in a row, takes a fifth worker.
    with ThreadPoolExecutor(max_workers=5) as pool:
        realigned = pool.submit(realignment, corner)
        transfer = pool.submit(tdc_transfer, corner)
        first = pool.submit(blocks.dco_frequency, corner, *mid, stop=blocks.SETTLE_STOP)
        codes = {code: pool.submit(blocks.dco_frequency, corner, *code) for code in blocks.FIT_CODES if code != mid}
        settling = pool.submit(blocks.settling_trace, corner, "settling", blocks.SETTLE_FROM, blocks.SETTLE_TO)
        trk_settling = pool.submit(blocks.settling_trace, corner, "trk_settling", blocks.TRK_SETTLE_FROM,
                                   blocks.TRK_SETTLE_TO)
        startup = pool.submit(blocks.startup_run, corner)
        bias_startup = pool.submit(blocks.bias_startup_run, corner)
        switching = pool.submit(blocks.switching_noise, corner)
        coil = pool.submit(blocks.noise_spectrum, corner, "coil", blocks.coil_noise_deck(corner, "coil"))

        first.result()
        kicks = pool.submit(blocks.kick_run, corner, blocks.code_rising(corner, *mid))
        outp, outn = bias_points(corner)
        points = [pool.submit(blocks.noise_spectrum, corner, f"bias{index}",
                              blocks.bias_noise_deck(corner, f"bias{index}", p, n))
                  for index, (p, n) in enumerate(zip(outp, outn))]

        runs["table"] = [(*mid, first.result()[0])] + [(*code, future.result()[0]) for code, future in codes.items()]
        runs["reference"] = blocks.reference_trace(corner, *mid)
        runs["settling"] = settling.result()[:2]
        runs["trk_settling"] = trk_settling.result()[:2]
        runs["startup"] = startup.result()[:2]
        runs["bias_startup_s"] = bias_startup.result()[0]
        runs["switching"] = switching.result()[0]
        runs["coil"] = coil.result()[:2]
        runs["kicks"] = kicks.result()[:2]
        runs["bias"] = [future.result()[:2] for future in points]
        runs["tdc"] = transfer.result()
        runs["realign"] = realigned.result()
    runs["cpu_runs_s"] = cpu_seconds() - started
    return runs


# PARAMETERS
def realign_window(residual):
    """Centre and span of the realignment residual from the div30 sweep's extremes, in seconds.

    The extremes bound one sawtooth of the residual over FREF's phase to the clock.
    """
    try:
        low, high = float(residual["first_edge_min_ps"]) * 1e-12, float(residual["first_edge_max_ps"]) * 1e-12
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"no residual extremes in the div30 figures: {error}") from None
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise ValueError(f"residual extremes {low!r} and {high!r} span no window")
    return (low + high) / 2, high - low


def tank_frequency(tank, inductance, pvt, acq, trk):
    capacitance = tank["c_max_f"] - sum(((pvt >> k) & 1) * value for k, value in enumerate(tank["c_pvt_f"]))
    capacitance -= sum(((acq >> k) & 1) * value for k, value in enumerate(tank["c_acq_f"]))
    capacitance -= tank["c_trk_f"][trk]
    return plant.resonance(capacitance, tank["c_slope_f_per_hz"], inductance)


def dco_sensitivity(runs):
    """Kick phases and h = delta phi / delta q from the kick run."""
    data, kicks = runs["kicks"]
    value = data["v(outp)"] - data["v(outn)"]
    edges = waves.crossings(data["time"], value, 0.0, "both")
    rising = waves.crossings(data["time"], value, 0.0, "rise")
    start = kicks[0] - 3 * blocks.CYCLE
    return noise.phase_sensitivity(edges[edges > start], rising[rising > start], kicks, blocks.KICK_CHARGE,
                                   KICK_GUARD)


def dco_noise(runs, f_carrier):
    """Sensitivity, white and flicker densities at the bias points, and S_phi at the offsets."""
    phases, sensitivity = dco_sensitivity(runs)
    bias_phases = 2 * math.pi * np.arange(NOISE_PHASES) / NOISE_PHASES
    h = noise.periodic_interp(bias_phases, phases, sensitivity)
    coil_frequency, coil_density = runs["coil"]
    coil_white = float(np.interp(f_carrier, coil_frequency, coil_density))
    white, spectra = [], []
    for frequency, density in runs["bias"]:
        carrier = float(np.interp(math.log(f_carrier), np.log(frequency), density))
        white.append(carrier + coil_white)
        spectra.append((frequency, density, carrier))

    def flicker(offset):
        return [max(float(np.interp(math.log(offset), np.log(frequency), density)) - carrier, 0.0)
                for frequency, density, carrier in spectra]

    offsets = noise.offsets_grid()
    s_phi = noise.dco_phase_noise(offsets, h, white, flicker)
    white_only = noise.dco_phase_noise([1e6], h, white, lambda offset: [0.0] * NOISE_PHASES)[0]
    return offsets, s_phi, white_only, {"isf_h_rms": float(np.sqrt(np.mean(sensitivity ** 2))),
                                        "coil_white_a2hz": coil_white,
                                        "bias_white_a2hz_mean": float(np.mean(white))}


def edge_jitter(frequency, density, slew):
    """rms edge jitter: the output noise integrated over the sweep, over the slew at the crossing."""
    return math.sqrt(np.trapezoid(density, frequency)) / abs(slew)


def buffer_jitter(runs, vdd):
    data, _ = runs["kicks"]
    div2_slew = blocks.edge_slew(data["time"], data["v(ip)"] - data["v(in)"], 0.0)
    stage = [f"v({node})" for node in blocks.C2C_STAGE]
    c2c_slew = blocks.edge_slew(data["time"], data[stage[0]] - data[stage[1]], 0.0)
    c2c = edge_jitter(*runs["switching"]["c2c"], c2c_slew)
    # div30 is taken as its clock's c2c plus one stage like it, because a standalone run of the
    # TSPC ring gives no FDIV edge to take a slew from (its preset does not take there).
    return {
        "div2": edge_jitter(*runs["switching"]["div2"], div2_slew),
        "c2c": c2c,
        "div30": math.sqrt(2) * c2c,
    }


def parameters(corner, runs):
    """plant.Parameters fitted to the block runs of this corner."""
    inductance = fit.coil_inductance()
    mid = (blocks.PVT_MID, blocks.ACQ_MID, blocks.TRK_MID)
    bias = fit.window_bias(*runs["reference"], dict(((row[:3], row[3]) for row in runs["table"]))[mid])
    tank = fit.fit_tank([(*row[:3], row[3] * bias) for row in runs["table"]], inductance)

    def step(before, after):
        return tank_frequency(tank, inductance, *after) - tank_frequency(tank, inductance, *before)

    tau, ratio = fit.bank_settling(*runs["settling"], *runs["reference"],
                                   step(blocks.SETTLE_FROM, blocks.SETTLE_TO))
    trk_tau, trk_ratio = fit.bank_settling(*runs["trk_settling"], *runs["reference"],
                                           step(blocks.TRK_SETTLE_FROM, blocks.TRK_SETTLE_TO))
    thresholds = fit.tdc_thresholds(runs["tdc"])
    startup = dco_bench.startup_time(*runs["startup"])

    f_carrier = blocks.F_REF * blocks.DIVIDE
    _, _, white_1mhz, dco_details = dco_noise(runs, f_carrier)
    walk = noise.walk_per_cycle(white_1mhz, 1e6, f_carrier, blocks.F_REF)
    buffers = buffer_jitter(runs, corner.vdd)
    offsets = noise.offsets_grid()
    reference = noise.integrated_jitter(offsets, noise.reference_noise(offsets), blocks.F_REF)

    residual, failure = runs["realign"]
    if residual is None:
        centre = grid = None
        realigned = f"no residual: the div30 run at this corner gave no realigned FDIV edge to measure ({failure})"
    else:
        centre, grid = realign_window(residual)
        realigned = (f"div30 runs at this corner: first realigned FDIV edge {(centre - grid / 2) * 1e12:.1f} to "
                     f"{(centre + grid / 2) * 1e12:.1f} ps from FREF, jumps bracketed to "
                     f"{residual['jump_bracket_ps']:.1f} ps")

    details = {
        "fit_residual_hz": tank["residual_hz"],
        "window_bias": bias,
        "settling_step": [list(blocks.SETTLE_FROM), list(blocks.SETTLE_TO)],
        "trk_settling_step": [list(blocks.TRK_SETTLE_FROM), list(blocks.TRK_SETTLE_TO)],
        "tdc_transfer": {key: value for key, value in runs["tdc"].items() if key != "thresholds_s"
                         and isinstance(value, (int, float))},
        "edge_jitter_s": buffers,
        "realign": realigned,
        "div30": "assumed: FDIV edge jitter is sqrt(2) times the c2c's; no div30 run",
        **dco_details,
    }
    return plant.Parameters(
        corner=corner.name,
        source=f"make model (python3 -m omelock.model), from transistor runs at corner {corner.name}",
        f_ref_hz=blocks.F_REF, divide=blocks.DIVIDE, inductance_h=inductance,
        c_max_f=tank["c_max_f"], c_pvt_f=tank["c_pvt_f"], c_acq_f=tank["c_acq_f"], c_trk_f=tank["c_trk_f"],
        c_slope_f_per_hz=tank["c_slope_f_per_hz"],
        bank_tau_s=tau, bank_ratio=ratio, trk_tau_s=trk_tau, trk_ratio=trk_ratio, startup_s=startup,
        bias_startup_s=runs["bias_startup_s"], tdc_thresholds_s=thresholds,
        realign_centre_s=centre, realign_grid_s=grid,
        dco_walk_s=walk, ref_jitter_s=reference, tdc_noise_s=buffers["div30"], details=details)


# FIGURES
def loop_coefficients():
    filter_logic = logic.LoopLogic()
    scale = 1 << logic.COEF_FRAC
    return filter_logic.alpha_narrow / scale, filter_logic.rho_narrow / scale


def jitter_spectra(params, runs):
    """Offsets and the output phase noise of each source, one-sided, through the linear loop."""
    alpha, rho = loop_coefficients()
    f_ref, f_dco = params.f_ref_hz, params.f_target_hz
    f_out = f_dco / 2
    offsets = noise.offsets_grid()
    closed = np.abs(response.discrete_response(offsets, alpha, rho, f_ref)) ** 2
    error = np.abs(1 - response.discrete_response(offsets, alpha, rho, f_ref)) ** 2
    pvt, acq = lock.lock_codes(params)
    unit = lock.tracking_unit_hz(params, pvt, acq)
    _, s_dco, _, _ = dco_noise(runs, f_dco)
    edges = params.details["edge_jitter_s"]
    flat = np.ones_like(offsets)
    spectra = {
        "dco": s_dco / 4 * error,
        "tdc": flat * 2 * noise.tdc_floor(params.tdc_step_s, 1 / f_out, f_ref) * closed,
        "trk": flat * noise.tracking_quantisation(unit, f_dco, f_ref, f_out) * error,
        "ref": noise.reference_noise(offsets) * (f_out / f_ref) ** 2 * closed,
        "div30": flat * noise.white_edge_noise(edges["div30"], f_ref, f_out) * closed,
        "div2": flat * noise.white_edge_noise(edges["div2"], f_out, f_out),
        "c2c": flat * noise.white_edge_noise(edges["c2c"], f_out, f_out),
    }
    return offsets, spectra


def jitter_by_source(params, runs):
    """Integrated jitter at the output from each source, in seconds, through the linear loop."""
    offsets, spectra = jitter_spectra(params, runs)
    f_out = params.f_target_hz / 2
    return {name: noise.integrated_jitter(offsets, density, f_out) for name, density in spectra.items()}


def slowest(run, params, phases=START_PHASES):
    """Settling time and result of the slowest run over evenly spaced FREF starting phases.

    A run that never settles counts as infinitely slow.
    """
    period = 1 / params.f_ref_hz
    worst = None
    for index in range(phases):
        result = run(params, start_phase_s=period * index / phases, seed=index + 1)
        time = math.inf if result.settled_s is None else result.settled_s
        if worst is None or time > worst[0]:
            worst = (time, result)
    return worst


def sequences(params):
    """Worst cold start and relock over several starting phases."""
    return {"cold_start": slowest(sequence.cold_start, params), "relock": slowest(sequence.relock, params)}


def settle_units(params, unit):
    """Deviation left one reference cycle after the settling run's PVT step, in tracking units."""
    dco = plant.Dco(params)
    step = dco.frequency_hz(*blocks.SETTLE_TO) - dco.frequency_hz(*blocks.SETTLE_FROM)
    return abs(params.bank_ratio * step * math.exp(-1 / params.f_ref_hz / params.bank_tau_s)) / unit


def drift_figures(params, operating):
    """Temperature and supply drift in lock from the corner's own operating point."""
    found = drift.run(params, drift.measured_profile(), operating)
    figures = {
        "drift_lock_held": int(found.held),
        "drift_error_max_ps": found.error_max_s * 1e12,
        "drift_span_mhz": found.span_hz / 1e6,
        "drift_acq_steps": found.acq_steps,
        "drift_pvt_shifts": found.pvt_shifts,
        "drift_acq_min": found.acq_range[0],
        "drift_acq_max": found.acq_range[1],
    }
    if not math.isfinite(found.error_max_s):
        del figures["drift_error_max_ps"]
    if not found.held:
        figures.update(drift_lost_temp_c=found.failed_at[0], drift_lost_vdd_v=found.failed_at[1])
    return figures, found


def figures(params, runs, operating, report=None):
    """Every figure of the bench. operating is the corner's (temp, vdd), where the drift case starts.
    report, when given, receives each section's figures as they are found, so that a later section
    that fails leaves the earlier ones printed."""
    started = cpu_seconds()
    result = {}
    report = report or (lambda section: None)
    details = params.details
    dco = plant.Dco(params)
    pvt, acq = lock.lock_codes(params)
    unit = lock.tracking_unit_hz(params, pvt, acq)

    # DCO AND TDC
    result.update(
        dco_l_nh=params.inductance_h * 1e9,
        dco_f_min_ghz=dco.frequency_hz(0, 0, 0) / 1e9,
        dco_f_max_ghz=dco.frequency_hz(31, 31, 16) / 1e9,
        dco_pvt_step_mhz=(dco.frequency_hz(17, 16, 8) - dco.frequency_hz(16, 16, 8)) / 1e6,
        dco_acq_step_mhz=(dco.frequency_hz(16, 17, 8) - dco.frequency_hz(16, 16, 8)) / 1e6,
        dco_trk_unit_mhz=unit / 1e6,
        dco_fit_residual_mhz=details["fit_residual_hz"] / 1e6,
        dco_window_bias_ppm=(details["window_bias"] - 1) * 1e6,
        dco_bank_tau_ns=params.bank_tau_s * 1e9,
        dco_bank_ratio=params.bank_ratio,
        dco_trk_tau_ns=params.trk_tau_s * 1e9,
        dco_trk_ratio=params.trk_ratio,
        dco_settle_units=settle_units(params, unit),
        dco_startup_ns=params.startup_s * 1e9,
        bias_startup_ns=params.bias_startup_s * 1e9,
        dco_walk_fs=params.dco_walk_s * 1e15,
        lock_pvt=pvt, lock_acq=acq,
        tdc_step_ps=params.tdc_step_s * 1e12,
        tdc_offset_ps=params.tdc_offset_s * 1e12,
    )

    # DESIGN VALUES AGAINST THE MEASURED GAIN
    checks = margin.checks(params)
    for check in checks:
        result[f"margin_{check.name}"] = check.value
    result["margins_met"] = int(all(check.ok for check in checks))

    # JITTER
    sources = jitter_by_source(params, runs)
    for name, value in sources.items():
        result[f"jitter_{name}_ps"] = value * 1e12
    result["jitter_ps"] = math.sqrt(sum(value ** 2 for value in sources.values())) * 1e12

    report(dict(result))
    printed = set(result)

    # COLD START AND RELOCK
    # Every band-search and acquisition step realigns div30, so without a measured residual there
    # is no cold start, relock or drift case to run, and their rows fail as not measured.
    found = None
    if params.realigned:
        found = sequences(params)
        for name, (time, run) in found.items():
            # A run that never settles prints its own length, a bound the row fails by.
            settled = math.isfinite(time)
            result[f"{name}_us"] = (time if settled else len(run.error_s) * run.period_s) * 1e6
            result[f"{name}_settled"] = int(settled)
            for step, cycles in run.steps().items():
                result[f"{name}_{step}_cycles"] = cycles
        result.update(realign_centre_ps=params.realign_centre_s * 1e12, realign_grid_ps=params.realign_grid_s * 1e12)
    else:
        runs.setdefault("unmeasured", []).append("no cold start, relock or drift case: " + details["realign"])

    # DRIFT IN LOCK
    if params.realigned:
        drifted, found_drift = drift_figures(params, operating)
        result.update(drifted)
        if not found_drift.held:
            runs.setdefault("unmeasured", []).append(
                f"drift in lock: {found_drift.reason} at {found_drift.failed_at[0]:.1f} C and "
                f"{found_drift.failed_at[1]:.3f} V")

    # LOOP
    # G is the one the sequencer's normalisation left at the end of the slowest cold start. Where no
    # cold start settled, G is computed as normalisation would land it, and the loop's reading is
    # printed under its own names, since the rows ask for the loop after gain normalisation.
    alpha, rho = loop_coefficients()
    gain = lock.normalised_gain(params, pvt, acq)
    normalised = found is not None and math.isfinite(found["cold_start"][0])
    if normalised:
        gain = found["cold_start"][1].gain[-1]
    runs["gain_normalised"] = normalised
    loop_gain = gain * lock.drift_per_unit(params, unit)
    linear_bandwidth, linear_peaking = response.linear_figures(alpha, rho, params.f_ref_hz, loop_gain)
    result.update(
        gain=gain,
        gain_from_normalisation=int(normalised),
        loop_gain=loop_gain,
        bandwidth_linear_mhz=linear_bandwidth / 1e6,
        peaking_linear_db=linear_peaking,
    )
    # A loop that rails under the stimulus, or whose response never falls through -3 dB, has no
    # bandwidth to give. The figures are then left out, so their rows fail as not measured, and the
    # others still print.
    try:
        readings = lock.quantised_figures(params, gain=gain)
        read = lock.judged(readings)
        suffix = "" if normalised else "_computed_gain"
        result.update({
            f"bandwidth{suffix}_mhz": read["bandwidth_hz"] / 1e6,
            f"bandwidth_min{suffix}_mhz": read["bandwidth_min_hz"] / 1e6,
            f"bandwidth_max{suffix}_mhz": read["bandwidth_max_hz"] / 1e6,
            f"peaking{suffix}_db": read["peaking_db"],
            f"peaking_min{suffix}_db": read["peaking_min_db"],
            f"peaking_max{suffix}_db": read["peaking_db"],
            "loop_stimulus_ps": lock.STIMULUS_STEPS * params.tdc_step_s * 1e12,
            "loop_readings": len(readings),
        })
        if not normalised:
            runs.setdefault("unmeasured", []).append(
                "no bandwidth or peaking after gain normalisation: no cold start settled")
    except (ValueError, lock.LockError) as error:
        runs.setdefault("unmeasured", []).append(f"no bandwidth or peaking from the quantised loop: {error}")
    report({name: value for name, value in result.items() if name not in printed})
    printed = set(result)
    try:
        trace = lock.wander(params, 0.5, gain=gain)
        result.update(lock_error_rms_ps=float(np.std(trace.error_s)) * 1e12,
                      lock_error_mean_ps=float(np.mean(trace.error_s - params.tdc_offset_s)) * 1e12)
    except lock.LockError as error:
        runs.setdefault("unmeasured", []).append(f"no wander in lock: {error}")

    # SPUR
    level, frequency, _ = spur.largest_spur(params, gain=gain)
    result.update(ref_spur_dbc=level, ref_spur_offset_mhz=frequency / 1e6)

    result["model_cpu_s"] = runs["cpu_runs_s"] + cpu_seconds() - started
    result["model_runs_reused"] = runcache.reused()
    report({name: value for name, value in result.items() if name not in printed})
    return result


def notes(params, runs):
    lines = ["jitter_ps is an estimate from simulated sensitivities and device noise, through the linear loop",
             "the reference is an assumed typical 125 MHz crystal oscillator, not a measured part",
             ("G comes from the sequencer's gain normalisation in the slowest cold start" if runs.get("gain_normalised")
              else "G is computed as gain normalisation would land it, because no cold start settled"),
             params.details["realign"], params.details["div30"]]
    return lines + runs.get("unmeasured", [])
