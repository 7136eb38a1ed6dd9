import sys
from pathlib import Path

import numpy as np

from nisqal import behave, loop, modes, sets, study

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
        rows = sorted((f.rc, f.sqnr_db) for f in acceptance.factors)
        noisy = sorted((d.rc, d.sndr_db) for d in drift if d.mode == mode.name)
        line, = axes.plot(*zip(*rows), marker="o", label=f"{mode.name}, ideal SQNR")
        axes.plot(*zip(*noisy), marker="s", linestyle="--", color=line.get_color(),
                  label=f"{mode.name}, with R1 noise at 125 C")
        axes.axhline(loop.SNDR_ROWS_DB[mode.name], color=line.get_color(), linewidth=0.8, linestyle=":")
    _save(pyplot, figure, axes, path, "RC factor", "SNDR at -6 dBFS (dB)", "SNDR over the RC range, rows dotted",
          legend_size="small")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    workers = int(arguments[arguments.index("--workers") + 1]) if "--workers" in arguments else 1
    FIGURES.mkdir(parents=True, exist_ok=True)
    ntf_figure(FIGURES / "ntf.png")
    spectrum_figure(FIGURES / "spectrum_q2m.png")
    sndr_figure(FIGURES / "sndr_rc.png", workers)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
