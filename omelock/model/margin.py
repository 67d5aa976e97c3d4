import argparse
import copy
import math
from dataclasses import dataclass

from omelock import loopfilter as logic
from omelock import plant
from omelock import sequencer as sq
from omelock.model import lock, spur

# DESIGN WINDOWS
# The model's cold start normalised G to within 10 % of the central-step G and settled inside 5 us
# from start gains of 0.5 to 2.8 times the true G at tt, ss and ff. The window keeps a factor 1.4 inside that.
START_GAIN_WINDOW = (0.7, 2.0)
GAIN_RANGE_MARGIN = 2.0        # GAIN_MIN and GAIN_MAX this far outside every measured G
ACQ_UNITS_TOLERANCE = 0.25     # tracking units between ACQ_UNITS and the bank's mean step
DRIFT_SPARE_UNITS = 1.0        # beyond half the largest ACQ step, so an ACQ step in lock never chatters
ACQ_LOOP_GAIN_MAX = 0.7        # type-I acquisition with one cycle of latency is unstable at 1
BAND_DRIFT_STEPS = 2.0         # TDC steps that half the smallest PVT step drifts over a band window
WIDE_STEP_STEPS = 3            # phase error that the wide gear must take without touching a rail
CENTRAL_STAGES = (8, 24)       # the part of the TDC line that the normalisation ramps cross
START_GAIN_FACTORS = (0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0)


class MarginError(ValueError):
    """Parameters or settings that the design checks cannot use."""


@dataclass
class Check:
    name: str
    value: float
    low: float
    high: float

    @property
    def ok(self):
        return self.low <= self.value <= self.high


def with_tank(params, per_side_f=0.0, unit_scale=1.0, bank_scale=1.0):
    """A copy of the fitted tank with fixed capacitance added on each side and the banks scaled.

    The two sides are in series across the coil, so per_side_f adds per_side_f / 2 to the
    differential capacitance that the fit holds.
    """
    if not all(math.isfinite(value) for value in (per_side_f, unit_scale, bank_scale)):
        raise MarginError("tank changes must be finite numbers")
    if unit_scale <= 0 or bank_scale <= 0:
        raise MarginError("bank scales must be positive")
    changed = copy.deepcopy(params)
    changed.c_max_f += per_side_f / 2
    changed.c_trk_f = [value * unit_scale for value in params.c_trk_f]
    changed.c_pvt_f = [value * bank_scale for value in params.c_pvt_f]
    changed.c_acq_f = [value * bank_scale for value in params.c_acq_f]
    changed.check(f"{params.corner} with the tank changed")
    return changed


# MEASURED FIGURES
def bank_steps_hz(params, bank, pvt, acq):
    """Frequency step of every code transition of one bank, the other codes held, TRK at mid."""
    if bank not in ("pvt", "acq"):
        raise MarginError(f"no bank named {bank!r}")
    dco = plant.Dco(params)
    top = (1 << plant.PVT_BITS) - 1 if bank == "pvt" else (1 << plant.ACQ_BITS) - 1

    def frequency(code):
        codes = (code, acq) if bank == "pvt" else (pvt, code)
        return dco.frequency_hz(*codes, plant.TRK_UNITS // 2)

    return [frequency(code + 1) - frequency(code) for code in range(top)]


def measured(params):
    """The DCO and TDC figures that the sequencer's design values depend on, at the lock codes."""
    pvt, acq = lock.lock_codes(params)
    unit = lock.tracking_unit_hz(params, pvt, acq)
    if unit <= 0:
        raise MarginError(f"{params.corner}: the tracking unit does not raise the frequency")
    acq_steps = bank_steps_hz(params, "acq", pvt, acq)
    pvt_steps = bank_steps_hz(params, "pvt", pvt, acq)
    acq_mean = sum(acq_steps) / len(acq_steps)
    drift_per_hz = 1 / params.f_target_hz / params.f_ref_hz
    thresholds = params.tdc_thresholds_s
    first, last = CENTRAL_STAGES
    central_step = (thresholds[last] - thresholds[first]) / (last - first)
    return {
        "pvt": pvt,
        "acq": acq,
        "unit_hz": unit,
        "gain": 1 / lock.drift_per_unit(params, unit),
        "gain_central": central_step / (unit * drift_per_hz),
        "acq_units_mean": acq_mean / unit,
        "acq_units_min": min(acq_steps) / unit,
        "acq_units_max": max(acq_steps) / unit,
        "pvt_step_min_hz": min(pvt_steps),
        "acq_loop_gain": acq_mean * drift_per_hz / params.tdc_step_s,
        "band_drift_steps": min(pvt_steps) / 2 * drift_per_hz / params.tdc_step_s,
    }


def settings_values(settings=None):
    settings = sq.default_settings() if settings is None else settings
    missing = [setting.name for setting in sq.SETTINGS if setting.name not in settings]
    if missing:
        raise MarginError(f"settings lack {', '.join(missing)}")
    gain = 1 << logic.GAIN_FRAC
    return {
        "start_gain": settings["start_gain"] / gain,
        "gain_min": settings["gain_min"] / gain,
        "gain_max": settings["gain_max"] / gain,
        "acq_units": settings["acq_units"] / (1 << sq.UNITS_FRAC),
        "drift_units": settings["drift_units"],
        "rail_margin": settings["rail_margin"],
        "band_window": settings["band_window"],
        "alpha_wide": logic.LoopLogic().alpha_wide / (1 << logic.COEF_FRAC),
        "ramp_rate": settings["ramp_rate"] / (1 << sq.RATE_FRAC),
        "unwind_rate": settings["unwind_rate"] / (1 << sq.RATE_FRAC),
    }


def checks(params, settings=None):
    """Each design value against the figure it depends on, with the margin it must keep."""
    figure = measured(params)
    value = settings_values(settings)
    gain = figure["gain"]
    half_bank = plant.TRK_UNITS // 2
    largest_rate = max(value["ramp_rate"], value["unwind_rate"])
    return [
        Check("start_gain_ratio", value["start_gain"] / gain, *START_GAIN_WINDOW),
        Check("gain_min_ratio", value["gain_min"] / gain, 0.0, 1 / GAIN_RANGE_MARGIN),
        Check("gain_max_ratio", value["gain_max"] / gain, GAIN_RANGE_MARGIN, math.inf),
        Check("acq_units_error", value["acq_units"] - figure["acq_units_mean"],
              -ACQ_UNITS_TOLERANCE, ACQ_UNITS_TOLERANCE),
        Check("drift_units_spare", value["drift_units"] - figure["acq_units_max"] / 2, DRIFT_SPARE_UNITS, math.inf),
        Check("drift_units_headroom", half_bank - value["rail_margin"] - value["drift_units"], 0.0, math.inf),
        Check("ramp_headroom_units",
              half_bank - value["rail_margin"] - largest_rate * gain - figure["acq_units_max"] / 2, 0.0, math.inf),
        Check("wide_step_units", WIDE_STEP_STEPS * value["alpha_wide"] * gain, 0.0, half_bank - value["rail_margin"]),
        Check("acq_loop_gain", figure["acq_loop_gain"], 0.0, ACQ_LOOP_GAIN_MAX),
        Check("band_drift_steps", value["band_window"] * figure["band_drift_steps"], BAND_DRIFT_STEPS, math.inf),
    ]


# DESIGN VALUES FROM THE CORNERS
def design_values(corners):
    """Reset values centred on the figures of several corners, in the registers' units.

    G is centred on a log scale, START_GAIN in the middle of its window, ACQ_UNITS between the
    extreme means and DRIFT_UNITS just above the spare that the largest ACQ step needs.
    """
    if not corners:
        raise MarginError("no corner to take design values from")
    figures = [measured(params) for params in corners]
    gains = [figure["gain"] for figure in figures]
    middle = math.sqrt(min(gains) * max(gains))
    window = math.sqrt(START_GAIN_WINDOW[0] * START_GAIN_WINDOW[1])
    means = [figure["acq_units_mean"] for figure in figures]
    largest = max(figure["acq_units_max"] for figure in figures)
    return {
        "gain": logic.gain_word(middle) / (1 << logic.GAIN_FRAC),
        "start_gain": logic.gain_word(middle * window) / (1 << logic.GAIN_FRAC),
        "acq_units": round((min(means) + max(means)) / 2 * (1 << sq.UNITS_FRAC)) / (1 << sq.UNITS_FRAC),
        "drift_units": math.ceil(largest / 2 + DRIFT_SPARE_UNITS),
    }


# SEQUENCES ON A CHANGED TANK
def sequence_figures(params):
    """Worst cold start and relock over the model bench's starting phases, and the G they leave."""
    from omelock.model import estimate  # estimate prints these checks, so it imports this module first

    found = estimate.sequences(params)
    cold_time, cold_run = found["cold_start"]
    relock_time, _ = found["relock"]
    return {"cold_start_us": cold_time * 1e6, "relock_us": relock_time * 1e6, "normalised_gain": cold_run.gain[-1],
            "cal_fail": int(cold_run.cal_fail)}


def start_gain_sweep(params, factors=START_GAIN_FACTORS):
    """Cold start with START_GAIN at each factor of the true G: settled time and G over the central-step G."""
    from omelock.model import estimate

    figure = measured(params)
    rows = []
    for factor in factors:
        def run(parameters, start_phase_s, seed):
            controller = sq.Sequencer()
            controller.settings = dict(controller.settings, start_gain=logic.gain_word(factor * figure["gain"]))
            return estimate.sequence.cold_start(parameters, start_phase_s, seed, controller=controller)

        time, result = estimate.slowest(run, params)
        rows.append((factor, time, result.gain[-1] / figure["gain_central"], int(result.cal_fail)))
    return rows


def loop_figures(params, gain):
    read = lock.judged(lock.quantised_figures(params, gain=gain))
    level, _, _ = spur.largest_spur(params, gain=gain)
    return {"bandwidth_mhz": read["bandwidth_hz"] / 1e6, "peaking_db": read["peaking_db"], "ref_spur_dbc": level}


def recentred(params, per_side_f, origin):
    """The fitted tank with fixed capacitance taken off each side, saved as a labelled stand-in."""
    changed = with_tank(params, per_side_f)
    changed.source = (f"omelock.model.margin --recentre {per_side_f * 1e15:g} from {origin} at corner {params.corner}: "
                      f"the fitted tank with {-per_side_f / 2 * 1e15:g} fF of differential capacitance taken off, "
                      "a stand-in, not a run")
    return changed


def recentre_main(argv):
    parser = argparse.ArgumentParser(description="fitted tanks with fixed capacitance taken off, as stand-ins")
    parser.add_argument("per_side_ff", type=float)
    parser.add_argument("origin", help="the run that fitted the inputs, for the label")
    parser.add_argument("files", nargs="+", help="INPUT.json=OUTPUT.json")
    args = parser.parse_args(argv)
    for pair in args.files:
        source, _, target = pair.partition("=")
        if not target:
            raise MarginError(f"{pair}: give INPUT.json=OUTPUT.json")
        recentred(plant.Parameters.load(source), args.per_side_ff * 1e-15, args.origin).save(target)
    return 0


def main():
    parser = argparse.ArgumentParser(description="design values against the measured DCO gain")
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--per-side-ff", type=float, nargs="*", default=[0.0, 30.0, 60.0])
    parser.add_argument("--unit-scale", type=float, default=1.0)
    parser.add_argument("--bank-scale", type=float, default=1.0)
    parser.add_argument("--loop", action="store_true", help="also the quantised loop's bandwidth and peaking")
    parser.add_argument("--start-gains", action="store_true", help="also cold starts over a range of START_GAIN")
    args = parser.parse_args()
    failed = False
    corners = [with_tank(plant.Parameters.for_corner(corner), 0.0, args.unit_scale, args.bank_scale)
               for corner in args.corners]
    print("design values centred on these corners: " + ", ".join(
        f"{name} {value:g}" for name, value in design_values(corners).items()))
    for corner in args.corners:
        base = plant.Parameters.for_corner(corner)
        for extra in args.per_side_ff:
            params = with_tank(base, extra * 1e-15, args.unit_scale, args.bank_scale)
            label = f"{corner} +{extra:g} fF a side"
            figure = measured(params)
            print(f"{label}: PVT {figure['pvt']} ACQ {figure['acq']}, unit {figure['unit_hz'] / 1e6:.3f} MHz, "
                  f"G {figure['gain']:.2f}, ACQ step {figure['acq_units_mean']:.2f} units "
                  f"({figure['acq_units_min']:.2f} to {figure['acq_units_max']:.2f})")
            for check in checks(params):
                failed |= not check.ok
                print(f"  {check.name} = {check.value:.4g} ({check.low:g} to {check.high:g}) "
                      f"{'met' if check.ok else 'MISSED'}")
            runs = sequence_figures(params)
            print("  " + ", ".join(f"{name} = {value:.4g}" for name, value in runs.items()))
            if args.start_gains:
                for factor, time, ratio, fail in start_gain_sweep(params):
                    print(f"  START_GAIN {factor:g} G: cold_start_us = {time * 1e6:.4g}, "
                          f"G over the central-step G = {ratio:.3f}, cal_fail = {fail}")
            if args.loop:
                print("  " + ", ".join(f"{name} = {value:.4g}"
                                       for name, value in loop_figures(params, runs["normalised_gain"]).items()))
    return 1 if failed else 0


if __name__ == "__main__":
    import sys

    if sys.argv[1:2] == ["--recentre"]:
        raise SystemExit(recentre_main(sys.argv[2:]))
    raise SystemExit(main())
