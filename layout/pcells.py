# GELRAM: the kit's PCells that layout/column.py places, written to one GDS (make layout runs it).
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=FILE -r layout/pcells.py
# One cell a device variant, each called once from the SG13_dev library with the sizes of the
# leaf netlists (spice/gelram_cell.sp, gelram_eq.sp, gelram_sa.sp, gelram_colsw.sp).
import pya

DEVICES = [  # cell name in the GDS, PCell, parameters (strings, as the PCells take them)
    ("pc_cmim", "cmim", {"model": "cap_cmim", "w": "6u", "l": "6u"}),              # cell capacitor
    ("pc_acc", "nmosHV", {"model": "sg13_hv_nmos", "w": "0.3u", "l": "2u", "ng": "1"}),  # access
    ("pc_eqs", "nmos", {"model": "sg13_lv_nmos", "w": "2u", "l": "0.13u", "ng": "1"}),   # eq short
    ("pc_n05", "nmos", {"model": "sg13_lv_nmos", "w": "0.5u", "l": "0.13u", "ng": "1"}), # precharge, colsw
    ("pc_san", "nmos", {"model": "sg13_lv_nmos", "w": "3u", "l": "0.5u", "ng": "1"}),    # latch NMOS
    ("pc_sap", "pmos", {"model": "sg13_lv_pmos", "w": "1u", "l": "1u", "ng": "1"}),      # latch PMOS
    ("pc_ptap", "ptap1", {"w": "0.78u", "l": "0.78u"}),                                   # substrate tie
    ("pc_ntap", "ntap1", {"w": "1u", "l": "1u"}),                                         # SAP well tie
    ("pc_eqd", "nmos", {"model": "sg13_lv_nmos", "w": "1u", "l": "0.13u", "ng": "1"}),   # eq compensation
]

lib = pya.Library.library_by_name("SG13_dev")
ly = pya.Layout()
ly.dbu = 0.001
for name, pcell, params in DEVICES:
    variant = ly.create_cell(pcell, "SG13_dev", params)
    cell = ly.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)
for c in list(ly.each_cell()):
    if not c.name.startswith("pc_"):
        ly.delete_cell(c.cell_index())
ly.write(out)
