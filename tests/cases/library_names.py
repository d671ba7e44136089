# ============================================================================
# library_names.py  prints the poshcells PCells KLayout knows
# ============================================================================
import klayout.db as db

library = db.Library.library_by_name("poshcells", "sg13g2")
print("pcells:", " ".join(sorted(library.layout().pcell_names())) if library else "none")
