* sky130_fd_sc_hd__inv_1 as Magic extracts it, with one capacitor value garbled

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 Y A 0.0476f
C1 VGND Y 0.09986f
C2 VPWR A 0.04571f
C3 VGND VPWR 0.03401f
C4 VGND A 0.04768f
C5 Y VPB 0.01774f
C6 VPWR VPB 0.06649f
C7 A VPB 0.04506f
C8 VGND VPB 0.0l319f
C9 Y VPWR 0.12759f
C10 VGND VNB 0.24421f
C11 Y VNB 0.0961f
C12 VPWR VNB 0.20582f
C13 A VNB 0.13301f
C14 VPB VNB 0.33898f
.ends

