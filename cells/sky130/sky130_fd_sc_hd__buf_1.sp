* ----------------------------------------------------------------------------
* sky130_fd_sc_hd__buf_1.sp: drawn two-stage buffer at kit sizes
* ----------------------------------------------------------------------------

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X

* input stage
Xpullup_in    mid A   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xpulldown_in  mid A   VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15

* output stage
Xpullup_out   X   mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xpulldown_out X   mid VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15

.ends sky130_fd_sc_hd__buf_1
