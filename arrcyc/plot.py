import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from arrcyc.codes import read_columns


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m arrcyc.plot WAVE_DAT TITLE OUT_PNG", file=sys.stderr)
        return 2
    wave = read_columns(argv[1], ["time", "x2_out", "sh_out", "x2_node_cm", "x2_node_diff", "vicm",
                                  "x_cx_o", "x_cz_o", "s_csg", "stb"])
    time = [value * 1e6 for value in wave["time"]]
    start, stop = 1.2, 10.6
    keep = [index for index, moment in enumerate(time) if start <= moment <= stop]
    pick = lambda name: [wave[name][index] for index in keep]
    moments = [time[index] for index in keep]

    figure, axes = plt.subplots(3, 1, figsize=(8, 6.4), sharex=True)
    axes[0].plot(moments, pick("x2_out"), label="x2 output", linewidth=0.8)
    axes[0].plot(moments, pick("sh_out"), label="S&H output", linewidth=0.8)
    axes[0].set_ylabel("differential (V)")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(moments, [value * 1e3 for value in pick("x2_node_diff")], label="x2 summing nodes, differential",
                 linewidth=0.8)
    axes[1].plot(moments, [(cm - ref) * 1e3 for cm, ref in zip(pick("x2_node_cm"), pick("vicm"))],
                 label="x2 summing nodes, common mode from vicm", linewidth=0.8)
    axes[1].set_ylabel("mV")
    axes[1].set_ylim(-60, 60)
    axes[1].legend(loc="upper right", fontsize=8)
    offsets = {"x_cx_o": 0, "x_cz_o": 2, "s_csg": 4, "stb": 6}
    for name, offset in offsets.items():
        axes[2].plot(moments, [value / 1.8 + offset for value in pick(name)], linewidth=0.7)
        axes[2].text(stop + 0.05, offset + 0.3, name, fontsize=7)
    axes[2].set_yticks([])
    axes[2].set_xlabel("time (us)")
    figure.suptitle(argv[2], fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[3], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
