* made-up slice: tiny_drv into two tiny_load, the second with its clock ports crossed
.subckt tiny_slice P PN VSS
Cxdrv0 P VSS 1f
Cxdrv1 PN VSS 1.2f
Cxdrv2 P PN 0.1f
Cxa0 P VSS 0.5f
Cxa1 PN VSS 0.75f
Cxa2 P PN 0.05f
Cxa3 P xa.n1 0.2f
Cxb0 PN VSS 0.5f
Cxb1 P VSS 0.75f
Cxb2 PN P 0.05f
Cxb3 PN xb.n1 0.2f
Cw0 P VSS 0.3f
Cw1 P 0 0.08f
Cw2 PN VSS 0.384f
Cw3 P PN 0.02f
.ends tiny_slice
