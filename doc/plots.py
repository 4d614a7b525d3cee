"""Draws the datasheet's plots from the waveforms of a sign-off run, whose folder the plot titles name.

python3 doc/plots.py build/signoff/harvester
"""

import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import waveforms  # noqa: E402


def system_plot(run, out):
    path = os.path.join(run, "spec", "system", "tt_vdd_3.0", "system.txt")
    time, wave = waveforms.read(path, waveforms.BENCHES["system"][1])
    figure, axes = plt.subplots(3, 1, figsize=(6, 4.5), sharex=True)
    axes[0].plot(time * 1e3, wave["vs"])
    axes[0].set_ylabel("Vs (V)")
    axes[1].plot(time * 1e3, wave["vres"])
    axes[1].set_ylabel("Vres (V)")
    axes[2].plot(time * 1e3, wave["il"] * 1e6)
    axes[2].set_ylabel("I(L) (uA)")
    axes[2].set_xlabel("time (ms)")
    axes[0].set_title(f"system bench, tt, 3.0 V, drawn off_detector extracted ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def flyback_plot(run, out):
    path = os.path.join(run, "spec", "flyback", "tt_vdd_3.0", "flyback.txt")
    time, wave = waveforms.read(path, waveforms.BENCHES["flyback"][1])
    close, _ = waveforms.flybacks(time, wave)[0]
    window = (time > close - 0.5e-6) & (time < close + 4e-6)
    shown = (time[window] - close) * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(6, 4.5), sharex=True)
    axes[0].plot(shown, wave["vs"][window], label="Vs")
    axes[0].plot(shown, wave["lx"][window], label="V(lx)")
    axes[0].legend(fontsize=7)
    axes[0].set_ylabel("V")
    axes[1].plot(shown, wave["il"][window] * 1e6)
    axes[1].set_ylabel("I(L) (uA)")
    axes[2].plot(shown, wave["sw_fb"][window])
    axes[2].set_ylabel("sw_fb (V)")
    axes[2].set_xlabel("time from closing (us)")
    axes[0].set_title(f"flyback bench, tt, 3.0 V, drawn off_detector extracted ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = os.path.dirname(__file__)
    system_plot(argv[1], os.path.join(folder, "system_tt.png"))
    flyback_plot(argv[1], os.path.join(folder, "flyback_tt.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
