* load of the made-up slice, placed twice
.subckt tiny_load CK CKN VSS
C0 CK VSS 0.5f
C1 CKN VSS 0.75f
C2 CK CKN 0.05f
C3 CK n1 0.2f
.ends tiny_load
