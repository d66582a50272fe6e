# ----------------------------------------------------------------------------
# __init__.py    argpixel-primlib layout primitives for sky130A
# ----------------------------------------------------------------------------

from .blocks import cds_array, cds_column, cds_pixel, compact_pixel
from .primitives import guard_ring, mirror_ncas, pair_inter, storage_array, switch_dummy

PRIMITIVES = {
    "mirror_ncas": mirror_ncas,
    "switch_dummy": switch_dummy,
    "guard_ring": guard_ring,
    "pair_inter": pair_inter,
    "storage_array": storage_array,
}

BLOCKS = {
    "cds_array": cds_array,
    "cds_column": cds_column,
    "cds_pixel": cds_pixel,
    "compact_pixel": compact_pixel,
}
