# ZQ block schematic standing alone

The first CI run of `zq_cal` stopped every bench of the lane configuration within ten minutes:
signoff reads each listed cell from its own file, and `circuits/zq_cal.sp` instantiated
`predrv_inv` and `predrv_nand2`, which live only in `circuits/predrv.sp`. The development runs had
hidden this, because they concatenate every file of `circuits/` into one netlist.

`zq_cal.sp` now carries its own `zq_cal_inv` and `zq_cal_nand2`, the same devices as the
pre-driver's gates, so the file stands alone. A scan of every listed cell for subcircuits that
are neither its own, another listed cell nor a kit device found no other case.
