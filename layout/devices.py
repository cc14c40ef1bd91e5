# ----------------------------------------------------------------------------
# devices.py: kit device cells for the drawn blocks
# ----------------------------------------------------------------------------
"""Run in KLayout, one PCell at a time:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -rd output=build/gds/devices.gds -r layout/devices.py

Each device of the drawn blocks becomes one static cell of a fixed name, so the
gdstk script places the kit's own geometry and draws no device shapes.
"""
import os

import pya

KIT_GDS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# ----------------------------------------------------------------------------
# device lists
# ----------------------------------------------------------------------------
CORE = {
    "rppd_unit":   ("rppd",    {"w": "1u",    "l": "3.02u", "b": "0"}),
    "rppd_long":   ("rppd",    {"w": "1u",    "l": "54u",   "b": "0"}),
    "nmos_gate4":  ("nmosHV",  {"w": "10u",   "l": "0.45u", "ng": "1"}),
    "pmos_gate4":  ("pmosHV",  {"w": "2.5u",  "l": "0.45u", "ng": "1"}),
    "nmos_gate3":  ("nmosHV",  {"w": "20u",   "l": "0.45u", "ng": "2"}),
    "pmos_gate3":  ("pmosHV",  {"w": "5u",    "l": "0.45u", "ng": "2"}),
    "nmos_gate2":  ("nmosHV",  {"w": "40u",   "l": "0.45u", "ng": "4"}),
    "pmos_gate2":  ("pmosHV",  {"w": "10u",   "l": "0.45u", "ng": "4"}),
    "nmos_gate1":  ("nmosHV",  {"w": "80u",   "l": "0.45u", "ng": "8"}),
    "pmos_gate1":  ("pmosHV",  {"w": "20u",   "l": "0.45u", "ng": "8"}),
    "nmos_gate0":  ("nmosHV",  {"w": "160u",  "l": "0.45u", "ng": "16"}),
    "pmos_gate0":  ("pmosHV",  {"w": "40u",   "l": "0.45u", "ng": "16"}),
    "nmos_drive":  ("nmosHV",  {"w": "1u",    "l": "0.45u", "ng": "1"}),
    "pmos_drive":  ("pmosHV",  {"w": "2u",    "l": "0.45u", "ng": "1"}),
    "ptap":        ("ptap1",   {"w": "0.78u", "l": "0.78u"}),
    "ntap":        ("ntap1",   {"w": "1u",    "l": "1u"}),
}
AMP_INPUT = {
    "amp_input_pair":    ("pmosHV",  {"w": "100u",  "l": "8u",    "ng": "4"}),
    "amp_input_pdummy":  ("pmosHV",  {"w": "25u",   "l": "8u",    "ng": "1"}),
    "amp_input_cascode": ("nmosHV",  {"w": "20u",   "l": "4u",    "ng": "2"}),
    "amp_input_cdummy":  ("nmosHV",  {"w": "10u",   "l": "4u",    "ng": "1"}),
    "amp_input_load":    ("nmosHV",  {"w": "36u",   "l": "10u",   "ng": "1"}),
}
AMP = {
    "amp_xn6":    ("nmosHV",  {"w": "20u",   "l": "2u",    "ng": "4"}),
    "amp_xp7":    ("pmosHV",  {"w": "110u",  "l": "2u",    "ng": "10"}),
    "amp_xcc":    ("cmim",    {"w": "40.8u", "l": "40.8u"}),
    "amp_xrz":    ("rppd",    {"w": "0.5u",  "l": "48u",   "b": "0"}),
    "amp_xrb":    ("rppd",    {"w": "0.5u",  "l": "48u",   "b": "0"}),
    "amp_xbs":    ("nmosHV",  {"w": "2u",    "l": "0.45u", "ng": "1"}),
    "amp_xnb":    ("nmosHV",  {"w": "10u",   "l": "2u",    "ng": "2"}),
    "amp_xnt":    ("nmosHV",  {"w": "10u",   "l": "2u",    "ng": "2"}),
    "amp_xpb":    ("pmosHV",  {"w": "10u",   "l": "2u",    "ng": "2"}),
    "amp_xp5":    ("pmosHV",  {"w": "20u",   "l": "2u",    "ng": "4"}),
    "amp_xenn":   ("nmosHV",  {"w": "0.3u",  "l": "2u",    "ng": "1"}),
    "amp_xenp":   ("pmosHV",  {"w": "0.6u",  "l": "2u",    "ng": "1"}),
    "amp_xnbd":   ("nmosHV",  {"w": "1u",    "l": "0.45u", "ng": "1"}),
    "amp_xrd":    ("nmosHV",  {"w": "1u",    "l": "0.45u", "ng": "1"}),
    "amp_xld":    ("nmosHV",  {"w": "1u",    "l": "0.45u", "ng": "1"}),
    "amp_xpbu":   ("pmosHV",  {"w": "1u",    "l": "0.45u", "ng": "1"}),
    "amp_xoutd":  ("nmosHV",  {"w": "0.3u",  "l": "8u",    "ng": "1"}),
    "amp_xenfn":  ("nmosHV",  {"w": "0.3u",  "l": "20u",   "ng": "1"}),
    "amp_xenfp1": ("pmosHV",  {"w": "0.3u",  "l": "20u",   "ng": "1"}),
    "amp_xenfp2": ("pmosHV",  {"w": "0.3u",  "l": "20u",   "ng": "1"}),
    "amp_xenc":   ("cmim",    {"w": "16u",   "l": "16u"}),
    "amp_xsp1":   ("pmosHV",  {"w": "0.3u",  "l": "10u",   "ng": "1"}),
    "amp_xsp2":   ("pmosHV",  {"w": "0.3u",  "l": "10u",   "ng": "1"}),
    "amp_xsn2":   ("nmosHV",  {"w": "0.3u",  "l": "10u",   "ng": "1"}),
    "amp_xsn1":   ("nmosHV",  {"w": "0.3u",  "l": "10u",   "ng": "1"}),
    "amp_xspf":   ("pmosHV",  {"w": "0.3u",  "l": "4u",    "ng": "1"}),
    "amp_xsnf":   ("nmosHV",  {"w": "0.3u",  "l": "4u",    "ng": "1"}),
    "amp_xsense": ("nmosHV",  {"w": "1u",    "l": "2u",    "ng": "1"}),
    "amp_xbset":  ("pmosHV",  {"w": "4u",    "l": "2u",    "ng": "1"}),
    "amp_xbdio":  ("nmosHV",  {"w": "1u",    "l": "0.5u",  "ng": "1"}),
    "amp_xbmir":  ("nmosHV",  {"w": "6u",    "l": "0.5u",  "ng": "2"}),
    "amp_xbpdio": ("pmosHV",  {"w": "2u",    "l": "0.5u",  "ng": "1"}),
    "amp_xbout":  ("pmosHV",  {"w": "4u",    "l": "0.5u",  "ng": "1"}),
}
STARTUP   = {
    "startup_enn":    ("nmosHV",  {"w": "0.3u",  "l": "2u",    "ng": "1"}),
    "startup_enp":    ("pmosHV",  {"w": "0.6u",  "l": "2u",    "ng": "1"}),
    "startup_cut":    ("pmosHV",  {"w": "1u",    "l": "0.45u", "ng": "1"}),
    "startup_pull":   ("pmosHV",  {"w": "0.3u",  "l": "10u",   "ng": "1"}),
    "startup_det":    ("nmosHV",  {"w": "0.5u",  "l": "5u",    "ng": "1"}),
    "startup_sen":    ("nmosHV",  {"w": "10u",   "l": "1u",    "ng": "2"}),
    "startup_clamp1": ("nmosHV",  {"w": "0.5u",  "l": "10u",   "ng": "1"}),
    "startup_clamp2": ("nmosHV",  {"w": "0.5u",  "l": "10u",   "ng": "1"}),
    "startup_inj":    ("nmosHV",  {"w": "4u",    "l": "1u",    "ng": "2"}),
    "startup_unb":    ("nmosHV",  {"w": "1u",    "l": "4u",    "ng": "1"}),
    "startup_bleed1": ("pmosHV",  {"w": "0.3u",  "l": "2u",    "ng": "1"}),
    "startup_bleed2": ("nmosHV",  {"w": "0.3u",  "l": "2u",    "ng": "1"}),
    "startup_hold":   ("nmosHV",  {"w": "1u",    "l": "0.45u", "ng": "1"}),
    "startup_enfn1":  ("nmosHV",  {"w": "0.3u",  "l": "20u",   "ng": "1"}),
    "startup_enfn2":  ("nmosHV",  {"w": "0.3u",  "l": "20u",   "ng": "1"}),
    "startup_enfp":   ("pmosHV",  {"w": "0.3u",  "l": "4u",    "ng": "1"}),
    "startup_enc":    ("cmim",    {"w": "24u",   "l": "24u"}),
    "startup_sp1":    ("pmosHV",  {"w": "0.3u",  "l": "10u",   "ng": "1"}),
    "startup_sp2":    ("pmosHV",  {"w": "0.3u",  "l": "10u",   "ng": "1"}),
    "startup_sn2":    ("nmosHV",  {"w": "0.3u",  "l": "10u",   "ng": "1"}),
    "startup_sn1":    ("nmosHV",  {"w": "0.3u",  "l": "10u",   "ng": "1"}),
    "startup_spf":    ("pmosHV",  {"w": "0.3u",  "l": "4u",    "ng": "1"}),
    "startup_snf":    ("nmosHV",  {"w": "0.3u",  "l": "4u",    "ng": "1"}),
}
PCELLS    = {**CORE, **AMP_INPUT, **AMP, **STARTUP}
FIXED = {"npn13G2": "npn13G2"}


def main():
    output = globals().get("output", "build/gds/devices.gds")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("devices")

    for name, (pcell, parameters) in PCELLS.items():
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise SystemExit(f"devices: no PCell {pcell} in SG13_dev")
        static = layout.create_cell(name)
        static.copy_tree(variant)
        top.insert(pya.CellInstArray(static.cell_index(), pya.Trans()))

    kit = pya.Layout()
    kit.read(KIT_GDS)
    for name, source in FIXED.items():
        cell = layout.create_cell(name)
        cell.copy_tree(kit.cell(source))
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))

    for cell in list(layout.each_cell()):
        if cell.is_pcell_variant() or cell.is_library_cell():
            layout.delete_cell(cell.cell_index())
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)


main()
