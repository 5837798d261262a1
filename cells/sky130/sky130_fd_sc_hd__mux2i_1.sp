* ----------------------------------------------------------------------------
* sky130_fd_sc_hd__mux2i_1.sp: drawn inverting 2:1 multiplexer at kit sizes
* ----------------------------------------------------------------------------

.subckt sky130_fd_sc_hd__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y

* select inverter
Xsel_pullup      s_n     S     VPWR     VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xsel_pulldown    s_n     S     VGND     VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15

* A0 branch, on while S is low
Xa0_pullup_s     top0    S     VPWR     VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xa0_pullup       Y       A0    top0     VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xa0_pulldown     Y       A0    bottom0  VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
Xa0_pulldown_s   bottom0 s_n   VGND     VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15

* A1 branch, on while S is high
Xa1_pullup_s     top1    s_n   VPWR     VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xa1_pullup       Y       A1    top1     VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xa1_pulldown     Y       A1    bottom1  VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
Xa1_pulldown_s   bottom1 S     VGND     VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15

.ends sky130_fd_sc_hd__mux2i_1
