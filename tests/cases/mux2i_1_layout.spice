* sky130_fd_sc_hd__mux2i_1, extracted by Magic
* ----------------------------------------------------------------------------
* mux2i_1_layout.spice: extracted mux2i_1, as written but for this banner
* ----------------------------------------------------------------------------

.subckt sky130_fd_sc_hd__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
X0 a_27_297 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.3 ps=1.6 w=1 l=0.15
X1 VGND S a_283_205 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X2 a_204_297 A1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1975 pd=1.395 as=0.1525 ps=1.305 w=1 l=0.15
X3 a_193_47 A1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.08775 ps=0.92 w=0.65 l=0.15
X4 Y A0 a_27_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1525 pd=1.305 as=0.28 ps=2.56 w=1 l=0.15
X5 VPWR a_283_205 a_204_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=1.6 as=0.1975 ps=1.395 w=1 l=0.15
X6 VPWR S a_283_205 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.29 ps=2.58 w=1 l=0.15
X7 VGND a_283_205 a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X8 a_193_47 S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X9 Y A0 a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A0 A1 5.053e-17
Cw1 A0 VGND 1.088e-17
Cw2 A0 VNB 1.1055e-16
Cw3 A0 VPB 3.983e-17
Cw4 A0 VPWR 1.053e-17
Cw5 A0 Y 3.664e-17
Cw6 A0 a_27_297 4.793e-17
Cw7 A0 a_27_47 4.26e-17
Cw8 A1 VGND 1.183e-17
Cw9 A1 VNB 7.032e-17
Cw10 A1 VPB 3.59e-17
Cw11 A1 VPWR 1.345e-17
Cw12 A1 Y 1.0305e-16
Cw13 A1 a_193_47 2.339e-17
Cw14 A1 a_204_297 1.189e-17
Cw15 A1 a_27_297 8.128e-17
Cw16 A1 a_27_47 1.114e-17
Cw17 A1 a_283_205 6.173e-17
Cw18 S VGND 6.495e-17
Cw19 S VNB 2.5269e-16
Cw20 S VPB 1.1335e-16
Cw21 S VPWR 7.204e-17
Cw22 S a_193_47 1.494e-17
Cw23 S a_27_297 2.234e-17
Cw24 S a_283_205 1.7438e-16
Cw25 VGND VNB 4.5072e-16
Cw26 VGND VPB 7.95e-18
Cw27 VGND VPWR 7.38e-17
Cw28 VGND Y 7.64e-18
Cw29 VGND a_193_47 9.706e-17
Cw30 VGND a_204_297 1.54e-18
Cw31 VGND a_27_297 6.13e-18
Cw32 VGND a_27_47 2.0806e-16
Cw33 VGND a_283_205 9.836e-17
Cw34 VNB VPB 7.8196e-16
Cw35 VNB VPWR 3.7562e-16
Cw36 VNB Y 1.696e-17
Cw37 VNB a_193_47 1.226e-17
Cw38 VNB a_27_297 3.605e-17
Cw39 VNB a_27_47 3.562e-17
Cw40 VNB a_283_205 1.1836e-16
Cw41 VPB VPWR 9.888e-17
Cw42 VPB Y 3.3e-18
Cw43 VPB a_27_297 2.141e-17
Cw44 VPB a_283_205 6.265e-17
Cw45 VPWR Y 8.24e-18
Cw46 VPWR a_193_47 2.72e-18
Cw47 VPWR a_204_297 3.62e-18
Cw48 VPWR a_27_297 3.5525e-16
Cw49 VPWR a_27_47 2.39e-18
Cw50 VPWR a_283_205 1.0132e-16
Cw51 Y a_193_47 1.826e-17
Cw52 Y a_27_297 8.484e-17
Cw53 Y a_27_47 4.395e-17
Cw54 Y a_283_205 1.61e-18
Cw55 a_193_47 a_204_297 1.71e-18
Cw56 a_193_47 a_27_297 2.44e-18
Cw57 a_193_47 a_27_47 7.426e-17
Cw58 a_193_47 a_283_205 1.5768e-16
Cw59 a_204_297 a_27_297 1.589e-17
Cw60 a_27_297 a_27_47 3.62e-18
Cw61 a_27_297 a_283_205 1.8421e-16
Cw62 a_27_47 a_283_205 3.87e-18
.ends sky130_fd_sc_hd__mux2i_1
