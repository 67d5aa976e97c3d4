import cocotb

from omelock import loopfilter as lf

from closed_loop import LoopBench, nominal_parameters, stored_codes, true_gain

PS = 1e-12
LOCK_LIMIT = 400          # cycles from the start of tracking to the lock output


async def start_in_track(dut, params, seed=1, phase_s=None):
    bench = LoopBench(dut, params, seed=seed)
    await bench.reset()
    pvt, acq, integ = stored_codes(params)
    await bench.preset(pvt, acq, integ, true_gain(params, pvt, acq))
    bench.realign_phase_s = phase_s
    await bench.track(arm=True)
    return bench


@cocotb.test()
async def track_from_stored_codes(dut):
    """From stored codes and a realignment, the loop locks and holds the phase near zero."""
    params = nominal_parameters()
    bench = await start_in_track(dut, params)
    taken = await bench.run_until(lambda sample: sample.lock, LOCK_LIMIT)
    assert taken is not None, f"no lock within {LOCK_LIMIT} cycles"
    await bench.run(128)
    mean, rms = bench.settled_error_s(64)
    dut._log.info("lock after %d cycles, settled error %.2f ps mean, %.2f ps rms", taken, mean / PS, rms / PS)
    assert abs(mean) < params.tdc_step_s
    assert all(sample.lock for sample in bench.trace[-128:])
