import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mdll import ringsweep  # noqa: E402
from mdll.core import DAC_LINES, dac_levels  # noqa: E402
from mdll.ringsweep import BenchError  # noqa: E402

# the ring runs free with the reference live, so each end is read over whole reference periods once the
# DAC's operating point has taken the ring's own isum ripple
READ_FROM = 4.5e-9
READ_TO = 9.2e-9
STEP = 4e-12
ENDS = (("fmin", 0x00, 0.30), ("fmax", 0xFF, 0.50))


def end_deck(name, code, vctrl, step=STEP):
    bits = "".join(f"V{line} {line} 0 {{{level}*vdd}}\n" for line, level in zip(DAC_LINES, dac_levels(code)))
    length = READ_TO + 0.2e-9
    text = ringsweep.deck_head(f"free ring, dac and v2i at code {code} and {vctrl} V") + \
        ringsweep.ring_instance("isum", length, divider=False) + ringsweep.sinks(bits) + \
        f"Vctrl vctrl 0 {vctrl}\n" + \
        ringsweep.transient_control(length, ["v(ph1)", "i(Vmeas)", "v(vdd)"], name, step)
    return text, length


def end_frequency(name, code, vctrl):
    # a run that stops is made once more at half the step cap, and only the second run counts
    text, length = end_deck(name, code, vctrl)
    try:
        ringsweep.run_deck(name, text, length)
    except BenchError as error:
        ringsweep.progress(f"{name} stopped ({error}); it is run again at half the step cap")
        name += "_fine"
        text, length = end_deck(name, code, vctrl, STEP / 2)
        ringsweep.run_deck(name, text, length)
    time, (ph1, imeas, vdd) = ringsweep.load_columns(f"{name}.txt", 3)
    return measure_end(time, ph1, imeas, vdd)


def measure_end(time, ph1, imeas, vdd):
    """Free frequency over the whole reference periods of READ_FROM to READ_TO, and the mean isum there."""
    level = 0.5 * float(np.median(vdd))
    rises = ringsweep.crossings(time, ph1, level, "rise")
    if rises.size == 0 or rises[-1] < READ_TO - 1e-9:
        raise BenchError("the ring stopped before the end of the reading")
    f = ringsweep.reference_period_frequency(rises, READ_FROM, READ_TO)
    return f, ringsweep.window_mean(time, imeas, READ_FROM, READ_TO)


def main():
    ringsweep.prepare()
    with ThreadPoolExecutor(max_workers=len(ENDS)) as pool:
        jobs = {tag: pool.submit(end_frequency, f"bandends_{tag}", code, vctrl) for tag, code, vctrl in ENDS}
        results = {tag: job.result() for tag, job in jobs.items()}
    where = f"{os.environ['SIGNOFF_CORNER']}, {float(os.environ['SIGNOFF_TEMP']):g} C, " \
            f"{float(os.environ['SIGNOFF_VDD']):g} V"
    for tag, code, vctrl in ENDS:
        f, isum = results[tag]
        ringsweep.progress(f"{where}: code {code} at {vctrl:.2f} V, {f / 1e9:.4f} GHz, isum {isum * 1e6:.1f} uA")
    for tag, code, vctrl in ENDS:
        print(f"{tag}_ghz = {results[tag][0] / 1e9:.4f}")
        print(f"{tag}_isum_ua = {results[tag][1] * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"band-ends bench failed: {error}", file=sys.stderr)
        sys.exit(1)
