* ----------------------------------------------------------------------------
* sky130_fd_sc_hd__xor2_1.sp: drawn two-input XOR at kit sizes
* ----------------------------------------------------------------------------

.subckt sky130_fd_sc_hd__xor2_1 A B VGND VNB VPB VPWR X

* internal NOR of A and B
Xnor_pullup_a    nor_top A     VPWR     VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xnor_pullup_b    nor     B     nor_top  VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xnor_pulldown_a  nor     A     VGND     VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
Xnor_pulldown_b  nor     B     VGND     VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15

* output stage, X = !(nor | A & B)
* pull-up: A and B in parallel from the supply, in series with the NOR input
Xout_pullup_a    shared  A     VPWR     VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xout_pullup_b    shared  B     VPWR     VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xout_pullup_nor  X       nor   shared   VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15

* pull-down: the NOR input alone, in parallel with the stack of B (output side) and A
Xout_pulldown_nor X      nor   VGND     VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
Xout_pulldown_b  X       B     stack    VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
Xout_pulldown_a  stack   A     VGND     VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15

.ends sky130_fd_sc_hd__xor2_1
