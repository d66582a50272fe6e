# ----------------------------------------------------------------------------
# layouts.toml    flattened layouts of the datasheet tests, in nm
# ----------------------------------------------------------------------------

# 12.19 um x 17.99 um, with a label outside the shapes
[storage_array_memory]
boxes  = [[-1390, -1995, 10800, 15995], [0, 0, 9000, 12000]]
labels = [[20000, 30000, "gate"]]

# 31.07 um x 13.07 um from two strips and a finger
[guard_ring_p]
boxes  = [[0, 0, 31070, 500], [0, 12570, 31070, 13070], [100, 100, 200, 12000]]
labels = [[-5000, 0, "vss"]]
