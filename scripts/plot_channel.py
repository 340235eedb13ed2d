"""Generates doc/img/channel_loss.png, the package channel's insertion loss against frequency."""

import os
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lugvane.channel import loss_db_at, read_ac, simulate  # noqa: E402

MARK = 8e9


def sweep():
    with tempfile.TemporaryDirectory() as directory:
        simulate([
            "ac lin 400 50meg 20g",
            "wrdata line.txt v(far)",
            "wrdata padded.txt v(padfar)",
        ], directory)
        return read_ac(os.path.join(directory, "line.txt")), read_ac(os.path.join(directory, "padded.txt"))


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "img", "channel_loss.png")
    (freq, line), (_, padded) = sweep()
    mark = loss_db_at(freq, line, MARK)

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(freq / 1e9, -20 * np.log10(np.abs(line)), label="line alone")
    axes.plot(freq / 1e9, -20 * np.log10(np.abs(padded)), "--", label="line with 120 fF pads")
    axes.plot([MARK / 1e9], [mark], "o", color="black")
    axes.annotate(f"{mark:.2f} dB at 8 GHz", (MARK / 1e9, mark), xytext=(-20, 14),
                  textcoords="offset points", ha="right")
    axes.set_xlim(0, 20)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("One line of the package channel, 50 ohm ports")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()

    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    figure.savefig(target)
    print(f"loss_8g_db = {mark:.3f}")


if __name__ == "__main__":
    main()
