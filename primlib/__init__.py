# ----------------------------------------------------------------------------
# __init__.py    argpixel-primlib layout primitives for sky130A
# ----------------------------------------------------------------------------

from . import guard_ring, mirror_ncas, switch_dummy

PRIMITIVES = {
    "mirror_ncas": mirror_ncas,
    "switch_dummy": switch_dummy,
    "guard_ring": guard_ring,
}
