import argparse
import os
import sys

from .table import BadData, read
from .waveform import average, crossings, phasor, value_at

COLUMNS = ["time", "output", "input", "done", "clock", "bias", "current"]


def judge(table, supply, enable_off, enable_on, tone_start, offset_limit, frequency=10e3):
    """Figures of the whole-circuit run and the list of its function errors.

    The input offset that the full calibration leaves is the output difference in the quiet window
    between done and the tone, divided by the gain of 4; beyond offset_limit the calibration failed.
    """
    times, half = table["time"], supply / 2
    errors = []
    interrupted = enable_off + (enable_on - enable_off) / 2
    if value_at(times, table["done"], interrupted) > half or value_at(times, table["bias"], interrupted) > half:
        errors.append("done or bias_en stayed high while en was low")
    rises = [time for time in crossings(times, table["done"], half) if time > enable_on]
    if not rises:
        errors.append("done never rose after en")
        return errors, {}
    done = rises[0]
    if done >= tone_start:
        errors.append("the tone was applied before done")
    if [time for time in crossings(times, table["clock"], half) if time > done]:
        errors.append("the comparator clock did not stop after done")
    quiet = (done + 3e-6, tone_start - 1e-6)
    figures = {"done_us": done * 1e6}
    if quiet[1] > quiet[0]:
        figures["power_uw"] = -average(times, table["current"], *quiet) * supply * 1e6
        offset = average(times, table["output"], *quiet) / 4
        figures["offset_uv"] = offset * 1e6
        if not abs(offset) <= offset_limit:
            errors.append(f"the calibration left {offset * 1e6:.4g} uV of offset")
    elif done < tone_start:
        errors.append("done rose too late for a quiet window before the tone")
    window = tone_start + 10e-6
    if window + 1 / frequency <= times[-1]:
        ratio = phasor(times, table["output"], frequency, window) / phasor(times, table["input"], frequency, window)
        gain = abs(ratio)
        figures["tone_gain"] = gain
        if not 3.84 <= gain <= 4.16:
            errors.append(f"the gain on the tone is {gain:.4g}")
        # the stage is inverting: outp - outn = -4 (inp - inn)
        if ratio.real >= 0:
            errors.append("the output on the tone is not inverted")
    else:
        errors.append("the run ends before a whole period of the tone")
    return errors, figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="meas.function")
    parser.add_argument("file")
    parser.add_argument("--enable-off", type=float, required=True)
    parser.add_argument("--enable-on", type=float, required=True)
    parser.add_argument("--tone-start", type=float, required=True)
    parser.add_argument("--offset-limit", type=float, required=True, help="largest input offset after the full calibration, in V")
    parser.add_argument("--supply", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    options = parser.parse_args(arguments)
    try:
        if not options.supply > 0:
            raise BadData("the supply voltage is unknown: give --supply or set SIGNOFF_VDD")
        errors, figures = judge(read(options.file, COLUMNS), options.supply, options.enable_off, options.enable_on, options.tone_start,
                               options.offset_limit)
    except BadData as error:
        sys.exit(f"meas.function: {error}")
    for error in errors:
        print(f"function error: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"function_errors = {len(errors)}")


if __name__ == "__main__":
    main()
