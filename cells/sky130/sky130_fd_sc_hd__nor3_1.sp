* ----------------------------------------------------------------------------
* sky130_fd_sc_hd__nor3_1.sp: drawn three-input NOR at kit sizes
* ----------------------------------------------------------------------------

.subckt sky130_fd_sc_hd__nor3_1 A B C VGND VNB VPB VPWR Y

* series pull-up, three high
* A sits next to the supply and C next to the output, as in the kit layout,
* because the stack position sets the difference between the three arcs.
Xpullup_a    top   A VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xpullup_b    mid   B top   VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xpullup_c    Y     C mid   VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15

* parallel pull-down
Xpulldown_a  Y     A VGND  VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
Xpulldown_b  Y     B VGND  VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
Xpulldown_c  Y     C VGND  VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15

.ends sky130_fd_sc_hd__nor3_1
