"""Phase noise by source, an estimate, from runs of bench model: one panel a temperature end.

    python model/plot.py OUT.png RUN/phase_noise.json [...]
"""

import json
import sys
from pathlib import Path

import numpy as np

LABELS = {"array": "array (ISF, .noise)", "control": "control path (V_CTRL to tail)",
          "pump_pfd": "pump and PFD", "filter_r": "filter R", "bias": "bias cell",
          "div_phbuf": "dividers and phase buffers"}


def main(out, files):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    runs = [json.loads(Path(f).read_text()) for f in files]
    if not runs:
        raise SystemExit("plot: no phase_noise.json given")
    runs.sort(key=lambda r: r["temp"])
    fig, axes = plt.subplots(1, len(runs), figsize=(4.2 * len(runs), 3.6), dpi=100,
                             sharey=True, squeeze=False)
    for ax, r in zip(axes[0], runs):
        f = np.array(r["f"])
        total = np.zeros_like(f)
        for k, s in r["s_phi"].items():
            s = np.array(s)
            total += s
            ax.semilogx(f, 10 * np.log10(np.maximum(s / 2, 1e-30)), lw=1,
                        label=f"{LABELS.get(k, k)}: {r['jitter_ps'][k]:.2f} ps")
        ax.semilogx(f, 10 * np.log10(total / 2), "k", lw=1.6,
                    label=f"total: {r['jitter_ps']['total']:.2f} ps rms")
        ax.set_title(f"{r['corner']}, {r['temp']:g} C", fontsize=9)
        ax.set_xlabel("offset (Hz)")
        ax.set_ylim(-170, -70)
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=6, loc="lower left")
    axes[0][0].set_ylabel("L(f), dBc/Hz (estimate)")
    fig.suptitle("Tamsel phase noise by source, an estimate (ISF and .noise; bench model)",
                 fontsize=9)
    fig.text(0.01, 0.005, "runs: " + "; ".join(r["run"] for r in runs), fontsize=5)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) >= 3:
        main(sys.argv[1], sys.argv[2:])
    else:
        raise SystemExit(__doc__)
