# KLayout placement in micrometres

In the first trials of the layout script the cells were placed with `db.DTrans(x, y)` and `db.CellInstArray`. With two integers KLayout reads DTrans as a rotation code and a mirror flag, so the four units of a capacitor were turned and stacked on one another and DRC reported one MIM of 81.6 by 81.6 um (MIM.g). With floats and CellInstArray the offsets were taken in database units, so units meant 6.3 um apart lay 6 nm apart and DRC reported overlapping vias and off-grid Activ.

The script places every cell with `db.DCellInstArray` and `db.DTrans(rotation, db.DVector(x, y))`.
