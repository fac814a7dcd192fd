"""Plots of the datasheet, small PNGs for doc/."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DPI = 90
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
OTHER_COLOURS = ["tab:green", "tab:orange", "tab:brown", "tab:gray"]


def colour(label, index):
    corner = label.split(",")[0]
    return CORNER_COLOURS.get(corner, OTHER_COLOURS[index % len(OTHER_COLOURS)])


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def plot_startup(waves, logic_wave, logic_label, path, end_us=14):
    """VOUT of every start-up run, and the logic's signals and trim code of one of them, up to end_us."""
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7.5, 6.4), sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 1.4, 1.4]})
    for index, (label, name, wave) in enumerate(waves):
        style = "-" if name.endswith("0.02") else "--"
        top.plot(1e6 * wave["time"], wave["vout"], style, color=colour(label, index), lw=1.1, label=label)
    top.set_ylabel("VOUT (V)")
    top.legend(fontsize=7, ncol=2, loc="upper left")
    top.grid(alpha=0.3)

    time = 1e6 * logic_wave["time"]
    signals = (("enable", "EN"), ("aok", "AOK"), ("cal", "CAL"), ("ready", "READY"))
    for index, (key, _) in enumerate(signals):
        middle.plot(time, logic_wave[key] + 1.4 * (len(signals) - 1 - index), color="black", lw=1.0)
    middle.set_yticks([1.4 * (len(signals) - 1 - index) + 0.5 for index in range(len(signals))])
    middle.set_yticklabels([name for _, name in signals], fontsize=8)
    middle.grid(alpha=0.3, axis="x")

    bottom.step(time, logic_wave["code"], where="post", color="black", lw=1.0)
    bottom.set_ylabel("trim code")
    bottom.set_ylim(-1, 32)
    bottom.set_yticks([0, 8, 16, 24, 31])
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(0, end_us)
    bottom.grid(alpha=0.3)
    middle.set_title(f"logic and trim code at {logic_label}", fontsize=8)
    figure.tight_layout()
    return save(figure, path)


def plot_trim(points, step_mv, path):
    """Found code against planted offset for each corner, with the nominal transfer."""
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    planted = [offset for corner_points in points.values() for offset, _ in corner_points]
    span = np.linspace(min(planted) - 1, max(planted) + 1, 200)
    axis.plot(span, np.clip(15.5 - span / step_mv, 0, 31), "--", color="gray", lw=1, label="1 mV a step")
    markers = ["o", "s", "^", "D"]
    for index, (corner, corner_points) in enumerate(sorted(points.items())):
        offsets, codes = zip(*sorted(corner_points))
        axis.plot(offsets, codes, markers[index % len(markers)], color=colour(corner, index), ms=6,
                  mfc="none", label=corner)
    axis.set_xlabel("planted offset (mV)")
    axis.set_ylabel("found code")
    axis.set_yticks([0, 4, 8, 12, 16, 20, 24, 28, 31])
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    return save(figure, path)


def plot_psr(curves, limits, path):
    """Rejection against frequency, one curve a run; limits are (figure, min, stretch)."""
    figure, axis = plt.subplots(figsize=(6.8, 4.2))
    for index, (label, curve) in enumerate(curves):
        style = "--" if label.endswith(" 0 pF") else "-"
        axis.semilogx(curve["frequency"], curve["rejection_db"], style, color=colour(label, index), lw=1.1,
                      label=label)
    points = {"dc_db": (1.0, "DC"), "at_100k_db": (1e5, "100 kHz"), "at_1m_db": (1e6, "1 MHz")}
    for name, minimum, stretch in limits:
        if name in points and minimum is not None:
            frequency, where = points[name]
            axis.plot(frequency, minimum, "v", color="gray" if stretch else "black", ms=8,
                      label=f"limit at {where}" + (", stretch" if stretch else ""))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    return save(figure, path)


def plot_loop(curves, path):
    """Gain and phase at the FB break and at the pass-gate break; each curve comes with its two crossings,
    (frequency, phase margin) or None, which are marked."""
    figure, axes = plt.subplots(2, 2, figsize=(8.6, 5.8), sharex=True)
    for index, (label, bode, *crossings) in enumerate(curves):
        style = dict(color=colour(label, index), lw=1.0, ls="--" if index == 3 else "-")
        for column, (gain, phase) in enumerate((("fb_db", "fb_deg"), ("pg_db", "pg_deg"))):
            axes[0, column].semilogx(bode["frequency"], bode[gain], label=label, **style)
            axes[1, column].semilogx(bode["frequency"], bode[phase], **style)
            if column < len(crossings) and crossings[column] is not None:
                frequency, margin = crossings[column]
                axes[0, column].plot(frequency, 0, "o", color=style["color"], ms=4)
                axes[1, column].plot(frequency, margin - 180, "o", color=style["color"], ms=4)
    for column, title in enumerate(("opened at FB", "opened at the pass gate")):
        axes[0, column].set_title(title, fontsize=9)
        axes[0, column].axhline(0, color="black", lw=0.6)
        axes[0, column].set_ylim(-60, 120)
        axes[1, column].axhline(-180, color="black", lw=0.6)
        axes[1, column].set_ylim(-450, 90)
        axes[1, column].set_yticks([-360, -270, -180, -90, 0, 90])
        axes[1, column].set_xlabel("frequency (Hz)")
        for row in (0, 1):
            axes[row, column].grid(alpha=0.3, which="both")
    axes[0, 0].set_ylabel("gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    axes[0, 0].legend(fontsize=7)
    figure.tight_layout()
    return save(figure, path)


def plot_load_step(step, path, lead_us=2.0):
    """Load current, and VOUT of the transistors and of the model, from lead_us before the load first moves.
    The record may begin with the regulator's own start-up, which would swamp the step."""
    load = step["iload"]
    moving = np.nonzero(np.abs(load - load[0]) > 0.05 * (load.max() - load.min()))[0]
    keep = step["time"] >= (step["time"][moving[0]] - 1e-6 * lead_us if len(moving) else step["time"][0])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.8, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [1, 2.5]})
    time = 1e6 * step["time"][keep]
    top.plot(time, 1e3 * load[keep], color="black", lw=1.0)
    top.set_ylabel("load (mA)")
    top.grid(alpha=0.3)
    bottom.plot(time, step["vout_transistors"][keep], color="tab:blue", lw=1.1, label="transistors")
    bottom.plot(time, step["vout_model"][keep], "--", color="tab:red", lw=1.1, label="model")
    bottom.set_ylabel("VOUT (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    bottom.legend(fontsize=8)
    figure.tight_layout()
    return save(figure, path)
