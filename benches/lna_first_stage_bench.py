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
BENCHES = ("sp", "noise", "iip3")
# MB1's current at tt, the whole reference of the sizing's choices (reference_ma in rfcells/sizing/lna.py). The blend
# splits it 10 and 30 uA between its cores, and MP3 and MP5, two fingers each, mirror both one to one into VB1.
BIAS_A = 40e-6
COUPLING = Path("build/extracted") / f"{CELL}.coupling.toml"

# One level of each tone's available power, well below compression, read over the last 100 ns of 300 ns. The bias
# network's RB time constant is about 60 ns, and the first 200 ns are dropped.
IIP3 = lna.Form((-35,), 2e-12, 300e-9, ((200e-9, 300e-9),))
# the block's short settling and one 100 ns window, for a budget that can't hold 300 ns of the extraction
IIP3_SHORT = lna.Form((-35,), 2e-12, lna.SHORT_SETTLE_S + 100e-9, ((lna.SHORT_SETTLE_S, lna.SHORT_SETTLE_S + 100e-9),))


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


def iip3_bench(setup, form=IIP3):
    (start, stop), = form.windows
    if len(form.levels) != 1:
        raise BenchError(f"the stage's intercept takes one level, not {len(form.levels)}")
    if abs((stop - start) * lna.COMMON_HZ - round((stop - start) * lna.COMMON_HZ)) > 1e-6:
        raise BenchError("the IIP3 window is not whole periods of 10 MHz")

    # ngspice saves its first point a little after tstart, and may end a rounding short of tstop
    deck = fill("iip3", setup, AMPLITUDES=f"{rf.source_amplitude(form.levels[0]):.9g}", STEP=f"{form.step:.6g}",
                STOP=f"{form.stop + form.step:.12g}", START=f"{start - 10 * form.step:.12g}")
    (raw,) = lna.simulate(deck, setup, "lna_first_stage_iip3", ["iip3.raw"])
    if raw.get_nr_plots() != 1:
        raise BenchError(f"iip3.raw holds {raw.get_nr_plots()} runs for one level")
    plot = raw.plots[0]
    return iip3_figures(lna.axis(plot), np.real(lna.vector(plot, "v(out)")), form.levels[0], form.windows[0])


def iip3_figures(time, signal, level, window):
    """Each side's intercept at the one level, and the worse of the two.

    An IM3 product as strong as its tone means the level is not below compression, and the figure is refused.
    """
    sides = []
    for tone, im3 in zip(lna.TONES_HZ, rf.im3_frequencies(*lna.TONES_HZ)):
        amplitudes = [rf.tone_amplitude(time, signal, frequency, *window) for frequency in (tone, im3)]
        if min(amplitudes) <= 0:
            raise rf.FigureError(f"the output holds no tone at {tone / 1e9:g} GHz or no IM3 at {im3 / 1e9:g} GHz")
        fundamental, product = (rf.dbm(amplitude) for amplitude in amplitudes)
        if product >= fundamental:
            raise rf.FigureError(f"the IM3 product at {im3 / 1e9:g} GHz ({product:.2f} dBm) is not below its tone "
                                 f"({fundamental:.2f} dBm) at {level:g} dBm")
        sides.append(rf.level_intercept(level, fundamental, product))
    lower, upper = sides
    return {"iip3_dbm": min(lower, upper), "iip3_lower_dbm": lower, "iip3_upper_dbm": upper}


RUNNERS = {"sp": sp_bench, "noise": noise_bench, "iip3": iip3_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--short", action="store_true", help="iip3 only: 30 ns of settling before the window")
    args = parser.parse_args(argv)

    try:
        if args.short and args.bench != "iip3":
            raise BenchError("--short applies to iip3 alone")
        setup = lna.settings()
        figures = iip3_bench(setup, IIP3_SHORT) if args.short else RUNNERS[args.bench](setup)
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
