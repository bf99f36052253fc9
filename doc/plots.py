"""Plots for the datasheet."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import circuit, spice  # noqa: E402
from benches import trim as trim_bench  # noqa: E402
from model import pierce, trim  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "xtal" / "spec"
DOC = ROOT / "doc"
CORNERS = ("tt", "slow", "fast")
SAMPLES = 10
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}

# run folders of the full sign-off, signoff run signoff/xtal.toml
LOCUS = RUNS / "locus/tt/locus.txt"
TRIM_TABLE = trim_bench.TABLE
PULLING_SAMPLES = RUNS / "pulling"
ENVELOPE = RUNS / "startup/{corner}/envelope.txt"
AMPLITUDE = RUNS / "model/{corner}/amplitude.txt"
NOISE = RUNS / "model/tt/phase_noise.txt"

MAKER = "make test, whose signoff run signoff/xtal.toml writes it"


class PlotError(RuntimeError):
    pass


def read(path, columns, plot, rows=None):
    """Columns of a run table; a missing, garbled or short table fails."""
    if not Path(path).exists():
        raise PlotError("%s: missing %s (run %s)" % (plot, path, MAKER))
    try:
        data = spice.read_table(path)
    except spice.SimulationError as error:
        raise PlotError("%s: %s" % (plot, error)) from None
    absent = [name for name in columns if name not in data]
    if absent:
        raise PlotError("%s: %s has no column %s" % (plot, path, ", ".join(absent)))
    count = len(data[columns[0]])
    if rows is not None and count != rows:
        raise PlotError("%s: %s has %d rows, not %d" % (plot, path, count, rows))
    return [data[name] for name in columns]


def figure():
    fig, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    axes.grid(True, linewidth=0.3)
    return fig, axes


def save(fig, name):
    path = DOC / ("%s.png" % name)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print("wrote %s (%d bytes)" % (path.relative_to(ROOT), path.stat().st_size))


def plot_locus():
    trims, codes, real, imag, c1, c2, c3 = read(
        LOCUS, ("trim", "code", "re_ohm", "im_ohm", "c1_pf", "c2_pf", "c3_pf"), "locus", 62)
    omega = 2 * np.pi * circuit.FREQUENCY
    fig, axes = figure()
    for value, colour in ((0, "tab:blue"), (63, "tab:red")):
        pick = trims == value
        if np.count_nonzero(pick) != 31:
            raise PlotError("locus: trim %d has %d codes, not 31" % (value, np.count_nonzero(pick)))

        # draw the circle of the zero-bias capacitances
        centre, radius = pierce.circle(1e-12 * c1[pick][0], 1e-12 * c2[pick][0],
                                       1e-12 * c3[pick][0], omega)
        angle = np.linspace(np.pi / 2, 3 * np.pi / 2, 200)
        axes.plot(radius * np.cos(angle), centre.imag + radius * np.sin(angle), color=colour,
                  linewidth=0.8, label="trim %d circle" % value)
        axes.plot(real[pick], imag[pick], "o", color=colour, markersize=2.5,
                  label="trim %d, codes 1 to 31" % value)
    axes.axvline(-pierce.RM, color="black", linewidth=0.6, linestyle="--")
    axes.set_xlabel("Re{Zc} (ohm)")
    axes.set_ylabel("Im{Zc} (ohm)")
    axes.set_aspect("equal", adjustable="datalim")
    axes.legend(fontsize=6, loc="lower left")
    save(fig, "locus")


def plot_pulling():
    try:
        nominal = 1e6 * trim_bench.read_stored(TRIM_TABLE)
    except spice.SimulationError as error:
        raise PlotError("pulling: %s" % error) from None
    codes = np.arange(trim.CODES)
    fig, axes = figure()
    for corner in CORNERS:
        for index in range(1, SAMPLES + 1):
            path = PULLING_SAMPLES / ("%s_sample_%d" % (corner, index)) / trim_bench.RUN_TABLE
            _, relative = read(path, ("code", "relative_ppm"), "pulling", trim.CODES)
            axes.plot(codes, relative, color=COLOURS[corner], linewidth=0.4, alpha=0.6,
                      label="%s, %d samples" % (corner, SAMPLES) if index == 1 else None)
    axes.plot(codes, nominal, color="black", linewidth=1.0, label="tt, no mismatch")
    axes.set_xlabel("trim code")
    axes.set_ylabel("pulling against code 32 (ppm)")
    axes.set_xlim(0, trim.CODES - 1)
    axes.legend(fontsize=6)
    save(fig, "pulling")


def plot_startup():
    fig, axes = figure()
    for corner in CORNERS:
        trims, time, amplitude = read(Path(str(ENVELOPE).format(corner=corner)),
                                      ("trim", "time_s", "amplitude_v"), "startup")
        for value, style in ((0, "-"), (63, "--")):
            pick = trims == value
            if np.count_nonzero(pick) < 2:
                raise PlotError("startup: no envelope of trim %d at %s" % (value, corner))
            axes.semilogy(1e3 * time[pick], 1e3 * amplitude[pick], style,
                          color=COLOURS[corner], linewidth=0.9,
                          label="%s, trim %d" % (corner, value))
    axes.axhline(70, color="black", linewidth=0.6, linestyle=":")
    axes.set_xlabel("time from enable (ms)")
    axes.set_ylabel("base amplitude (mV)")
    axes.legend(fontsize=6)
    save(fig, "startup")


def plot_amplitude():
    fig, axes = figure()
    for corner in CORNERS:
        codes, temps, modelled, measured = read(
            Path(str(AMPLITUDE).format(corner=corner)),
            ("code", "temp_c", "model_mv", "transistor_mv"), "amplitude", 3)
        order = np.argsort(codes)
        axes.plot(codes[order], modelled[order], "-", color=COLOURS[corner], linewidth=0.8,
                  label="%s, %g C, model" % (corner, temps[0]))
        axes.plot(codes[order], measured[order], "o", color=COLOURS[corner], markersize=3,
                  label="%s, %g C, transistors" % (corner, temps[0]))
    axes.axhspan(70, 150, color="grey", alpha=0.15)
    axes.set_xlabel("bias code")
    axes.set_ylabel("steady base amplitude (mV)")
    axes.legend(fontsize=6)
    save(fig, "amplitude")


def plot_noise():
    offset, level = read(NOISE, ("offset_hz", "dbc_hz"), "noise")
    if np.any(offset <= 0):
        raise PlotError("noise: offsets must be positive in %s" % NOISE)
    fig, axes = figure()
    axes.semilogx(offset, level, color="black", linewidth=0.9)
    axes.set_xlabel("offset from 24 MHz (Hz)")
    axes.set_ylabel("phase noise estimate (dBc/Hz)")
    save(fig, "noise")


PLOTS = {"locus": plot_locus, "pulling": plot_pulling, "startup": plot_startup,
         "amplitude": plot_amplitude, "noise": plot_noise}
DEFAULT = tuple(PLOTS)


def main(names):
    names = names or DEFAULT
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        raise SystemExit("unknown plot %s; choose from %s" % (", ".join(unknown), ", ".join(PLOTS)))
    for name in names:
        print("plotting %s" % name)
        try:
            PLOTS[name]()
        except PlotError as error:
            raise SystemExit(str(error)) from None


if __name__ == "__main__":
    main(sys.argv[1:])
