"""The LNA's first stage under signoff: python benches/lna_first_stage_bench.py BENCH"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lna_bench as lna  # noqa: E402
from lna_bench import BenchError  # noqa: E402
from rfcells import rf  # noqa: E402

CELL = "lna_first_stage"
BENCHES = ("sp", "noise")
# MB1's current at tt, the whole reference of the sizing's choices (reference_ma in rfcells/sizing/lna.py). The blend
# splits it 10 and 30 uA between its cores, and MP3 and MP5, two fingers each, mirror both one to one into VB1.
BIAS_A = 40e-6
COUPLING = Path("build/extracted") / f"{CELL}.coupling.toml"


def fill(bench, setup, **values):
    """The stage's deck with the coupling lines of the netlist in hand and the bias current put in."""
    coupling = lna.coupling_lines(setup.netlist.read_text(), COUPLING, CELL)
    return lna.fill(f"first_stage_{bench}", setup, coupling, BIAS=f"{BIAS_A:g}", **values)


def sp_figures(ac):
    """Worst S11 over the band and the gain into RL at 2.44 GHz, from the .ac run."""
    frequency = lna.axis(ac)
    s11, gain = rf.s_from_terminated_ac(lna.vector(ac, "v(rfin)"), lna.vector(ac, "v(out)"),
                                        lna.vector(ac, "v(source)"))
    return {"s11_max_db": rf.worst_in_band(frequency, rf.db20(s11)),
            "gain_db": float(rf.db20(rf.at_frequency(frequency, gain, rf.CENTRE_HZ)))}


def sp_bench(setup):
    (ac,) = lna.simulate(fill("sp", setup), setup, "lna_first_stage_sp", ["ac_band.raw"])
    return sp_figures(ac)


def noise_bench(setup):
    # dtemp sets the source resistor's temperature apart from the corner's, so that it sits at 290 K
    dtemp = rf.T0_KELVIN - 273.15 - setup.temperature
    (source,) = lna.simulate(fill("noise", setup, DTEMP=f"{dtemp:.6g}"), setup, "lna_first_stage_noise",
                             ["noise_source.raw"])
    nf = rf.noise_figure_db(np.real(lna.vector(source, "inoise_spectrum")))
    return {"nf_db": float(rf.at_frequency(lna.axis(source), nf, rf.CENTRE_HZ))}


RUNNERS = {"sp": sp_bench, "noise": noise_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    args = parser.parse_args(argv)

    try:
        figures = RUNNERS[args.bench](lna.settings())
        for name, value in figures.items():
            if not np.isfinite(value):
                raise BenchError(f"{name} is not a number")
    except (BenchError, rf.FigureError, OSError) as error:
        print(f"error: lna_first_stage_bench {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
