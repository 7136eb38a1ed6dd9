import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nisqal import behave, loop, modes, sets, spectrum, study

FIGURES = Path(__file__).resolve().parent.parent / "doc" / "figures"
METADATA = {"Software": "python -m nisqal.plots"}
DPI = 80


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def _save(pyplot, figure, axes, path, xlabel, ylabel, title, legend_size=None):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=legend_size)
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata=METADATA)
    pyplot.close(figure)


def ntf_figure(path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(7, 3.5))
    for mode in modes.load_all().values():
        if mode.band == "complex":
            fractions = np.linspace(-0.5, 0.5, 4001)
        else:
            fractions = np.linspace(0, 0.5, 2001)
        # a zero at DC lands exactly on a grid point
        response = np.maximum(np.abs(loop.ntf_response(mode.coefficients, fractions)), 1e-12)
        axes.plot(fractions * mode.fs_hz / 1e6, 20 * np.log10(response), label=f"{mode.name}, fs {mode.fs_hz / 1e6:g} MHz")
    axes.set_ylim(-120, 10)
    _save(pyplot, figure, axes, path, "frequency (MHz)", "|NTF| (dB)", "NTF of the own sets at nominal RC")


def spectrum_figure(path):
    pyplot = _pyplot()
    mode, model = behave.mode_loops()["quadrature-2M"]
    form = behave.SHORT_FORMS[mode.name]
    length = 16384
    run = behave.sndr_run(model, mode, form, record_length=length)
    levels = run.complex_levels()[0, form.settle:]
    window = np.hanning(length)
    power = np.abs(np.fft.fftshift(np.fft.fft(levels * window))) ** 2 / np.sum(window) ** 2
    frequencies = np.fft.fftshift(np.fft.fftfreq(length)) * mode.fs_hz / 1e6
    figure, axes = pyplot.subplots(figsize=(7, 3.5))
    axes.plot(frequencies, 10 * np.log10(power + 1e-30), linewidth=0.5)
    axes.axvspan(*(edge / 1e6 for edge in mode.band_edges_hz), color="tab:green", alpha=0.15, label="band")
    axes.set_xlim(-8, 8)
    axes.set_ylim(-160, 0)
    _save(pyplot, figure, axes, path, "frequency (MHz)", "power per bin (dBFS, Hann)",
          "quadrature-2M output, -6 dBFS at 1 MHz, 16,384 periods")


def sndr_figure(path, workers=1):
    pyplot = _pyplot()
    chosen = list(modes.load_all().values())
    drift = study.drift(chosen, workers)
    figure, axes = pyplot.subplots(figsize=(7, 3.5))
    for mode in chosen:
        acceptance = sets.accept(mode, workers=workers)
        worst = {}
        for f in acceptance.factors:
            worst[f.rc] = min(worst.get(f.rc, math.inf), f.sqnr_db)
        rows = sorted(worst.items())
        noisy = sorted((d.rc, d.sndr_db) for d in drift if d.mode == mode.name)
        line, = axes.plot(*zip(*rows), marker="o", label=f"{mode.name}, ideal SQNR, worst tone and DAC delay")
        axes.plot(*zip(*noisy), marker="s", linestyle="--", color=line.get_color(),
                  label=f"{mode.name}, with stage-1 noise at 125 C")
        axes.axhline(loop.SNDR_ROWS_DB[mode.name], color=line.get_color(), linewidth=0.8, linestyle=":")
    _save(pyplot, figure, axes, path, "RC factor", "SNDR at -6 dBFS (dB)", "SNDR over the RC range, rows dotted",
          legend_size="small")


# the NTF checks of tests/test_behave.py, whose R1 the loop's NTF does not depend on
NTF_R1_OHMS = 39062.5
NTF_SETTLE = 256
NTF_RECORD = 16384


@dataclass(frozen=True)
class NtfPoint:
    name: str
    rc_factor: float
    frequency_hz: float
    behavioural_db: float
    loop_db: float


def _ntf_run(name, coefficients, fs_hz, complex_band, tone_hz, wanted_hz, segment, rc_factor=1.0):
    model = behave.design(coefficients, fs_hz, NTF_R1_OHMS, 3, rc_factor=rc_factor)
    periods = NTF_RECORD + NTF_SETTLE
    run = behave.simulate(model, behave.tone(-6, tone_hz / fs_hz * periods, periods, complex_band), periods)
    if complex_band:
        levels = run.complex_levels()[0, NTF_SETTLE:]
        inputs = run.quantizer_inputs[0, NTF_SETTLE:, 0] + 1j * run.quantizer_inputs[0, NTF_SETTLE:, 1]
    else:
        levels = run.levels[0, NTF_SETTLE:, 0]
        inputs = run.quantizer_inputs[0, NTF_SETTLE:, 0]
    wanted = np.asarray(wanted_hz) / fs_hz
    measured, grid = spectrum.ntf_from_run(levels, inputs, wanted, complex_band, segment=segment)
    points = [float(grid[np.argmin(np.abs(grid - f))]) for f in wanted]
    expected = 20 * np.log10(np.abs(loop.ntf_response(coefficients, points, rc_factor)))
    return [NtfPoint(name, rc_factor, point * fs_hz, figure, float(value))
            for point, figure, value in zip(points, measured, expected)]


def ntf_points():
    """Behavioural |NTF| against loop.ntf_response on the runs of the two NTF tests."""
    live = modes.load_all()
    q2m, nbr = live["quadrature-2M"], live["narrowband-real"]
    textbook = loop.ct_coefficients(loop.butterworth_ntf(3, 1.5))
    # the real loop's tone sits out of band, and long segments keep its -95 dB in-band point
    # clear of leakage from the shaped noise
    return (_ntf_run("quadrature-2M, own set", q2m.coefficients, q2m.fs_hz, True, 1e6, (0.5e6, 20e6), 2048)
            + _ntf_run("real 3-bit Butterworth, gain 1.5", textbook, nbr.fs_hz, False, 3e6, (100e3, 10e6), 8192))


def _hertz(value):
    return f"{value / 1e6:.4g} MHz" if abs(value) >= 1e6 else f"{value / 1e3:.4g} kHz"


def ntf_table(points):
    header = ("loop", "RC", "frequency", "behavioural", "loop.ntf_response")
    rows = [(p.name, str(p.rc_factor), _hertz(p.frequency_hz), f"{p.behavioural_db:.2f} dB", f"{p.loop_db:.2f} dB")
            for p in points]
    widths = [max(len(row[i]) for row in [header] + rows) for i in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in [header] + rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nisqal.plots")
    parser.add_argument("command", nargs="?", choices=("figures", "ntf"), default="figures",
                        help="figures writes the PNGs of doc/figures, ntf prints the NTF points of doc/loop.rst")
    parser.add_argument("--workers", type=int, default=1)
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error(f"--workers must be at least 1, not {arguments.workers}")

    if arguments.command == "ntf":
        print(ntf_table(ntf_points()))
        return 0

    FIGURES.mkdir(parents=True, exist_ok=True)
    ntf_figure(FIGURES / "ntf.png")
    spectrum_figure(FIGURES / "spectrum_q2m.png")
    sndr_figure(FIGURES / "sndr_rc.png", arguments.workers)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
