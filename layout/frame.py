# Frame of the drawn core: the pitches and line places that the cell, the column periphery,
# the row periphery and the core share

# the thin cell: its width is the column pitch, its height the row pitch (at most 4.0 um2)
PITCH = 3.60
ROW = 1.10
ROWS = 16
COLUMNS = 16

# Metal2 lines down each column, 0.2 wide: VSS on both edges (shared with the neighbour),
# BL and BLB mirrored about the middle, VDD in the middle
LINE = 0.2
X_VSS = (0.0, PITCH)
X_BL = 1.20
X_BLB = PITCH - X_BL
X_VDD = PITCH / 2

# Inside the array the column's edges carry the wordline's poly-to-Metal3 stacks (Metal2 pads at
# X_WL and PITCH - X_WL), so its VSS lines run over the NMOS columns at X_VSS_CELL and join the
# edge lines in the strip under the array
X_WL = 0.205
X_VSS_CELL = (0.625, PITCH - 0.625)

# each row's wordline on Metal3 across the column at this height in the row; the same in a
# mirrored row, since it is the row's middle
Y_WL = ROW / 2
