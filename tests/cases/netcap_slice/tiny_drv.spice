* driver of the made-up slice for the slice wiring tests
.subckt tiny_drv Y YN VSS
C0 Y VSS 1f
C1 YN VSS 1.2f
C2 Y YN 0.1f
.ends tiny_drv
