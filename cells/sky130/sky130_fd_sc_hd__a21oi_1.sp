* ----------------------------------------------------------------------------
* sky130_fd_sc_hd__a21oi_1.sp: drawn AND-OR-invert, Y = !((A1 & A2) | B1), at kit sizes
* ----------------------------------------------------------------------------

.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y

* pull-up: A1 and A2 in parallel from the supply, in series with B1 to the output
Xpullup_a1   shared A1 VPWR   VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xpullup_a2   shared A2 VPWR   VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xpullup_b1   Y      B1 shared VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15

* pull-down: A1 next to the output and A2 next to ground, as in the kit layout,
* because the stack position sets the difference between the A1 and A2 arcs;
* B1 alone in parallel with the stack
Xpulldown_a1 Y      A1 stack  VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
Xpulldown_a2 stack  A2 VGND   VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
Xpulldown_b1 Y      B1 VGND   VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15

.ends sky130_fd_sc_hd__a21oi_1
