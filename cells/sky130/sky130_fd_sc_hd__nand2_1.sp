* ----------------------------------------------------------------------------
* sky130_fd_sc_hd__nand2_1.sp: drawn two-input NAND at kit sizes
* ----------------------------------------------------------------------------

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y

* parallel pull-up
Xpullup_a    Y     A VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xpullup_b    Y     B VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15

* series pull-down
* A sits next to the output and B next to ground, as in the kit layout,
* because the stack position sets the difference between the two arcs.
Xpulldown_a  Y     A stack VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
Xpulldown_b  stack B VGND  VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15

.ends sky130_fd_sc_hd__nand2_1
