# ==========================================================
# __main__.py  The model bench: THD and dynamic range
# ==========================================================
import sys

import numpy as np

from model.array import FitError
from model.build import build
from model.harmonics import SpectrumError, db, fundamental, harmonic_ratios
from model.ladder import NetlistError
from model.noise import METHOD, SIGNAL_RMS, dynamic_range_db, output_noise, unit_noise, unit_psd
from model.spice import SimulationError, Workspace

AMPLITUDE = 0.2
FREQUENCY = 1e6


def main():
    try:
        workspace = Workspace.from_environment()
        model = build(workspace)
        output = model.ladder.tone(AMPLITUDE, FREQUENCY)
        ratios = harmonic_ratios(output)
        noise = unit_noise(workspace)
        ladder = model.ladder
        cutoff = ladder.cutoff()
        gains = ladder.noise_gains(noise.frequency)
        psd = np.array([unit_psd(noise, unit.k) for unit in ladder.units])
        rms = output_noise(noise.frequency, psd, gains, cutoff)
    except (SimulationError, FitError, NetlistError, SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = dict(model.figures)
    figures["thd_db"] = db(sum(ratios.values()))
    figures["hd3_db"] = db(ratios[3])
    figures["hd5_db"] = db(ratios[5])
    figures["out_peak_mv"] = 1e3 * fundamental(output)
    figures["noise_uv"] = 1e6 * rms
    figures["dr_db"] = dynamic_range_db(SIGNAL_RMS, rms)
    print(f"noise: {METHOD}, carried through the state-space ladder and integrated from 1 kHz to the cutoff")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
