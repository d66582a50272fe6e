# cds_column as drawn at commit 63567b2, before the column took a pitch:
# its bounding box, rectangles by layer, and the sha256 of its rectangles
# (sorted), ports (in order) and labels (sorted), one a line

bbox   = [0, -15605, 45560, 40255]
sha256 = "6f960d210a94e925ac96c68fed308caeaa7a123bc5287a3f3183b4756d04b70a"

[layers]
li    = 196
m1    = 295
m2    = 215
m3    = 100
mcon  = 118
ndc   = 32
ndiff = 11
nsc   = 20
nsd   = 20
nwell = 7
pc    = 21
pdc   = 25
pdiff = 8
poly  = 59
psc   = 20
psd   = 20
via1  = 98
via2  = 66
