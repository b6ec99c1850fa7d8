"""Datasheet plots from a finished sign-off run (build/signoff/euplo/spec).

Types out doc/plots/transfer.png, conformity.png, calibration.png and settling.png; run `make plots`
after `make test` or `signoff run signoff/euplo.toml` (or give the run's spec folder). With a second
folder, the spec folder of `signoff sim signoff/euplo.toml conformity --samples 30`, it also types
out conformity_draws.png. The figures are the channel's with its core drawn and extracted, the
other blocks from their schematics.
"""
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/euplo/spec")
DRAWS = Path(sys.argv[2]) if len(sys.argv) > 2 else None
OUT = Path(__file__).parent
CORNERS = [("tt", "tt, 1.8 V, 27 C"), ("ss_cold", "ss, 1.62 V, 0 C"), ("ff_hot", "ff, 1.98 V, 70 C")]


def table(path, columns):
    """Read a wrdata table with a header line; fail on anything that is not a number."""
    lines = path.read_text().split("\n")
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if not rows:
        raise SystemExit(f"plots: {path} holds no data")
    return [[row[column] for row in rows] for column in columns]


def law(current):
    return 200e-9 * math.log10(current / 5e-9)


def corner_plot(value, limits=()):
    """One curve a corner of the conformity sweep at the trimmed code; value(iin, iout) in the plot's unit."""
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, label in CORNERS:
        iin, iout = table(RUN / "conformity" / corner / "final.dat", [1, 2])
        axes.semilogx(iin, [value(current, out) for current, out in zip(iin, iout)], label=label)
    for limit in limits:
        axes.axhline(limit, color="r", linestyle="--")
    return figure, axes


# transfer curve at the trimmed code
figure, axes = corner_plot(lambda current, out: out * 1e9)
iin, _ = table(RUN / "conformity" / "tt" / "final.dat", [1, 2])
axes.semilogx(iin, [law(value) * 1e9 for value in iin], "k:", label="200 nA/decade through 5 nA")
axes.set_xlabel("photocurrent (A)")
axes.set_ylabel("output current (nA)")
axes.set_title("Transfer after calibration (core extracted)")
axes.grid(True, which="both", alpha=0.3)
axes.legend()
figure.tight_layout()
figure.savefig(OUT / "transfer.png", dpi=90)

# conformity error
figure, axes = corner_plot(lambda current, out: (out - law(current)) / 20e-9, (1, -1))
axes.set_xlabel("photocurrent (A)")
axes.set_ylabel("e(Iin) (dB)")
axes.set_title("Log conformity after calibration (core extracted)")
axes.grid(True, which="both", alpha=0.3)
axes.legend()
figure.tight_layout()
figure.savefig(OUT / "conformity.png", dpi=90)

# calibration and steps at tt
time, iout = table(RUN / "transfer" / "tt" / "transfer.dat", [0, 1])
figure, axes = plt.subplots(figsize=(6, 4))
axes.plot([value * 1e6 for value in time], [value * 1e9 for value in iout])
axes.set_xlabel("time (us)")
axes.set_ylabel("output current (nA)")
axes.set_title("Calibration from en at 20 us, then 10 nA, 100 nA, 1 uA, 10 uA (core extracted, tt)")
axes.title.set_fontsize(9)
axes.grid(True, alpha=0.3)
figure.tight_layout()
figure.savefig(OUT / "calibration.png", dpi=90)
# settling step at tt: 10 nA to 100 nA at 20 us
time, iout = table(RUN / "settling" / "tt" / "settling.dat", [0, 1])
figure, axes = plt.subplots(figsize=(6, 4))
axes.plot([value * 1e6 for value in time], [value * 1e9 for value in iout])
final = iout[-1] * 1e9
axes.axhline(final + 20, color="r", linestyle="--")
axes.axhline(final - 20, color="r", linestyle="--")
axes.set_xlabel("time (us)")
axes.set_ylabel("output current (nA)")
axes.set_title("10 nA to 100 nA step at 20 us, 1 dB about the value 200 us later (core extracted, tt)")
axes.title.set_fontsize(9)
axes.grid(True, alpha=0.3)
figure.tight_layout()
figure.savefig(OUT / "settling.png", dpi=90)
written = ["transfer.png", "conformity.png", "calibration.png", "settling.png"]

# conformity over the mismatch draws, one curve a draw
if DRAWS is not None:
    folders = sorted((DRAWS / "conformity").glob("*_sample_*"))
    if not folders:
        raise SystemExit(f"plots: no draws under {DRAWS / 'conformity'}")
    figure, axes = plt.subplots(figsize=(6, 4))
    for folder in folders:
        iin, iout = table(folder / "final.dat", [1, 2])
        axes.semilogx(iin, [(out - law(current)) / 20e-9 for current, out in zip(iin, iout)],
                      color="C0", alpha=0.4, linewidth=0.8)
    for limit in (1, -1):
        axes.axhline(limit, color="r", linestyle="--")
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("e(Iin) (dB)")
    corners = sorted({folder.name.split("_sample_")[0] for folder in folders})
    axes.set_title(f"Log conformity after calibration, {len(folders)} mismatch draws at {', '.join(corners)} (core extracted)")
    axes.title.set_fontsize(9)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "conformity_draws.png", dpi=90)
    written.append("conformity_draws.png")
print("plots: wrote " + ", ".join(written), file=sys.stderr)
