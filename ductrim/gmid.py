# ----------------------------------------------------------------------------
# gmid.py: gm/ID tables of the sg13_hv devices
# ----------------------------------------------------------------------------
import argparse
import csv

from ductrim.spice import ROOT, SimulationError, corners, header, run

FOLDER  = ROOT / "build" / "gmid"
LENGTHS = (0.5, 1, 2, 5, 10)
WIDTH   = 10.0
VDS     = 0.6
STEP    = 0.005
DELTA   = 0.01


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------
def deck(corner, device, lengths, width, vds):
    """Every length twice, at VDS and at VDS + DELTA. A PMOS is swept with negative voltages."""
    sign = -1 if device.endswith("pmos") else 1
    lines = [f"* gm/ID sweep of {device}", header(corner), "Vg g 0 0"]
    for index, length in enumerate(lengths):
        for drain, voltage in (("a", vds), ("b", vds + DELTA)):
            name = f"{drain}{index}"
            lines.append(f"V{name} d{name} 0 {sign * voltage}")
            lines.append(f"X{name} d{name} g 0 0 {device} w={width}u l={length}u")
    currents = " ".join(f"i(V{drain}{index})" for index in range(len(lengths)) for drain in "ab")
    lines += [
        ".option method=gear reltol=1e-4",
        f".dc Vg 0 {sign * 2.0} {sign * STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {device}.dat {currents}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------
def sweep(corner, device, lengths=LENGTHS, width=WIDTH, vds=VDS):
    """Rows of (L, VGS, gm/ID, ID/W, gm/gds) from one run; a failed or empty sweep raises."""
    folder = FOLDER / corner.name
    path = folder / f"{device}.dat"
    path.unlink(missing_ok=True)
    run(deck(corner, device, lengths, width, vds), folder, device)
    if not path.exists():
        raise SimulationError(f"{device} at {corner.name}: no sweep written")
    table = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    columns = 1 + 2 * len(lengths)
    if len(table) < 10 or any(len(row) != columns for row in table):
        raise SimulationError(f"{device} at {corner.name}: empty or garbled sweep")
    data = [[abs(float(value)) for value in row] for row in table]

    rows = []
    for index, length in enumerate(lengths):
        current = [row[1 + 2 * index] for row in data]
        shifted = [row[2 + 2 * index] for row in data]
        for point in range(1, len(data) - 1):
            drain = current[point]
            if drain < 1e-12:
                continue
            gm  = (current[point + 1] - current[point - 1]) / (data[point + 1][0] - data[point - 1][0])
            gds = (shifted[point] - drain) / DELTA
            rows.append((length, data[point][0], gm / drain, drain / width,
                         gm / gds if gds > 0 else float("inf")))
    if not any(gmid > 1 for _, _, gmid, _, _ in rows):
        raise SimulationError(f"{device} at {corner.name}: no current in the sweep")
    return rows


def write(corner, device, rows):
    path = FOLDER / f"{device}_{corner.name}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["l_um", "vgs_v", "gm_id_per_v", "id_w_a_per_um", "gm_gds"])
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])
    return path


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_hv_nmos and sg13_hv_pmos")
    parser.add_argument("--corner", action="append", default=[],
                        help="a corner besides typical, repeatable")
    parser.add_argument("--vds", type=float, default=VDS)
    parser.add_argument("--width", type=float, default=WIDTH, help="um")
    options = parser.parse_args()

    known = corners()
    for name in ["typical"] + [name for name in options.corner if name != "typical"]:
        if name not in known:
            parser.error(f"unknown corner {name}; known: {', '.join(known)}")
        for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
            rows = sweep(known[name], device, width=options.width, vds=options.vds)
            print(write(known[name], device, rows))


if __name__ == "__main__":
    main()
