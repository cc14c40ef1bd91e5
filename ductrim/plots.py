# ----------------------------------------------------------------------------
# plots.py: datasheet curves of the reference from the extracted core
# ----------------------------------------------------------------------------
"""python3 -m ductrim.plots writes doc/vref_temperature.png and doc/vref_code.png
from typical-corner transients with the extracted bgr_core, without mismatch."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import bench, spice, trim  # noqa: E402

DOC = spice.ROOT / "doc"


def temperature_curves(setup):
    goal, code = bench.committed_target()
    nearest = round(code)
    codes = sorted({trim.CODE_MIN, nearest, trim.CODE_MAX})
    sweeps = bench.temperature_sweeps(setup, codes, "plot_temperature")
    figure, axis = plt.subplots(figsize=(8, 3.6), dpi=100)
    for one in codes:
        sweep = sweeps[one]
        label = f"code {one}" + (f", trimmed ({trim.box_tc(sweep):.1f} ppm/C)" if one == nearest else "")
        axis.plot(sweep.temperature, sweep.vref * 1e3, marker="o", markersize=3, label=label)
    axis.axhline(goal * 1e3, color="grey", linestyle=":", label=f"production target {goal:.4f} V at 27 C")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title("VREF against temperature, typical corner, extracted bgr_core", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.tight_layout()
    figure.savefig(DOC / "vref_temperature.png")


def code_curve(setup):
    room = bench.code_sweep(setup, trim.ROOM_C, "plot_code")
    codes = sorted(room)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(codes, [room[one] * 1e3 for one in codes], marker="o", markersize=3)
    axis.set_xlabel("trim code")
    axis.set_ylabel("VREF at 27 C (mV)")
    axis.set_title("Trim characteristic, typical corner, extracted bgr_core", fontsize=10)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "vref_code.png")


def main():
    setup = bench.Setup("plots")
    temperature_curves(setup)
    code_curve(setup)


if __name__ == "__main__":
    main()
