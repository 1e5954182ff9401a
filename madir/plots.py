"""Plots of a lane run: eye at the data sampler input, front-end pulse response and loss.

python3 -m madir.plots RUN_FOLDER OUT_FOLDER
"""

import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

UI_PS = 62.5


def eye_plot(data, out, title):
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    for trace in data["traces"]:
        axis.plot(data["trace_time_ps"], 1e3 * trace, color="tab:blue", alpha=0.25, linewidth=0.7)
    axis.axvline(0, color="black", linewidth=0.6)
    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_xlabel("time from sampling instant (ps)")
    axis.set_ylabel("sampler input minus h1 term (mV)")
    axis.set_title(title, fontsize=9)
    axis.set_xlim(-UI_PS, UI_PS)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def pulse_plot(data, out, title):
    offsets_ps = 1e12 * data["offsets"]
    response = data["response"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=110)
    left.plot(offsets_ps / UI_PS, 1e3 * response, color="tab:blue", label="front end")
    cursor_times = data["tau"] * 1e12 + UI_PS * np.arange(data["cursors"].size)
    left.plot(cursor_times / UI_PS, 1e3 * data["cursors"], "o", color="tab:red", markersize=3, label="cursors")
    left.set_xlabel("time after bit edge (UI)")
    left.set_ylabel("pulse response (mV)")
    left.legend(fontsize=7)
    step = 1e-12
    impulse = np.diff(np.cumsum(response), prepend=0)
    frequency = np.fft.rfftfreq(8 * response.size, step)
    spectrum = np.abs(np.fft.rfft(impulse, 8 * response.size))
    rect = np.abs(np.sinc(frequency * UI_PS * 1e-12))
    gain = spectrum / np.maximum(rect, 1e-3)
    gain_db = 20 * np.log10(gain / gain[0])
    # The 1 UI pulse's spectrum has its first zero at 16 GHz, so the division stops short of it.
    keep = frequency <= 14e9
    right.plot(1e-9 * frequency[keep], gain_db[keep], color="tab:blue")
    right.axvline(8, color="grey", linewidth=0.6)
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("front-end gain (dB, from DC)")
    right.set_ylim(-30, 5)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def bathtub_plot(eye, ui, out, title):
    """eye is a model.StatisticalEye; ui in seconds."""
    floor = 1e-30
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=110)
    left.semilogy(eye.phase_offsets / ui, np.maximum(eye.ber_phase, floor), color="tab:blue")
    left.axhline(eye.target_ber, color="grey", linewidth=0.6)
    left.set_xlabel("sampling phase from the data phase (UI)")
    left.set_ylabel("estimated BER")
    right.semilogy(1e3 * eye.thresholds, np.maximum(eye.ber_threshold, floor), color="tab:blue")
    right.axhline(eye.target_ber, color="grey", linewidth=0.6)
    right.set_xlabel("sampler threshold (mV)")
    right.set_ylabel("estimated BER")
    for axis in (left, right):
        axis.set_ylim(floor, 1)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def training_plot(trace, out, title):
    """trace is the training run's record: word clocks, sequencer state and the codes."""
    words = np.asarray(trace["word"])
    if words.size == 0:
        raise ValueError("the training trace is empty")
    figure, axis = plt.subplots(figsize=(8, 3.6), dpi=110)
    top = 64
    for name in ("h1", "hp", "lp", "ioff", "mon_off", "mon_dly"):
        values = np.asarray(trace[name])
        if values.size != words.size:
            raise ValueError(f"the training trace holds {values.size} {name} codes for {words.size} word clocks")
        top = max(top, 128 if values.max() >= 64 else 64)  # ioff has seven bits
        axis.step(words, values, where="post", linewidth=0.9, label=name)

    # State changes
    states = trace["state"]
    labelled = None
    for index, state in enumerate(states):
        if index == 0 or state != states[index - 1]:
            axis.axvline(words[index], color="grey", linewidth=0.5)
            # Short states would print over each other, so a label needs 3 % of the run to its left.
            if labelled is None or words[index] - labelled > 0.03 * (words[-1] - words[0]):
                axis.text(words[index], 0.98 * top, f" {state}", rotation=90, fontsize=6, va="top", ha="left")
                labelled = words[index]
    axis.set_ylim(0, top)
    axis.set_xlim(words[0], words[-1])
    axis.set_xlabel("word clocks")
    axis.set_ylabel("code")
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print(__doc__)
        return 2
    run, out = Path(argv[0]), Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    corner = run.name
    eye = np.load(run / "eye.npz")
    pulse = np.load(run / "pulse.npz")
    eye_plot(eye, out / f"eye_{corner}.png", f"Eye at the data sampler input, schematic lane, {corner}")
    pulse_plot(pulse, out / f"frontend_{corner}.png", f"Front end at the sampler input, schematic, {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
