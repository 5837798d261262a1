* ----------------------------------------------------------------------------
* sky130_fd_sc_hd__inv_1.sp: drawn inverter at kit sizes
* ----------------------------------------------------------------------------

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y

* pull-up
Xpullup    Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15

* pull-down
Xpulldown  Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15

.ends sky130_fd_sc_hd__inv_1
