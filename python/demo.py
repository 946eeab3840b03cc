"""Runs the wake bench at typical and plots its three calibrations."""
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WAVES = ROOT / "build/signoff/fieldtrim.sim.wake/spec/wake/typical/wake_waves.txt"
PLOT = ROOT / "build/demo/calibration.png"


def read_waves(path):
    """wrdata writes a time column before every vector; keep the first and the values."""
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        values = [float(field) for field in fields]
        rows.append([values[0]] + values[1::2])
    if not rows:
        raise ValueError(f"{path}: no samples")
    return list(zip(*rows))


def main():
    run = subprocess.run(
        ["signoff", "sim", "signoff/fieldtrim.toml", "wake", "--corner", "typical"],
        cwd=ROOT, text=True, capture_output=True)
    print(run.stdout, end="")
    if run.returncode != 0 or not WAVES.is_file():
        print(run.stderr, file=sys.stderr)
        print("demo: the wake bench did not run", file=sys.stderr)
        return 1

    time, out, done, cal, *bits = read_waves(WAVES)
    vdd = max(out + done)
    code = []
    for sample in zip(*bits):
        levels = [value > vdd / 2 for value in sample]
        code.append(sum(level << index for index, level in enumerate(levels[:4])) - 16 * levels[4])
    micro = [1e6 * value for value in time]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5))
    axes[0].plot(micro, code, drawstyle="steps-post")
    axes[0].set_ylabel("trim code")
    axes[1].plot(micro, cal, label="cal")
    axes[1].plot(micro, done, label="done")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right")
    axes[2].plot(micro, out)
    axes[2].set_ylabel("out (V)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title("Wake bench, typical: SEL 15, SEL 0, then SEL 9 with 19 mV injected (extracted core)", fontsize=9)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=90)
    print(f"demo: wrote {PLOT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
